mod common;

use common::{files_under, folder, run, REPO};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Synthesises one netlist given by its path under the repository into a fresh folder.
fn synthesise(netlist: &str, test: &str) -> (common::Run, PathBuf) {
    let out = folder("reader", test);
    let template = format!("{REPO}/template");
    let input = format!("{REPO}/{netlist}");
    (run(["--template", template.as_str(), "--out", out.to_str().unwrap(), input.as_str()]), out)
}

fn case(name: &str) -> String {
    format!("tests/cases/reader/{name}")
}

fn read(out: &Path, file: &str) -> String {
    std::fs::read_to_string(out.join(file)).unwrap_or_else(|e| panic!("{file}: {e}"))
}

fn accepted(name: &str, cell: &str) -> PathBuf {
    let (result, out) = synthesise(&case(name), name);
    assert_eq!(result.code, Some(0), "{name} was refused\n{}", result.stderr);
    for file in [format!("mag/{cell}.mag"), format!("lef/{cell}.lef"), format!("reports/{cell}.yield.toml"), format!("reports/{cell}.order.toml")] {
        assert!(out.join(&file).is_file(), "{name}: no {file}");
    }
    out
}

/// Read and drawn exactly as ncl_inv_1, which has the same devices written in plain um.
fn drawn_as_inverter(name: &str, cell: &str) {
    let out = accepted(name, cell);
    let (reference, inverter) = synthesise("cells/ncl_inv_1.spice", &format!("{name}.reference"));
    assert_eq!(reference.code, Some(0), "{}", reference.stderr);
    assert!(read(&out, &format!("mag/{cell}.mag")) == read(&inverter, "mag/ncl_inv_1.mag"), "{name}: layout differs from ncl_inv_1");
}

fn refused(name: &str, line: usize, problem: &str) {
    let (result, out) = synthesise(&case(name), name);
    let input = format!("{REPO}/{}", case(name));
    assert_ne!(result.code, Some(0), "{name} was accepted\n{}", result.stderr);
    assert!(result.stderr.contains(&format!("{input}:{line}: ")), "{name}: no {input}:{line}: in\n{}", result.stderr);
    assert!(result.stderr.contains(problem), "{name}: no '{problem}' in\n{}", result.stderr);
    assert_eq!(files_under(&out), Vec::<PathBuf>::new(), "{name} wrote files");
}

// numbers

#[test]
fn scale_suffixes() {
    drawn_as_inverter("suffix.spice", "ncl_suffix_1");
}

#[test]
fn unit_after_suffix() {
    drawn_as_inverter("suffix_unit.spice", "ncl_unit_1");
}

#[test]
fn option_scale_in_the_kit_form() {
    drawn_as_inverter("scale_kit.spice", "ncl_kit_1");
}

#[test]
fn options_scale_on_plain_numbers() {
    drawn_as_inverter("scale_plain.spice", "ncl_scale_1");
}

#[test]
fn kit_form_without_scale() {
    refused("scale_kit_missing.spice", 3, "XMN: l=150000u (150000 um); the template draws every gate at 0.15 um");
}

#[test]
fn scale_given_twice() {
    refused("scale_twice.spice", 3, "scale is also given on line 2");
}

#[test]
fn option_other_than_scale() {
    refused("option.spice", 2, "option temp is not read");
}

// limits of the template in suffixes

#[test]
fn at_the_limits() {
    let out = accepted("at_limits.spice", "ncl_limits_1");
    let report = read(&out, "reports/ncl_limits_1.order.toml");
    for row in ["n_row = \"VGND [XMN] Y\"", "p_row = \"VPWR [XMP] Y\""] {
        assert!(report.lines().any(|l| l == row), "no '{row}' in\n{report}");
    }
}

#[test]
fn nfet_under_least_width() {
    refused("w_419n.spice", 3, "XMN: w=419n (0.419 um) is below the template's least width of 0.42 um");
}

#[test]
fn pfet_under_least_width() {
    refused("pfet_419n.spice", 4, "XMP: w=419n (0.419 um) is below the template's least width of 0.42 um");
}

#[test]
fn off_the_grid() {
    refused("w_422n.spice", 3, "XMN: w=422n (0.422 um) is off the 0.005 um grid");
}

