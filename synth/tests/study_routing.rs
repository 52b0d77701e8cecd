use artworksynth::study::{families, judge, judge_checks, longest, median, read_report, Checked, CHECK_SHARE, MIN_SHARE};
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;

use common::{last_line, Run, REPO};

fn case(name: &str) -> String {
    format!("{REPO}/tests/cases/routing/{name}.spice")
}

fn folder(test: &str) -> PathBuf {
    common::folder("study_routing", test)
}

fn study(build: &Path, options: &[&str], cases: &[&str]) -> Run {
    let mut args: Vec<String> = vec!["study".into(), "routing".into(), "--template".into(), format!("{REPO}/template")];
    args.extend(["--build".to_string(), build.display().to_string()]);
    args.extend(options.iter().map(|s| s.to_string()));
    args.extend(cases.iter().map(|name| case(name)));
    common::run(args)
}

fn worker_folders(build: &Path) -> Vec<String> {
    let mut names: Vec<String> =
        std::fs::read_dir(build).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).filter(|n| n.starts_with("worker_")).collect();
    names.sort();
    names
}

#[test]
fn median_and_longest_in_both_orders() {
    let odd = [0.5, 3.0, 1.25];
    let even = [4.0, 0.25, 2.5, 1.0];
    for forward in [true, false] {
        let mut odd = odd.to_vec();
        let mut even = even.to_vec();
        if !forward {
            odd.reverse();
            even.reverse();
        }
        assert_eq!(median(&odd), Some(1.25), "{odd:?}");
        assert_eq!(odd[longest(&odd).unwrap()], 3.0, "{odd:?}");
        assert_eq!(median(&even), Some(1.75), "{even:?}");
        assert_eq!(even[longest(&even).unwrap()], 4.0, "{even:?}");
    }
    assert_eq!(longest(&[2.0, 7.5, 7.5, 1.0]), Some(1));
    assert_eq!(median(&[]), None);
    assert_eq!(longest(&[]), None);
}

#[test]
fn share_either_side_of_the_bound() {
    assert_eq!(MIN_SHARE, 98.0);
    assert_eq!(judge(196, 200, MIN_SHARE), (true, "routing: PASS".to_string()));
    assert_eq!(judge(195, 200, MIN_SHARE), (false, "routing: FAIL share 97.5% under 98%".to_string()));
    assert_eq!(judge(98, 100, MIN_SHARE), (true, "routing: PASS".to_string()));
    assert_eq!(judge(97, 100, MIN_SHARE), (false, "routing: FAIL share 97.0% under 98%".to_string()));

    // 979 of 999 is 97.998%, which must not round up to the bound
    assert_eq!(judge(979, 999, MIN_SHARE), (false, "routing: FAIL share 97.9% under 98%".to_string()));
    assert_eq!(judge(0, 0, MIN_SHARE), (false, "routing: FAIL no network was given".to_string()));
}

