use crate::cells::{Arc, Cell, State};
use crate::corner::{self, Corner};
use crate::grid::Grid;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

// seconds; the state is forced at 0, the side state is set at FORCE_END and the arc starts at ARC_START
const FORCE_END: f64 = 0.2e-9;
const SETTING_RAMP: f64 = 0.02e-9;
const ARC_START: f64 = 0.5e-9;
// output settling after the input ramp ends: a constant and a share for each pF of load
const TAIL: f64 = 1.5e-9;
const TAIL_PER_PF: f64 = 100e-9;
// a ramp of 20 to 80% slew s runs from rail to rail in s / 0.6
const RAMP_PER_SLEW: f64 = 1.0 / 0.6;
// the least count of steps in a run, and where before its end the last levels are read
const STEPS_LEAST: f64 = 300.0;
// an arc whose output edge (20 to 80%) is shorter than this many of its run's largest steps is run again with the
// largest step at that share of the edge, because the measures interpolate between steps
pub const EDGE_STEPS: f64 = 20.0;
const END_SHARE: f64 = 0.999;
// levels before and after an arc must lie within this share of the rail
const SETTLED_SHARE: f64 = 0.1;

#[derive(Debug, Clone, PartialEq)]
pub enum Job {
    Arc { arc: usize, slew: usize, load: usize },
    Leakage { state: usize },
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcFigures {
    // seconds
    pub delay: f64,
    pub transition: f64,
    // joules drawn from VPWR and VPB, and coulombs through the input's source
    pub supply_energy: f64,
    pub input_charge: f64,
    pub window: f64,
}

#[derive(Debug, Clone, Default)]
pub struct Results {
    pub arcs: BTreeMap<(usize, usize, usize), ArcFigures>,
    // watts, by stable state
    pub leakage: BTreeMap<usize, f64>,
}

#[derive(Debug)]
pub struct Deck {
    pub text: String,
    pub jobs: Vec<Job>,
    // the circuit before .control, which a second deck of the same cell and corner repeats
    pub head: String,
    // the largest step of each arc job, where it is less than a share of the run; None for the share alone
    pub steps: Vec<Option<f64>>,
}

fn spice_name(name: &str) -> String {
    name.to_ascii_lowercase()
}

fn level(value: bool, vdd: f64) -> f64 {
    if value {
        vdd
    } else {
        0.0
    }
}

fn output_of(cell: &Cell) -> Result<&str, String> {
    match (cell.output.as_deref(), cell.constants().is_empty()) {
        (Some(output), _) => Ok(output),
        (None, false) => Ok(""),
        (None, true) => Err(format!("{} has no output to characterise", cell.name)),
    }
}

// every arc at every point, then the leakage of every stable state, each arc's largest step a share of its run
pub fn deck(cell: &Cell, corner: &Corner, netlist: &Path, ports: &[String], grid: &Grid, points: &[(usize, usize)], arcs: &[Arc], states: &[State]) -> Result<Deck, String> {
    let mut jobs = Vec::new();
    for index in 0..arcs.len() {
        for &(slew, load) in points {
            jobs.push(Job::Arc { arc: index, slew, load });
        }
    }
    for state in 0..states.len() {
        jobs.push(Job::Leakage { state });
    }
    let steps = vec![None; jobs.len()];
    let head = head(cell, corner, netlist, ports)?;
    deck_of(head, cell, corner, grid, arcs, states, jobs, steps)
}

// the arc jobs of a first deck whose output edge was shorter than EDGE_STEPS of its largest steps, each again with
// its largest step at 1 / EDGE_STEPS of that edge; None where every edge had steps enough
pub fn refine(first: &Deck, results: &Results, cell: &Cell, corner: &Corner, grid: &Grid, arcs: &[Arc], states: &[State]) -> Result<Option<Deck>, String> {
    let mut jobs = Vec::new();
    let mut steps = Vec::new();
    for (job, step) in first.jobs.iter().zip(&first.steps) {
        let Job::Arc { arc, slew, load } = job else { continue };
        let figures = results.arcs.get(&(*arc, *slew, *load)).ok_or_else(|| format!("{} at {}: no first run of arc {arc} at point {slew},{load}", cell.name, corner.name))?;
        let taken = largest_step(ramp_and_stop(grid, *slew, *load).1, *step);
        let bound = figures.transition / EDGE_STEPS;
        if bound < taken {
            jobs.push(job.clone());
            steps.push(Some(bound));
        }
    }
    if jobs.is_empty() {
        return Ok(None);
    }
    deck_of(first.head.clone(), cell, corner, grid, arcs, states, jobs, steps).map(Some)
}

// the given arc jobs with a largest step of at most `step` seconds each
pub fn fixed_step(cell: &Cell, corner: &Corner, netlist: &Path, ports: &[String], grid: &Grid, arcs: &[Arc], states: &[State], jobs: Vec<Job>, step: f64) -> Result<Deck, String> {
    let steps = vec![Some(step); jobs.len()];
    let head = head(cell, corner, netlist, ports)?;
    deck_of(head, cell, corner, grid, arcs, states, jobs, steps)
}

// seconds: the input ramp from rail to rail and the end of the transient of an arc at a grid point
fn ramp_and_stop(grid: &Grid, slew: usize, load: usize) -> (f64, f64) {
    let ramp = grid.slews[slew] * 1e-9 * RAMP_PER_SLEW;
    let load = grid.loads[load] * 1e-12;
    (ramp, ARC_START + ramp + TAIL + TAIL_PER_PF * load * 1e12)
}

fn largest_step(stop: f64, bound: Option<f64>) -> f64 {
    let share = stop / STEPS_LEAST;
    bound.map_or(share, |bound| bound.min(share))
}

fn head(cell: &Cell, corner: &Corner, netlist: &Path, ports: &[String]) -> Result<String, String> {
    let constants = cell.constants();
    let output = output_of(cell)?;
    let vdd = corner.vdd;
    let mut text = String::new();
    writeln!(text, "* characterisation of {} at {}", cell.name, corner.name).unwrap();
    for line in [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"] {
        writeln!(text, "{line}").unwrap();
    }
    for include in corner::model_includes(corner)? {
        writeln!(text, ".include {}", include.display()).unwrap();
    }
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, ".include \"{}\"", netlist.display()).unwrap();
    write!(text, ".param vdd={vdd} ramp=1e-10 cl=1e-15 held=0").unwrap();
    for pin in &cell.inputs {
        let pin = spice_name(pin);
        write!(text, " f_{pin}=0 b_{pin}=0 a_{pin}=0").unwrap();
    }
    writeln!(text).unwrap();
    let nodes: Vec<String> = ports.iter().map(|port| spice_name(port)).collect();
    writeln!(text, "xdut {} {}", nodes.join(" "), cell.name).unwrap();
    writeln!(text, "vvgnd vgnd 0 0\nvvnb vnb 0 0\nvvpb vpb 0 {{vdd}}\nvvpwr vpwr 0 {{vdd}}").unwrap();
    for pin in &cell.inputs {
        let pin = spice_name(pin);
        writeln!(
            text,
            "v{pin} {pin} 0 pwl(0 {{f_{pin}}} {FORCE_END:e} {{f_{pin}}} {:e} {{b_{pin}}} {ARC_START:e} {{b_{pin}}} {{{ARC_START:e}+ramp}} {{a_{pin}}})",
            FORCE_END + SETTING_RAMP
        )
        .unwrap();
    }
    let output = spice_name(output);
    if constants.is_empty() {
        writeln!(text, "cload {output} 0 {{cl}}\n.nodeset v({output})={{held}}").unwrap();
    } else {
        let levels: Vec<String> = constants.iter().map(|(pin, value)| format!("v({})={}", spice_name(pin), level(*value, vdd))).collect();
        writeln!(text, ".nodeset {}", levels.join(" ")).unwrap();
    }
    // a tight truncation tolerance keeps steps short on edges and long elsewhere
    writeln!(text, ".option method=gear trtol=1").unwrap();
    Ok(text)
}

