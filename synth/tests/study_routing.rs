use artworksynth::study::{judge, longest, median, MIN_SHARE};
use std::path::{Path, PathBuf};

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
    assert!(run.stdout.contains("routed 1 of 1, share 100.0%\n"), "{}", run.stdout);
    assert!(run.stdout.contains("sites over the bound: median 0\n"), "{}", run.stdout);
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
    assert!(text.contains("Every network routes."), "{text}");
}

#[test]
fn bad_options() {
    let build = folder("options");
    for options in [["--workers", "0"], ["--workers", "many"], ["--min", "101"]] {
        let run = study(&build, &options, &["nand2"]);
        assert_eq!(run.code, Some(2), "{options:?}\n{}{}", run.stdout, run.stderr);
    }
}
