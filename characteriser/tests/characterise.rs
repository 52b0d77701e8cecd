use characteriser::cells::{self, Cell};
use characteriser::characterise::{self, slowest};
use characteriser::corner::{self, Corner};
use characteriser::grid::{self, Grid};
use characteriser::sim::{self, ArcFigures, Results};
use std::path::{Path, PathBuf};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../tests/cases/characterise");
const ROOT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/..");

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn typical() -> Corner {
    corner::read(&case("corners.toml"), &["typical".to_string()]).unwrap().remove(0)
}

fn inverter() -> Cell {
    cells::read(&case("inv.toml")).unwrap().remove(0)
}

fn library() -> Vec<Cell> {
    cells::read(&Path::new(ROOT).join("cells/library.toml")).unwrap()
}

fn one_point() -> Grid {
    Grid { slews: vec![0.1], loads: vec![0.01] }
}

fn parse_case(log: &str) -> Result<Results, String> {
    let cell = inverter();
    let corner = typical();
    let arcs = cell.arcs().unwrap();
    let states = cell.stable_states().unwrap();
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let deck = sim::deck(&cell, &corner, &case("inv.spice"), &ports, &one_point(), &[(0, 0)], &arcs, &states).unwrap();
    let text = std::fs::read_to_string(case(log)).unwrap();
    sim::parse(&text, log, &cell, &corner, &one_point(), &arcs, &states, &deck.jobs)
}

fn fails(result: Result<impl std::fmt::Debug, String>, expected: &[&str]) {
    let error = result.expect_err("accepted");
    for part in expected {
        assert!(error.contains(part), "no '{part}' in: {error}");
    }
}

#[test]
fn reads_every_figure_of_a_log() {
    let results = parse_case("inv.txt").unwrap();
    let fall = results.arcs[&(0, 0, 0)];
    assert_eq!(fall.delay, 1.5e-11);
    assert_eq!(fall.transition, 2e-11);
    // a falling output draws little from the supply
    assert!((fall.supply_energy + 1.8e-16).abs() < 1e-22);
    assert!((fall.input_charge - 4e-15).abs() < 1e-21);
    let rise = results.arcs[&(1, 0, 0)];
    assert!((rise.supply_energy - 1.8 * 1.01e-14).abs() < 1e-20);
    assert!((results.leakage[&0] - 1.8 * 2.01e-10).abs() < 1e-16);
    assert!((results.leakage[&1] - 1.8 * 3e-12).abs() < 1e-18);
}

#[test]
fn a_point_that_never_crosses_is_an_error() {
    fails(parse_case("inv_no_crossing.txt"), &["inv_no_crossing.txt", "Y never crosses 50%", "A falling at slew 0.1 ns and load 0.01 pF"]);
}

#[test]
fn an_unparsed_measure_line_is_an_error() {
    fails(parse_case("inv_garbled_measure.txt"), &["inv_garbled_measure.txt:", "cannot read 'm_transition = 3.0e-1x'"]);
}

#[test]
fn an_ngspice_error_is_an_error() {
    fails(parse_case("inv_ngspice_error.txt"), &["inv_ngspice_error.txt:17", "ngspice: Error: no such vector"]);
}

#[test]
fn a_log_that_stops_early_is_an_error() {
    fails(parse_case("inv_stopped.txt"), &["run 3 of 4 printed nothing"]);
}

#[test]
fn a_level_just_off_its_rail_before_an_arc_is_an_error() {
    // the limit is 10% of vdd: 0.19 V off fails and 0.17 V off passes
    fails(parse_case("inv_not_held.txt"), &["Y is at 1.610 V before A rising", "not at its held rail"]);
    parse_case("inv_nearly_held.txt").unwrap();
}

fn figures(delay: f64) -> ArcFigures {
    ArcFigures { delay, transition: delay / 2.0, supply_energy: 1e-15, input_charge: 1e-15, window: 1e-9 }
}

#[test]
fn the_slowest_side_state_is_picked_in_either_order() {
    let mut results = Results::default();
    results.arcs.insert((0, 0, 0), figures(30e-12));
    results.arcs.insert((1, 0, 0), figures(45e-12));
    results.arcs.insert((2, 0, 0), figures(20e-12));
    for members in [[0, 1, 2], [2, 1, 0], [1, 0, 2]] {
        let (arc, kept) = slowest(&members, &results, 0, 0).unwrap();
        assert_eq!(arc, 1);
        assert_eq!(kept.delay, 45e-12);
    }
    fails(slowest(&[3], &results, 0, 0), &["no result for arc 3"]);
}

