use crate::cells::{self, Cell};
use crate::characterise::{self, slowest};
use crate::corner::{self, Corner};
use crate::grid::{same, Grid};
use crate::libread::{self, Group};
use crate::sim::{self, Job};
use serde::Deserialize;
use std::path::{Path, PathBuf};

// a Liberty entry must lie within the greater of this share of the fine figure and ALLOWED_SECONDS of it
pub const ALLOWED_SHARE: f64 = 0.05;
pub const ALLOWED_SECONDS: f64 = 2e-12;

const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EntriesFile {
    largest_step_ps: f64,
    entry: Vec<Entry>,
}

// one table entry: the table of the timing group of `pin` under `when`, at an index point (ns, pF)
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub corner: String,
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
    pub table: String,
    pub slew: f64,
    pub load: f64,
}

impl Entry {
    pub fn is_delay(&self) -> bool {
        self.table.starts_with("cell_")
    }

    fn output_rise(&self) -> bool {
        self.table.contains("rise")
    }

    pub fn describe(&self) -> String {
        let when = self.when.as_deref().map(|when| format!(" when {when}")).unwrap_or_default();
        format!("{} at {}, {}{when}, {} at {} ns and {} pF", self.cell, self.corner, self.pin, self.table, self.slew, self.load)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    // seconds
    pub liberty: f64,
    pub fine: f64,
    pub error: f64,
    pub allowed: f64,
}

impl Judged {
    pub fn holds(&self) -> bool {
        self.error <= self.allowed
    }

    pub fn share(&self) -> f64 {
        self.error / self.fine.abs()
    }
}

pub fn judge(liberty: f64, fine: f64) -> Judged {
    Judged { liberty, fine, error: (liberty - fine).abs(), allowed: (ALLOWED_SHARE * fine.abs()).max(ALLOWED_SECONDS) }
}

// the largest step in seconds and the entries
pub fn read_entries(path: &Path) -> Result<(f64, Vec<Entry>), String> {
    let file = path.display();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    let read: EntriesFile = toml::from_str(&text).map_err(|error| format!("{file}: {error}"))?;
    if !(read.largest_step_ps > 0.0) {
        return Err(format!("{file}: largest_step_ps {} is not a positive time", read.largest_step_ps));
    }
    if read.entry.is_empty() {
        return Err(format!("{file}: no [[entry]]"));
    }
    for (number, entry) in read.entry.iter().enumerate() {
        if !TABLES.contains(&entry.table.as_str()) {
            return Err(format!("{file}: entry {}: table {} is not one of {}", number + 1, entry.table, TABLES.join(", ")));
        }
        if !(entry.slew > 0.0) || !(entry.load > 0.0) {
            return Err(format!("{file}: entry {}: slew {} ns and load {} pF must be positive", number + 1, entry.slew, entry.load));
        }
    }
    Ok((read.largest_step_ps * 1e-12, read.entry))
}

// the entry's value in seconds from a parsed library, which must hold it at an index point
pub fn liberty_value(library: &Group, file: &str, entry: &Entry) -> Result<f64, String> {
    let what = entry.describe();
    let cell = library.group("cell", &entry.cell).ok_or_else(|| format!("{file}: no cell {}, for {what}", entry.cell))?;
    let mut found = Vec::new();
    for pin in cell.groups_named("pin").filter(|pin| pin.simple("direction") == Some("output")) {
        for timing in pin.groups_named("timing") {
            if timing.simple("related_pin") == Some(entry.pin.as_str()) && timing.simple("when") == entry.when.as_deref() {
                found.push(timing);
            }
        }
    }
    let timing = match found.as_slice() {
        [timing] => *timing,
        [] => return Err(format!("{file}:{}: cell {} has no timing group of {}", cell.line, entry.cell, what)),
        [_, second, ..] => return Err(format!("{file}:{}: a second timing group of {what}", second.line)),
    };
    let group = timing.groups_named(&entry.table).next().ok_or_else(|| format!("{file}:{}: the timing group has no {}, for {what}", timing.line, entry.table))?;
    let table = libread::table(group, &libread::templates(library), file)?;
    if table.variable_2 != LOAD_VARIABLE {
        return Err(format!("{file}:{}: {} is indexed by {} and {}, not by input transition and then load", table.line, entry.table, table.variable_1, table.variable_2));
    }
    let row = table.index_1.iter().position(|value| same(*value, entry.slew)).ok_or_else(|| format!("{file}:{}: {} ns is not a point of index_1, for {what}", table.line, entry.slew))?;
    let column = table.index_2.iter().position(|value| same(*value, entry.load)).ok_or_else(|| format!("{file}:{}: {} pF is not a point of index_2, for {what}", table.line, entry.load))?;
    Ok(table.values[row][column] * 1e-9)
}

// the arcs whose slowest gives the entry
pub fn members(cell: &Cell, entry: &Entry) -> Result<Vec<usize>, String> {
    let pin = cell.inputs.iter().position(|input| input == &entry.pin).ok_or_else(|| format!("{} has no input {}", cell.name, entry.pin))?;
    let arcs = cell.arcs()?;
    let members: Vec<usize> = (0..arcs.len()).filter(|&index| arcs[index].pin == pin && cell.when(&arcs[index].side()) == entry.when && arcs[index].output_rise == entry.output_rise()).collect();
    if members.is_empty() {
        return Err(format!("{} has no arc for {}", cell.name, entry.describe()));
    }
    Ok(members)
}

// the greatest error as a share of its fine figure among the judged entries of one kind
pub fn worst(judged: &[(Entry, Judged)], delays: bool) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, (entry, figures)) in judged.iter().enumerate() {
        if entry.is_delay() == delays && best.is_none_or(|kept| figures.share() > judged[kept].1.share()) {
            best = Some(index);
        }
    }
    best
}

