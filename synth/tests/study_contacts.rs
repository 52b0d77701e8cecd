use std::path::PathBuf;

mod common;

use common::{last_line, Run, REPO};

fn case(name: &str) -> String {
    format!("{REPO}/tests/cases/contacts/{name}.yield.toml")
}

fn groups(name: &str) -> String {
    format!("{REPO}/tests/cases/contacts/{name}.groups.toml")
}

fn hand(name: &str) -> String {
    format!("{REPO}/tests/cases/contacts/{name}.hand.toml")
}

fn folder(test: &str) -> PathBuf {
    common::folder("study_contacts", test)
}

fn study_with(groups_file: &str, options: &[&str], cases: &[&str]) -> Run {
    let mut args: Vec<String> = ["study", "contacts", "--groups", &groups(groups_file)].iter().chain(options).map(|s| s.to_string()).collect();
    args.extend(cases.iter().map(|name| case(name)));
    common::run(args)
}

fn study(options: &[&str], cases: &[&str]) -> Run {
    study_with("groups_even", options, cases)
}

fn count(run: &Run, start: &str) -> usize {
    run.stdout.lines().filter(|l| l.starts_with(start)).count()
}

fn failed(run: &Run, file: &str, line: usize, problem: &str) {
    assert_eq!(run.code, Some(1), "{file} was accepted\n{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains(&format!("{file}:{line}:")), "no {file}:{line}: in\n{}", run.stderr);
    assert!(run.stderr.contains(problem), "no '{problem}' in\n{}", run.stderr);
    assert!(!run.stdout.contains("contacts:"), "a verdict after an error\n{}", run.stdout);
}

fn rejected(cases: &[&str], bad: &str, line: usize, problem: &str) {
    failed(&study(&[], cases), &case(bad), line, problem);
}

fn rejected_groups(bad: &str, line: usize, problem: &str) {
    failed(&study_with(bad, &[], &["pass_a"]), &groups(bad), line, problem);
}

fn rejected_hand(bad: &str, line: usize, problem: &str) {
    failed(&study(&["--hand", &hand(bad)], &["pass_a", "pass_b"]), &hand(bad), line, problem);
}

// the bound over diffusion licons and pin mcons together

#[test]
fn at_bound_passes() {
    // 28 of 30 and 17 of 20 make 45 of 50. The diffusion licons alone (25 of 30), the mean of the two shares (89.2%)
    // or the poly miss of ncl_pass_a inside the bound would fail
    let run = study(&[], &["pass_a", "pass_b"]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("bound over diffusion and pin  room 50  doubled 45  share 90.0%"), "{}", run.stdout);
    assert!(run.stdout.contains("total       diffusion  connections   34  room   30  doubled   25  share  83.3%  two cuts   25  of all  73.5%"), "{}", run.stdout);
    assert!(run.stdout.contains("total       poly       connections    5  room    3  doubled    2  share  66.6%"), "{}", run.stdout);
    assert_eq!(count(&run, "miss "), 6);
    assert_eq!(count(&run, "miss ncl_pass_a poly "), 1);
    assert_eq!(last_line(&run), "contacts: PASS");
}

#[test]
fn under_bound_fails() {
    // 28 of 30 and 16 of 19 make 44 of 49. The doubled poly licons or the inner pair of ncl_fail_b would lift it over
    let run = study(&[], &["fail_a", "fail_b"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("bound over diffusion and pin  room 49  doubled 44  share 89.7%"), "{}", run.stdout);
    assert_eq!(count(&run, "miss "), 5);
    assert!(run.stdout.contains("miss ncl_fail_a pin mcon ct.2 net Q at (15.840, 1.665): no reason given"), "{}", run.stdout);
    assert_eq!(count(&run, "open "), 0);
    assert_eq!(last_line(&run), "contacts: FAIL share 89.7% under 90%");
}

#[test]
fn inner_pair_outside_the_bound() {
    let run = study(&[], &["fail_b"]);
    assert!(run.stdout.contains("ncl_fail_b  inner      connections    3  room    0  doubled    0  share   none  two cuts    2  of all  66.6%"), "{}", run.stdout);
    assert!(run.stdout.contains("bound over diffusion and pin  room 19  doubled 16  share 84.2%"), "{}", run.stdout);
    assert!(run.stdout.contains("outside the bound: poly licons with room 4 (4 doubled), inner-net mcons 3 (2 with two cuts)"), "{}", run.stdout);
    assert_eq!(last_line(&run), "contacts: FAIL share 84.2% under 90%");
}

#[test]
fn inner_pair_in_the_totals_is_garbled() {
    rejected(&["inner_in_total"], "inner_in_total", 3, "room = 2 but the report lists 1 diffusion and pin connections with room");
}

#[test]
fn minimum_from_the_command_line() {
    let run = study(&["--min", "93.3"], &["pass_a"]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "contacts: PASS");

    let run = study(&["--min", "93.4"], &["pass_a"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "contacts: FAIL share 93.3% under 93.4%");

    let run = study(&["--min", "ninety"], &["pass_a"]);
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
}

#[test]
fn order_of_inputs() {
    let out = folder("order_of_inputs");
    let forward_doc = out.join("forward.rst").display().to_string();
    let reverse_doc = out.join("reverse.rst").display().to_string();
    let forward = study(&["--out", &forward_doc], &["pass_a", "pass_b"]);
    let reverse = study(&["--out", &reverse_doc], &["pass_b", "pass_a"]);
    assert_eq!(forward.code, Some(0), "{}", forward.stderr);
    assert_eq!(reverse.code, Some(0), "{}", reverse.stderr);
    assert_eq!(forward.stdout, reverse.stdout);
    assert_eq!(std::fs::read(&forward_doc).unwrap(), std::fs::read(&reverse_doc).unwrap());

    let first = forward.stdout.find("ncl_pass_a ").unwrap();
    let second = forward.stdout.find("ncl_pass_b ").unwrap();
    assert!(first < second, "cells not listed by name\n{}", forward.stdout);
}

#[test]
fn document() {
    let out = folder("document");
    let path = out.join("contacts.rst");
    let run = study_with("groups_short", &["--out", path.to_str().unwrap()], &["fail_b", "fail_a"]);
    assert_eq!(run.code, Some(1), "{}", run.stderr);
    let text = std::fs::read_to_string(&path).unwrap();
    let flat = text.split_whitespace().collect::<Vec<_>>().join(" ");
    assert!(text.starts_with(".. generated by artworksynth study contacts\n"), "{text}");
    assert!(text.contains("\nContact study\n=============\n"), "{text}");
    assert!(flat.contains("44 of 49 diffusion licons and pin mcons with room got two cuts, a share of 89.7%. The bound is 90%, so it is not met."), "{text}");
    assert!(flat.contains("Outside the bound are 4 poly licons with room (4 of them doubled), 3 inner-net mcons (2 with two cuts) and 3 diffusion and pin connections without room."), "{text}");
    assert!(flat.contains("``study:contacts:kit:ncl_inv_1``"), "{text}");
    assert!(flat.contains("No hand count was given to this run."), "{text}");
    assert!(text.contains("``make contacts``"), "{text}");
    for section in ["Kinds", "Cells", "Kit comparison", "Misses", "Relaxed rules", "Hand count"] {
        assert!(text.contains(&format!("\n{section}\n{}\n", "-".repeat(section.len()))), "no {section} in {text}");
    }
    // a miss is one row that starts with the cell and kind
    assert_eq!(text.matches("   * - ncl_fail_a\n     - diffusion\n     - VGND").count(), 1);
    assert_eq!(text.matches("   * - ncl_fail_a\n     - pin\n     - Q").count(), 1);
    assert_eq!(text.matches("   * - ncl_fail_b\n     - diffusion\n     - VGND").count(), 3);
    assert_eq!(text.matches("   * - ncl_fail_b\n     - inner\n     - 3\n").count(), 1);
    assert_eq!(text.matches("   * - ncl_inv_1\n     - 3\n     - 1\n     - 33.3%\n     - sky130_fd_sc_hd__inv_1\n     - 5\n     - 2\n     - 40.0%\n     - yes").count(), 1);
}

// the kit comparison

#[test]
fn kit_even() {
    let run = study(&[], &["pass_a", "pass_b"]);
    assert!(run.stdout.contains("kit ncl_inv_1 2 of 3 groups doubled (66.6%), sky130_fd_sc_hd__inv_1 2 of 4 (50.0%)"), "{}", run.stdout);
    assert!(run.stdout.contains("kit ncl_th12_1 1 of 2 groups doubled (50.0%), sky130_fd_sc_hd__or2_1 2 of 4 (50.0%)"), "{}", run.stdout);
    assert!(run.stdout.contains("kit ncl_th22_1 1 of 2 groups doubled (50.0%), sky130_fd_sc_hd__maj3_1 2 of 4 (50.0%)"), "{}", run.stdout);
    assert_eq!(count(&run, "open "), 0);
}

#[test]
fn kit_shortfall_either_way_round() {
    // 1 of 3 against 2 of 5 is short, the same figures the other way round are not, and equal shares are not
    let run = study_with("groups_short", &[], &["pass_a", "pass_b"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("kit ncl_inv_1 1 of 3 groups doubled (33.3%), sky130_fd_sc_hd__inv_1 2 of 5 (40.0%)"), "{}", run.stdout);
    assert!(run.stdout.contains("kit ncl_th12_1 2 of 5 groups doubled (40.0%), sky130_fd_sc_hd__or2_1 1 of 3 (33.3%)"), "{}", run.stdout);
    assert!(run.stdout.contains("kit ncl_th22_1 1 of 2 groups doubled (50.0%), sky130_fd_sc_hd__maj3_1 2 of 4 (50.0%)"), "{}", run.stdout);
    assert_eq!(count(&run, "open "), 1);
    assert!(run.stdout.contains("open study:contacts:kit:ncl_inv_1 ncl_inv_1 doubles 33.3% of its diffusion contact groups, sky130_fd_sc_hd__inv_1 40.0%\n"), "{}", run.stdout);
    assert_eq!(last_line(&run), "contacts: FAIL open figures");
}

#[test]
fn kit_shortfall_beside_the_share() {
    // the share's verdict keeps the last line, and the shortfall is still named
    let run = study_with("groups_short", &[], &["fail_a", "fail_b"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(count(&run, "open study:contacts:kit:ncl_inv_1 "), 1);
    assert_eq!(last_line(&run), "contacts: FAIL share 89.7% under 90%");
}

#[test]
fn missing_groups_file() {
    failed(&study_with("groups_absent", &[], &["pass_a"]), &groups("groups_absent"), 0, "cannot read the groups file");
}

#[test]
fn without_groups_the_kit_is_not_compared() {
    let out = folder("without_groups");
    let path = out.join("contacts.rst");
    let run = common::run(["study", "contacts", "--out", path.to_str().unwrap(), &case("pass_a"), &case("pass_b")]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("\nkit not compared: no groups file given\n"), "{}", run.stdout);
    assert_eq!(count(&run, "kit ncl_"), 0);
    assert_eq!(last_line(&run), "contacts: PASS on the share alone, the kit was not compared");
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains("The kit was not compared in this run, because no groups file was given."), "{text}");
    assert!(!text.contains("* - library cell"), "{text}");

    let run = common::run(["study", "contacts", &case("fail_a"), &case("fail_b")]);
    assert_eq!(last_line(&run), "contacts: FAIL share 89.7% under 90%");

    let run = common::run(["study", "contacts", "--hand", &hand("hand_agrees"), &case("pass_a")]);
    failed(&run, &hand("hand_agrees"), 0, "a hand count needs the groups file (--groups)");
}

#[test]
fn garbled_groups_file() {
    rejected_groups("groups_garbled", 4, "invalid basic string");
}

#[test]
fn groups_disagree_with_their_list() {
    rejected_groups("groups_count", 6, "groups = 3 but ncl_th22_1 lists 2 groups");
    rejected_groups("groups_doubled", 7, "doubled = 0 but ncl_th22_1 lists 1 groups of two licons or more");
}

#[test]
fn group_on_poly() {
    rejected_groups("groups_region", 10, "region poly is neither diff nor tap");
}

#[test]
fn cell_counted_twice() {
    rejected_groups("groups_twice", 154, "cell ncl_th22_1 is counted twice");
}

#[test]
fn kit_cell_not_counted() {
    rejected_groups("groups_no_kit", 0, "no cell sky130_fd_sc_hd__maj3_1 in the groups file");
}

#[test]
fn pair_given_on_the_command_line() {
    // a pair beyond the three fixed ones must find both cells, as the fixed ones must
    let run = study(&["--pair", "ncl_pass_a=sky130_fd_sc_hd__maj3_2"], &["pass_a"]);
    failed(&run, &groups("groups_even"), 0, "no cell sky130_fd_sc_hd__maj3_2 in the groups file");
    let run = study(&["--pair", "ncl_th22_2=sky130_fd_sc_hd__inv_1"], &["pass_a"]);
    failed(&run, &groups("groups_even"), 0, "no cell ncl_th22_2 in the groups file");
    for bad in ["ncl_th22_2", "=sky130_fd_sc_hd__inv_1", "ncl_th22_2="] {
        let run = study(&["--pair", bad], &["pass_a"]);
        assert_eq!(run.code, Some(2), "--pair {bad} was accepted\n{}{}", run.stdout, run.stderr);
    }
    let run = study(&["--pair", "ncl_pass_a=sky130_fd_sc_hd__inv_1"], &["pass_a", "pass_b"]);
    assert!(run.stdout.contains("ncl_pass_a"), "the given pair is not compared\n{}", run.stdout);
}

#[test]
fn cell_without_groups() {
    rejected_groups("groups_empty", 4, "ncl_th22_1 has no diffusion contact group to compare");
}

// the hand count

#[test]
fn hand_count_agrees() {
    let out = folder("hand_count_agrees");
    let path = out.join("contacts.rst");
    let run = study(&["--hand", &hand("hand_agrees"), "--out", path.to_str().unwrap()], &["pass_a", "pass_b"]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(count(&run, "hand ncl_pass_a "), 14);
    assert!(run.stdout.contains("hand ncl_pass_a poly room: hand 3, study 3, agrees"), "{}", run.stdout);
    assert!(run.stdout.contains("hand ncl_pass_a doubled groups: hand 2, study 2, agrees"), "{}", run.stdout);
    let text = std::fs::read_to_string(&path).unwrap();
    let flat = text.split_whitespace().collect::<Vec<_>>().join(" ");
    assert!(flat.contains("The hand count of ncl_pass_a agrees with the study's count."), "{text}");
    assert!(text.contains("   * - diffusion contact groups\n     - 5\n     - 5\n"), "{text}");
}

#[test]
fn hand_count_differs_either_way() {
    for (file, line) in [("hand_more", "hand ncl_pass_a pin room: hand 11, study 10, differs"), ("hand_less", "hand ncl_pass_a doubled groups: hand 1, study 2, differs")] {
        let run = study(&["--hand", &hand(file)], &["pass_a", "pass_b"]);
        assert_eq!(run.code, Some(1), "{file}: {}{}", run.stdout, run.stderr);
        assert!(run.stdout.contains(line), "{file}: {}", run.stdout);
        assert_eq!(count(&run, "hand "), 14, "{file}");
        assert_eq!(last_line(&run), "contacts: FAIL hand count of ncl_pass_a differs from the study's");
    }

    // a hand count that differs is never an open figure, even beside a share under its bound
    let run = study_with("groups_short", &["--hand", &hand("hand_more")], &["pass_a", "fail_a"]);
    assert_eq!(last_line(&run), "contacts: FAIL hand count of ncl_pass_a differs from the study's");
}

#[test]
fn hand_count_of_unknown_cell() {
    rejected_hand("hand_unknown_cell", 2, "cell ncl_nobody has no yield report among the inputs");
    rejected_hand("hand_no_groups", 2, "cell ncl_pass_b is not in the groups file");
}

#[test]
fn garbled_hand_count() {
    rejected_hand("hand_garbled", 1, "missing field `inner`");
    failed(&study(&["--hand", &hand("hand_absent")], &["pass_a"]), &hand("hand_absent"), 0, "cannot read the hand count");
}

// missing and garbled yield reports

#[test]
fn missing_file() {
    rejected(&["pass_a", "missing"], "missing", 0, "cannot read the yield report");
}

#[test]
fn garbled_file() {
    rejected(&["pass_a", "garbled"], "garbled", 20, "invalid basic string");
}

#[test]
fn old_report_form() {
    rejected(&["old_form"], "old_form", 7, "unknown field `miss`");
}

#[test]
fn missing_field() {
    rejected(&["missing_field"], "missing_field", 1, "missing field `doubled`");
}

#[test]
fn mistyped_field() {
    rejected(&["mistyped_field"], "mistyped_field", 3, "invalid type: string \"4\"");
}

#[test]
fn unknown_kind() {
    rejected(&["unknown_kind"], "unknown_kind", 18, "unknown variant `gate`");
}

#[test]
fn kind_on_the_wrong_layer() {
    rejected(&["wrong_layer"], "wrong_layer", 19, "a diffusion connection on mcon, expected licon");
}

#[test]
fn connection_without_cuts() {
    rejected(&["no_cuts"], "no_cuts", 25, "cuts = 0");
}

#[test]
fn doubled_over_room() {
    rejected(&["doubled_over_room"], "doubled_over_room", 4, "doubled = 4 is more than room = 3");
}

#[test]
fn totals_disagree_with_connections() {
    rejected(&["miss_count"], "miss_count", 4, "doubled = 2 but the report lists 3 diffusion and pin connections with room and two cuts");
    rejected(&["room_count"], "room_count", 3, "room = 3 but the report lists 4 diffusion and pin connections with room");
}

#[test]
fn share_disagrees() {
    rejected(&["wrong_share"], "wrong_share", 5, "disagrees with doubled / room = 0.750");
}

#[test]
fn same_cell_twice() {
    rejected(&["pass_a", "pass_a"], "pass_a", 0, "cell ncl_pass_a is also reported by");
}

#[test]
fn zero_room_fails() {
    let run = study(&[], &["zero_a", "zero_b"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "contacts: FAIL no connection has room for two cuts");
}

#[test]
fn no_reports() {
    let run = study(&[], &[]);
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("needs at least one yield report"), "{}", run.stderr);
}

#[test]
fn bad_input_writes_no_document() {
    let cases = [
        ("garbled", "groups_even", vec!["pass_a", "garbled"]),
        ("missing", "groups_even", vec!["missing", "pass_b"]),
        ("over", "groups_even", vec!["pass_a", "doubled_over_room"]),
        ("groups", "groups_garbled", vec!["pass_a", "pass_b"]),
    ];
    for (name, groups_file, cases) in cases {
        let out = folder(&format!("bad_input_{name}"));
        let path = out.join("contacts.rst");
        let run = study_with(groups_file, &["--out", path.to_str().unwrap()], &cases);
        assert_eq!(run.code, Some(1), "{name}: {}", run.stderr);
        let left: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().path()).collect();
        assert!(left.is_empty(), "{name}: wrote {left:?}");
    }
}

#[test]
fn groups_and_hand_take_one_file_each() {
    for args in [vec![case("pass_a"), "--groups".to_string()], vec!["--groups".to_string(), groups("groups_even"), "--groups".to_string(), groups("groups_short"), case("pass_a")]] {
        let run = common::run(["study", "contacts"].iter().map(|s| s.to_string()).chain(args));
        assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
        assert!(run.stderr.contains("--groups needs one file, given once"), "{}", run.stderr);
    }
}