fn deck_of(head: String, cell: &Cell, corner: &Corner, grid: &Grid, arcs: &[Arc], states: &[State], jobs: Vec<Job>, steps: Vec<Option<f64>>) -> Result<Deck, String> {
    let constants = cell.constants();
    let output = spice_name(output_of(cell)?);
    let vdd = corner.vdd;
    let mut text = head.clone();
    writeln!(text, ".control").unwrap();
    for (number, (job, bound)) in jobs.iter().zip(&steps).enumerate() {
        match job {
            Job::Arc { arc, slew, load } => {
                let arc = &arcs[*arc];
                let (ramp, stop) = ramp_and_stop(grid, *slew, *load);
                let load = grid.loads[*load] * 1e-12;
                let force = cell.force(&arc.before)?;
                writeln!(text, "alterparam ramp={ramp:e}\nalterparam cl={load:e}\nalterparam held={}", level(arc.before.output, vdd)).unwrap();
                for (pin, name) in cell.inputs.iter().enumerate() {
                    let name = spice_name(name);
                    let before = arc.before.inputs[pin];
                    let after = if pin == arc.pin { !before } else { before };
                    writeln!(text, "alterparam f_{name}={}\nalterparam b_{name}={}\nalterparam a_{name}={}", level(force[pin], vdd), level(before, vdd), level(after, vdd)).unwrap();
                }
                let largest = largest_step(stop, *bound);
                let step = (ramp / 20.0).clamp(1e-12, 10e-12);
                let pin = spice_name(&cell.inputs[arc.pin]);
                let input_edge = if arc.input_rise { "rise" } else { "fall" };
                let output_edge = if arc.output_rise { "rise" } else { "fall" };
                let (first, second) = if arc.output_rise { (0.2, 0.8) } else { (0.8, 0.2) };
                writeln!(text, "reset\ntran {step:e} {stop:e} 0 {largest:e}").unwrap();
                writeln!(text, "meas tran m_delay trig v({pin}) val={} {input_edge}=1 td={ARC_START:e} targ v({output}) val={} {output_edge}=1 td={ARC_START:e}", vdd / 2.0, vdd / 2.0).unwrap();
                writeln!(text, "meas tran m_transition trig v({output}) val={} {output_edge}=1 td={ARC_START:e} targ v({output}) val={} {output_edge}=1 td={ARC_START:e}", first * vdd, second * vdd).unwrap();
                writeln!(text, "meas tran m_vpwr integ i(vvpwr) from={ARC_START:e} to={stop:e}").unwrap();
                writeln!(text, "meas tran m_vpb integ i(vvpb) from={ARC_START:e} to={stop:e}").unwrap();
                writeln!(text, "meas tran m_input integ i(v{pin}) from={ARC_START:e} to={stop:e}").unwrap();
                writeln!(text, "meas tran m_before find v({output}) at={ARC_START:e}").unwrap();
                writeln!(text, "meas tran m_after find v({output}) at={:e}", stop * END_SHARE).unwrap();
                writeln!(text, "echo \"@ {number} {stop:e}\"").unwrap();
                for name in ["m_delay", "m_transition", "m_vpwr", "m_vpb", "m_input", "m_before", "m_after"] {
                    writeln!(text, "print {name}").unwrap();
                }
                writeln!(text, "destroy all").unwrap();
            }
            Job::Leakage { state } => {
                // an operating point of the state itself, the held output set by the nodeset
                let state = &states[*state];
                for (pin, name) in cell.inputs.iter().enumerate() {
                    let name = spice_name(name);
                    let value = level(state.inputs[pin], vdd);
                    writeln!(text, "alterparam f_{name}={value}\nalterparam b_{name}={value}\nalterparam a_{name}={value}").unwrap();
                }
                writeln!(text, "alterparam held={}\nalterparam cl=1e-15\nreset\nop", level(state.output, vdd)).unwrap();
                let mut names = vec!["m_vpwr".to_string(), "m_vpb".to_string()];
                writeln!(text, "let m_vpwr = i(vvpwr)\nlet m_vpb = i(vvpb)").unwrap();
                if constants.is_empty() {
                    writeln!(text, "let m_after = v({output})").unwrap();
                    names.push("m_after".to_string());
                }
                for (pin, _) in constants {
                    let pin = spice_name(pin);
                    writeln!(text, "let m_after_{pin} = v({pin})").unwrap();
                    names.push(format!("m_after_{pin}"));
                }
                writeln!(text, "echo \"@ {number} 0\"").unwrap();
                for name in names {
                    writeln!(text, "print {name}").unwrap();
                }
                writeln!(text, "destroy all").unwrap();
            }
        }
    }
    writeln!(text, "quit\n.endc\n.end").unwrap();
    Ok(Deck { text, jobs, head, steps })
}

