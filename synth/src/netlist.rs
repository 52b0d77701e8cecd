use crate::error::{Error, Result};
use crate::template::{Nm, Template};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";

/// Supply ports, spelled as the template and the LEF write them
pub const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

/// Parameters for the diffusion areas, perimeters and stress that xschem writes on every device. The drawn layout
/// and its extraction set them, so they are taken with any value and not used.
const LAYOUT_PARAMETERS: [&str; 9] = ["ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    N,
    P,
}

/// One MOSFET line. The name is in upper case, a net on a port takes the port's spelling and an inner net is in
/// lower case, so that the case of the netlist never changes the cell.
#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w: Nm,
    pub l: Nm,
    pub m: usize,
    pub nf: usize,
    pub line: usize,
    /// drain, gate, source and body as the line spells them, for messages
    pub written: [String; 4],
}

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub file: PathBuf,
    pub line: usize,
}

impl Subckt {
    pub fn error(&self, line: usize, message: impl Into<String>) -> Error {
        Error::new(&self.file, line, message)
    }

    pub fn is_supply(net: &str) -> bool {
        SUPPLIES.contains(&net)
    }
}

/// Where an inline comment starts: a `$` at the start of the line or after a blank, or any `;`
fn comment_start(line: &str) -> usize {
    let mut previous = ' ';
    for (at, c) in line.char_indices() {
        if c == ';' || c == '$' && previous.is_whitespace() {
            return at;
        }
        previous = c;
    }
    line.len()
}

/// The file as text. A line that is not UTF-8 is kept only where every byte outside UTF-8 lies in a comment, which
/// is cut off, so that a Latin-1 comment from an older editor does not stop the cell.
fn decode(path: &Path, bytes: &[u8]) -> Result<String> {
    let mut lines: Vec<&str> = Vec::new();
    for (index, raw) in bytes.split(|&b| b == b'\n').enumerate() {
        let invalid = match std::str::from_utf8(raw) {
            Ok(line) => {
                lines.push(line);
                continue;
            }
            Err(e) => e.valid_up_to(),
        };
        let valid = std::str::from_utf8(&raw[..invalid]).expect("checked up to here");
        let cut = comment_start(valid);
        if cut < valid.len() || valid.trim_start().starts_with('*') {
            lines.push(&valid[..cut]);
            continue;
        }
        let column = valid.chars().count() + 1;
        let message = format!("byte 0x{:02X} in column {column} is not UTF-8; only a comment may hold text in another encoding", raw[invalid]);
        return Err(Error::new(path, index + 1, message));
    }
    Ok(lines.join("\n"))
}

fn logical_lines(path: &Path, text: &str) -> Result<Vec<(usize, String)>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw[..comment_start(raw)].trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(last) = lines.last_mut() else {
                return Err(Error::new(path, number, "continuation line with no line before it"));
            };
            last.1.push(' ');
            last.1.push_str(rest.trim());
            continue;
        }
        lines.push((number, trimmed.to_string()));
    }
    Ok(lines)
}

/// Splits a line at blanks. Quoted and braced text stays in one word, and `key = value` becomes `key=value`.
fn words(line: &str) -> Vec<String> {
    let mut split: Vec<String> = Vec::new();
    let mut word = String::new();
    let mut quote: Option<char> = None;
    let mut depth = 0;
    for c in line.chars() {
        match (c, quote) {
            ('\'' | '"', None) => quote = Some(c),
            (_, Some(open)) if c == open => quote = None,
            ('{', None) => depth += 1,
            ('}', None) => depth -= 1,
            _ => {}
        }
        if c.is_whitespace() && quote.is_none() && depth <= 0 {
            if !word.is_empty() {
                split.push(std::mem::take(&mut word));
            }
        } else {
            word.push(c);
        }
    }
    if !word.is_empty() {
        split.push(word);
    }

    let mut joined: Vec<String> = Vec::new();
    for word in split {
        if let Some(last) = joined.last_mut() {
            if word.starts_with('=') || last.ends_with('=') && !word.contains('=') {
                last.push_str(&word);
                continue;
            }
        }
        joined.push(word);
    }
    joined
}

