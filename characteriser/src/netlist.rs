use std::path::Path;

pub const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

#[derive(Debug, Clone)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    // width in um of the nfets whose drain or source is the output
    pub output_nfet_width: f64,
}

// the flat subcircuit that signoff extract writes
pub fn read(path: &Path, cell: &str, pins: &[String], output: Option<&str>) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut netlist: Option<Netlist> = None;
    let mut ended = false;
    for (number, line) in text.lines().enumerate() {
        let at = format!("{}:{}", path.display(), number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_ascii_lowercase();
        if first.starts_with('*') {
            continue;
        }
        if first == ".subckt" {
            if words.len() < 2 || words[1] != cell {
                return Err(format!("{at}: expected .subckt {cell}"));
            }
            netlist = Some(Netlist { name: cell.to_string(), ports: words[2..].iter().map(|word| word.to_string()).collect(), output_nfet_width: 0.0 });
            continue;
        }
        if first == ".ends" {
            ended = true;
            continue;
        }
        let Some(current) = netlist.as_mut() else {
            return Err(format!("{at}: '{line}' before .subckt"));
        };
        if first.starts_with('x') && words.len() >= 6 {
            let model = words[5];
            if model.ends_with("nfet_01v8") && output.is_some_and(|output| words[1] == output || words[3] == output) {
                let width = words[6..]
                    .iter()
                    .find_map(|word| word.strip_prefix("w="))
                    .ok_or_else(|| format!("{at}: device without w="))?
                    .parse::<f64>()
                    .map_err(|_| format!("{at}: w is not a number in um"))?;
                current.output_nfet_width += width;
            }
        } else if !first.starts_with('c') && !first.starts_with('x') && !first.starts_with('r') {
            return Err(format!("{at}: cannot read '{line}'"));
        }
    }
    let netlist = netlist.ok_or_else(|| format!("{}: no .subckt {cell}", path.display()))?;
    if !ended {
        return Err(format!("{}: .subckt {cell} has no .ends", path.display()));
    }
    for pin in pins.iter().map(|pin| pin.as_str()).chain(SUPPLIES) {
        if !netlist.ports.iter().any(|port| port == pin) {
            return Err(format!("{}: port {pin} is missing", path.display()));
        }
    }
    if output.is_some() && netlist.output_nfet_width <= 0.0 {
        return Err(format!("{}: no nfet drives the output", path.display()));
    }
    Ok(netlist)
}