#[test]
fn fraction_of_a_nanometre() {
    refused("w_fraction.spice", 3, "XMN: w=0.4201 is off the 0.005 um grid");
}

#[test]
fn gate_length_under() {
    refused("l_149n.spice", 3, "XMN: l=149n (0.149 um); the template draws every gate at 0.15 um");
}

#[test]
fn gate_length_over() {
    refused("l_151n.spice", 3, "XMN: l=151n (0.151 um); the template draws every gate at 0.15 um");
}

#[test]
fn nfet_over_widest_finger() {
    refused("nfet_655n.spice", 3, "XMN: w=0.655 um does not fold into 2 equal fingers");
}

#[test]
fn pfet_over_widest_finger() {
    refused("pfet_665n.spice", 4, "XMP: w=0.665 um does not fold into 2 equal fingers");
}

// garbled values

#[test]
fn doubled_suffix() {
    refused("garbled_uu.spice", 4, "XMP: w=0.42uu is not a number");
}

#[test]
fn width_without_value() {
    refused("garbled_empty.spice", 4, "XMP: w has no value");
}

#[test]
fn width_as_expression() {
    refused("expression.spice", 4, "XMP: w='0.65*2' is not a number");
}

#[test]
fn width_given_twice() {
    refused("parameter_twice.spice", 4, "XMP: w is given twice");
}

#[test]
fn multiplier_drawn_as_folded() {
    drawn_as_inverter("multiplier.spice", "ncl_mult2_1");
}

#[test]
fn multiplier_with_drain_on_no_net() {
    refused("multiplier_open_drain.spice", 4, "XMN: drain is on no net, Yn connects to nothing else");
}

#[test]
fn multiplier_with_source_on_no_net() {
    refused("multiplier_open_source.spice", 4, "XMP: source is on no net, Sp connects to nothing else");
}

#[test]
fn multiplier_with_floating_gate() {
    refused("multiplier_floating_gate.spice", 3, "XMN: floating gate, net An is driven by nothing");
}

#[test]
fn fingers_with_drain_on_no_net() {
    refused("fingers_open_drain.spice", 4, "XMP: drain is on no net, Yp connects to nothing else");
}

#[test]
fn multipliers_disagree() {
    refused("multiplier_disagree.spice", 4, "XMP: m=2 and mult=1 disagree");
}

// case

/// The twins are copied under one name and synthesised from their own folders, so that the provenance lines agree.
#[test]
fn mixed_case_twin_is_byte_identical() {
    let mut outputs = Vec::new();
    for twin in ["case_upper.spice", "case_mixed.spice"] {
        let root = folder("reader", &format!("twin_{twin}"));
        std::fs::copy(format!("{REPO}/{}", case(twin)), root.join("twin.spice")).unwrap();
        let result = Command::new(env!("CARGO_BIN_EXE_artworksynth"))
            .current_dir(&root)
            .args(["--template", &format!("{REPO}/template"), "--out", "out", "twin.spice"])
            .output()
            .unwrap();
        assert!(result.status.success(), "{twin}: {}", String::from_utf8_lossy(&result.stderr));
        outputs.push(root.join("out"));
    }
    let names: Vec<PathBuf> = files_under(&outputs[0]).iter().map(|p| p.strip_prefix(&outputs[0]).unwrap().to_path_buf()).collect();
    assert_eq!(names.len(), 4, "{names:?}");
    assert_eq!(names, files_under(&outputs[1]).iter().map(|p| p.strip_prefix(&outputs[1]).unwrap().to_path_buf()).collect::<Vec<_>>());
    for name in &names {
        let upper = std::fs::read(outputs[0].join(name)).unwrap();
        let mixed = std::fs::read(outputs[1].join(name)).unwrap();
        assert!(upper == mixed, "{} differs between the twins", name.display());
    }

    // the twins are ncl_th12_1 in suffixes, and are drawn as it is
    let (reference, th12) = synthesise("cells/ncl_th12_1.spice", "twin.reference");
    assert_eq!(reference.code, Some(0), "{}", reference.stderr);
    assert!(read(&outputs[0], "mag/NCL_TWIN_1.mag") == read(&th12, "mag/ncl_th12_1.mag"), "the twins' layout differs from ncl_th12_1");
    let order = read(&outputs[0], "reports/NCL_TWIN_1.order.toml");
    assert!(order.contains("[XNA]") && order.contains(" nor ") && order.contains(" mid "), "{order}");
}