#[test]
fn an_unknown_corner_is_an_error() {
    fails(corner::read(&case("corners.toml"), &["nokit_corner".to_string()]), &["no corner nokit_corner", "typical, slow"]);
    fails(corner::read(&case("absent.toml"), &[]), &["absent.toml"]);
    fails(corner::read(&case("garbled.toml"), &[]), &["garbled.toml"]);
}

#[test]
fn corners_come_from_the_specification() {
    let corners = corner::read(&Path::new(ROOT).join("signoff/ncl.limits.toml"), &[]).unwrap();
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["tt_025C_1v80", "ss_100C_1v60"]);
}

#[test]
fn a_missing_extracted_netlist_is_an_error() {
    fails(characterise::prepare(&inverter(), &typical(), &case("absent.spice"), None), &["absent.spice"]);
    fails(characterise::prepare(&inverter(), &typical(), &case("inv_no_vpb.spice"), None), &["inv_no_vpb.spice", "port VPB is missing"]);
}

#[test]
fn an_ngspice_run_that_fails_is_an_error() {
    let prepared = characterise::prepare(&inverter(), &typical(), &case("inv_bad_model.spice"), None).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("characterise/bad_model");
    let _ = std::fs::remove_dir_all(&folder);
    // the full deck is long, so the first arc's run alone is kept
    let text = &prepared.deck.text;
    let first = text.find("destroy all\n").unwrap() + "destroy all\n".len();
    let deck = format!("{}quit\n.endc\n.end\n", &text[..first]);
    let outcome = sim::run(&deck, &folder, "bad_model").and_then(|(log, path)| {
        let cell = inverter();
        sim::parse(&log, &path.display().to_string(), &cell, &typical(), &prepared.sweep.grid, &prepared.arcs, &prepared.states, &prepared.deck.jobs).map(|_| ())
    });
    fails(outcome, &["bad_model"]);
}

#[test]
fn cell_descriptions_are_checked() {
    fails(cells::read(&case("unknown_input.toml")), &["unknown_input.toml", "test_and", "C is not an input"]);
    fails(cells::read(&case("both_forms.toml")), &["test_c", "either function or next"]);
    fails(cells::read(&case("garbled.toml")), &["garbled.toml"]);
    fails(cells::read(&case("absent.toml")), &["absent.toml"]);
}

#[test]
fn threshold_gates_have_their_arcs_and_conditions() {
    let cells = library();
    let th22 = cells.iter().find(|cell| cell.name == "ncl_th22_1").unwrap();
    let arcs = th22.arcs().unwrap();
    // A and B each raise Q with the other high and lower it with the other low
    assert_eq!(arcs.len(), 4);
    for arc in &arcs {
        assert_eq!(arc.input_rise, arc.output_rise);
        assert_eq!(arc.side()[0].1, arc.input_rise);
    }
    let rows = th22.statetable().unwrap();
    let table: String = rows.iter().map(|(_, next)| *next).collect();
    assert_eq!(table, "LNNH");

    let th22n = cells.iter().find(|cell| cell.name == "ncl_th22n_1").unwrap();
    let arcs = th22n.arcs().unwrap();
    let reset: Vec<_> = arcs.iter().filter(|arc| th22n.inputs[arc.pin] == "RST").collect();
    // RST lowers Q from the three states that hold it high, and raises it when released with A and B high
    assert_eq!(reset.iter().filter(|arc| !arc.output_rise).count(), 3);
    let release: Vec<_> = reset.iter().filter(|arc| arc.output_rise).collect();
    assert_eq!(release.len(), 1);
    assert_eq!(th22n.when(&release[0].side()).unwrap(), "A&B");
    // Q low with A high and B low is forced one input away, whatever Q held
    let state = cells::State { inputs: vec![true, false, false], output: false };
    let force = th22n.force(&state).unwrap();
    assert_eq!(force.iter().zip(&state.inputs).filter(|(a, b)| a != b).count(), 1);
    assert!(!th22n.next(&force, false).unwrap() && !th22n.next(&force, true).unwrap());
}

#[test]
fn a_bend_keeps_its_point_and_a_straight_run_does_not() {
    let grid = Grid { slews: vec![0.1, 0.2, 0.3], loads: vec![0.01] };
    let table = |middle: f64| vec![vec![100e-12], vec![middle], vec![200e-12]];
    // the straight line gives 150 ps at the middle; the limit is 2%
    let (slews, _) = grid::keep(&grid, &[table(150e-12 * 1.021)]);
    assert_eq!(slews, [0, 1, 2]);
    let (slews, _) = grid::keep(&grid, &[table(150e-12 * 1.019)]);
    assert_eq!(slews, [0, 2]);
    // under a picosecond is kept out whatever its share
    let small = vec![vec![10e-12], vec![15.9e-12], vec![20e-12]];
    let (slews, _) = grid::keep(&grid, &[small]);
    assert_eq!(slews, [0, 2]);
}

