use std::collections::HashMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find_map(|attribute| match &attribute.value {
            Value::Simple(text) if attribute.name == name => Some(text.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find_map(|attribute| match &attribute.value {
            Value::Complex(list) if attribute.name == name => Some(list.as_slice()),
            _ => None,
        })
    }

    pub fn groups_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.name == name)
    }

    pub fn group(&self, name: &str, arg: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.name == name && group.args.first().map(String::as_str) == Some(arg))
    }
}

/// A lookup table with its indices resolved against the library's templates. `values[i][j]` is
/// the entry at `index_1[i]` and `index_2[j]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub variable_1: String,
    pub variable_2: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Punct(char),
}

#[derive(Debug, Clone)]
struct Lexeme {
    token: Token,
    line: usize,
    starts_line: bool,
}

fn lex(text: &str, file: &str) -> Result<Vec<Lexeme>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut starts_line = true;
    let mut i = 0;

    while i < chars.len() {
        let c = chars[i];

        // whitespace and continuations
        if c == '\n' {
            line += 1;
            starts_line = true;
            i += 1;
            continue;
        }
        if c == '\\' && next_is_newline(&chars, i + 1) {
            while chars[i] != '\n' {
                i += 1;
            }
            line += 1;
            i += 1;
            continue;
        }
        if c.is_whitespace() {
            i += 1;
            continue;
        }

        // comments
        if c == '/' && chars.get(i + 1) == Some(&'*') {
            let opened = line;
            i += 2;
            loop {
                if i + 1 >= chars.len() {
                    return Err(format!("{file}:{opened}: comment is not closed"));
                }
                if chars[i] == '*' && chars[i + 1] == '/' {
                    i += 2;
                    break;
                }
                if chars[i] == '\n' {
                    line += 1;
                }
                i += 1;
            }
            continue;
        }

        let start_line = line;
        let token = if c == '"' {
            let mut text = String::new();
            i += 1;
            loop {
                let Some(&c) = chars.get(i) else {
                    return Err(format!("{file}:{start_line}: quoted string is not closed"));
                };
                if c == '"' {
                    i += 1;
                    break;
                }
                if c == '\\' && next_is_newline(&chars, i + 1) {
                    while chars[i] != '\n' {
                        i += 1;
                    }
                    line += 1;
                    i += 1;
                    continue;
                }
                if c == '\n' {
                    line += 1;
                }
                text.push(c);
                i += 1;
            }
            Token::Quoted(text)
        } else if "(){}:;,".contains(c) {
            i += 1;
            Token::Punct(c)
        } else {
            let mut text = String::new();
            while let Some(&c) = chars.get(i) {
                if c.is_whitespace() || "(){}:;,\"".contains(c) || (c == '/' && chars.get(i + 1) == Some(&'*')) {
                    break;
                }
                if c == '\\' && next_is_newline(&chars, i + 1) {
                    break;
                }
                text.push(c);
                i += 1;
            }
            Token::Word(text)
        };
        out.push(Lexeme { token, line: start_line, starts_line });
        starts_line = false;
    }
    Ok(out)
}

// a backslash ends a line when only blanks follow it
fn next_is_newline(chars: &[char], mut i: usize) -> bool {
    while let Some(&c) = chars.get(i) {
        if c == '\n' {
            return true;
        }
        if !c.is_whitespace() {
            return false;
        }
        i += 1;
    }
    false
}