fn rejected(test: &str, cases: &[&str], bad: &str, line: usize, problem: &str) {
    let build = folder(test);
    let run = study(&build, &[], cases);
    assert_eq!(run.code, Some(1), "{bad} was accepted\n{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains(&format!("{}:{line}:", case(bad))), "no {bad}:{line}: in\n{}", run.stderr);
    assert!(run.stderr.contains(problem), "no '{problem}' in\n{}", run.stderr);
    assert!(!run.stdout.contains("routing:"), "a verdict after an error\n{}", run.stdout);
    assert!(worker_folders(&build).is_empty(), "a network was synthesised before every file was read");
}

#[test]
fn missing_network_fails() {
    rejected("missing", &["nand2", "missing"], "missing", 0, "cannot read");
}

#[test]
fn garbled_network_fails() {
    rejected("garbled", &["garbled", "nand2"], "garbled", 4, "XN2: l=0.15x is not a number in um");
}

#[test]
fn one_subckt_name_twice() {
    // the twins are apart on the command line, so only the sorted order brings them together
    rejected("twice", &["twin_first", "nand2", "twin_second"], "twin_second", 3, &format!("subckt twin is also in {}", case("twin_first")));
    rejected("twice_reversed", &["twin_second", "nand2", "twin_first"], "twin_first", 2, &format!("subckt twin is also in {}", case("twin_second")));
}

#[test]
fn small_network_end_to_end() {
    let build = folder("end_to_end");
    let stale = build.join("worker_5").join("mag").join("old.mag");
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, "").unwrap();
    let page = build.join("routing.rst");
    let run = study(&build, &["--workers", "2", "--out", page.to_str().unwrap()], &["nand2"]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "routing: PASS");
    assert!(run.stdout.contains("given: routed 1 of 1, share 100.0%, bound 98%\n"), "{}", run.stdout);
    assert!(run.stdout.contains("given: sites over the bound: median 0\n"), "{}", run.stdout);
    let line = run.stdout.lines().find(|l| l.starts_with("nand2 ")).unwrap_or_else(|| panic!("no nand2 in\n{}", run.stdout));
    assert!(line.contains("n  2  p  2  bound  4  sites  4  over 0"), "{line}");
    assert!(run.stderr.contains("[1/1] nand2 4 sites"), "{}", run.stderr);

    // one worker for one network, and the last run's folders gone
    assert_eq!(worker_folders(&build), ["worker_1"]);
    for file in ["mag/nand2.mag", "lef/nand2.lef", "reports/nand2.yield.toml", "reports/nand2.order.toml"] {
        assert!(build.join("worker_1").join(file).is_file(), "no {file}");
    }
    let text = std::fs::read_to_string(&page).unwrap();
    assert!(text.starts_with(".. generated by artworksynth study routing\n"), "{text}");
    assert!(text.contains("Every network of the family routes."), "{text}");
}

#[test]
fn bad_options() {
    let build = folder("options");
    for options in [["--workers", "0"], ["--workers", "many"], ["--min", "101"]] {
        let run = study(&build, &options, &["nand2"]);
        assert_eq!(run.code, Some(2), "{options:?}\n{}{}", run.stdout, run.stderr);
    }
}

