use crate::error::{Error, Result};
use crate::template::{nm, Nm, Template};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    N,
    P,
}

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
    pub line: usize,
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
        matches!(net, "VPWR" | "VGND" | "VPB" | "VNB")
    }
}

fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let mut line = raw;
        if let Some(at) = line.find(" $").or_else(|| line.find(';')) {
            line = &line[..at];
        }
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((number, trimmed.to_string()));
    }
    lines
}

fn value(file: &Path, line: usize, device: &str, key: &str, text: &str) -> Result<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| Error::new(file, line, format!("{device}: {key}={text} is not a number in um")))
}

/// Reads the one `.subckt` of a hand-written cell schematic.
pub fn read(path: &Path, template: &Template) -> Result<Subckt> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(path, 0, format!("cannot read: {e}")))?;
    let last_line = text.lines().count().max(1);
    let mut found: Option<Subckt> = None;
    let mut open = false;
    for (line, content) in logical_lines(&text) {
        let words: Vec<&str> = content.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            if found.is_some() {
                return Err(Error::new(path, line, "a second .subckt; a cell file holds exactly one"));
            }
            if words.len() < 2 {
                return Err(Error::new(path, line, ".subckt has no name"));
            }
            let ports: Vec<String> = words[2..].iter().filter(|w| !w.contains('=')).map(|w| w.to_string()).collect();
            found = Some(Subckt { name: words[1].to_string(), ports, devices: Vec::new(), file: path.to_path_buf(), line });
            open = true;
            continue;
        }
        if head == ".ends" {
            if !open {
                return Err(Error::new(path, line, ".ends without .subckt"));
            }
            open = false;
            continue;
        }
        if head.starts_with('.') {
            if head == ".end" {
                continue;
            }
            return Err(Error::new(path, line, format!("unsupported control line {}", words[0])));
        }
        let Some(cell) = found.as_mut().filter(|_| open) else {
            return Err(Error::new(path, line, format!("device {} lies outside a .subckt", words[0])));
        };
        cell.devices.push(device(path, line, &words, template)?);
    }
    let mut cell = found.ok_or_else(|| Error::new(path, last_line, "no .subckt in the file"))?;
    if open {
        return Err(Error::new(path, last_line, format!(".subckt {} has no .ends", cell.name)));
    }
    check_ports(&cell)?;
    check_nets(&mut cell)?;
    Ok(cell)
}

fn device(path: &Path, line: usize, words: &[&str], template: &Template) -> Result<Device> {
    let name = words[0].to_string();
    let letter = name.chars().next().unwrap_or(' ').to_ascii_uppercase();
    if letter != 'X' && letter != 'M' {
        return Err(Error::new(path, line, format!("{name}: only MOSFETs (X or M lines) are allowed in a cell")));
    }
    let model_at = words.iter().position(|w| w.contains("__") || w.starts_with("sky130")).or_else(|| {
        words.iter().position(|w| w.contains('=')).map(|p| p.saturating_sub(1))
    });
    let Some(model_at) = model_at.filter(|&p| p >= 1) else {
        return Err(Error::new(path, line, format!("{name}: no device model")));
    };
    let model = words[model_at];
    let kind = match model {
        NFET => Kind::N,
        PFET => Kind::P,
        other => {
            return Err(Error::new(path, line, format!("{name}: unknown device model {other}; the template takes {NFET} and {PFET}")))
        }
    };
    let terminals = &words[1..model_at];
    if terminals.len() != 4 {
        return Err(Error::new(
            path,
            line,
            format!("{name}: {} terminals; a MOSFET has four (drain gate source body), so a terminal is on no net", terminals.len()),
        ));
    }
    let mut w = None;
    let mut l = None;
    let mut m = 1usize;
    for word in &words[model_at + 1..] {
        let Some((key, text)) = word.split_once('=') else {
            return Err(Error::new(path, line, format!("{name}: {word} is not key=value")));
        };
        match key.to_ascii_lowercase().as_str() {
            "w" => w = Some(value(path, line, &name, "w", text)?),
            "l" => l = Some(value(path, line, &name, "l", text)?),
            "m" | "mult" => {
                m = text.parse::<usize>().ok().filter(|&m| m >= 1).ok_or_else(|| {
                    Error::new(path, line, format!("{name}: m={text} is not a whole number of at least 1"))
                })?
            }
            "nf" if text == "1" => {}
            other => return Err(Error::new(path, line, format!("{name}: parameter {other} is not supported"))),
        }
    }
    let w = w.ok_or_else(|| Error::new(path, line, format!("{name}: no w")))?;
    let l = l.ok_or_else(|| Error::new(path, line, format!("{name}: no l")))?;
    let (w, l) = (nm(w), nm(l));
    let least = if kind == Kind::N { template.nfet_min } else { template.pfet_min };
    if w < least {
        return Err(Error::new(
            path,
            line,
            format!("{name}: w={} um is below the template's least width of {} um", w as f64 / 1000.0, least as f64 / 1000.0),
        ));
    }
    if w % template.grid != 0 {
        return Err(Error::new(path, line, format!("{name}: w={} um is off the {} um grid", w as f64 / 1000.0, template.grid as f64 / 1000.0)));
    }
    if l != template.gate_length {
        return Err(Error::new(
            path,
            line,
            format!("{name}: l={} um; the template draws every gate at {} um", l as f64 / 1000.0, template.gate_length as f64 / 1000.0),
        ));
    }
    let t = terminals;
    Ok(Device {
        name,
        kind,
        drain: t[0].to_string(),
        gate: t[1].to_string(),
        source: t[2].to_string(),
        body: t[3].to_string(),
        w,
        l,
        m,
        line,
    })
}

fn check_ports(cell: &Subckt) -> Result<()> {
    let mut seen = BTreeMap::new();
    for port in &cell.ports {
        if seen.insert(port.as_str(), ()).is_some() {
            return Err(cell.error(cell.line, format!("port {port} is listed twice")));
        }
    }
    for supply in ["VPWR", "VGND", "VPB", "VNB"] {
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
        let body = if device.kind == Kind::N { "VNB" } else { "VPB" };
        if device.body != body {
            return Err(cell.error(device.line, format!("{}: body on {}; the template ties it to {body}", device.name, device.body)));
        }
        if !port(&device.gate) && !diffusion.contains_key(device.gate.as_str()) {
            return Err(cell.error(device.line, format!("{}: floating gate, net {} is driven by nothing", device.name, device.gate)));
        }
        for (terminal, net) in [("drain", &device.drain), ("source", &device.source)] {
            let uses = diffusion[net.as_str()] + gates.get(net.as_str()).copied().unwrap_or(0);
            if !port(net) && uses < 2 && device.m == 1 {
                return Err(cell.error(device.line, format!("{}: {terminal} is on no net, {net} connects to nothing else", device.name)));
            }
            if Subckt::is_supply(net) && (net == "VPB" || net == "VNB") {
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
