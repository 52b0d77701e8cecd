use characteriser::cells;
use characteriser::finestep::{self, judge, Entry, Judged, Options};
use characteriser::libread;
use std::path::{Path, PathBuf};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../tests/cases/fine_step");
const ROOT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/..");

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn fails<T: std::fmt::Debug>(result: Result<T, String>, expected: &[&str]) {
    let error = result.expect_err("accepted");
    for part in expected {
        assert!(error.contains(part), "no '{part}' in: {error}");
    }
}

fn entry(table: &str, slew: f64, load: f64) -> Entry {
    Entry { corner: "typical".into(), cell: "test_inv".into(), pin: "A".into(), when: None, table: table.into(), slew, load }
}

fn library() -> (libread::Group, String) {
    let file = case("ncl_typical.lib").display().to_string();
    (libread::parse(&std::fs::read_to_string(&file).unwrap(), &file).unwrap(), file)
}

#[test]
fn an_entry_just_outside_its_allowance_fails_and_one_just_inside_holds() {
    let ps = 1e-12;
    // 2 ps governs a 30 ps figure, on either side
    assert!(!judge(32.01 * ps, 30.0 * ps).holds());
    assert!(judge(31.99 * ps, 30.0 * ps).holds());
    assert!(!judge(27.99 * ps, 30.0 * ps).holds());
    assert!(judge(28.01 * ps, 30.0 * ps).holds());
    // 5% governs a 100 ps figure
    assert!(!judge(105.1 * ps, 100.0 * ps).holds());
    assert!(judge(104.9 * ps, 100.0 * ps).holds());
    assert!(!judge(94.9 * ps, 100.0 * ps).holds());
    assert!(judge(95.1 * ps, 100.0 * ps).holds());
}

#[test]
fn the_th12_transitions_of_the_coarse_step_fail() {
    for (liberty, fine) in [(37.62, 35.35), (31.32, 29.08), (58.52, 55.42)] {
        assert!(!judge(liberty * 1e-12, fine * 1e-12).holds(), "{liberty} ps against {fine} ps");
    }
}

#[test]
fn an_entry_is_read_at_its_index_point() {
    let (library, file) = library();
    let value = |table: &str, slew: f64, load: f64| finestep::liberty_value(&library, &file, &entry(table, slew, load)).unwrap();
    assert!((value("rise_transition", 0.5, 0.001) - 0.221e-9).abs() < 1e-18);
    assert!((value("rise_transition", 0.1, 0.01) - 0.212e-9).abs() < 1e-18);
    assert!((value("cell_fall", 0.1, 0.01) - 0.312e-9).abs() < 1e-18);
    assert!((value("cell_rise", 0.5, 0.01) - 0.122e-9).abs() < 1e-18);
}

#[test]
fn an_entry_off_the_grid_or_without_its_table_fails() {
    let (library, file) = library();
    let value = |entry: Entry| finestep::liberty_value(&library, &file, &entry);
    fails(value(entry("rise_transition", 0.3, 0.001)), &["ncl_typical.lib:", "0.3 ns is not a point of index_1"]);
    fails(value(entry("rise_transition", 0.5, 0.002)), &["ncl_typical.lib:", "0.002 pF is not a point of index_2"]);
    fails(value(entry("fall_transition", 0.5, 0.001)), &["ncl_typical.lib:", "has no fall_transition"]);
    fails(value(Entry { when: Some("B".into()), ..entry("cell_rise", 0.5, 0.001) }), &["no timing group", "A when B"]);
    fails(value(Entry { cell: "test_nand".into(), ..entry("cell_rise", 0.5, 0.001) }), &["no cell test_nand"]);
}

#[test]
fn a_missing_or_garbled_entries_file_fails() {
    let (step, entries) = finestep::read_entries(&case("entries.toml")).unwrap();
    assert!((step - 1e-12).abs() < 1e-24);
    assert_eq!(entries.len(), 2);
    assert_eq!(entries[1], entry("cell_fall", 0.1, 0.01));
    fails(finestep::read_entries(&case("absent.toml")), &["absent.toml"]);
    fails(finestep::read_entries(&case("garbled.toml")), &["garbled.toml"]);
    fails(finestep::read_entries(&case("unknown_key.toml")), &["unknown_key.toml", "margin"]);
    fails(finestep::read_entries(&case("no_entries.toml")), &["no_entries.toml", "no [[entry]]"]);
    fails(finestep::read_entries(&case("power_table.toml")), &["power_table.toml", "entry 1", "rise_power"]);
    fails(finestep::read_entries(&case("no_step.toml")), &["no_step.toml", "largest_step_ps 0"]);
}