/// A SPICE number with its scale suffix applied, and whether it has a suffix. The suffix may be followed by the
/// unit letter m (420nm). ngspice ignores any letters after a suffix, but here anything else is refused, so that a
/// slip such as 0.42uu is not read as 0.42u.
fn number(text: &str) -> Option<(f64, bool)> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let digits = |from: usize| from + bytes[from..].iter().take_while(|b| b.is_ascii_digit()).count();

    // mantissa and exponent
    let mut end = if matches!(bytes.first(), Some(b'+' | b'-')) { 1 } else { 0 };
    let whole = digits(end);
    let mut counted = whole - end;
    end = whole;
    if bytes.get(end) == Some(&b'.') {
        let fraction = digits(end + 1);
        counted += fraction - end - 1;
        end = fraction;
    }
    if counted == 0 {
        return None;
    }
    if bytes.get(end) == Some(&b'e') {
        let sign = if matches!(bytes.get(end + 1), Some(b'+' | b'-')) { end + 2 } else { end + 1 };
        let exponent = digits(sign);
        if exponent > sign {
            end = exponent;
        }
    }
    let value: f64 = lower[..end].parse().ok()?;

    // suffix and unit
    let rest = &lower[end..];
    let (factor, unit) = if let Some(unit) = rest.strip_prefix("meg") {
        (Some(1e6), unit)
    } else {
        let factor = match rest.chars().next() {
            Some('f') => Some(1e-15),
            Some('p') => Some(1e-12),
            Some('n') => Some(1e-9),
            Some('u') => Some(1e-6),
            Some('m') => Some(1e-3),
            Some('k') => Some(1e3),
            Some('g') => Some(1e9),
            _ => None,
        };
        (factor, if factor.is_some() { &rest[1..] } else { rest })
    };
    let unit_allowed = unit.is_empty() || factor.is_some() && unit == "m";
    let value = value * factor.unwrap_or(1.0);
    (unit_allowed && value.is_finite()).then_some((value, factor.is_some()))
}

/// A width or length as written on a device line, in nm. A number with a suffix is in metres and a bare number is
/// in um, unless `.option scale` is given, which multiplies either as ngspice does.
fn length(path: &Path, line: usize, device: &str, key: &str, text: &str, scale: Option<f64>, grid: Nm) -> Result<Nm> {
    if text.is_empty() {
        return Err(Error::new(path, line, format!("{device}: {key} has no value")));
    }
    let Some((value, suffixed)) = number(text) else {
        return Err(Error::new(path, line, format!("{device}: {key}={text} is not a number in um or a number with a scale suffix")));
    };
    let microns = match scale {
        Some(scale) => value * scale * 1e6,
        None if suffixed => value * 1e6,
        None => value,
    };
    let nanometres = microns * 1000.0;
    if !nanometres.is_finite() || (nanometres - nanometres.round()).abs() > 1e-6 {
        return Err(Error::new(path, line, format!("{device}: {key}={text} is off the {} um grid", grid as f64 / 1000.0)));
    }
    Ok(nanometres.round() as Nm)
}

/// A value for a message: as written, with its length in um where the two differ
fn shown(key: &str, text: &str, nanometres: Nm) -> String {
    let microns = nanometres as f64 / 1000.0;
    if text.parse::<f64>().ok() == Some(microns) {
        format!("{key}={microns} um")
    } else {
        format!("{key}={text} ({microns} um)")
    }
}

