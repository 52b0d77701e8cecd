use characteriser::cells::{self, Cell};
use characteriser::characterise::{self, Prepared};
use characteriser::corner::{self, Corner};
use characteriser::grid::{Committed, Grid};
use characteriser::sim::{ArcFigures, Job, Results};
use std::path::{Path, PathBuf};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../tests/cases");

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn typical() -> Corner {
    corner::read(&case("characterise/corners.toml"), &["typical".to_string()]).unwrap().remove(0)
}

fn inverter() -> Cell {
    cells::read(&case("characterise/inv.toml")).unwrap().remove(0)
}

fn committed() -> Grid {
    Grid { slews: vec![0.01, 0.02724, 0.3, 1.5], loads: vec![0.0005, 0.002933, 0.182] }
}

fn fails(result: Result<impl std::fmt::Debug, String>, expected: &[&str]) {
    let error = result.expect_err("accepted");
    for part in expected {
        assert!(error.contains(part), "no '{part}' in: {error}");
    }
}

// the case file with one piece replaced, written where the tests keep their files
fn variant(name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(case("grid/ncl_typical.lib")).unwrap();
    assert!(text.contains(from), "'{from}' is not in the case");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("grid").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("ncl_typical.lib");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

fn grid_of(path: &Path) -> Result<Grid, String> {
    Committed::read(path, "typical")?.grid("test_inv")
}

// the slews and loads that the deck's arc runs are given, for each arc
fn swept(prepared: &Prepared) -> Vec<Vec<(f64, f64)>> {
    let grid = &prepared.sweep.grid;
    let mut by_arc = vec![Vec::new(); prepared.arcs.len()];
    for job in &prepared.deck.jobs {
        if let Job::Arc { arc, slew, load } = job {
            by_arc[*arc].push((grid.slews[*slew], grid.loads[*load]));
        }
    }
    by_arc
}

fn product(grid: &Grid) -> Vec<(f64, f64)> {
    grid.slews.iter().flat_map(|&slew| grid.loads.iter().map(move |&load| (slew, load))).collect()
}

// where the search reads pin capacitance, for the inverter's output nfet of 0.65
fn reference() -> (f64, f64) {
    let prepared = characterise::prepare(&inverter(), &typical(), &case("characterise/inv.spice"), None).unwrap();
    let (slew, load) = prepared.sweep.reference;
    (prepared.sweep.grid.slews[slew], prepared.sweep.grid.loads[load])
}

#[test]
fn every_table_of_a_cell_gives_its_one_grid() {
    assert_eq!(grid_of(&case("grid/ncl_typical.lib")).unwrap(), committed());
}

#[test]
fn a_garbled_index_fails() {
    let path = variant("garbled", "0.02724, 0.3, 1.5", "0.02724, O.3, 1.5");
    fails(grid_of(&path), &["ncl_typical.lib:29:", "'O.3' is not a number"]);
}

#[test]
fn a_table_without_an_index_of_its_own_fails() {
    let path = variant("no_index", "cell_fall (delay_test_inv) {\n          index_1 (\"0.01, 0.02724, 0.3, 1.5\");\n          index_2 (\"0.0005, 0.002933, 0.182\");\n", "cell_fall (delay_test_inv) {\n          index_1 (\"0.01, 0.02724, 0.3, 1.5\");\n");
    fails(grid_of(&path), &["ncl_typical.lib:38:", "cell_fall of cell test_inv has no index_2 of its own"]);
}

#[test]
fn an_empty_index_fails() {
    let path = variant("empty", "index_1 (\"0.01, 0.02724, 0.3, 1.5\");", "index_1 (\"\");");
    fails(grid_of(&path), &["ncl_typical.lib:29:", "index_1 is empty"]);
}

#[test]
fn tables_on_two_grids_fail() {
    let path = variant("two_grids", "rise_transition (delay_test_inv) {\n          index_1 (\"0.01, 0.02724, 0.3, 1.5\");\n          index_2 (\"0.0005, 0.002933, 0.182\");", "rise_transition (delay_test_inv) {\n          index_1 (\"0.01, 0.02724, 0.3, 1.5\");\n          index_2 (\"0.0005, 0.003, 0.182\");");
    fails(grid_of(&path), &["ncl_typical.lib:33:", "rise_transition of cell test_inv has a grid other than that of the table on line 28"]);
}

#[test]
fn an_index_that_falls_or_reaches_zero_fails() {
    let path = variant("falling", "0.01, 0.02724, 0.3, 1.5", "0.01, 0.3, 0.02724, 1.5");
    fails(grid_of(&path), &["ncl_typical.lib:28:", "index_1 of cell_rise of cell test_inv is not a rising list of positive values"]);
    let path = variant("zero", "0.0005, 0.002933, 0.182", "0, 0.002933, 0.182");
    fails(grid_of(&path), &["ncl_typical.lib:28:", "index_2 of cell_rise"]);
}

#[test]
fn values_that_do_not_fit_the_index_fail() {
    let path = variant("short", "\"0.031, 0.032, 0.033\", \"0.041, 0.042, 0.043\"", "\"0.031, 0.032, 0.033\"");
    fails(grid_of(&path), &["ncl_typical.lib:31:", "values has 3 rows for the 4 points of index_1"]);
}

#[test]
fn a_table_indexed_by_load_first_fails() {
    let path = variant("swapped", "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;", "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;");
    fails(grid_of(&path), &["ncl_typical.lib:28:", "indexed by total_output_net_capacitance and input_net_transition"]);
}

#[test]
fn a_cell_missing_from_the_file_fails_with_the_cell_and_the_file() {
    let committed = Committed::read(&case("grid/ncl_typical.lib"), "typical").unwrap();
    fails(committed.grid("ncl_th23_1"), &["ncl_typical.lib: cell ncl_th23_1 is not in the file", "make liberty"]);
    fails(committed.grid("test_tap"), &["ncl_typical.lib:", "cell test_tap has no timing or power table"]);
}

#[test]
fn a_missing_file_or_one_of_another_corner_fails() {
    fails(Committed::read(&case("grid/ncl_absent.lib"), "typical").map(|_| ()), &["ncl_absent.lib", "corner typical"]);
    fails(Committed::read(&case("grid/ncl_typical.lib"), "slow").map(|_| ()), &["ncl_typical.lib:1:", "not library (ncl_slow)"]);
    let path = variant("garbled_file", "cell (test_tap) {", "cell (test_tap) {{");
    fails(Committed::read(&path, "typical").map(|_| ()), &["ncl_typical.lib:"]);
}

#[test]
fn a_committed_grid_is_swept_at_exactly_its_points_and_the_reference() {
    let grid = grid_of(&case("grid/ncl_typical.lib")).unwrap();
    let prepared = characterise::prepare(&inverter(), &typical(), &case("characterise/inv.spice"), Some(&grid)).unwrap();
    let mut expected = product(&committed());
    // 0.3 ns is no candidate point, and the reference point lies off the committed grid
    assert!(!expected.contains(&reference()));
    expected.push(reference());
    let by_arc = swept(&prepared);
    assert_eq!(by_arc.len(), 2);
    for points in by_arc {
        assert_eq!(points, expected);
    }
    let leakage = prepared.deck.jobs.iter().filter(|job| matches!(job, Job::Leakage { .. })).count();
    assert_eq!(prepared.deck.jobs.len(), 2 * 13 + leakage);
}

#[test]
fn a_committed_grid_that_holds_the_reference_adds_no_point() {
    let (slew, load) = reference();
    let grid = Grid { slews: vec![0.01, slew, 1.5], loads: vec![0.0005, load, 0.182] };
    let prepared = characterise::prepare(&inverter(), &typical(), &case("characterise/inv.spice"), Some(&grid)).unwrap();
    for points in swept(&prepared) {
        assert_eq!(points, product(&grid));
    }
    assert_eq!(prepared.sweep.grid, grid);
}

#[test]
fn the_search_sweeps_every_candidate_point() {
    let prepared = characterise::prepare(&inverter(), &typical(), &case("characterise/inv.spice"), None).unwrap();
    assert!(prepared.sweep.kept.is_none());
    for points in swept(&prepared) {
        assert_eq!(points, product(&prepared.sweep.grid));
        assert_eq!(points.len(), 121);
    }
}

#[test]
fn tables_at_a_committed_grid_keep_it_and_capacitance_comes_from_the_reference() {
    let cell = inverter();
    let corner = typical();
    let prepared = characterise::prepare(&cell, &corner, &case("characterise/inv.spice"), Some(&committed())).unwrap();
    let grid = &prepared.sweep.grid;
    let mut results = Results::default();
    for job in &prepared.deck.jobs {
        match job {
            Job::Arc { arc, slew, load } => {
                let delay = (grid.slews[*slew] + 10.0 * grid.loads[*load]) * 1e-9;
                let input_charge = if (*slew, *load) == prepared.sweep.reference { 9e-15 } else { 1e-15 };
                results.arcs.insert((*arc, *slew, *load), ArcFigures { delay, transition: delay, supply_energy: 1e-15, input_charge, window: 1e-9 });
            }
            Job::Leakage { state } => {
                results.leakage.insert(*state, 1e-10);
            }
        }
    }
    let figures = characterise::assemble(&cell, &corner, &prepared, &results).unwrap();
    assert_eq!(figures.slews, committed().slews);
    assert_eq!(figures.loads, committed().loads);
    for group in &figures.groups {
        for tables in group.rise.iter().chain(group.fall.iter()) {
            let expected: Vec<Vec<f64>> = committed().slews.iter().map(|slew| committed().loads.iter().map(|load| slew + 10.0 * load).collect()).collect();
            assert_eq!(tables.delay.len(), 4);
            for (row, want) in tables.delay.iter().zip(&expected) {
                for (value, want) in row.iter().zip(want) {
                    assert!((value - want).abs() < 1e-12, "{value} against {want}");
                }
            }
        }
    }
    let (rise, fall) = figures.capacitance[0];
    assert!((rise - 9e-15 / 1.8 * 1e12).abs() < 1e-12 && (fall - rise).abs() < 1e-12, "{rise} {fall}");
}

#[test]
fn cells_are_chosen_by_name_in_the_file_order() {
    let library = cells::read(&Path::new(CASES).join("../../cells/library.toml")).unwrap();
    let path = Path::new("cells/library.toml");
    let names = |cells: Vec<Cell>| cells.into_iter().map(|cell| cell.name).collect::<Vec<_>>();
    let chosen = cells::select(library.clone(), &["ncl_th22_1".to_string(), "ncl_inv_1".to_string()], path).unwrap();
    assert_eq!(names(chosen), ["ncl_inv_1", "ncl_th22_1"]);
    assert_eq!(names(cells::select(library.clone(), &[], path).unwrap()).len(), library.len());
    fails(cells::select(library, &["ncl_th99_1".to_string()], path).map(|_| ()), &["cells/library.toml: no cell ncl_th99_1"]);
}

// the inverter's case with its output stage doubled: two nfet fingers of 0.65 on Y, as Magic extracts a folded
// device, one of them written source first, and an nfet whose gate alone is on Y
fn doubled_inverter() -> PathBuf {
    let text = std::fs::read_to_string(case("characterise/inv.spice")).unwrap();
    let from = "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n";
    assert!(text.contains(from), "'{from}' is not in the case");
    let added = "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX3 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("grid").join("drive_2");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("inv.spice");
    std::fs::write(&path, text.replacen(from, &format!("{from}{added}"), 1)).unwrap();
    path
}

fn searched_loads(netlist: &Path) -> Vec<f64> {
    characterise::prepare(&inverter(), &typical(), netlist, None).unwrap().sweep.grid.loads
}

#[test]
fn a_drive_2_grid_reaches_twice_the_load_of_a_drive_1_grid() {
    let single = searched_loads(&case("characterise/inv.spice"));
    let double = searched_loads(&doubled_inverter());
    assert_eq!(single.last(), Some(&0.182));
    assert_eq!(double.last(), Some(&0.364));
    assert_eq!(single.first(), double.first());
    assert_eq!(single.len(), double.len());
    assert_eq!(Grid::candidates(1.3).loads.last(), Some(&0.364));
    assert_eq!(Grid::candidates(0.65).loads.last(), Some(&0.182));
}

#[test]
fn a_drive_2_grid_keeps_its_largest_load_after_the_search() {
    let candidates = Grid::candidates(1.3);
    let flat = vec![vec![1e-10; candidates.loads.len()]; candidates.slews.len()];
    let (_, loads) = characteriser::grid::keep(&candidates, &[flat]);
    assert_eq!(loads.last(), Some(&(candidates.loads.len() - 1)));
}