fn tie() -> Cell {
    cells::read(&case("tie.toml")).unwrap().remove(0)
}

fn parse_tie(log: &str) -> Result<Results, String> {
    let cell = tie();
    let prepared = characterise::prepare(&cell, &typical(), &case("tie.spice"), None).unwrap();
    let text = std::fs::read_to_string(case(log)).unwrap();
    sim::parse(&text, log, &cell, &typical(), &prepared.sweep.grid, &prepared.arcs, &prepared.states, &prepared.deck.jobs)
}

#[test]
fn a_tie_cell_has_its_constant_outputs_and_no_arcs() {
    let cell = tie();
    assert_eq!(cell.constants(), [("HI".to_string(), true), ("LO".to_string(), false)]);
    assert!(cell.arcs().unwrap().is_empty());
    assert_eq!(cell.stable_states().unwrap().len(), 1);
    let in_library = library().into_iter().find(|cell| cell.name == "ncl_tie_1").unwrap();
    assert_eq!(in_library.constants(), cell.constants());

    let prepared = characterise::prepare(&cell, &typical(), &case("tie.spice"), None).unwrap();
    assert_eq!(prepared.deck.jobs, [sim::Job::Leakage { state: 0 }]);
    let text = &prepared.deck.text;
    assert!(text.contains(".nodeset v(hi)=1.8 v(lo)=0\n"), "{text}");
    assert!(text.contains("print m_after_hi\nprint m_after_lo\n"), "{text}");
    assert!(!text.contains("cload"), "{text}");
}

#[test]
fn tie_descriptions_are_checked() {
    fails(cells::read(&case("tie_inputs.toml")), &["tie_inputs.toml", "test_tie", "no inputs, output, function or next"]);
    fails(cells::read(&case("tie_function.toml")), &["test_tie", "constant output LO is '!HI', not 1 or 0"]);
    fails(cells::read(&case("tie_supply.toml")), &["test_tie", "VPWR cannot name an output"]);
}

#[test]
fn a_tie_log_is_read_and_each_output_must_sit_on_its_rail() {
    let results = parse_tie("tie.txt").unwrap();
    assert!((results.leakage[&0] + 1.8 * (-1.73472e-18 + 1.387779e-17)).abs() < 1e-30);
    fails(parse_tie("tie_hi_off.txt"), &["tie_hi_off.txt", "HI is at 1.600 V, not at its rail"]);
    fails(parse_tie("tie_no_lo.txt"), &["tie_no_lo.txt", "LO not measured"]);
}

#[test]
fn a_leakage_under_the_resolution_is_written_as_zero_and_one_over_it_is_kept() {
    let cell = tie();
    let prepared = characterise::prepare(&cell, &typical(), &case("tie.spice"), None).unwrap();
    let leakage = |watts: f64| {
        let mut results = Results::default();
        results.leakage.insert(0, watts);
        let figures = characterise::assemble(&cell, &typical(), &prepared, &results).unwrap();
        assert!(figures.groups.is_empty() && figures.capacitance.is_empty());
        figures.leakage[0].power
    };
    let least = characterise::LEAKAGE_RESOLUTION;
    for watts in [least * 0.9, -least * 0.9] {
        assert_eq!(leakage(watts), 0.0, "{watts}");
    }
    for watts in [least * 1.1, -least * 1.1] {
        assert!((leakage(watts) - watts * 1e9).abs() < 1e-12, "{watts}");
    }
    fails(characterise::assemble(&cell, &typical(), &prepared, &Results::default()), &["no leakage of a state"]);
}

#[test]
fn a_tie_cell_is_written_with_its_functions_and_no_tables() {
    let cell = tie();
    let prepared = characterise::prepare(&cell, &typical(), &case("tie.spice"), None).unwrap();
    let mut results = Results::default();
    results.leakage.insert(0, 2e-12);
    let figures = characterise::assemble(&cell, &typical(), &prepared, &results).unwrap();
    let text = characteriser::liberty::write(&typical(), "test", &[characteriser::liberty::Entry { cell: &cell, area: 6.3936, figures: Some(&figures) }]);
    let body = &text[text.find("cell (ncl_tie_1)").unwrap()..];
    assert!(body.contains("cell_leakage_power : 0.002;"), "{body}");
    assert!(body.contains("pin (HI) {\n      direction : output;\n      function : \"1\";"), "{body}");
    assert!(body.contains("pin (LO) {\n      direction : output;\n      function : \"0\";"), "{body}");
    for absent in ["timing", "leakage_power (", "when", "max_capacitance", "dont_use", "lu_table_template"] {
        assert!(!text.contains(absent), "{absent} in\n{text}");
    }
}

