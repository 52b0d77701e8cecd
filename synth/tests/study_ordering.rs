use artworksynth::fold::Finger;
use artworksynth::netlist::Kind;
use artworksynth::order::{align, place, RowOrder, Slot};
use artworksynth::template::Template;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;

use common::{last_line, Run, REPO};

fn case(name: &str) -> String {
    format!("{REPO}/tests/cases/ordering/{name}.spice")
}

fn folder(test: &str) -> PathBuf {
    common::folder("study_ordering", test)
}

fn study(options: &[&str], cases: &[&str]) -> Run {
    let mut args: Vec<String> = vec!["study".into(), "ordering".into(), "--template".into(), format!("{REPO}/template")];
    args.extend(options.iter().map(|s| s.to_string()));
    args.extend(cases.iter().map(|name| case(name)));
    common::run(args)
}

fn misses(run: &Run) -> Vec<&str> {
    run.stdout.lines().filter(|l| l.starts_with("miss ")).collect()
}

/// The line of one netlist, without its name.
fn result<'a>(run: &'a Run, name: &str) -> &'a str {
    let line = run.stdout.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {name} in\n{}", run.stdout));
    line[name.len()..].trim()
}

fn rejected(cases: &[&str], bad: &str, line: usize, problem: &str) {
    let run = study(&[], cases);
    assert_eq!(run.code, Some(1), "{bad} was accepted\n{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains(&format!("{}:{line}:", case(bad))), "no {bad}:{line}: in\n{}", run.stderr);
    assert!(run.stderr.contains(problem), "no '{problem}' in\n{}", run.stderr);
    assert!(!run.stdout.contains("ordering:"), "a verdict after an error\n{}", run.stdout);
}

fn reach(count: usize) -> Vec<String> {
    (1..=count).map(|n| format!("reach_{n:02}")).collect()
}

// 18 or 17 networks that reach the optimum, two that miss it by width (one also by breaks), and one beyond the bound
fn set(reaching: usize) -> Vec<String> {
    let mut names = reach(reaching);
    names.extend(["miss_width", "miss_breaks", "beyond_th23"].map(String::from));
    names
}

fn names(set: &[String]) -> Vec<&str> {
    set.iter().map(String::as_str).collect()
}

#[test]
fn at_limit_passes() {
    // 18 of 20 is 90.0%; counting the network beyond the bound would make it 18 of 21
    let cases = set(18);
    let run = study(&[], &names(&cases));
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("judged 20 of 21, leaving out of the shares 1 beyond the exhaustive bound\n"), "{}", run.stdout);
    assert!(run.stdout.contains("width       18 of   20 reach the optimum, share 90.0%"), "{}", run.stdout);
    assert!(run.stdout.contains("lost room   20 of   20 reach the optimum, share 100.0%"), "{}", run.stdout);
    assert!(run.stdout.contains("breaks      19 of   20 reach the optimum, share 95.0%"), "{}", run.stdout);
    assert_eq!(
        misses(&run),
        [
            "miss miss_breaks width and breaks: heuristic 9 sites 0 lost room 0 breaks, optimum 8 sites 0 lost room 1 break",
            "miss miss_width width: heuristic 9 sites 0 lost room 0 breaks, optimum 8 sites 0 lost room 0 breaks"
        ]
    );
    assert_eq!(
        result(&run, "beyond_th23"),
        "n 10  p 10  heuristic 12 sites 0 lost room 0 breaks   beyond the exhaustive bound of 8 devices a row"
    );
    assert_eq!(last_line(&run), "ordering: PASS");
}

#[test]
fn past_limit_fails() {
    let cases = set(17);
    let run = study(&[], &names(&cases));
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("width       17 of   19 reach the optimum, share 89.4%"), "{}", run.stdout);
    assert!(run.stdout.contains("breaks      18 of   19 reach the optimum, share 94.7%"), "{}", run.stdout);
    assert_eq!(misses(&run).len(), 2);
    assert_eq!(last_line(&run), "ordering: FAIL width share 89.4% under 90%");
}