#[test]
fn lower_case_ports() {
    let out = accepted("table.spice", "ncl_table_1");
    let lef = read(&out, "lef/ncl_table_1.lef");
    for pin in ["PIN a", "PIN y", "PIN VGND", "PIN VNB", "PIN VPB", "PIN VPWR"] {
        assert!(lef.lines().any(|l| l.trim() == pin), "no {pin} in\n{lef}");
    }
    assert!(!lef.contains("PIN vpwr"), "{lef}");
    let magic = read(&out, "mag/ncl_table_1.mag");
    assert!(magic.lines().any(|l| l.starts_with("flabel") && l.ends_with(" a")), "{magic}");
}

#[test]
fn port_twice_in_two_cases() {
    refused("duplicate_ports.spice", 2, "port a is listed twice");
}

// names

#[test]
fn device_names_twice() {
    refused("duplicate_names.spice", 5, "xmn: a device of this name is already on line 3");
}

// forms that xschem writes

#[test]
fn comment_lines_and_inline_comments() {
    drawn_as_inverter("comments.spice", "ncl_comment_1");
}

#[test]
fn continuation_lines() {
    drawn_as_inverter("continuation.spice", "ncl_continue_1");
}

#[test]
fn continuation_with_nothing_to_continue() {
    refused("continuation_first.spice", 2, "continuation line with no line before it");
}

#[test]
fn end_line() {
    drawn_as_inverter("end.spice", "ncl_end_1");
}

#[test]
fn device_after_end() {
    refused("after_end.spice", 6, "XMP follows .end on line 5");
}

#[test]
fn xschem_netlist() {
    drawn_as_inverter("xschem.spice", "ncl_xschem_1");
}

#[test]
fn fingers_as_folded() {
    drawn_as_inverter("nf.spice", "ncl_nf_1");
}

#[test]
fn fingers_honoured() {
    let out = accepted("nf_3.spice", "ncl_nf3_1");
    let report = read(&out, "reports/ncl_nf3_1.order.toml");
    assert!(report.contains("[XMP.3]") && !report.contains("[XMP.4]"), "{report}");
}

#[test]
fn fingers_under_least_width() {
    refused("nf_under.spice", 3, "XMN: folding gives fingers of 0.325 um, under the least width");
}

#[test]
fn no_fingers() {
    refused("nf_garbled.spice", 3, "XMN: nf=0 is not a whole number of at least 1");
}

#[test]
fn latin1_comment_line() {
    let bytes = std::fs::read(format!("{REPO}/{}", case("latin1_comment.spice"))).unwrap();
    assert!(std::str::from_utf8(&bytes).is_err() && bytes.iter().filter(|&&b| b >= 0x80).count() == 1);
    drawn_as_inverter("latin1_comment.spice", "ncl_latin_1");
}

#[test]
fn latin1_inline_comments() {
    drawn_as_inverter("latin1_inline.spice", "ncl_inline_1");
}

#[test]
fn latin1_net_name() {
    refused("latin1_name.spice", 5, "byte 0xE9 in column 6 is not UTF-8");
}

#[test]
fn latin1_after_dollar_in_a_word() {
    refused("latin1_dollar.spice", 4, "byte 0xE9 in column 55 is not UTF-8");
}

#[test]
fn instance_of_another_cell() {
    refused("instance.spice", 3, "X1: an instance of subcircuit ncl_inv_1, and instances of other cells are not read");
}

#[test]
fn instance_of_a_kit_cell() {
    refused("instance_kit.spice", 3, "X1: an instance of subcircuit sky130_fd_sc_hd__buf_1, and instances of other cells are not read");
}

#[test]
fn param_line() {
    refused("param.spice", 2, ".param is not evaluated");
}

#[test]
fn include_line() {
    refused("include.spice", 2, ".include is not followed");
}

#[test]
fn lib_line() {
    refused("lib.spice", 2, ".lib is not followed");
}

#[test]
fn other_control_line() {
    refused("control.spice", 2, "control line .global is not read");
}

#[test]
fn subckt_parameter() {
    refused("subckt_parameter.spice", 2, "wp=1.3 on the .subckt line is not read");
}