fn settled(value: f64, high: bool, vdd: f64) -> bool {
    let target = level(high, vdd);
    (value - target).abs() <= SETTLED_SHARE * vdd
}

// reads what the deck printed; every job must have every figure
pub fn parse(log: &str, log_name: &str, cell: &Cell, corner: &Corner, grid: &Grid, arcs: &[Arc], states: &[State], jobs: &[Job]) -> Result<Results, String> {
    let mut printed: BTreeMap<usize, (f64, BTreeMap<String, f64>)> = BTreeMap::new();
    let mut current: Option<usize> = None;
    for (number, line) in log.lines().enumerate() {
        let trimmed = line.trim();
        let at = format!("{log_name}:{}", number + 1);
        if let Some(rest) = trimmed.strip_prefix("@ ") {
            let words: Vec<&str> = rest.split_whitespace().collect();
            let (Some(index), Some(stop)) = (words.first().and_then(|word| word.parse::<usize>().ok()), words.get(1).and_then(|word| word.parse::<f64>().ok())) else {
                return Err(format!("{at}: cannot read the run marker '{trimmed}'"));
            };
            if index >= jobs.len() || printed.contains_key(&index) {
                return Err(format!("{at}: run {index} is not expected"));
            }
            printed.insert(index, (stop, BTreeMap::new()));
            current = Some(index);
            continue;
        }
        if trimmed.starts_with("Error") || trimmed.starts_with("error") || trimmed.contains("fatal") {
            if trimmed.starts_with("Error: measure") {
                continue;
            }
            return Err(format!("{at}: ngspice: {trimmed}"));
        }
        if let Some((name, value)) = trimmed.split_once(" = ") {
            let name = name.trim();
            if name.starts_with("m_") && !value.contains(' ') {
                let Some(index) = current else {
                    return Err(format!("{at}: '{trimmed}' before any run"));
                };
                let value: f64 = value.trim().parse().map_err(|_| format!("{at}: cannot read '{trimmed}'"))?;
                printed.get_mut(&index).unwrap().1.insert(name.to_string(), value);
            }
        }
    }

    let vdd = corner.vdd;
    let output = cell.output.as_deref().unwrap_or("");
    let mut results = Results::default();
    for (index, job) in jobs.iter().enumerate() {
        let Some((stop, values)) = printed.get(&index) else {
            return Err(format!("{log_name}: run {index} of {} printed nothing; ngspice stopped early", jobs.len()));
        };
        let get = |name: &str, what: &str| -> Result<f64, String> { values.get(name).copied().ok_or_else(|| format!("{log_name}: {} at {}: run {index}: {what}", cell.name, corner.name)) };
        match job {
            Job::Arc { arc, slew, load } => {
                let arc_ = &arcs[*arc];
                let pin = &cell.inputs[arc_.pin];
                let point = format!("{pin} {} at slew {} ns and load {} pF", if arc_.input_rise { "rising" } else { "falling" }, grid.slews[*slew], grid.loads[*load]);
                let before = get("m_before", &format!("{output} not measured before {point}"))?;
                if !settled(before, !arc_.output_rise, vdd) {
                    return Err(format!("{log_name}: {} at {}: {output} is at {before:.3} V before {point}, not at its held rail", cell.name, corner.name));
                }
                let delay = get("m_delay", &format!("{output} never crosses 50% after {point}"))?;
                let transition = get("m_transition", &format!("{output} never crosses 20% and 80% after {point}"))?;
                let after = get("m_after", &format!("{output} not measured after {point}"))?;
                if !settled(after, arc_.output_rise, vdd) {
                    return Err(format!("{log_name}: {} at {}: {output} ends at {after:.3} V after {point}, not at its new rail", cell.name, corner.name));
                }
                if !(delay > 0.0) || !(transition > 0.0) {
                    return Err(format!("{log_name}: {} at {}: delay {delay:e} s and transition {transition:e} s after {point}", cell.name, corner.name));
                }
                let supply_energy = -vdd * (get("m_vpwr", "no VPWR charge")? + get("m_vpb", "no VPB charge")?);
                let input_charge = get("m_input", "no input charge")?.abs();
                results.arcs.insert((*arc, *slew, *load), ArcFigures { delay, transition, supply_energy, input_charge, window: stop - ARC_START });
            }
            Job::Leakage { state } => {
                let state_ = &states[*state];
                if cell.constants().is_empty() {
                    let after = get("m_after", "output not measured in a leakage state")?;
                    if !settled(after, state_.output, vdd) {
                        return Err(format!("{log_name}: {} at {}: {output} is at {after:.3} V in the leakage state {}", cell.name, corner.name, cell.state_when(state_)));
                    }
                }
                for (pin, value) in cell.constants() {
                    let after = get(&format!("m_after_{}", spice_name(pin)), &format!("{pin} not measured"))?;
                    if !settled(after, *value, vdd) {
                        return Err(format!("{log_name}: {} at {}: {pin} is at {after:.3} V, not at its rail", cell.name, corner.name));
                    }
                }
                let power = -vdd * (get("m_vpwr", "no VPWR current")? + get("m_vpb", "no VPB current")?);
                results.leakage.insert(*state, power);
            }
        }
    }
    if printed.len() != jobs.len() {
        return Err(format!("{log_name}: {} runs printed, {} expected", printed.len(), jobs.len()));
    }
    Ok(results)
}

// runs one deck in its worker's folder with one ngspice thread
pub fn run(deck: &str, folder: &Path, stem: &str) -> Result<(String, PathBuf), String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ng_nomodcheck\n").map_err(|error| format!("{}: {error}", folder.display()))?;
    let deck_path = folder.join(format!("{stem}.sp"));
    let log_path = folder.join(format!("{stem}.log"));
    std::fs::write(&deck_path, deck).map_err(|error| format!("{}: {error}", deck_path.display()))?;
    let output = std::process::Command::new("ngspice")
        .arg("-b")
        .arg(format!("{stem}.sp"))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log_path, &log).map_err(|error| format!("{}: {error}", log_path.display()))?;
    if !output.status.success() {
        return Err(format!("{}: ngspice exited with {}", log_path.display(), output.status));
    }
    Ok((log, log_path))
}