/// Reads the one `.subckt` of a hand-written cell schematic.
pub fn read(path: &Path, template: &Template) -> Result<Subckt> {
    let bytes = std::fs::read(path).map_err(|e| Error::new(path, 0, format!("cannot read: {e}")))?;
    let text = decode(path, &bytes)?;
    let last_line = text.lines().count().max(1);
    let mut found: Option<Subckt> = None;
    let mut open = false;
    let mut end: Option<usize> = None;
    let mut scale: Option<(usize, f64)> = None;
    let mut device_lines: Vec<(usize, Vec<String>)> = Vec::new();
    for (line, content) in logical_lines(path, &text)? {
        let words = words(&content);
        let head = words[0].to_ascii_lowercase();
        let error = |message: String| Err(Error::new(path, line, message));
        if let Some(at) = end {
            return error(format!("{} follows .end on line {at}", words[0]));
        }
        match head.as_str() {
            ".subckt" => {
                if found.is_some() {
                    return error("a second .subckt; a cell file holds exactly one".into());
                }
                if words.len() < 2 {
                    return error(".subckt has no name".into());
                }
                if let Some(parameter) = words[2..].iter().find(|w| w.contains('=') || w.eq_ignore_ascii_case("params:")) {
                    return error(format!("{parameter} on the .subckt line is not read; a cell takes no parameters"));
                }
                let ports = words[2..].to_vec();
                found = Some(Subckt { name: words[1].clone(), ports, devices: Vec::new(), file: path.to_path_buf(), line });
                open = true;
            }
            ".ends" => {
                if !open {
                    return error(".ends without .subckt".into());
                }
                open = false;
            }
            ".end" => end = Some(line),
            ".option" | ".options" | ".opt" => {
                if words.len() < 2 {
                    return error(format!("{} names no option", words[0]));
                }
                for word in &words[1..] {
                    let (key, value) = word.split_once('=').unwrap_or((word, ""));
                    if !key.eq_ignore_ascii_case("scale") {
                        return error(format!("option {key} is not read; the reader takes scale alone"));
                    }
                    if let Some((first, _)) = scale {
                        return error(format!("scale is also given on line {first}"));
                    }
                    match number(value) {
                        Some((factor, _)) if factor > 0.0 => scale = Some((line, factor)),
                        _ => return error(format!("scale={value} is not a positive number")),
                    }
                }
            }
            ".param" | ".params" => return error(format!("{} is not evaluated; give every w and l as a number", words[0])),
            ".include" | ".inc" | ".lib" => return error(format!("{} is not followed; a cell netlist must be one file", words[0])),
            _ if head.starts_with('.') => return error(format!("control line {} is not read", words[0])),
            _ if !open => return error(format!("device {} lies outside a .subckt", words[0])),
            _ => device_lines.push((line, words)),
        }
    }
    let mut cell = found.ok_or_else(|| Error::new(path, last_line, "no .subckt in the file"))?;
    if open {
        return Err(Error::new(path, last_line, format!(".subckt {} has no .ends", cell.name)));
    }

    // devices, once the scale is known
    let mut names: BTreeMap<String, usize> = BTreeMap::new();
    for (line, words) in &device_lines {
        let device = device(path, *line, words, scale.map(|(_, factor)| factor), template)?;
        if let Some(first) = names.get(&device.name) {
            return Err(Error::new(path, *line, format!("{}: a device of this name is already on line {first}", words[0])));
        }
        names.insert(device.name.clone(), *line);
        cell.devices.push(device);
    }

    // one spelling for each net
    for port in &mut cell.ports {
        if let Some(supply) = SUPPLIES.iter().find(|s| s.eq_ignore_ascii_case(port)) {
            *port = supply.to_string();
        }
    }
    check_ports(&cell)?;
    let spelling: BTreeMap<String, String> = cell.ports.iter().map(|p| (p.to_ascii_lowercase(), p.clone())).collect();
    for device in &mut cell.devices {
        for net in [&mut device.drain, &mut device.gate, &mut device.source, &mut device.body] {
            let key = net.to_ascii_lowercase();
            *net = spelling.get(&key).cloned().unwrap_or(key);
        }
    }
    check_nets(&mut cell)?;
    Ok(cell)
}

/// For each cell of one command line, an error where another file holds a subcircuit of the same name, compared
/// without case. A repeated name is drawn from none of its files. `cells` holds None for a file that was not read.
pub fn repeated(cells: &[Option<&Subckt>]) -> Vec<Option<Error>> {
    let mut names: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (at, cell) in cells.iter().enumerate() {
        if let Some(cell) = cell {
            names.entry(cell.name.to_ascii_lowercase()).or_default().push(at);
        }
    }
    let place = |cell: &Subckt, name: &str| {
        let spelling = if cell.name == name { String::new() } else { format!(" as {}", cell.name) };
        format!("{}:{}{spelling}", cell.file.display(), cell.line)
    };
    let mut errors = Vec::new();
    for (at, cell) in cells.iter().enumerate() {
        let Some(cell) = cell else {
            errors.push(None);
            continue;
        };
        let others: Vec<String> = names[&cell.name.to_ascii_lowercase()]
            .iter()
            .filter(|&&other| other != at)
            .filter_map(|&other| cells[other])
            .map(|other| place(other, &cell.name))
            .collect();
        let Some((last, rest)) = others.split_last() else {
            errors.push(None);
            continue;
        };
        let listed = if rest.is_empty() { last.clone() } else { format!("{} and {last}", rest.join(", ")) };
        let message = format!("subckt {} is also in {listed}, so no cell of this name is written", cell.name);
        errors.push(Some(cell.error(cell.line, message)));
    }
    errors
}