#[test]
fn minimum_from_the_command_line() {
    let cases = set(18);
    let run = study(&["--min", "95"], &names(&cases));
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "ordering: FAIL width share 90.0% under 95%");

    let run = study(&["--min", "95.1"], &names(&cases));
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "ordering: FAIL width share 90.0% under 95.1%, breaks share 95.0% under 95.1%");

    let cases = set(17);
    let run = study(&["--min", "89.4"], &names(&cases));
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(last_line(&run), "ordering: PASS");

    for bad in ["ninety", "101"] {
        let run = study(&["--min", bad], &["reach_01"]);
        assert_eq!(run.code, Some(2), "{bad}: {}{}", run.stdout, run.stderr);
    }
}

#[test]
fn order_of_inputs() {
    let out = folder("order_of_inputs");
    let forward_doc = out.join("forward.rst").display().to_string();
    let reverse_doc = out.join("reverse.rst").display().to_string();
    let cases = set(18);
    let mut reversed = names(&cases);
    reversed.reverse();
    let forward = study(&["--out", &forward_doc], &names(&cases));
    let reverse = study(&["--out", &reverse_doc], &reversed);
    assert_eq!(forward.code, Some(0), "{}", forward.stderr);
    assert_eq!(reverse.code, Some(0), "{}", reverse.stderr);
    assert_eq!(forward.stdout, reverse.stdout);
    assert_eq!(std::fs::read(&forward_doc).unwrap(), std::fs::read(&reverse_doc).unwrap());

    let first = forward.stdout.find("beyond_th23 ").unwrap();
    let second = forward.stdout.find("miss_breaks ").unwrap();
    let third = forward.stdout.find("reach_01 ").unwrap();
    assert!(first < second && second < third, "netlists not listed by name\n{}", forward.stdout);
}

