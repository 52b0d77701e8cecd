use crate::expr::Expr;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

pub const STATE: &str = "IQ";

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: Vec<CellEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellEntry {
    name: String,
    #[serde(default)]
    inputs: Vec<String>,
    output: Option<String>,
    function: Option<String>,
    next: Option<String>,
    #[serde(default)]
    constant: BTreeMap<String, String>,
}

#[derive(Debug, Clone)]
pub enum Logic {
    None,
    Combinational(Expr),
    Stateful(Expr),
    // outputs with a fixed level and no input, as a tie cell's
    Constant(Vec<(String, bool)>),
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: Option<String>,
    pub logic: Logic,
}

// inputs in cell order, and the held value before anything moves
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct State {
    pub inputs: Vec<bool>,
    pub output: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin: usize,
    pub input_rise: bool,
    pub output_rise: bool,
    pub before: State,
}

impl Arc {
    // the other inputs, which a liberty when names
    pub fn side(&self) -> Vec<(usize, bool)> {
        self.before.inputs.iter().enumerate().filter(|(index, _)| *index != self.pin).map(|(index, value)| (index, *value)).collect()
    }
}

pub fn read(path: &Path) -> Result<Vec<Cell>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let file: CellsFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut cells: Vec<Cell> = Vec::new();
    for entry in file.cell {
        let where_ = format!("{}: cell {}", path.display(), entry.name);
        if cells.iter().any(|cell| cell.name == entry.name) {
            return Err(format!("{where_}: given twice"));
        }
        if !entry.constant.is_empty() {
            if !entry.inputs.is_empty() || entry.output.is_some() || entry.function.is_some() || entry.next.is_some() {
                return Err(format!("{where_}: a cell of constant outputs has no inputs, output, function or next"));
            }
            let mut outputs = Vec::new();
            for (pin, text) in &entry.constant {
                match Expr::parse(text).map_err(|error| format!("{where_}: {error}"))? {
                    Expr::Constant(value) => outputs.push((pin.clone(), value)),
                    _ => return Err(format!("{where_}: constant output {pin} is '{text}', not 1 or 0")),
                }
            }
            let cell = Cell { name: entry.name, inputs: Vec::new(), output: None, logic: Logic::Constant(outputs) };
            cell.check().map_err(|error| format!("{where_}: {error}"))?;
            cells.push(cell);
            continue;
        }
        let logic = match (&entry.output, &entry.function, &entry.next) {
            (None, None, None) if entry.inputs.is_empty() => Logic::None,
            (Some(_), Some(function), None) => Logic::Combinational(Expr::parse(function).map_err(|error| format!("{where_}: {error}"))?),
            (Some(_), None, Some(next)) => Logic::Stateful(Expr::parse(next).map_err(|error| format!("{where_}: {error}"))?),
            (Some(_), Some(_), Some(_)) => return Err(format!("{where_}: give either function or next, not both")),
            (Some(_), None, None) => return Err(format!("{where_}: an output needs a function or a next state")),
            _ => return Err(format!("{where_}: a function or inputs need an output")),
        };
        let cell = Cell { name: entry.name, inputs: entry.inputs, output: entry.output, logic };
        cell.check().map_err(|error| format!("{where_}: {error}"))?;
        cells.push(cell);
    }
    Ok(cells)
}

// the cells named, in the file's order, or every cell when none is named
pub fn select(cells: Vec<Cell>, names: &[String], path: &Path) -> Result<Vec<Cell>, String> {
    if let Some(name) = names.iter().find(|name| !cells.iter().any(|cell| &cell.name == *name)) {
        return Err(format!("{}: no cell {name}", path.display()));
    }
    Ok(cells.into_iter().filter(|cell| names.is_empty() || names.contains(&cell.name)).collect())
}

impl Cell {
    fn check(&self) -> Result<(), String> {
        let expr = match &self.logic {
            Logic::None => return Ok(()),
            Logic::Constant(outputs) => {
                return match outputs.iter().find(|(pin, _)| pin == STATE || crate::netlist::SUPPLIES.contains(&pin.as_str())) {
                    Some((pin, _)) => Err(format!("{pin} cannot name an output")),
                    None => Ok(()),
                };
            }
            Logic::Combinational(expr) | Logic::Stateful(expr) => expr,
        };
        let mut names = Vec::new();
        expr.names(&mut names);
        for name in &names {
            let known = self.inputs.contains(name) || (matches!(self.logic, Logic::Stateful(_)) && name == STATE);
            if !known {
                return Err(format!("{name} is not an input"));
            }
        }
        for (index, name) in self.inputs.iter().enumerate() {
            if self.inputs[..index].contains(name) || Some(name) == self.output.as_ref() || name == STATE {
                return Err(format!("pin {name} is named twice"));
            }
        }
        if self.inputs.len() > 8 {
            return Err("more than 8 inputs".to_string());
        }
        self.arcs().map(|_| ())
    }