fn whole(path: &Path, line: usize, device: &str, key: &str, text: &str) -> Result<usize> {
    text.parse::<usize>()
        .ok()
        .filter(|&count| count >= 1)
        .ok_or_else(|| Error::new(path, line, format!("{device}: {key}={text} is not a whole number of at least 1")))
}

fn device(path: &Path, line: usize, words: &[String], scale: Option<f64>, template: &Template) -> Result<Device> {
    let written = words[0].as_str();
    let name = written.to_ascii_uppercase();
    let error = |message: String| Err(Error::new(path, line, format!("{written}: {message}")));
    if !name.starts_with('X') && !name.starts_with('M') {
        return error("only MOSFETs (X or M lines) are allowed in a cell".into());
    }
    let model_at = words.iter().position(|w| w.contains("__") || w.to_ascii_lowercase().starts_with("sky130")).or_else(|| {
        words.iter().position(|w| w.contains('=')).map(|p| p.saturating_sub(1))
    });
    // an X line names a subcircuit in its last word before the parameters, as in ngspice
    let instance = |subcircuit: &str| {
        error(format!("an instance of subcircuit {subcircuit}, and instances of other cells are not read; a cell holds MOSFETs alone"))
    };
    let Some(model_at) = model_at.filter(|&p| p >= 1) else {
        if name.starts_with('X') && words.len() > 1 {
            return instance(&words[words.len() - 1]);
        }
        return error("no device model".into());
    };
    let model = words[model_at].to_ascii_lowercase();
    let kind = match model.as_str() {
        NFET => Kind::N,
        PFET => Kind::P,
        _ if name.starts_with('X') && !model.starts_with("sky130_fd_pr__") => return instance(&words[model_at]),
        _ => return error(format!("unknown device model {}; the template takes {NFET} and {PFET}", words[model_at])),
    };
    let terminals = &words[1..model_at];
    if terminals.len() != 4 {
        return error(format!("{} terminals; a MOSFET has four (drain gate source body), so a terminal is on no net", terminals.len()));
    }

    // parameters
    let mut given: BTreeMap<String, &str> = BTreeMap::new();
    for word in &words[model_at + 1..] {
        let Some((key, text)) = word.split_once('=') else {
            return error(format!("{word} is not key=value"));
        };
        let key = key.to_ascii_lowercase();
        if given.contains_key(&key) {
            return error(format!("{key} is given twice"));
        }
        if !matches!(key.as_str(), "w" | "l" | "m" | "mult" | "nf") && !LAYOUT_PARAMETERS.contains(&key.as_str()) {
            return error(format!("parameter {key} is not supported"));
        }
        given.insert(key, text);
    }
    let count = |key: &str| given.get(key).map(|text| whole(path, line, written, key, text)).transpose();
    let (m, mult, nf) = (count("m")?, count("mult")?, count("nf")?);
    if let (Some(m), Some(mult)) = (m, mult) {
        if m != mult {
            return error(format!("m={m} and mult={mult} disagree; both give the multiplier"));
        }
    }
    let (Some(&w_text), Some(&l_text)) = (given.get("w"), given.get("l")) else {
        return error(format!("no {}", if given.contains_key("w") { "l" } else { "w" }));
    };
    let w = length(path, line, written, "w", w_text, scale, template.grid)?;
    let l = length(path, line, written, "l", l_text, scale, template.grid)?;

    // template limits
    let least = if kind == Kind::N { template.nfet_min } else { template.pfet_min };
    if w < least {
        return error(format!("{} is below the template's least width of {} um", shown("w", w_text, w), least as f64 / 1000.0));
    }
    if w % template.grid != 0 {
        return error(format!("{} is off the {} um grid", shown("w", w_text, w), template.grid as f64 / 1000.0));
    }
    if l != template.gate_length {
        return error(format!("{}; the template draws every gate at {} um", shown("l", l_text, l), template.gate_length as f64 / 1000.0));
    }

    let t = terminals;
    let net = |at: usize| t[at].to_string();
    Ok(Device {
        name,
        kind,
        drain: net(0),
        gate: net(1),
        source: net(2),
        body: net(3),
        w,
        l,
        m: m.or(mult).unwrap_or(1),
        nf: nf.unwrap_or(1),
        line,
        written: [net(0), net(1), net(2), net(3)],
    })
}

