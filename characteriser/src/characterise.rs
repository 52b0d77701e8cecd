use crate::cells::{Arc, Cell, State};
use crate::corner::Corner;
use crate::grid::{self, Grid, Sweep};
use crate::netlist;
use crate::sim::{self, Results};
use std::path::Path;

// watts; a state's leakage under this is the operating point's rounding residue (about 1e-17 A on a supply), as in a
// tie cell, whose devices have no voltage across them, and is written as 0
pub const LEAKAGE_RESOLUTION: f64 = 1e-15;

fn resolved(power: f64) -> f64 {
    if power.abs() < LEAKAGE_RESOLUTION {
        0.0
    } else {
        power
    }
}

// the grid point that pin capacitances and the Verilog delays are taken at
pub const REFERENCE_SLEW: f64 = 0.04;
pub const REFERENCE_LOAD: f64 = 0.005;

#[derive(Debug, Clone, PartialEq)]
pub struct Tables {
    // [slew][load]: ns, ns, pJ
    pub delay: Vec<Vec<f64>>,
    pub transition: Vec<Vec<f64>>,
    pub energy: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub pin: usize,
    pub when: Option<String>,
    pub sense: Sense,
    pub rise: Option<Tables>,
    pub fall: Option<Tables>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    // nW
    pub power: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Characterised {
    pub cell: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub groups: Vec<TimingGroup>,
    // pF, rise and fall, by input
    pub capacitance: Vec<(f64, f64)>,
    pub leakage: Vec<Leakage>,
    pub runs: usize,
}

#[derive(Debug)]
pub struct Prepared {
    pub sweep: Sweep,
    pub arcs: Vec<Arc>,
    pub states: Vec<State>,
    pub deck: sim::Deck,
}

// the extracted netlist with every pin of the cell, and its full path for a deck run in another folder
pub fn netlist_of(cell: &Cell, netlist_path: &Path) -> Result<(netlist::Netlist, std::path::PathBuf), String> {
    let mut pins = cell.inputs.clone();
    pins.extend(cell.output.clone());
    pins.extend(cell.constants().iter().map(|(pin, _)| pin.clone()));
    let netlist = netlist::read(netlist_path, &cell.name, &pins, cell.output.as_deref())?;
    let full = std::fs::canonicalize(netlist_path).map_err(|error| format!("{}: {error}", netlist_path.display()))?;
    Ok((netlist, full))
}

// a committed grid is swept as it is, otherwise the candidate grid is swept and searched for bends
pub fn prepare(cell: &Cell, corner: &Corner, netlist_path: &Path, committed: Option<&Grid>) -> Result<Prepared, String> {
    let (netlist, netlist_path) = netlist_of(cell, netlist_path)?;
    let candidates = Grid::candidates(netlist.output_nfet_width);
    let sweep = match committed {
        Some(committed) => Sweep::committed(&candidates, committed, REFERENCE_SLEW, REFERENCE_LOAD),
        None => Sweep::search(candidates, REFERENCE_SLEW, REFERENCE_LOAD),
    };
    let arcs = cell.arcs()?;
    let states = cell.stable_states()?;
    let deck = sim::deck(cell, corner, &netlist_path, &netlist.ports, &sweep.grid, &sweep.points, &arcs, &states)?;
    Ok(Prepared { sweep, arcs, states, deck })
}

// the index of a stable state equal to the one after an arc
fn after_state(arc: &Arc, states: &[State]) -> Result<usize, String> {
    let mut inputs = arc.before.inputs.clone();
    inputs[arc.pin] = !inputs[arc.pin];
    states.iter().position(|state| state.inputs == inputs && state.output == arc.output_rise).ok_or_else(|| "an arc ends in no stable state".to_string())
}

// per point, the figures of the slowest arc among those given
pub fn slowest(members: &[usize], results: &Results, slew: usize, load: usize) -> Result<(usize, sim::ArcFigures), String> {
    let mut best: Option<(usize, sim::ArcFigures)> = None;
    for &arc in members {
        let figures = *results.arcs.get(&(arc, slew, load)).ok_or_else(|| format!("no result for arc {arc} at point {slew},{load}"))?;
        if best.is_none_or(|(_, kept)| figures.delay > kept.delay) {
            best = Some((arc, figures));
        }
    }
    best.ok_or_else(|| "a timing group without arcs".to_string())
}

pub fn assemble(cell: &Cell, corner: &Corner, prepared: &Prepared, results: &Results) -> Result<Characterised, String> {
    let sweep = &prepared.sweep;
    let grid = &sweep.grid;
    let arcs = &prepared.arcs;
    let states = &prepared.states;
    let vdd = corner.vdd;

    // a tie cell has its one state's leakage and nothing else
    if !cell.constants().is_empty() {
        let power = results.leakage.get(&0).copied().ok_or("no leakage of a state")?;
        return Ok(Characterised {
            cell: cell.name.clone(),
            slews: Vec::new(),
            loads: Vec::new(),
            groups: Vec::new(),
            capacitance: Vec::new(),
            leakage: vec![Leakage { when: String::new(), power: resolved(power) * 1e9 }],
            runs: prepared.deck.jobs.len(),
        });
    }

    // groups by pin and the other inputs
    let mut keys: Vec<(usize, Vec<(usize, bool)>)> = Vec::new();
    for arc in arcs {
        let key = (arc.pin, arc.side());
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    keys.sort();

    // tables over the kept points, or over the whole grid for the search
    let (slews, loads): (Vec<usize>, Vec<usize>) = match &sweep.kept {
        Some((slews, loads)) => (slews.clone(), loads.clone()),
        None => ((0..grid.slews.len()).collect(), (0..grid.loads.len()).collect()),
    };
    let tables = |members: &[usize], output_rise: bool| -> Result<Tables, String> {
        let mut delay = vec![vec![0.0; loads.len()]; slews.len()];
        let mut transition = delay.clone();
        let mut energy = delay.clone();
        for (row, &slew) in slews.iter().enumerate() {
            for (column, &load) in loads.iter().enumerate() {
                let (arc, figures) = slowest(members, results, slew, load)?;
                let leak = results.leakage.get(&after_state(&arcs[arc], states)?).copied().ok_or("no leakage of a state")?;
                let charged = if output_rise { grid.loads[load] * 1e-12 * vdd * vdd } else { 0.0 };
                delay[row][column] = figures.delay * 1e9;
                transition[row][column] = figures.transition * 1e9;
                energy[row][column] = (figures.supply_energy - charged - leak * figures.window) * 1e12;
            }
        }
        Ok(Tables { delay, transition, energy })
    };

    let mut groups = Vec::new();
    for (pin, side) in &keys {
        let members = |rise: bool| -> Vec<usize> { (0..arcs.len()).filter(|&index| arcs[index].pin == *pin && arcs[index].side() == *side && arcs[index].output_rise == rise).collect() };
        let rising = members(true);
        let falling = members(false);
        let senses: Vec<bool> = rising.iter().chain(&falling).map(|&index| arcs[index].input_rise == arcs[index].output_rise).collect();
        let sense = if senses.iter().all(|same| *same) {
            Sense::Positive
        } else if senses.iter().all(|same| !*same) {
            Sense::Negative
        } else {
            Sense::Non
        };
        groups.push(TimingGroup {
            pin: *pin,
            when: cell.when(side),
            sense,
            rise: if rising.is_empty() { None } else { Some(tables(&rising, true)?) },
            fall: if falling.is_empty() { None } else { Some(tables(&falling, false)?) },
        });
    }

    // bend points of the delay and transition tables
    let (kept_slews, kept_loads) = match &sweep.kept {
        Some(kept) => kept.clone(),
        None => {
            let mut bent: Vec<Vec<Vec<f64>>> = Vec::new();
            for group in &groups {
                for tables in group.rise.iter().chain(group.fall.iter()) {
                    bent.push(tables.delay.iter().map(|row| row.iter().map(|value| value * 1e-9).collect()).collect());
                    bent.push(tables.transition.iter().map(|row| row.iter().map(|value| value * 1e-9).collect()).collect());
                }
            }
            let (kept_slews, kept_loads) = grid::keep(grid, &bent);
            let pick = |table: &Vec<Vec<f64>>| -> Vec<Vec<f64>> { kept_slews.iter().map(|&slew| kept_loads.iter().map(|&load| table[slew][load]).collect()).collect() };
            for group in &mut groups {
                for tables in group.rise.iter_mut().chain(group.fall.iter_mut()) {
                    *tables = Tables { delay: pick(&tables.delay), transition: pick(&tables.transition), energy: pick(&tables.energy) };
                }
            }
            (kept_slews, kept_loads)
        }
    };

    // charge over swing at the reference point, the greatest over the pin's arcs
    let (slew, load) = sweep.reference;
    let mut capacitance = Vec::new();
    for pin in 0..cell.inputs.len() {
        let mut edges = [0.0f64; 2];
        for (index, arc) in arcs.iter().enumerate().filter(|(_, arc)| arc.pin == pin) {
            let figures = results.arcs.get(&(index, slew, load)).ok_or("no result at the reference point")?;
            let edge = &mut edges[if arc.input_rise { 0 } else { 1 }];
            *edge = edge.max(figures.input_charge / vdd * 1e12);
        }
        capacitance.push((edges[0], edges[1]));
    }

    let mut leakage = Vec::new();
    for (index, state) in states.iter().enumerate() {
        let power = results.leakage.get(&index).copied().ok_or("no leakage of a state")?;
        leakage.push(Leakage { when: cell.state_when(state), power: resolved(power) * 1e9 });
    }

    Ok(Characterised {
        cell: cell.name.clone(),
        slews: kept_slews.iter().map(|&index| grid.slews[index]).collect(),
        loads: kept_loads.iter().map(|&index| grid.loads[index]).collect(),
        groups,
        capacitance,
        leakage,
        runs: prepared.deck.jobs.len(),
    })
}
