use crate::libread::{self, Group};
use std::path::Path;

// slews in ns (20 to 80%), loads in pF
pub const SLEW_LEAST: f64 = 0.01;
pub const SLEW_MOST: f64 = 1.5;
pub const LOAD_LEAST: f64 = 0.0005;
// load per um of output nfet at which the output slew nears the slew bound
pub const LOAD_PER_NFET_UM: f64 = 0.28;
pub const BASE_POINTS: usize = 6;

// a bend point stays where leaving it out would miss by this much
pub const BEND_SHARE: f64 = 0.02;
pub const BEND_SECONDS: f64 = 1e-12;

#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

fn geometric(least: f64, most: f64, points: usize) -> Vec<f64> {
    (0..points).map(|index| least * (most / least).powf(index as f64 / (points - 1) as f64)).map(round).collect()
}

fn round(value: f64) -> f64 {
    let digits = 4 - value.abs().log10().ceil() as i32;
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

impl Grid {
    // base points at even places, candidate bend points between them
    pub fn candidates(output_nfet_width: f64) -> Grid {
        let load_most = round(LOAD_PER_NFET_UM * output_nfet_width);
        Grid { slews: geometric(SLEW_LEAST, SLEW_MOST, 2 * BASE_POINTS - 1), loads: geometric(LOAD_LEAST, load_most, 2 * BASE_POINTS - 1) }
    }

    pub fn nearest(&self, slew: f64, load: f64) -> (usize, usize) {
        (nearest(&self.slews, slew), nearest(&self.loads, load))
    }
}

pub fn nearest(values: &[f64], value: f64) -> usize {
    let mut best = 0;
    for index in 1..values.len() {
        if (values[index] - value).abs() < (values[best] - value).abs() {
            best = index;
        }
    }
    best
}

// whether a candidate between two kept neighbours differs from their straight line
fn bends(x: [f64; 3], y: [f64; 3]) -> bool {
    let line = y[0] + (y[2] - y[0]) * (x[1] - x[0]) / (x[2] - x[0]);
    let miss = (line - y[1]).abs();
    miss > BEND_SHARE * y[1].abs() && miss > BEND_SECONDS
}

// keeps the base points and each candidate where some table bends; tables are [slew][load] on the candidate grid
pub fn keep(grid: &Grid, tables: &[Vec<Vec<f64>>]) -> (Vec<usize>, Vec<usize>) {
    let base = |count: usize| -> Vec<usize> { (0..count).filter(|index| index % 2 == 0).collect() };
    let mut slews = base(grid.slews.len());
    let mut loads = base(grid.loads.len());
    for middle in (1..grid.slews.len()).step_by(2) {
        let bent = tables.iter().any(|table| {
            loads.iter().any(|&load| bends([grid.slews[middle - 1], grid.slews[middle], grid.slews[middle + 1]], [table[middle - 1][load], table[middle][load], table[middle + 1][load]]))
        });
        if bent {
            slews.push(middle);
        }
    }
    slews.sort();
    for middle in (1..grid.loads.len()).step_by(2) {
        let bent = tables.iter().any(|table| {
            slews.iter().any(|&slew| bends([grid.loads[middle - 1], grid.loads[middle], grid.loads[middle + 1]], [table[slew][middle - 1], table[slew][middle], table[slew][middle + 1]]))
        });
        if bent {
            loads.push(middle);
        }
    }
    loads.sort();
    (slews, loads)
}

// index values equal but for rounding in the last digits
pub fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

// the axes that a run simulates, the points on them, and which of them its tables keep
#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub grid: Grid,
    pub points: Vec<(usize, usize)>,
    // the indices written; None keeps the base points and searches the candidates for bends
    pub kept: Option<(Vec<usize>, Vec<usize>)>,
    // where pin capacitance is read
    pub reference: (usize, usize),
}

impl Sweep {
    pub fn search(candidates: Grid, reference_slew: f64, reference_load: f64) -> Sweep {
        let reference = candidates.nearest(reference_slew, reference_load);
        let points = (0..candidates.slews.len()).flat_map(|slew| (0..candidates.loads.len()).map(move |load| (slew, load))).collect();
        Sweep { grid: candidates, points, kept: None, reference }
    }