    pub fn next(&self, inputs: &[bool], held: bool) -> Result<bool, String> {
        let mut values: BTreeMap<String, bool> = self.inputs.iter().cloned().zip(inputs.iter().copied()).collect();
        values.insert(STATE.to_string(), held);
        match &self.logic {
            Logic::None => Err("the cell has no logic".to_string()),
            Logic::Constant(_) => Err("the cell has no input to compute from".to_string()),
            Logic::Combinational(expr) | Logic::Stateful(expr) => expr.eval(&values),
        }
    }

    pub fn is_stateful(&self) -> bool {
        matches!(self.logic, Logic::Stateful(_))
    }

    // the fixed outputs of a tie cell, or none
    pub fn constants(&self) -> &[(String, bool)] {
        match &self.logic {
            Logic::Constant(outputs) => outputs,
            _ => &[],
        }
    }

    fn vectors(&self) -> Vec<Vec<bool>> {
        (0..1usize << self.inputs.len()).map(|bits| (0..self.inputs.len()).map(|index| bits >> (self.inputs.len() - 1 - index) & 1 == 1).collect()).collect()
    }

    // every input vector with each output value that it keeps
    pub fn stable_states(&self) -> Result<Vec<State>, String> {
        if matches!(self.logic, Logic::Constant(_)) {
            return Ok(vec![State { inputs: Vec::new(), output: false }]);
        }
        let mut states = Vec::new();
        for inputs in self.vectors() {
            for held in [false, true] {
                if self.next(&inputs, held)? == held && (self.is_stateful() || !states.iter().any(|state: &State| state.inputs == inputs)) {
                    states.push(State { inputs: inputs.clone(), output: held });
                }
            }
        }
        Ok(states)
    }

    // each single input edge that moves the output, from each stable state
    pub fn arcs(&self) -> Result<Vec<Arc>, String> {
        if matches!(self.logic, Logic::None | Logic::Constant(_)) {
            return Ok(Vec::new());
        }
        let mut arcs = Vec::new();
        for before in self.stable_states()? {
            for pin in 0..self.inputs.len() {
                let mut inputs = before.inputs.clone();
                inputs[pin] = !inputs[pin];
                let after = self.next(&inputs, before.output)?;
                if self.next(&inputs, after)? != after {
                    return Err(format!("the output does not settle after {} moves", self.inputs[pin]));
                }
                if after != before.output {
                    arcs.push(Arc { pin, input_rise: inputs[pin], output_rise: after, before: before.clone() });
                }
            }
        }
        for pin in 0..self.inputs.len() {
            if !arcs.iter().any(|arc| arc.pin == pin) {
                return Err(format!("input {} never moves the output", self.inputs[pin]));
            }
        }
        Ok(arcs)
    }

    // inputs that set the held value whatever it was, nearest to the state
    pub fn force(&self, state: &State) -> Result<Vec<bool>, String> {
        if !self.is_stateful() {
            return Ok(state.inputs.clone());
        }
        let mut best: Option<(usize, Vec<bool>)> = None;
        for inputs in self.vectors() {
            if self.next(&inputs, false)? == state.output && self.next(&inputs, true)? == state.output {
                let distance = inputs.iter().zip(&state.inputs).filter(|(a, b)| a != b).count();
                if best.as_ref().is_none_or(|(least, _)| distance < *least) {
                    best = Some((distance, inputs));
                }
            }
        }
        best.map(|(_, inputs)| inputs).ok_or_else(|| format!("no input vector sets the output to {}", state.output as u8))
    }

    // liberty when of the other inputs, or none for a one-input cell
    pub fn when(&self, side: &[(usize, bool)]) -> Option<String> {
        if side.is_empty() {
            return None;
        }
        Some(side.iter().map(|(index, value)| format!("{}{}", if *value { "" } else { "!" }, self.inputs[*index])).collect::<Vec<_>>().join("&"))
    }

    // liberty when of a whole state, the output included where it holds
    pub fn state_when(&self, state: &State) -> String {
        let mut terms: Vec<String> = self.inputs.iter().zip(&state.inputs).map(|(name, value)| format!("{}{name}", if *value { "" } else { "!" })).collect();
        if self.is_stateful() {
            if let Some(output) = &self.output {
                terms.push(format!("{}{output}", if state.output { "" } else { "!" }));
            }
        }
        terms.join("&")
    }

    // liberty statetable rows: L, H or N (hold) for every input vector
    pub fn statetable(&self) -> Result<Vec<(Vec<bool>, char)>, String> {
        let mut rows = Vec::new();
        for inputs in self.vectors() {
            let low = self.next(&inputs, false)?;
            let high = self.next(&inputs, true)?;
            let value = match (low, high) {
                (false, false) => 'L',
                (true, true) => 'H',
                (false, true) => 'N',
                (true, false) => return Err("a state that inverts itself has no statetable".to_string()),
            };
            rows.push((inputs, value));
        }
        Ok(rows)
    }
}