// the study reads signoff's relative paths from the project's root, as make routing runs it
fn run_in_repo(args: &[String]) -> Run {
    let output = Command::new(env!("CARGO_BIN_EXE_artworksynth")).args(args).current_dir(REPO).output().unwrap();
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

fn families_study(build: &Path, manifest: &Path, options: &[&str]) -> Run {
    let mut args: Vec<String> = vec!["study".into(), "routing".into(), "--template".into(), format!("{REPO}/template")];
    args.extend(["--build".to_string(), build.display().to_string()]);
    args.extend(options.iter().map(|s| s.to_string()));
    args.extend(["--families".to_string(), manifest.display().to_string()]);
    run_in_repo(&args)
}

fn checks_options() -> Vec<String> {
    let kit = std::env::var("PDK_ROOT").expect("the checks need PDK_ROOT");
    let magicrc = format!("{kit}/sky130A/libs.tech/magic/sky130A.magicrc");
    ["--checks", "signoff/ncl.limits.toml", "--tap", "cells/ncl_tap_1.spice", "--magicrc", &magicrc].map(String::from).to_vec()
}

fn report_case(name: &str) -> PathBuf {
    PathBuf::from(format!("{REPO}/tests/cases/routing/reports/{name}.json"))
}

fn judged(name: &str, cells: &[&str]) -> Result<Vec<(String, Checked)>, String> {
    let path = report_case(name);
    let text = std::fs::read_to_string(&path).unwrap();
    let cells: Vec<String> = cells.iter().map(|c| c.to_string()).collect();
    read_report(&path, &text, &cells).map_err(|e| e.to_string())
}

fn failed(cause: &str) -> Checked {
    Checked::Failed(cause.to_string())
}

#[test]
fn report_passes_a_cell_with_items_of_every_check() {
    let outcome = judged("pass", &["nand2", "ncl_tap_1"]).unwrap();
    assert_eq!(outcome, [("nand2".to_string(), Checked::Passed), ("ncl_tap_1".to_string(), Checked::Passed)]);

    // nand20 fails drc, and its name starts with nand2
    let outcome = judged("pass", &["nand20"]).unwrap();
    assert_eq!(outcome[0].1, failed("drc nand20 fail: Magic: 1 of 'Metal1 width < 0.14um (met1.1)' at (2.605, 2.305)"));
}

#[test]
fn first_failing_item_in_check_order() {
    // lvs comes first in the file and and2 fails it, but drc is judged first, and its first failing item is kept
    let and2 = failed("drc and2/met1.1 fail: Magic: 1 of 'Metal1 width < 0.14um (met1.1)' at (2.605, 2.305)");
    let nor4 = failed("lef nor4/pins n/a: no LEF was written");
    for cells in [["and2", "nor4"], ["nor4", "and2"]] {
        let outcome = judged("drc_then_lvs", &cells).unwrap();
        for (cell, checked) in outcome {
            assert_eq!(checked, if cell == "and2" { and2.clone() } else { nor4.clone() }, "{cells:?}");
        }
    }
}

#[test]
fn missing_check_or_item_fails_the_cell() {
    assert_eq!(judged("no_lvs", &["nand2"]).unwrap()[0].1, failed("signoff reported no lvs items"));
    assert_eq!(judged("pass", &["nor2"]).unwrap()[0].1, failed("drc reported no item of nor2"));
}

#[test]
fn unreadable_report_is_an_error() {
    let cases = [
        ("no_checks", 0, "no checks in the report"),
        ("garbled", 4, "expected ',' or '}'"),
        ("truncated", 3, "a control character in a string"),
        ("nameless", 0, "a drc item without a name or a status"),
    ];
    for (name, line, problem) in cases {
        let error = judged(name, &["nand2"]).expect_err(name);
        let head = format!("{}:{line}: ", report_case(name).display());
        assert!(error.starts_with(&head), "{error}");
        assert!(error.contains(problem), "{error}");
    }
}

#[test]
fn checks_share_either_side_of_the_bound() {
    assert_eq!(CHECK_SHARE, 99.0);
    assert_eq!(judge_checks(99, 100), (true, "checks: PASS".to_string()));
    assert_eq!(judge_checks(98, 100), (false, "checks: FAIL 98.0% under 99%".to_string()));
    assert_eq!(judge_checks(198, 200), (true, "checks: PASS".to_string()));

    // 197 of 199 is 98.99%, which must not round up to the bound
    assert_eq!(judge_checks(197, 199), (false, "checks: FAIL 98.9% under 99%".to_string()));
    assert_eq!(judge_checks(0, 0), (false, "checks: FAIL no network was written".to_string()));
}

#[test]
fn committed_families_hold_to_their_manifest() {
    let manifest = PathBuf::from(format!("{REPO}/tests/cases/networks/families.toml"));
    let families = families(&manifest).unwrap_or_else(|e| panic!("{e}"));
    let found: Vec<(&str, usize, f64)> = families.iter().map(|f| (f.name.as_str(), f.files.len(), f.bound)).collect();
    assert_eq!(found, [("net", 200, 98.0), ("ncl", 117, 95.0), ("stack", 48, 95.0)]);
}

/// A copy of the committed networks and their manifest, with `change` made to the copy.
fn changed_copy(test: &str, change: impl FnOnce(&Path, String) -> String) -> (PathBuf, PathBuf, String) {
    let root = folder(test);
    let networks = root.join("networks");
    std::fs::create_dir_all(&networks).unwrap();
    for entry in std::fs::read_dir(format!("{REPO}/tests/cases/networks")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, networks.join(path.file_name().unwrap())).unwrap();
    }
    let manifest = networks.join("families.toml");
    let text = change(&networks, std::fs::read_to_string(&manifest).unwrap());
    std::fs::write(&manifest, &text).unwrap();
    (root, manifest, text)
}

fn line_of(text: &str, family: &str, key: &str) -> usize {
    let start = text.find(&format!("name = \"{family}\"")).unwrap();
    start_line(text, start + text[start..].find(&format!("\n{key} = ")).unwrap() + 1)
}

