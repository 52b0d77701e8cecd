use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Name(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, at: 0 };
        let expr = parser.or()?;
        if parser.at != tokens.len() {
            return Err(format!("'{text}': unexpected '{}'", tokens[parser.at]));
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Name(name) => *values.get(name).ok_or_else(|| format!("unknown name {name}"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? && right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? || right.eval(values)?,
        })
    }

    pub fn names(&self, into: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => {
                if !into.contains(name) {
                    into.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.names(into),
            Expr::And(left, right) | Expr::Or(left, right) => {
                left.names(into);
                right.names(into);
            }
        }
    }

    // liberty syntax, fully bracketed
    pub fn liberty(&self) -> String {
        match self {
            Expr::Constant(value) => if *value { "1" } else { "0" }.to_string(),
            Expr::Name(name) => name.clone(),
            Expr::Not(inner) => format!("!{}", inner.liberty()),
            Expr::And(left, right) => format!("({} & {})", left.liberty(), right.liberty()),
            Expr::Or(left, right) => format!("({} | {})", left.liberty(), right.liberty()),
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!&|()".contains(c) {
            tokens.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    name.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            tokens.push(name);
        } else {
            return Err(format!("'{text}': unexpected character '{c}'"));
        }
    }
    if tokens.is_empty() {
        return Err("empty expression".to_string());
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [String],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(|token| token.as_str())
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some("|") {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some("&") {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some("!") => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some("(") => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err("missing ')'".to_string());
                }
                self.at += 1;
                Ok(inner)
            }
            Some("0") => {
                self.at += 1;
                Ok(Expr::Constant(false))
            }
            Some("1") => {
                self.at += 1;
                Ok(Expr::Constant(true))
            }
            Some(token) if token.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') => {
                let name = token.to_string();
                self.at += 1;
                Ok(Expr::Name(name))
            }
            Some(token) => Err(format!("unexpected '{token}'")),
            None => Err("expression ends early".to_string()),
        }
    }
}