    // the committed grid alone, and the candidate grid's reference point beside it where the committed grid lacks
    // it, so that pin capacitance is read where the search reads it
    pub fn committed(candidates: &Grid, committed: &Grid, reference_slew: f64, reference_load: f64) -> Sweep {
        let (slew, load) = candidates.nearest(reference_slew, reference_load);
        let (slews, kept_slews, reference_slew) = merged(&committed.slews, candidates.slews[slew]);
        let (loads, kept_loads, reference_load) = merged(&committed.loads, candidates.loads[load]);
        let mut points: Vec<(usize, usize)> = kept_slews.iter().flat_map(|&slew| kept_loads.iter().map(move |&load| (slew, load))).collect();
        if !points.contains(&(reference_slew, reference_load)) {
            points.push((reference_slew, reference_load));
        }
        Sweep { grid: Grid { slews, loads }, points, kept: Some((kept_slews, kept_loads)), reference: (reference_slew, reference_load) }
    }
}

// an index with one more value: the values in order, where the given ones went and where the added one is
fn merged(values: &[f64], extra: f64) -> (Vec<f64>, Vec<usize>, usize) {
    let mut all = values.to_vec();
    if !values.iter().any(|value| same(*value, extra)) {
        all.push(extra);
        all.sort_by(|a, b| a.total_cmp(b));
    }
    let position = |value: f64| all.iter().position(|other| same(*other, value)).unwrap();
    (all.clone(), values.iter().map(|value| position(*value)).collect(), position(extra))
}

// the timing and power tables of a cell, whose one grid a committed Liberty file gives
const TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"];
const SLEW_VARIABLES: [&str; 2] = ["input_net_transition", "input_transition_time"];
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

pub struct Committed {
    library: Group,
    file: String,
}

impl Committed {
    pub fn read(path: &Path, corner: &str) -> Result<Committed, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}; the committed index grids of corner {corner} are read from it"))?;
        let library = libread::parse(&text, &file)?;
        let name = format!("ncl_{corner}");
        if library.name != "library" || library.args.first() != Some(&name) {
            return Err(format!("{file}:{}: the file holds {} ({}), not library ({name})", library.line, library.name, library.args.join(", ")));
        }
        Ok(Committed { library, file })
    }

    pub fn grid(&self, cell: &str) -> Result<Grid, String> {
        let file = &self.file;
        let group = self
            .library
            .group("cell", cell)
            .ok_or_else(|| format!("{file}: cell {cell} is not in the file, so it has no committed grid; make liberty gives a new cell its first"))?;
        let templates = libread::templates(&self.library);
        let mut found: Option<(Grid, usize)> = None;
        for pin in group.groups_named("pin") {
            for parent in pin.groups_named("timing").chain(pin.groups_named("internal_power")) {
                for table in parent.groups.iter().filter(|table| TABLES.contains(&table.name.as_str())) {
                    let line = table.line;
                    // the templates hold placeholder indices, so every table must carry its own
                    for index in ["index_1", "index_2"] {
                        if table.attribute(index).is_none() {
                            return Err(format!("{file}:{line}: {} of cell {cell} has no {index} of its own", table.name));
                        }
                    }
                    let read = libread::table(table, &templates, file)?;
                    if !SLEW_VARIABLES.contains(&read.variable_1.as_str()) || read.variable_2 != LOAD_VARIABLE {
                        return Err(format!("{file}:{line}: {} of cell {cell} is indexed by {} and {}, not by input transition and then load", table.name, read.variable_1, read.variable_2));
                    }
                    for (index, values) in [("index_1", &read.index_1), ("index_2", &read.index_2)] {
                        if values.iter().any(|value| !(*value > 0.0)) || values.windows(2).any(|pair| !(pair[1] > pair[0])) {
                            return Err(format!("{file}:{line}: {index} of {} of cell {cell} is not a rising list of positive values", table.name));
                        }
                    }
                    let grid = Grid { slews: read.index_1, loads: read.index_2 };
                    match &found {
                        None => found = Some((grid, line)),
                        Some((first, first_line)) if *first != grid => {
                            return Err(format!("{file}:{line}: {} of cell {cell} has a grid other than that of the table on line {first_line}", table.name));
                        }
                        Some(_) => {}
                    }
                }
            }
        }
        found.map(|(grid, _)| grid).ok_or_else(|| format!("{file}:{}: cell {cell} has no timing or power table", group.line))
    }
}