fn start_line(text: &str, offset: usize) -> usize {
    text[..offset].matches('\n').count() + 1
}

fn guarded(test: &str, family: &str, key: &str, problem: &str, change: impl FnOnce(&Path, String) -> String) {
    let (root, manifest, text) = changed_copy(test, change);
    let build = root.join("build");
    let run = families_study(&build, &manifest, &[]);
    assert_eq!(run.code, Some(1), "the changed family was accepted\n{}{}", run.stdout, run.stderr);
    let head = format!("{}:{}: ", manifest.display(), line_of(&text, family, key));
    assert!(run.stderr.contains(&head), "no {head} in\n{}", run.stderr);
    assert!(run.stderr.contains(problem), "no '{problem}' in\n{}", run.stderr);
    assert!(!run.stdout.contains("routing:"), "a verdict after an error\n{}", run.stdout);
    assert!(!build.exists() || worker_folders(&build).is_empty(), "a network was synthesised before the families were held to the manifest");
}

#[test]
fn changed_seed_fails_the_study() {
    let problem = "ncl_000.spice does not say in its first line that scripts/gen_networks.py wrote it with seed 5114";
    guarded("seed", "ncl", "seed", problem, |_, text| text.replace("seed = 5113", "seed = 5114"));

    // a seed that the files' own seed starts with
    let problem = "net_000.spice does not say in its first line that scripts/gen_networks.py wrote it with seed 423";
    guarded("seed_prefix", "net", "seed", problem, |_, text| text.replace("seed = 4231", "seed = 423"));
}

#[test]
fn changed_count_fails_the_study() {
    let problem = "family stack has 48 files stack_*.spice in";
    guarded("count_up", "stack", "count", problem, |_, text| text.replace("count = 48", "count = 49"));
    let problem = "family stack has 48 files stack_*.spice in";
    guarded("count_down", "stack", "count", problem, |_, text| text.replace("count = 48", "count = 47"));
    guarded("file_gone", "ncl", "count", "family ncl has 116 files ncl_*.spice in", |networks, text| {
        std::fs::remove_file(networks.join("ncl_116.spice")).unwrap();
        text
    });
    guarded("file_added", "ncl", "count", "family ncl has 118 files ncl_*.spice in", |networks, text| {
        std::fs::copy(networks.join("ncl_000.spice"), networks.join("ncl_117.spice")).unwrap();
        text
    });
}

#[test]
fn changed_file_fails_on_the_digest() {
    guarded("digest", "net", "digest", "the files of family net have the digest", |networks, text| {
        let path = networks.join("net_017.spice");
        let netlist = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, netlist.replace("w=0.42", "w=0.5")).unwrap();
        text
    });
}

#[test]
fn garbled_manifest_fails() {
    let cases: [(&str, &str, &str, &str); 4] = [
        ("unknown_key", "prefix = \"stack_\"", "prefix = \"stack_\"\nshare = 95", "unknown field `share`"),
        ("bound", "count = 48\nbound = 95", "count = 48\nbound = 101", "family stack has a bound of 101%"),
        ("twice", "name = \"stack\"", "name = \"ncl\"", "family ncl is listed twice"),
        ("no_digest", "digest = \"c9bc8c176eff568c\"\n", "", "missing field `digest`"),
    ];
    for (test, from, to, problem) in cases {
        let (root, manifest, text) = changed_copy(test, |_, text| {
            assert!(text.contains(from), "{test}: no {from}");
            text.replacen(from, to, 1)
        });
        let run = families_study(&root.join("build"), &manifest, &[]);
        assert_eq!(run.code, Some(1), "{test} was accepted\n{}{}", run.stdout, run.stderr);
        let head = format!("{}:", manifest.display());
        let line = run.stderr.split(&head).nth(1).and_then(|rest| rest.split(':').next()).and_then(|n| n.parse::<usize>().ok());
        assert!(line.is_some_and(|n| n > 0 && n <= start_line(&text, text.len())), "{test}: no line of the manifest in\n{}", run.stderr);
        assert!(run.stderr.contains(problem), "{test}: no '{problem}' in\n{}", run.stderr);
    }
}