// one name in several files

/// Synthesises several netlists on one command line into a fresh folder.
fn synthesise_all(names: &[&str], test: &str) -> (common::Run, PathBuf) {
    let out = folder("reader", test);
    let mut args = vec!["--template".to_string(), format!("{REPO}/template"), "--out".to_string(), out.display().to_string()];
    args.extend(names.iter().map(|name| format!("{REPO}/{}", case(name))));
    (run(args), out)
}

fn written(out: &Path) -> Vec<String> {
    files_under(out).iter().map(|p| p.strip_prefix(out).unwrap().display().to_string()).collect()
}

fn drawn_files(cell: &str) -> Vec<String> {
    let mut files = vec![format!("lef/{cell}.lef"), format!("mag/{cell}.mag"), format!("reports/{cell}.order.toml"), format!("reports/{cell}.yield.toml")];
    files.sort();
    files
}

#[test]
fn one_name_in_two_files() {
    let (result, out) = synthesise_all(&["repeat_first.spice", "suffix.spice", "repeat_second.spice"], "repeat");
    assert_eq!(result.code, Some(1), "{}", result.stderr);
    let (first, second) = (format!("{REPO}/{}", case("repeat_first.spice")), format!("{REPO}/{}", case("repeat_second.spice")));
    for expected in [
        format!("{first}:2: subckt ncl_repeat_1 is also in {second}:3, so no cell of this name is written"),
        format!("{second}:3: subckt ncl_repeat_1 is also in {first}:2, so no cell of this name is written"),
    ] {
        assert!(result.stderr.lines().any(|l| l == format!("error: {expected}")), "no '{expected}' in\n{}", result.stderr);
    }

    // the distinct cell is still drawn, as beside any other bad file
    assert_eq!(written(&out), drawn_files("ncl_suffix_1"));
}

#[test]
fn one_name_in_two_cases() {
    let (result, out) = synthesise_all(&["repeat_case.spice", "repeat_first.spice"], "repeat_case");
    assert_eq!(result.code, Some(1), "{}", result.stderr);
    let (upper, lower) = (format!("{REPO}/{}", case("repeat_case.spice")), format!("{REPO}/{}", case("repeat_first.spice")));
    for expected in [
        format!("{upper}:4: subckt NCL_REPEAT_1 is also in {lower}:2 as ncl_repeat_1"),
        format!("{lower}:2: subckt ncl_repeat_1 is also in {upper}:4 as NCL_REPEAT_1"),
    ] {
        assert!(result.stderr.contains(&expected), "no '{expected}' in\n{}", result.stderr);
    }
    assert_eq!(written(&out), Vec::<String>::new());
}

#[test]
fn one_file_given_twice() {
    let (result, out) = synthesise_all(&["suffix.spice", "suffix.spice"], "repeat_file");
    assert_eq!(result.code, Some(1), "{}", result.stderr);
    let input = format!("{REPO}/{}", case("suffix.spice"));
    let expected = format!("error: {input}:2: subckt ncl_suffix_1 is also in {input}:2, so no cell of this name is written");
    assert_eq!(result.stderr.lines().filter(|l| *l == expected).count(), 2, "{}", result.stderr);
    assert_eq!(written(&out), Vec::<String>::new());
}

#[test]
fn names_apart_are_each_drawn() {
    let (result, out) = synthesise_all(&["repeat_first.spice", "suffix.spice"], "repeat_apart");
    assert_eq!(result.code, Some(0), "{}", result.stderr);
    let mut files = drawn_files("ncl_repeat_1");
    files.extend(drawn_files("ncl_suffix_1"));
    files.sort();
    assert_eq!(written(&out), files);
}

// provenance

#[test]
fn headers_name_the_file_read() {
    let (result, out) = synthesise(&case("suffix.spice"), "provenance");
    assert_eq!(result.code, Some(0), "{}", result.stderr);
    let header = format!("# generated by artworksynth from {REPO}/tests/cases/reader/suffix.spice");
    for file in ["lef/ncl_suffix_1.lef", "reports/ncl_suffix_1.yield.toml", "reports/ncl_suffix_1.order.toml"] {
        assert_eq!(read(&out, file).lines().next(), Some(header.as_str()), "{file}");
    }
}