struct Parser<'a> {
    lexemes: Vec<Lexeme>,
    at: usize,
    file: &'a str,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&Lexeme> {
        self.lexemes.get(self.at)
    }

    fn last_line(&self) -> usize {
        self.lexemes.last().map_or(1, |lexeme| lexeme.line)
    }

    fn error(&self, line: usize, message: String) -> String {
        format!("{}:{line}: {message}", self.file)
    }

    fn is_punct(&self, c: char) -> bool {
        matches!(self.peek(), Some(Lexeme { token: Token::Punct(p), .. }) if *p == c)
    }

    // a statement is a group, a simple attribute or a complex attribute
    fn statement(&mut self) -> Result<Statement, String> {
        let lexeme =
            self.peek().cloned().ok_or_else(|| self.error(self.last_line(), "unexpected end of file".into()))?;
        let name = match &lexeme.token {
            Token::Word(word) => word.clone(),
            Token::Quoted(text) => return Err(self.error(lexeme.line, format!("expected a name, found \"{text}\""))),
            Token::Punct(p) => return Err(self.error(lexeme.line, format!("expected a name, found '{p}'"))),
        };
        self.at += 1;

        if self.is_punct(':') {
            self.at += 1;
            let mut words = Vec::new();
            while let Some(next) = self.peek() {
                if next.starts_line && !words.is_empty() {
                    break;
                }
                match &next.token {
                    Token::Word(word) | Token::Quoted(word) => words.push(word.clone()),
                    Token::Punct(';') | Token::Punct('}') => break,
                    Token::Punct(p) => {
                        return Err(self.error(next.line, format!("unexpected '{p}' in the value of {name}")))
                    }
                }
                self.at += 1;
            }
            if words.is_empty() {
                return Err(self.error(lexeme.line, format!("attribute {name} has no value")));
            }
            if self.is_punct(';') {
                self.at += 1;
            }
            let value = Value::Simple(words.join(" "));
            return Ok(Statement::Attribute(Attribute { name, value, line: lexeme.line }));
        }

        if !self.is_punct('(') {
            return Err(self.error(lexeme.line, format!("{name} is followed by neither ':' nor '('")));
        }
        self.at += 1;
        let args = self.arguments(&name, lexeme.line)?;

        if self.is_punct('{') {
            self.at += 1;
            let mut group = Group { name, args, attributes: Vec::new(), groups: Vec::new(), line: lexeme.line };
            loop {
                match self.peek() {
                    None => {
                        return Err(self.error(
                            group.line,
                            format!("group {} is not closed before the end of the file", describe(&group)),
                        ))
                    }
                    Some(Lexeme { token: Token::Punct('}'), .. }) => {
                        self.at += 1;
                        if self.is_punct(';') {
                            self.at += 1;
                        }
                        return Ok(Statement::Group(group));
                    }
                    Some(_) => match self.statement()? {
                        // no Liberty group nests in one of its own kind, so this is a missing '}'
                        Statement::Group(inner) if inner.name == group.name => {
                            return Err(self.error(
                                inner.line,
                                format!(
                                    "group {} lies inside group {} of line {}, which is not closed",
                                    describe(&inner),
                                    describe(&group),
                                    group.line
                                ),
                            ))
                        }
                        Statement::Group(inner) => group.groups.push(inner),
                        Statement::Attribute(attribute) => group.attributes.push(attribute),
                    },
                }
            }
        }

        if self.is_punct(';') {
            self.at += 1;
        }
        Ok(Statement::Attribute(Attribute { name, value: Value::Complex(args), line: lexeme.line }))
    }

    fn arguments(&mut self, name: &str, line: usize) -> Result<Vec<String>, String> {
        let mut args = Vec::new();
        let mut current: Vec<String> = Vec::new();
        loop {
            let Some(next) = self.peek().cloned() else {
                return Err(self.error(line, format!("argument list of {name} is not closed")));
            };
            self.at += 1;
            match next.token {
                Token::Word(word) | Token::Quoted(word) => current.push(word),
                Token::Punct(',') => args.push(std::mem::take(&mut current).join(" ")),
                Token::Punct(')') => {
                    if !current.is_empty() || !args.is_empty() {
                        args.push(current.join(" "));
                    }
                    return Ok(args);
                }
                Token::Punct(p) => {
                    return Err(self.error(next.line, format!("unexpected '{p}' in the argument list of {name}")))
                }
            }
        }
    }
}

enum Statement {
    Group(Group),
    Attribute(Attribute),
}

fn describe(group: &Group) -> String {
    match group.args.first() {
        Some(arg) => format!("{} ({arg})", group.name),
        None => group.name.clone(),
    }
}