#[test]
fn page_by_family() {
    let build = folder("by_family");
    let page = build.join("routing.rst");
    let manifest = PathBuf::from(format!("{REPO}/tests/cases/routing/families/families.toml"));
    let run = families_study(&build, &manifest, &["--workers", "2", "--out", page.to_str().unwrap()]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "routing: PASS");
    for line in ["net: routed 2 of 2, share 100.0%, bound 98%\n", "stack: routed 1 of 1, share 100.0%, bound 95%\n"] {
        assert!(run.stdout.contains(line), "no {line} in\n{}", run.stdout);
    }
    let text = std::fs::read_to_string(&page).unwrap();
    for part in [
        "   * - figure\n     - net\n     - stack\n",
        "   * - bound on the share\n     - 98%\n     - 95%\n",
        "Generated networks (net)\n------------------------\n",
        "Folded stacks (stack)\n---------------------\n",
        "The layout checks of signoff were not run in this study.",
    ] {
        assert!(text.contains(part), "no {part:?} in\n{text}");
    }

    // each family's size bands in its own section
    let stack = text.find("Folded stacks (stack)").unwrap();
    assert!(text[..stack].contains("   * - 1 to 4\n     - 2\n     - 2\n"), "{text}");
    assert!(text[stack..].contains("   * - 5 to 8\n     - 1\n     - 1\n"), "{text}");
    assert!(!text[stack..].contains("   * - 1 to 4\n"), "{text}");
}

#[test]
fn manifest_takes_no_netlist_or_bound() {
    let build = folder("manifest_options");
    let manifest = format!("{REPO}/tests/cases/routing/families/families.toml");
    let beside: [(&[&str], &[&str]); 2] = [(&["--min", "90", "--families", &manifest], &[]), (&["--families", &manifest], &["nand2"])];
    for (options, cases) in beside {
        let run = study(&build, options, cases);
        assert_eq!(run.code, Some(2), "{options:?} {cases:?}\n{}{}", run.stdout, run.stderr);
        assert!(run.stderr.contains("--families takes its networks and bounds from the manifest"), "{}", run.stderr);
    }
    let run = study(&build, &["--checks", "signoff/ncl.limits.toml"], &["nand2"]);
    assert_eq!(run.code, Some(2), "--checks alone\n{}{}", run.stdout, run.stderr);
}

#[test]
fn checks_end_to_end() {
    let build = folder("routing_checks");
    let mut args: Vec<String> = ["study", "routing", "--template", "template", "--workers", "1"].map(String::from).to_vec();
    args.extend(["--build".to_string(), build.display().to_string()]);
    args.extend(checks_options());
    args.push(case("nand2"));
    let run = run_in_repo(&args);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("  checks pass\n"), "{}", run.stdout);
    assert!(run.stdout.contains("given: checks: 1 of 1 written pass drc, lvs and lef\n"), "{}", run.stdout);
    let config = std::fs::read_to_string(build.join("worker_1").join("signoff.toml")).unwrap();
    assert!(config.starts_with("include = \"signoff/ncl.limits.toml\"\nname = \"routing_checks-worker_1\"\n"), "{config}");
    assert!(build.join("worker_1").join("gds").join("nand2.gds").is_file());
}

#[test]
fn check_that_cannot_run_fails() {
    let build = folder("routing_unrunnable");
    let mut args: Vec<String> = ["study", "routing", "--template", "template", "--workers", "1"].map(String::from).to_vec();
    args.extend(["--build".to_string(), build.display().to_string()]);
    let mut options = checks_options();
    options[1] = "tests/cases/routing/missing.limits.toml".to_string();
    args.extend(options);
    args.push(case("nand2"));
    let run = run_in_repo(&args);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("check nand2: "), "{}", run.stdout);
    assert!(run.stdout.contains("open study:routing:checks 0 of 1 written pass drc, lvs and lef, a share of 0.0% under 99%\n"), "{}", run.stdout);
    assert_eq!(last_line(&run), "routing: FAIL open figures");
}
