mod common;

use common::{files_under, REPO};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn synthesise(case: &str) -> (String, Output, PathBuf) {
    let input = format!("{REPO}/tests/cases/{case}");
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("bad_input").join(case);
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(&out).unwrap();
    let result = Command::new(env!("CARGO_BIN_EXE_artworksynth"))
        .arg("--template")
        .arg(format!("{REPO}/template"))
        .arg("--out")
        .arg(&out)
        .arg(&input)
        .output()
        .unwrap();
    (input, result, out)
}

fn rejected(case: &str, line: usize, problem: &str) {
    let (input, result, out) = synthesise(case);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "{case} was accepted\n{stderr}");
    assert!(stderr.contains(&format!("{input}:{line}:")), "{case}: no {input}:{line}: in\n{stderr}");
    assert!(stderr.contains(problem), "{case}: no '{problem}' in\n{stderr}");
    assert_eq!(files_under(&out), Vec::<PathBuf>::new(), "{case} wrote files");
}

#[test]
fn no_subckt() {
    rejected("no_subckt.spice", 2, "no .subckt in the file");
}

#[test]
fn devices_without_subckt_line() {
    rejected("no_subckt_header.spice", 2, "lies outside a .subckt");
}

#[test]
fn unknown_model() {
    rejected("unknown_model.spice", 3, "unknown device model sky130_fd_pr__nfet_01v8_lvt");
}

#[test]
fn nfet_under_least_width() {
    rejected("nfet_w0415.spice", 3, "w=0.415 um is below the template's least width");
}

#[test]
fn nfet_at_least_width() {
    let (_, result, out) = synthesise("nfet_w0420.spice");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for file in ["mag/ncl_w0420_1.mag", "lef/ncl_w0420_1.lef", "reports/ncl_w0420_1.yield.toml", "reports/ncl_w0420_1.order.toml"] {
        assert!(out.join(file).is_file(), "no {file}");
    }
}

#[test]
fn floating_gate() {
    rejected("floating_gate.spice", 3, "floating gate, net An");
}

#[test]
fn drain_on_no_net() {
    rejected("open_drain.spice", 4, "drain is on no net, Yn connects to nothing else");
}

#[test]
fn three_terminals() {
    rejected("three_terminals.spice", 3, "3 terminals");
}

#[test]
fn crossing_nets_route_one_site_wider() {
    let (_, result, out) = synthesise("crossing_nets.spice");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let report = std::fs::read_to_string(out.join("reports/ncl_cross_1.order.toml")).unwrap();
    for line in ["sites = 6", "widened = 1", "optimum_sites = 5"] {
        assert!(report.lines().any(|l| l == line), "no '{line}' in\n{report}");
    }
}

#[test]
fn missing_file() {
    assert!(!Path::new(&format!("{REPO}/tests/cases/missing.spice")).exists());
    rejected("missing.spice", 0, "cannot read");
}

#[test]
fn garbled_width() {
    rejected("garbled_width.spice", 4, "w=abc is not a number");
}