pub fn parse(text: &str, file: &str) -> Result<Group, String> {
    let lexemes = lex(text, file)?;
    let mut parser = Parser { lexemes, at: 0, file };
    if parser.peek().is_none() {
        return Err(format!("{file}:1: no library group in the file"));
    }

    let library = match parser.statement()? {
        Statement::Group(group) => group,
        Statement::Attribute(attribute) => {
            return Err(
                parser.error(attribute.line, format!("expected a library group, found attribute {}", attribute.name))
            )
        }
    };
    if let Some(extra) = parser.peek() {
        let what = match &extra.token {
            Token::Punct('}') => "'}' closes no group".to_string(),
            _ => format!("text after the end of group {}", describe(&library)),
        };
        return Err(parser.error(extra.line, what));
    }
    Ok(library)
}

/// Numbers of an index or values attribute, each argument a comma-separated list.
pub fn numbers(list: &[String], file: &str, line: usize) -> Result<Vec<Vec<f64>>, String> {
    list.iter()
        .map(|row| {
            row.split(',')
                .map(str::trim)
                .filter(|item| !item.is_empty())
                .map(|item| item.parse::<f64>().map_err(|_| format!("{file}:{line}: '{item}' is not a number")))
                .collect()
        })
        .collect()
}

fn count(number: usize, one: &str, many: &str) -> String {
    format!("{number} {}", if number == 1 { one } else { many })
}

fn index(group: &Group, name: &str, file: &str) -> Result<Option<Vec<f64>>, String> {
    let Some(attribute) = group.attribute(name) else { return Ok(None) };
    let Value::Complex(list) = &attribute.value else {
        return Err(format!("{file}:{}: {name} is not a list", attribute.line));
    };
    if list.len() != 1 {
        return Err(format!("{file}:{}: {name} has {} lists, not one", attribute.line, list.len()));
    }
    let values = numbers(list, file, attribute.line)?.remove(0);
    if values.is_empty() {
        return Err(format!("{file}:{}: {name} is empty", attribute.line));
    }
    Ok(Some(values))
}

pub fn templates(library: &Group) -> HashMap<&str, &Group> {
    library
        .groups_named("lu_table_template")
        .chain(library.groups_named("power_lut_template"))
        .filter_map(|group| group.args.first().map(|name| (name.as_str(), group)))
        .collect()
}

/// Reads a two-variable table such as cell_rise. Indices in the table override those of its template.
pub fn table(group: &Group, templates: &HashMap<&str, &Group>, file: &str) -> Result<Table, String> {
    let line = group.line;
    let Some(template_name) = group.args.first() else {
        return Err(format!("{file}:{line}: {} names no template", group.name));
    };
    let Some(template) = templates.get(template_name.as_str()) else {
        return Err(format!("{file}:{line}: {} uses template {template_name}, which is not defined", group.name));
    };

    let variable = |name: &str| {
        template
            .simple(name)
            .map(str::to_string)
            .ok_or_else(|| format!("{file}:{}: template {template_name} has no {name}", template.line))
    };
    let variable_1 = variable("variable_1")?;
    let variable_2 = variable("variable_2")?;

    let axis = |name: &str| -> Result<Vec<f64>, String> {
        match index(group, name, file)? {
            Some(values) => Ok(values),
            None => index(template, name, file)?.ok_or_else(|| {
                format!("{file}:{line}: {} has no {name}, nor has template {template_name}", group.name)
            }),
        }
    };
    let index_1 = axis("index_1")?;
    let index_2 = axis("index_2")?;

    let Some(attribute) = group.attribute("values") else {
        return Err(format!("{file}:{line}: {} has no values", group.name));
    };
    let Value::Complex(list) = &attribute.value else {
        return Err(format!("{file}:{}: values is not a list", attribute.line));
    };
    let values = numbers(list, file, attribute.line)?;
    if values.len() != index_1.len() {
        return Err(format!(
            "{file}:{}: values has {} for the {} points of index_1",
            attribute.line,
            count(values.len(), "row", "rows"),
            index_1.len()
        ));
    }
    if let Some((row, bad)) = values.iter().enumerate().find(|(_, row)| row.len() != index_2.len()) {
        return Err(format!(
            "{file}:{}: row {} of values has {} for the {} points of index_2",
            attribute.line,
            row + 1,
            count(bad.len(), "entry", "entries"),
            index_2.len()
        ));
    }

    Ok(Table { variable_1, variable_2, index_1, index_2, values, line })
}