fn check_ports(cell: &Subckt) -> Result<()> {
    let mut seen = BTreeMap::new();
    for port in &cell.ports {
        if seen.insert(port.to_ascii_lowercase(), ()).is_some() {
            return Err(cell.error(cell.line, format!("port {port} is listed twice")));
        }
    }
    for supply in SUPPLIES {
        if !cell.ports.iter().any(|p| p == supply) {
            return Err(cell.error(cell.line, format!("port {supply} is missing")));
        }
    }
    Ok(())
}

fn check_nets(cell: &mut Subckt) -> Result<()> {
    let mut diffusion: BTreeMap<&str, usize> = BTreeMap::new();
    let mut gates: BTreeMap<&str, usize> = BTreeMap::new();
    for device in &cell.devices {
        *diffusion.entry(device.drain.as_str()).or_default() += 1;
        *diffusion.entry(device.source.as_str()).or_default() += 1;
        *gates.entry(device.gate.as_str()).or_default() += 1;
    }
    let port = |net: &str| cell.ports.iter().any(|p| p == net);
    for device in &cell.devices {
        let [drain, gate, source, body] = &device.written;
        let tied = if device.kind == Kind::N { "VNB" } else { "VPB" };
        if device.body != tied {
            return Err(cell.error(device.line, format!("{}: body on {body}; the template ties it to {tied}", device.name)));
        }
        if !port(&device.gate) && !diffusion.contains_key(device.gate.as_str()) {
            return Err(cell.error(device.line, format!("{}: floating gate, net {gate} is driven by nothing", device.name)));
        }
        for (terminal, net, written) in [("drain", &device.drain, drain), ("source", &device.source, source)] {
            let uses = diffusion[net.as_str()] + gates.get(net.as_str()).copied().unwrap_or(0);
            if !port(net) && uses < 2 {
                return Err(cell.error(device.line, format!("{}: {terminal} is on no net, {written} connects to nothing else", device.name)));
            }
            if net == "VPB" || net == "VNB" {
                return Err(cell.error(device.line, format!("{}: {terminal} on body net {net}", device.name)));
            }
        }
        if Subckt::is_supply(&device.gate) {
            return Err(cell.error(device.line, format!("{}: gate on supply {}; tie cells are not built yet", device.name, device.gate)));
        }
    }
    for port_name in &cell.ports {
        if Subckt::is_supply(port_name) {
            continue;
        }
        if !diffusion.contains_key(port_name.as_str()) && !gates.contains_key(port_name.as_str()) {
            return Err(cell.error(cell.line, format!("port {port_name} connects to no device")));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(text: &str, expected: f64) {
        let (value, _) = number(text).unwrap_or_else(|| panic!("{text} refused"));
        assert!((value - expected).abs() <= expected.abs() * 1e-12, "{text} read as {value}, not {expected}");
    }

    #[test]
    fn suffixes() {
        for (text, expected) in [
            ("1f", 1e-15),
            ("1p", 1e-12),
            ("420n", 420e-9),
            ("0.42u", 0.42e-6),
            ("1m", 1e-3),
            ("2k", 2e3),
            ("3meg", 3e6),
            ("4g", 4e9),
            ("650000u", 0.65),
            ("1e+06u", 1.0),
        ] {
            close(text, expected);
        }
    }

    #[test]
    fn suffixes_without_case() {
        close("420N", 420e-9);
        close("0.42U", 0.42e-6);
        close("3MEG", 3e6);
        close("3Meg", 3e6);
        // M is milli, as in every SPICE
        close("1M", 1e-3);
    }

    #[test]
    fn unit_after_suffix() {
        close("420nm", 420e-9);
        close("0.42um", 0.42e-6);
        close("420NM", 420e-9);
        close("1megm", 1e6);
    }

    #[test]
    fn plain_numbers() {
        assert_eq!(number("0.42"), Some((0.42, false)));
        assert_eq!(number("4.2e-1"), Some((0.42, false)));
        assert_eq!(number(".42"), Some((0.42, false)));
        assert_eq!(number("+1"), Some((1.0, false)));
        assert_eq!(number("-1"), Some((-1.0, false)));
        assert_eq!(number("1E2"), Some((100.0, false)));
    }

    #[test]
    fn garbled_numbers() {
        for text in ["", "abc", "0.42uu", "0.42x", "0.42umm", "1e", "e5", ".", "+", "1.2.3", "'0.42*2'", "{wn}", "1e999", "inf", "nan", "0.42 u"] {
            assert_eq!(number(text), None, "{text} was read");
        }
    }

    #[test]
    fn words_of_a_line() {
        assert_eq!(words("XM1 a b  c d w = 0.42 l= 0.15 m =1"), ["XM1", "a", "b", "c", "d", "w=0.42", "l=0.15", "m=1"]);
        assert_eq!(words("X1 a ad='int((nf+1)/2) * W/nf * 0.29' w={x * 2}"), ["X1", "a", "ad='int((nf+1)/2) * W/nf * 0.29'", "w={x * 2}"]);
        assert_eq!(words("X1 w= l=0.15"), ["X1", "w=", "l=0.15"]);
    }

    #[test]
    fn other_encodings_in_comments() {
        let path = Path::new("cell.spice");
        let text = decode(path, b"* caf\xE9\n  *\xE9\nX1 a ; \xE9\nX2 a $ \xE9\n+ b;\xE9\r\nX3 a\n").unwrap();
        assert_eq!(text, "* caf\n  *\nX1 a \nX2 a \n+ b\nX3 a\n");
        assert_eq!(decode(path, "* caf\u{E9} in UTF-8\nX1 a".as_bytes()).unwrap(), "* caf\u{E9} in UTF-8\nX1 a");
    }

    #[test]
    fn other_encodings_outside_comments() {
        let path = Path::new("cell.spice");
        for (bytes, line, expected) in [
            (&b"* one\nX1 a\xE9 b"[..], 2, "byte 0xE9 in column 5"),
            (b"\xE9 * a", 1, "byte 0xE9 in column 1"),
            (b"X1 a$\xE9", 1, "byte 0xE9 in column 6"),
            (b"X1 a \xE9 $ b", 1, "byte 0xE9 in column 6"),
            (b"* one\n+ \xE9", 2, "byte 0xE9 in column 3"),
            (b"X1 \xC3", 1, "byte 0xC3 in column 4"),
        ] {
            let error = decode(path, bytes).unwrap_err();
            assert_eq!(error.line, line, "{}", error.message);
            assert_eq!(error.message, format!("{expected} is not UTF-8; only a comment may hold text in another encoding"));
        }
    }

    fn named(name: &str, file: &str, line: usize) -> Subckt {
        Subckt { name: name.into(), ports: Vec::new(), devices: Vec::new(), file: PathBuf::from(file), line }
    }

    #[test]
    fn names_given_twice() {
        let (a, b, c, d) = (named("ncl_a_1", "a.spice", 2), named("ncl_b_1", "b.spice", 3), named("NCL_A_1", "c.spice", 4), named("ncl_a_1", "d.spice", 5));
        let errors = repeated(&[Some(&a), Some(&b), None, Some(&c)]);
        assert_eq!(errors.len(), 4);
        assert!(errors[1].is_none() && errors[2].is_none());
        let first = errors[0].as_ref().unwrap();
        assert_eq!((first.file.as_path(), first.line), (Path::new("a.spice"), 2));
        assert_eq!(first.message, "subckt ncl_a_1 is also in c.spice:4 as NCL_A_1, so no cell of this name is written");
        let second = errors[3].as_ref().unwrap();
        assert_eq!((second.file.as_path(), second.line), (Path::new("c.spice"), 4));
        assert_eq!(second.message, "subckt NCL_A_1 is also in a.spice:2 as ncl_a_1, so no cell of this name is written");

        let errors = repeated(&[Some(&d), Some(&a), Some(&c)]);
        assert_eq!(errors[1].as_ref().unwrap().message, "subckt ncl_a_1 is also in d.spice:5 and c.spice:4 as NCL_A_1, so no cell of this name is written");
        assert!(repeated(&[Some(&a), Some(&b)]).iter().all(Option::is_none));
        assert!(repeated(&[]).is_empty());
    }

    #[test]
    fn inline_comments() {
        assert_eq!(comment_start("X1 a b $ note"), 7);
        assert_eq!(comment_start("X1 a b; note"), 6);
        assert_eq!(comment_start("X1 a$b c"), 8);
        assert_eq!(comment_start("$ note"), 0);
    }
}