fn inverter_deck() -> (Cell, sim::Deck) {
    let cell = inverter();
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect();
    let deck = sim::deck(&cell, &typical(), &case("inv.spice"), &ports, &one_point(), &[(0, 0)], &cell.arcs().unwrap(), &cell.stable_states().unwrap()).unwrap();
    (cell, deck)
}

// the largest step of the one-point run: 0.5 ns start, 1/0.6 of the 0.1 ns slew, 1.5 ns and 100 ns for each pF
fn first_largest_step() -> f64 {
    (0.5e-9 + 0.1e-9 / 0.6 + 1.5e-9 + 100e-9 * 0.01) / 300.0
}

// the last field of every tran line
fn largest_steps(text: &str) -> Vec<f64> {
    text.lines().filter(|line| line.starts_with("tran ")).map(|line| line.split_whitespace().last().unwrap().parse().unwrap()).collect()
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs()
}

#[test]
fn an_output_edge_under_twenty_largest_steps_is_run_again_at_a_twentieth_of_it() {
    let (cell, deck) = inverter_deck();
    let (arcs, states) = (cell.arcs().unwrap(), cell.stable_states().unwrap());
    let first = largest_steps(&deck.text);
    assert!(first.len() == 2 && first.iter().all(|step| near(*step, first_largest_step())), "{first:?}");
    let edge = 20.0 * first_largest_step();
    let mut results = Results::default();
    results.arcs.insert((0, 0, 0), ArcFigures { transition: edge * 0.99, ..figures(1e-10) });
    results.arcs.insert((1, 0, 0), ArcFigures { transition: edge * 1.01, ..figures(1e-10) });
    let fine = sim::refine(&deck, &results, &cell, &typical(), &one_point(), &arcs, &states).unwrap().expect("no arc run again");
    assert_eq!(fine.jobs, [sim::Job::Arc { arc: 0, slew: 0, load: 0 }]);
    assert_eq!(fine.steps, [Some(edge * 0.99 / sim::EDGE_STEPS)]);
    let again = largest_steps(&fine.text);
    assert!(again.len() == 1 && near(again[0], edge * 0.99 / 20.0), "{again:?}");
    assert!(fine.text.starts_with(&deck.head) && !fine.text.contains("\nop\n"));

    // both edges long enough: nothing again; an arc without a first run is an error
    results.arcs.insert((0, 0, 0), ArcFigures { transition: edge * 1.01, ..figures(1e-10) });
    assert!(sim::refine(&deck, &results, &cell, &typical(), &one_point(), &arcs, &states).unwrap().is_none());
    results.arcs.remove(&(1, 0, 0));
    fails(sim::refine(&deck, &results, &cell, &typical(), &one_point(), &arcs, &states), &["test_inv", "no first run of arc 1"]);
}

#[test]
fn a_fine_run_is_read_as_the_first() {
    let (cell, deck) = inverter_deck();
    let (arcs, states) = (cell.arcs().unwrap(), cell.stable_states().unwrap());
    let mut results = Results::default();
    results.arcs.insert((0, 0, 0), ArcFigures { transition: 1e-11, ..figures(1e-10) });
    results.arcs.insert((1, 0, 0), ArcFigures { transition: 1e-11, ..figures(1e-10) });
    let fine = sim::refine(&deck, &results, &cell, &typical(), &one_point(), &arcs, &states).unwrap().unwrap();
    assert_eq!(fine.jobs.len(), 2);
    // the first two runs of the case log are those of the two arcs
    let log = std::fs::read_to_string(case("inv.txt")).unwrap();
    let arcs_only = &log[..log.find("@ 2").unwrap()];
    let again = sim::parse(arcs_only, "inv.txt", &cell, &typical(), &one_point(), &arcs, &states, &fine.jobs).unwrap();
    assert_eq!(again.arcs.len(), 2);
    assert!(again.leakage.is_empty());
    fails(sim::parse(&log, "inv.txt", &cell, &typical(), &one_point(), &arcs, &states, &fine.jobs), &["inv.txt", "run 2 is not expected"]);
}