#[test]
fn the_worst_error_is_picked_in_either_order() {
    let ps = 1e-12;
    let small = (entry("rise_transition", 0.5, 0.001), judge(31.0 * ps, 30.0 * ps));
    let large = (entry("rise_transition", 0.1, 0.01), judge(63.0 * ps, 60.0 * ps));
    let delay = (entry("cell_fall", 0.1, 0.01), judge(90.0 * ps, 100.0 * ps));
    let forward: Vec<(Entry, Judged)> = vec![small.clone(), large.clone(), delay.clone()];
    let backward: Vec<(Entry, Judged)> = vec![delay, large, small];
    assert_eq!(finestep::worst(&forward, false), Some(1));
    assert_eq!(finestep::worst(&backward, false), Some(1));
    assert_eq!(finestep::worst(&forward, true), Some(2));
    assert_eq!(finestep::worst(&backward, true), Some(0));
    assert_eq!(finestep::worst(&forward[..2], true), None);
}

#[test]
fn an_entry_takes_the_arcs_of_its_timing_group() {
    let library = cells::read(&Path::new(ROOT).join("cells/library.toml")).unwrap();
    let th22 = library.iter().find(|cell| cell.name == "ncl_th22_1").unwrap();
    let group = |when: &str, table: &str| Entry { cell: "ncl_th22_1".into(), when: Some(when.into()), ..entry(table, 0.1, 0.01) };
    let arcs = th22.arcs().unwrap();
    let rise = finestep::members(th22, &group("B", "rise_transition")).unwrap();
    assert_eq!(rise.len(), 1);
    assert!(arcs[rise[0]].output_rise && arcs[rise[0]].input_rise && arcs[rise[0]].pin == 0);
    let fall = finestep::members(th22, &group("!B", "cell_fall")).unwrap();
    assert!(fall.iter().all(|&arc| !arcs[arc].output_rise && !arcs[arc].input_rise && arcs[arc].pin == 0));
    // A rises Q only while B is high
    fails(finestep::members(th22, &group("!B", "cell_rise")), &["no arc", "A when !B, cell_rise"]);
    fails(finestep::members(th22, &Entry { pin: "C".into(), ..group("B", "cell_rise") }), &["no input C"]);
}

fn options(lib: &Path, netlists: &Path, run: &str) -> Options {
    Options {
        entries: case("entries.toml"),
        corners: Path::new(ROOT).join("tests/cases/characterise/corners.toml"),
        cells: Path::new(ROOT).join("tests/cases/characterise/inv.toml"),
        netlists: netlists.to_path_buf(),
        lib: lib.to_path_buf(),
        run: Path::new(env!("CARGO_TARGET_TMPDIR")).join("fine_step").join(run),
    }
}

// the netlists folder holds test_inv.spice, a copy of the characteriser's test inverter
fn netlists() -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fine_step/netlists");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(Path::new(ROOT).join("tests/cases/characterise/inv.spice"), folder.join("test_inv.spice")).unwrap();
    folder
}

#[test]
fn an_inverter_is_simulated_against_its_liberty_entries() {
    let netlists = netlists();
    let judged = finestep::check(&options(Path::new(CASES), &netlists, "far")).unwrap();
    assert_eq!(judged.len(), 2);
    assert!(judged.iter().all(|(_, figures)| !figures.holds() && figures.fine > 5e-12 && figures.fine < 0.2e-9), "{judged:?}");

    // the same entries written 4% above their fine figures hold
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fine_step/near");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(case("ncl_typical.lib")).unwrap();
    let near = |figures: &Judged| format!("{:.6}", figures.fine * 1.04 * 1e9);
    let text = text.replace("\"0.221, 0.222\"", &format!("\"{}, 0.222\"", near(&judged[0].1))).replace("\"0.311, 0.312\"", &format!("\"0.311, {}\"", near(&judged[1].1)));
    std::fs::write(folder.join("ncl_typical.lib"), text).unwrap();
    let judged = finestep::check(&options(&folder, &netlists, "near")).unwrap();
    assert!(judged.iter().all(|(_, figures)| figures.holds()), "{judged:?}");

    fails(finestep::check(&options(&folder.join("absent"), &netlists, "no_lib")), &["absent", "ncl_typical.lib"]);
    fails(finestep::check(&options(Path::new(CASES), &folder, "no_netlist")), &["test_inv.spice"]);
}