pub struct Options {
    pub entries: PathBuf,
    pub corners: PathBuf,
    pub cells: PathBuf,
    pub netlists: PathBuf,
    // the folder of the Liberty files, ncl_CORNER.lib
    pub lib: PathBuf,
    pub run: PathBuf,
}

// one entry at the fixed step: the fine figure in seconds
fn simulate(entry: &Entry, cell: &Cell, corner: &Corner, netlist_path: &Path, step: f64, folder: &Path, stem: &str) -> Result<f64, String> {
    let (netlist, netlist_path) = characterise::netlist_of(cell, netlist_path)?;
    let arcs = cell.arcs()?;
    let states = cell.stable_states()?;
    let members = members(cell, entry)?;
    let grid = Grid { slews: vec![entry.slew], loads: vec![entry.load] };
    let jobs = members.iter().map(|&arc| Job::Arc { arc, slew: 0, load: 0 }).collect();
    let deck = sim::fixed_step(cell, corner, &netlist_path, &netlist.ports, &grid, &arcs, &states, jobs, step)?;
    let (log, log_path) = sim::run(&deck.text, folder, stem)?;
    let results = sim::parse(&log, &log_path.display().to_string(), cell, corner, &grid, &arcs, &states, &deck.jobs)?;
    let (_, figures) = slowest(&members, &results, 0, 0)?;
    Ok(if entry.is_delay() { figures.delay } else { figures.transition })
}

// every entry against its Liberty file, each judged
pub fn check(options: &Options) -> Result<Vec<(Entry, Judged)>, String> {
    let (step, entries) = read_entries(&options.entries)?;
    let cells = cells::read(&options.cells)?;
    let mut libraries: Vec<(String, Group, String)> = Vec::new();
    let mut judged = Vec::new();
    eprintln!("fine step: {} entries at a largest step of {} ps", entries.len(), step * 1e12);
    for (number, entry) in entries.iter().enumerate() {
        let cell = cells.iter().find(|cell| cell.name == entry.cell).ok_or_else(|| format!("{}: no cell {}", options.cells.display(), entry.cell))?;
        let corner = corner::read(&options.corners, std::slice::from_ref(&entry.corner))?.remove(0);
        if !libraries.iter().any(|(name, _, _)| name == &corner.name) {
            let path = options.lib.join(format!("ncl_{}.lib", corner.name));
            let file = path.display().to_string();
            let text = std::fs::read_to_string(&path).map_err(|error| format!("{file}: {error}"))?;
            libraries.push((corner.name.clone(), libread::parse(&text, &file)?, file));
        }
        let (_, library, file) = libraries.iter().find(|(name, _, _)| name == &corner.name).unwrap();
        let liberty = liberty_value(library, file, entry)?;
        let netlist = options.netlists.join(format!("{}.spice", cell.name));
        let fine = simulate(entry, cell, &corner, &netlist, step, &options.run, &format!("entry{}", number + 1))?;
        let figures = judge(liberty, fine);
        eprintln!(
            "fine step: [{}/{}] {}: Liberty {:.2} ps, fine {:.2} ps, off {:.2} ps against {:.2} ps{}",
            number + 1,
            entries.len(),
            entry.describe(),
            liberty * 1e12,
            fine * 1e12,
            figures.error * 1e12,
            figures.allowed * 1e12,
            if figures.holds() { "" } else { ", outside" }
        );
        judged.push((entry.clone(), figures));
    }

    for (delays, kind) in [(true, "delay"), (false, "transition")] {
        if let Some(index) = worst(&judged, delays) {
            let (entry, figures) = &judged[index];
            eprintln!("fine step: largest {kind} error {:.2}% ({:.2} ps), {}", figures.share() * 100.0, figures.error * 1e12, entry.describe());
        }
    }
    let outside = judged.iter().filter(|(_, figures)| !figures.holds()).count();
    eprintln!("fine step: {outside} of {} entries outside {}% or {} ps", judged.len(), ALLOWED_SHARE * 100.0, ALLOWED_SECONDS * 1e12);
    Ok(judged)
}