#[test]
fn device_lines_in_two_orders() {
    // both networks have alternatives of unequal width, and the heuristic and the optimum each pick theirs
    // whichever way round the devices are listed
    let run = study(&[], &["miss_width", "miss_width_reversed", "miss_breaks", "miss_breaks_reversed"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(result(&run, "miss_width"), "n  6  p  6  heuristic 9 sites 0 lost room 0 breaks    optimum 8 sites 0 lost room 0 breaks");
    assert_eq!(result(&run, "miss_width_reversed"), result(&run, "miss_width"));
    assert_eq!(result(&run, "miss_breaks"), "n  3  p  6  heuristic 9 sites 0 lost room 0 breaks    optimum 8 sites 0 lost room 1 break");
    assert_eq!(result(&run, "miss_breaks_reversed"), result(&run, "miss_breaks"));
    assert_eq!(last_line(&run), "ordering: FAIL width share 0.0% under 90%, breaks share 50.0% under 90%");
}

#[test]
fn bound_counts_fingers() {
    // eight devices are searched; eight devices of which one folds in two are not
    let run = study(&[], &["at_bound", "wide_bound"]);
    assert_eq!(run.code, Some(0), "{}{}", run.stdout, run.stderr);
    assert_eq!(result(&run, "at_bound"), "n  8  p  2  heuristic 10 sites 0 lost room 0 breaks   optimum 10 sites 0 lost room 0 breaks");
    assert_eq!(
        result(&run, "wide_bound"),
        "n  9  p  2  heuristic 11 sites 0 lost room 0 breaks   beyond the exhaustive bound of 8 devices a row"
    );
    assert!(run.stdout.contains("judged 1 of 2"), "{}", run.stdout);
    assert_eq!(last_line(&run), "ordering: PASS");
}

#[test]
fn only_beyond_the_bound_fails() {
    let run = study(&[], &["beyond_th23", "beyond_n9", "wide_bound"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.contains("judged 0 of 3, leaving out of the shares 3 beyond the exhaustive bound\n"), "{}", run.stdout);
    assert!(misses(&run).is_empty());
    assert_eq!(last_line(&run), "ordering: FAIL every netlist is beyond the exhaustive bound");
}

#[test]
fn nothing_judged_fails() {
    let run = study(&[], &["no_devices", "beyond_n9"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(result(&run, "no_devices"), "n  0  p  0  heuristic -                               no transistors");
    assert_eq!(last_line(&run), "ordering: FAIL no netlist was judged");
}

#[test]
fn missing_file() {
    rejected(&["reach_01", "missing"], "missing", 0, "cannot read");
}

#[test]
fn garbled_netlist() {
    rejected(&["reach_01", "garbled"], "garbled", 4, "XN2: w=0.42uu is not a number in um");
}

#[test]
fn same_netlist_twice() {
    rejected(&["reach_01", "reach_02", "reach_01"], "reach_01", 3, "subckt reach_01 is also in");
}

#[test]
fn no_netlists() {
    let run = study(&[], &[]);
    assert_eq!(run.code, Some(2), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("needs at least one netlist"), "{}", run.stderr);
}

#[test]
fn wrong_template() {
    let run = study(&["--template", &format!("{REPO}/tests/cases/ordering/nokit")], &["reach_01"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert!(run.stderr.contains("nokit/template.toml"), "{}", run.stderr);
    assert!(!run.stdout.contains("ordering:"), "{}", run.stdout);
}

#[test]
fn document() {
    let out = folder("document");
    let path = out.join("ordering.rst");
    let cases = set(17);
    let run = study(&["--out", path.to_str().unwrap()], &names(&cases));
    assert_eq!(run.code, Some(1), "{}", run.stderr);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.starts_with(".. generated by artworksynth study ordering\n"), "{text}");
    assert!(text.contains("\nOrdering study\n==============\n"), "{text}");
    for section in ["Library cells", "Networks", "Result", "Misses", "Beyond the exhaustive bound"] {
        assert!(text.contains(&format!("\n{section}\n{}\n", "-".repeat(section.len()))), "no {section} in {text}");
    }
    assert!(text.contains("No library cell was given."), "{text}");
    let flowing = text.replace('\n', " ");
    assert!(flowing.contains("17 reach the optimum by width, a share of 89.4%"), "{text}");
    assert!(flowing.contains("so the study fails"), "{text}");
    assert!(flowing.contains("By lost room, 19 reach it, a share of 100.0%, and 0 of the judged netlists have a row"), "{text}");
    assert!(flowing.contains("The share by lost room is reported without a bound."), "{text}");
    assert!(flowing.contains(" 1 netlist beyond the exhaustive bound is left out of the shares."), "{text}");
    assert!(flowing.contains("within a limit of 12,000,000 search states"), "{text}");
    assert!(flowing.contains("(0.650 um in the N row, 0.650 um in the P row)"), "{text}");
    let miss_breaks = ["miss_breaks", "3", "6", "9", "0", "0", "8", "0", "1", "misses width and breaks"];
    let cells: Vec<String> = miss_breaks.iter().enumerate().map(|(n, v)| format!("   {} {v}\n", if n == 0 { "* -" } else { "  -" })).collect();
    assert!(text.contains(&cells.concat()), "{text}");
    assert!(text.contains("   * - miss_width\n"), "{text}");
    assert!(text.contains("* beyond_th23, 10 N and 10 P devices, beyond the exhaustive bound of 8 devices a row\n"), "{text}");
    assert!(text.contains("``make ordering``"), "{text}");
}

#[test]
fn library_cells_in_the_document() {
    let out = folder("library_cells");
    let path = out.join("ordering.rst");
    let output = Command::new(env!("CARGO_BIN_EXE_artworksynth"))
        .args(["study", "ordering", "--template", &format!("{REPO}/template"), "--out", path.to_str().unwrap()])
        .args(["ncl_th12_1", "ncl_tap_1"].map(|cell| format!("{REPO}/cells/{cell}.spice")))
        .arg(case("reach_01"))
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(0), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(&path).unwrap();
    let library = &text[text.find("\nLibrary cells\n").unwrap()..text.find("\nNetworks\n").unwrap()];
    assert!(library.contains("   * - ncl_th12_1\n"), "{library}");
    let empty = format!("   * - ncl_tap_1\n     - 0\n     - 0\n{}     - no transistors\n", "     - -\n".repeat(6));
    assert!(library.contains(&empty), "{library}");
    assert!(!library.contains("reach_01"), "{library}");
    assert!(text.replace('\n', " ").contains(" 1 netlist without transistors is left out of the shares."), "{text}");
}

#[test]
fn bad_input_writes_no_document() {
    for (name, cases) in [("garbled", ["reach_01", "garbled"]), ("missing", ["missing", "reach_02"])] {
        let out = folder(&format!("bad_input_{name}"));
        let path = out.join("ordering.rst");
        let run = study(&["--out", path.to_str().unwrap()], &cases);
        assert_eq!(run.code, Some(1), "{name}: {}", run.stderr);
        let left: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().path()).collect();
        assert!(left.is_empty(), "{name}: wrote {left:?}");
    }
}

#[test]
fn generated_networks_are_read() {
    let template = Template::load(Path::new(&format!("{REPO}/template"))).unwrap();
    let mut paths: Vec<PathBuf> = std::fs::read_dir(format!("{REPO}/tests/cases/networks"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "spice"))
        .filter(|p| p.file_name().is_some_and(|name| name.to_string_lossy().starts_with("net_")))
        .collect();
    paths.sort();
    assert_eq!(paths.len(), 200, "{} networks of the ordering study's family", paths.len());
    for path in &paths {
        let cell = artworksynth::netlist::read(path, &template).unwrap_or_else(|e| panic!("{e}"));
        let text = std::fs::read_to_string(path).unwrap();
        let first = text.lines().next().unwrap();
        assert!(first.starts_with(&format!("* {}: generated by scripts/gen_networks.py with seed ", cell.name)), "{first}");
        for kind in [Kind::N, Kind::P] {
            let count = cell.devices.iter().filter(|d| d.kind == kind).count();
            assert!((2..=8).contains(&count), "{}: {count} {kind:?} devices", path.display());
        }
    }
}

#[test]
fn generator_repeats_itself() {
    let out = folder("generator");
    let status = Command::new("python3").arg(format!("{REPO}/scripts/gen_networks.py")).arg(&out).output().unwrap();
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stderr));
    let listing = |dir: &Path| -> BTreeMap<String, Vec<u8>> {
        std::fs::read_dir(dir)
            .unwrap()
            .map(|e| e.unwrap().path())
            .map(|p| (p.file_name().unwrap().to_string_lossy().into_owned(), std::fs::read(&p).unwrap()))
            .collect()
    };
    let fresh = listing(&out);
    let committed = listing(Path::new(&format!("{REPO}/tests/cases/networks")));
    assert_eq!(fresh.keys().collect::<Vec<_>>(), committed.keys().collect::<Vec<_>>());
    for (name, text) in &fresh {
        assert!(committed[name] == *text, "{name} differs from a fresh run of the generator");
    }
}

fn finger(name: &str, kind: Kind, drain: &str, gate: &str, source: &str) -> Finger {
    Finger { name: name.into(), device: 0, kind, drain: drain.into(), gate: gate.into(), source: source.into(), w: 420 }
}

fn template() -> Template {
    Template::load(Path::new(&format!("{REPO}/template"))).unwrap()
}

/// Every order of one row: each permutation and orientation of its devices, with a break wherever the diffusion
/// nets differ and, where they agree, both with and without one. Orders that differ only in the nets are dropped,
/// since the alignment and the lost room see gates, room and breaks alone.
fn every_order(t: &Template, fingers: &[Finger], members: &[usize]) -> Vec<RowOrder> {
    fn permute(rest: &mut Vec<usize>, taken: &mut Vec<usize>, out: &mut Vec<Vec<usize>>) {
        if rest.is_empty() {
            out.push(taken.clone());
        }
        for at in 0..rest.len() {
            let f = rest.remove(at);
            taken.push(f);
            permute(rest, taken, out);
            taken.pop();
            rest.insert(at, f);
        }
    }
    let mut orders = Vec::new();
    permute(&mut members.to_vec(), &mut Vec::new(), &mut orders);

    let mut found: BTreeMap<(Vec<(String, bool)>, Vec<usize>), RowOrder> = BTreeMap::new();
    let count = members.len();
    for order in &orders {
        for flips in 0..1u32 << count {
            let slots: Vec<Slot> = order
                .iter()
                .enumerate()
                .map(|(at, &f)| {
                    let (s, d) = (fingers[f].source.clone(), fingers[f].drain.clone());
                    let (left, right) = if flips & 1 << at != 0 { (d, s) } else { (s, d) };
                    Slot { finger: f, left, right, wide: t.room(fingers[f].kind, fingers[f].w) }
                })
                .collect();
            for cuts in 0..1u32 << count.saturating_sub(1) {
                let mut chains: Vec<Vec<Slot>> = Vec::new();
                let mut breaks = Vec::new();
                for (at, slot) in slots.iter().enumerate() {
                    let split = at > 0 && (slot.left != slots[at - 1].right || cuts & 1 << (at - 1) != 0);
                    if split {
                        breaks.push(at);
                    }
                    if at == 0 || split {
                        chains.push(Vec::new());
                    }
                    chains.last_mut().unwrap().push(slot.clone());
                }
                let gates = slots.iter().map(|s| (fingers[s.finger].gate.clone(), s.wide)).collect();
                found.entry((gates, breaks)).or_insert(RowOrder { chains });
            }
        }
    }
    found.into_values().collect()
}

/// The least width, lost room and breaks, in that order, over every order of both rows.
fn brute_force(t: &Template, fingers: &[Finger]) -> (usize, usize, usize) {
    let members = |kind| -> Vec<usize> { (0..fingers.len()).filter(|&f| fingers[f].kind == kind).collect() };
    let n_orders = every_order(t, fingers, &members(Kind::N));
    let p_orders = every_order(t, fingers, &members(Kind::P));
    let mut best = (usize::MAX, usize::MAX, usize::MAX);
    for n in &n_orders {
        for p in &p_orders {
            best = best.min(align(fingers, n, p).cost());
        }
    }
    best
}

fn check_optimum(t: &Template, label: &str, fingers: &[Finger]) {
    let expected = brute_force(t, fingers);
    let found = artworksynth::optimum::optimum(t, fingers).unwrap_or_else(|| panic!("{label}: no optimum"));
    assert_eq!((found.sites, found.lost_room, found.breaks), expected, "{label}");

    // the optimum's own placement holds every finger once, in chains whose diffusion nets meet
    let aligned = &found.aligned;
    assert_eq!(aligned.cost(), expected, "{label}");
    let mut placed: Vec<usize> = [&aligned.n, &aligned.p].iter().flat_map(|row| row.chains.iter().flatten().map(|s| s.finger)).collect();
    placed.sort();
    assert_eq!(placed, (0..fingers.len()).collect::<Vec<_>>(), "{label}");
    for row in [&aligned.n, &aligned.p] {
        for chain in &row.chains {
            for slot in chain {
                let f = &fingers[slot.finger];
                assert_eq!(slot.wide, t.room(f.kind, f.w), "{label}");
                let ends = [slot.left.as_str(), slot.right.as_str()];
                assert!(ends == [f.source.as_str(), f.drain.as_str()] || ends == [f.drain.as_str(), f.source.as_str()], "{label}");
            }
            for pair in chain.windows(2) {
                assert_eq!(pair[0].right, pair[1].left, "{label}");
            }
        }
    }
}

#[test]
fn optimum_matches_brute_force() {
    use Kind::{N, P};
    let t = template();
    let nor = [
        finger("XNA", N, "Y", "A", "VGND"),
        finger("XNB", N, "Y", "B", "VGND"),
        finger("XNC", N, "Y", "C", "VGND"),
        finger("XPA", P, "m1", "A", "VPWR"),
        finger("XPB", P, "m2", "B", "m1"),
        finger("XPC", P, "Y", "C", "m2"),
    ];
    check_optimum(&t, "nor3", &nor);

    let th22_halves = [
        finger("XNA1", N, "qb", "A", "nset"),
        finger("XNB1", N, "nset", "B", "VGND"),
        finger("XNQ", N, "qb", "Q", "nhold"),
        finger("XNA2", N, "nhold", "A", "VGND"),
        finger("XPA1", P, "qb", "A", "pset"),
        finger("XPB1", P, "pset", "B", "VPWR"),
        finger("XPQ", P, "qb", "Q", "phold"),
        finger("XPB2", P, "phold", "B", "VPWR"),
    ];
    check_optimum(&t, "th22 halves", &th22_halves);

    // the N chain is one site narrower when broken, 7 sites and a break against 8 sites
    let split = [
        finger("XN1", N, "Y", "A", "n1"),
        finger("XN2", N, "n1", "B", "n2"),
        finger("XN3", N, "n2", "C", "VGND"),
        finger("XP1", P, "Y", "B", "p1"),
        finger("XP2", P, "p1", "C", "p2"),
        finger("XP3", P, "p2", "D", "p3"),
        finger("XP4", P, "p3", "E", "p4"),
        finger("XP5", P, "p4", "A", "VPWR"),
    ];
    check_optimum(&t, "split chain", &split);
    assert_eq!(brute_force(&t, &split), (7, 0, 1));
    let reversed: Vec<Finger> = split.iter().rev().cloned().collect();
    check_optimum(&t, "split chain reversed", &reversed);

    // rows of three and four devices on random nets, from a fixed seed
    let mut seed: u64 = 0x2545_f491;
    let mut next = |below: usize| -> usize {
        seed = seed.wrapping_mul(6_364_136_223_846_793_005).wrapping_add(1_442_695_040_888_963_407);
        ((seed >> 33) % below as u64) as usize
    };
    for case in 0..24 {
        let mut fingers = Vec::new();
        for (kind, rail) in [(N, "VGND"), (P, "VPWR")] {
            let nets = [rail, "Y", "x1", "x2"];
            let count = 3 + next(2);
            for d in 0..count {
                let source = next(nets.len());
                let drain = (source + 1 + next(nets.len() - 1)) % nets.len();
                let gate = ["A", "B", "C"][next(3)];
                fingers.push(finger(&format!("X{kind:?}{d}"), kind, nets[drain], gate, nets[source]));
            }
        }
        check_optimum(&t, &format!("random case {case}"), &fingers);
    }
}

/// Rows of three and four devices on random nets and widths, from a fixed seed, some wide enough for two licons.
fn sized_cases(count: usize) -> Vec<Vec<Finger>> {
    use Kind::{N, P};
    let mut seed: u64 = 0x6a09_e667;
    let mut next = |below: usize| -> usize {
        seed = seed.wrapping_mul(6_364_136_223_846_793_005).wrapping_add(1_442_695_040_888_963_407);
        ((seed >> 33) % below as u64) as usize
    };
    let mut cases = Vec::new();
    for _ in 0..count {
        let mut fingers = Vec::new();
        for (kind, rail, widths) in [(N, "VGND", [420, 645, 650]), (P, "VPWR", [420, 650, 660])] {
            let nets = [rail, "Y", "x1", "x2"];
            let devices = 3 + next(2);
            for d in 0..devices {
                let source = next(nets.len());
                let drain = (source + 1 + next(nets.len() - 1)) % nets.len();
                let gate = ["A", "B", "C"][next(3)];
                let w = widths[next(widths.len())];
                fingers.push(Finger { w, ..finger(&format!("X{kind:?}{d}"), kind, nets[drain], gate, nets[source]) });
            }
        }
        cases.push(fingers);
    }
    cases
}

#[test]
fn optimum_counts_lost_room_as_brute_force() {
    let t = template();
    let cases = sized_cases(24);
    let mut losing = 0;
    for (number, fingers) in cases.iter().enumerate() {
        check_optimum(&t, &format!("sized case {number}"), fingers);
        losing += (brute_force(&t, fingers).1 > 0) as usize;
    }
    assert!(losing > 0, "no case loses room");
}

fn read_fingers(t: &Template, path: &str) -> Vec<Finger> {
    let cell = artworksynth::netlist::read(Path::new(path), t).unwrap_or_else(|e| panic!("{e}"));
    artworksynth::fold::fold(&cell, t).unwrap_or_else(|e| panic!("{e}"))
}

// the heuristic's orders are among those the optimum searches, so at the heuristic's width the optimum loses no
// more room than the heuristic does
#[test]
fn optimum_loses_no_more_room_at_equal_width() {
    let t = template();
    let mut cases: Vec<(String, Vec<Finger>)> = Vec::new();
    for name in ["miss_room", "miss_room_reversed", "keep_room", "keep_room_reversed"] {
        cases.push((name.to_string(), read_fingers(&t, &case(name))));
    }
    for cell in ["ncl_inv_1", "ncl_th12_1", "ncl_th22_1", "ncl_th22n_1"] {
        cases.push((cell.to_string(), read_fingers(&t, &format!("{REPO}/cells/{cell}.spice"))));
    }
    for (number, fingers) in sized_cases(24).into_iter().enumerate() {
        cases.push((format!("sized case {number}"), fingers));
    }
    let mut equal = 0;
    let mut fewer = 0;
    for (label, fingers) in &cases {
        let heuristic = place(&t, fingers, artworksynth::ORDERS_PER_ROW);
        let best = artworksynth::optimum::optimum(&t, fingers).unwrap_or_else(|| panic!("{label}: no optimum"));
        assert!(best.aligned.cost() <= heuristic.cost(), "{label}: optimum {:?}, heuristic {:?}", best.aligned.cost(), heuristic.cost());
        if best.sites == heuristic.sites() {
            equal += 1;
            assert!(best.lost_room <= heuristic.lost_room(), "{label}: optimum loses {}, heuristic {}", best.lost_room, heuristic.lost_room());
            fewer += (best.lost_room < heuristic.lost_room()) as usize;
        }
    }
    assert!(equal >= cases.len() / 2, "{equal} of {} at equal width", cases.len());
    assert!(fewer > 0, "the optimum never keeps more room than the heuristic");
}

#[test]
fn room_in_two_orders() {
    // written for this test: keep_room reaches the optimum only if the heuristic weighs lost room ahead of its
    // tie-breakers, and miss_room needs a break that the Euler heuristic never takes
    let run = study(&[], &["keep_room", "keep_room_reversed", "miss_room", "miss_room_reversed"]);
    assert_eq!(run.code, Some(1), "{}{}", run.stdout, run.stderr);
    assert_eq!(result(&run, "keep_room"), "n  4  p  4  heuristic 8 sites 0 lost room 2 breaks    optimum 8 sites 0 lost room 2 breaks");
    assert_eq!(result(&run, "keep_room_reversed"), result(&run, "keep_room"));
    assert_eq!(result(&run, "miss_room"), "n  2  p  4  heuristic 6 sites 1 lost room 0 breaks    optimum 6 sites 0 lost room 1 break");
    assert_eq!(result(&run, "miss_room_reversed"), result(&run, "miss_room"));
    assert!(run.stdout.contains("width        4 of    4 reach the optimum, share 100.0%"), "{}", run.stdout);
    assert!(run.stdout.contains("lost room    2 of    4 reach the optimum, share 50.0%"), "{}", run.stdout);
    assert_eq!(
        misses(&run),
        [
            "miss miss_room lost room and breaks: heuristic 6 sites 1 lost room 0 breaks, optimum 6 sites 0 lost room 1 break",
            "miss miss_room_reversed lost room and breaks: heuristic 6 sites 1 lost room 0 breaks, optimum 6 sites 0 lost room 1 break"
        ]
    );
    // the lost room share has no bound, so only the breaks share fails
    assert_eq!(last_line(&run), "ordering: FAIL breaks share 50.0% under 90%");
}
