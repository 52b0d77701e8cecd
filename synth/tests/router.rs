use artworksynth::geom::Rect;
use artworksynth::layout::{self, Drawn, Layer, Shape};
use artworksynth::route::{Failure, Grid, Outline, Routed, Search};
use artworksynth::template::Template;
use artworksynth::{synthesise, synthesise_with, Options, ROUTE_PASSES, WIDEN_STEPS};
use std::path::Path;

type Net = (String, Vec<Vec<(i64, i64)>>, bool);

fn template() -> Template {
    Template::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../template"))).unwrap()
}

fn cell(name: &str) -> String {
    format!("{}/../cells/{name}.spice", env!("CARGO_MANIFEST_DIR"))
}

fn net(name: &str, groups: &[&[(i64, i64)]], pin: bool) -> Net {
    (name.to_string(), groups.iter().map(|g| g.to_vec()).collect(), pin)
}

fn route(t: &Template, drawn: &Drawn, nets: &[Net], passes: usize, search: Search) -> Result<Routed, Failure> {
    Grid::new(t, drawn).route(nets, passes, search)
}

fn both(t: &Template, case: &str, sites: i64, nets: &[Net]) -> [Routed; 2] {
    let drawn = layout::frame(t, sites, false);
    [Search::Lee, Search::AStar].map(|search| {
        route(t, &drawn, nets, ROUTE_PASSES, search).unwrap_or_else(|f| panic!("{case}, {search:?}: {}: {}", f.net, f.reason))
    })
}

/// A closed ring of li1 and met1 of another net, through nodes (i0, k0) and (i1, k1).
fn ring(t: &Template, drawn: &mut Drawn, (i0, k0): (i64, i64), (i1, k1): (i64, i64)) {
    let x = |i: i64| i * t.site / 2;
    let h = t.li_width / 2;
    let (left, right, bottom, top) = (x(i0), x(i1), t.track_y(k0), t.track_y(k1));
    for layer in [Layer::Li, Layer::Met1] {
        for rect in [
            Rect::new(left - h, bottom - h, right + h, bottom + h),
            Rect::new(left - h, top - h, right + h, top + h),
            Rect::new(left - h, bottom - h, left + h, top + h),
            Rect::new(right - h, bottom - h, right + h, top + h),
        ] {
            drawn.shapes.push(Shape { layer, rect, net: Some("wall".to_string()) });
        }
    }
}

#[test]
fn single_nets_cost_the_same() {
    let t = template();
    let cases = [
        ("apart in x", net("a", &[&[(1, 2)], &[(11, 2)]], false)),
        ("apart in k", net("a", &[&[(3, 1)], &[(3, 7)]], false)),
        ("other tracks", net("a", &[&[(1, 1)], &[(11, 6)]], false)),
        ("two-node terminals", net("a", &[&[(2, 1), (2, 2)], &[(10, 6), (10, 7)]], false)),
        ("three terminals", net("a", &[&[(1, 1)], &[(11, 7)], &[(6, 4)]], false)),
        ("three terminals, one high", net("a", &[&[(1, 2)], &[(11, 2)], &[(6, 6)]], false)),
        ("pin", net("a", &[&[(2, 1)], &[(10, 6)]], true)),
        ("pin only", net("a", &[&[(4, 1)]], true)),
    ];
    for (case, n) in cases {
        let pin = n.2;
        let [lee, astar] = both(&t, case, 6, &[n]);
        assert_eq!(lee.cost, astar.cost, "{case}");
        assert_eq!((lee.pins.contains_key("a"), astar.pins.contains_key("a")), (pin, pin), "{case}");
    }
}

#[test]
fn crossing_nets_cost_the_same() {
    let t = template();
    let wide = [net("a", &[&[(1, 4)], &[(11, 4)]], false), net("b", &[&[(6, 1)], &[(6, 7)]], false)];
    let narrow = [net("h", &[&[(1, 4)], &[(3, 4)]], false), net("v", &[&[(2, 1)], &[(2, 7)]], false)];
    for (case, sites, nets) in [("wide", 6, &wide), ("narrow", 2, &narrow)] {
        let [lee, astar] = both(&t, case, sites, nets);
        assert_eq!(lee.cost, astar.cost, "{case}");
    }
}

#[test]
fn swapped_corners_cost_the_same() {
    let t = template();
    let nets = [
        net("a", &[&[(1, 1)], &[(7, 7)]], false),
        net("b", &[&[(1, 7)], &[(7, 1)]], false),
        net("c", &[&[(4, 1)], &[(4, 7)]], false),
    ];
    let drawn = layout::frame(&t, 4, false);
    let [lee, astar] = [Search::Lee, Search::AStar].map(|search| route(&t, &drawn, &nets, ROUTE_PASSES, search));
    let show = |r: &Result<Routed, Failure>| match r {
        Ok(r) => format!("cost {}", r.cost),
        Err(f) => format!("no route ({})", f.reason),
    };
    let same = matches!((&lee, &astar), (Ok(a), Ok(b)) if a.cost == b.cost);
    judge("miss:router:swapped_corners", same, &format!("{} with Lee, {} with A*", show(&lee), show(&astar)));
}

/// A case that fails must stand as a `miss:` row of signoff/pending, and a listed case that passes must leave it.
fn judge(key: &str, passed: bool, detail: &str) {
    let pending = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../signoff/pending")).expect("signoff/pending");
    let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(key));
    if passed {
        assert!(!listed, "{key} passes now ({detail}); remove its row from signoff/pending");
    } else {
        assert!(listed, "{key} fails ({detail}) and is not listed in signoff/pending");
        eprintln!("listed miss {key}: {detail}");
    }
}

#[test]
fn cells_cost_the_same() {
    let t = template();
    for name in ["ncl_inv_1", "ncl_th12_1", "ncl_th22_1"] {
        let [lee, astar] = [Search::Lee, Search::AStar].map(|search| {
            synthesise_with(Path::new(&cell(name)), &t, Options { search, passes: ROUTE_PASSES }).unwrap_or_else(|e| panic!("{search:?}: {e}"))
        });
        let detail = format!("cost {} with Lee, {} with A*", lee.route_cost, astar.route_cost);
        judge(&format!("miss:router:cost:{name}"), lee.route_cost == astar.route_cost, &detail);
    }
}

/// The least passes with which the cell synthesises, and the error one pass fewer gives.
fn least_passes(name: &str) -> (usize, String) {
    let t = template();
    let mut last = String::new();
    for passes in 1..=ROUTE_PASSES {
        match synthesise_with(Path::new(&cell(name)), &t, Options { search: Search::Lee, passes }) {
            Ok(_) => return (passes, last),
            Err(e) => last = e.to_string(),
        }
    }
    panic!("{name} does not route in {ROUTE_PASSES} passes: {last}");
}

fn needs_rip_up(name: &str) {
    let (least, error) = least_passes(name);
    eprintln!("{name}: least passes {least}");
    assert!(least > 1, "{name} routes in one pass");
    for part in [format!("{}:2:", cell(name)), "cannot route net".to_string(), format!("after {} passes", least - 1)] {
        assert!(error.contains(&part), "{name}: no '{part}' in {error}");
    }
}

#[test]
fn th22_routes_within_the_pass_count() {
    // ncl_th22_1 may route in a single pass, so its one-pass-fewer case is the zero-pass one
    let (least, error) = least_passes("ncl_th22_1");
    eprintln!("ncl_th22_1: least passes {least}");
    if least > 1 {
        assert!(error.contains(&format!("after {} passes", least - 1)), "{error}");
    }
    let t = template();
    let Err(error) = synthesise_with(Path::new(&cell("ncl_th22_1")), &t, Options { search: Search::Lee, passes: least - 1 }) else {
        panic!("ncl_th22_1 routed in {} passes", least - 1);
    };
    let error = error.to_string();
    assert!(error.contains(&format!("after {} passes", least - 1)) && error.contains("cannot route net"), "{error}");
}

#[test]
fn th22n_needs_rip_up() {
    needs_rip_up("ncl_th22n_1");
}

#[test]
fn one_pass_short_fails_naming_the_worst_net() {
    // routed in this order the two nets need a second pass; the other way round one is enough
    let t = template();
    let drawn = layout::frame(&t, 3, false);
    let h = net("h", &[&[(1, 4)], &[(5, 4)]], false);
    let d = net("d", &[&[(4, 2)], &[(3, 5)]], false);
    let nets = [h.clone(), d.clone()];
    let failure = route(&t, &drawn, &nets, 1, Search::Lee).unwrap_err();
    assert_eq!(failure.net, "h", "{}", failure.reason);
    assert!(failure.reason.contains("after 1 passes"), "{}", failure.reason);
    assert_eq!(route(&t, &drawn, &nets, 2, Search::Lee).unwrap().passes, 2);
    assert_eq!(route(&t, &drawn, &[d, h], 1, Search::Lee).unwrap().passes, 1);
}

#[test]
fn zero_passes_fail_cleanly() {
    let t = template();
    let drawn = layout::frame(&t, 6, false);
    assert!(route(&t, &drawn, &[net("a", &[&[(1, 2)], &[(11, 2)]], false)], 0, Search::Lee).is_err());
    let path = cell("ncl_inv_1");
    let error = synthesise_with(Path::new(&path), &t, Options { search: Search::Lee, passes: 0 }).err().unwrap().to_string();
    assert!(error.contains(&format!("{path}:2:")) && error.contains("in at most 0 passes"), "{error}");
}

#[test]
fn zero_passes_blame_no_blank_net() {
    let t = template();
    let error = synthesise_with(Path::new(&cell("ncl_inv_1")), &t, Options { search: Search::AStar, passes: 0 }).err().unwrap().to_string();
    assert!(!error.contains("net  "), "{error}");
}

#[test]
fn walled_terminal_fails_naming_its_net() {
    let t = template();
    let mut drawn = layout::frame(&t, 6, false);
    ring(&t, &mut drawn, (3, 2), (9, 6));
    let nets = [net("open", &[&[(1, 1)], &[(11, 1)]], false), net("boxed", &[&[(11, 4)], &[(6, 4)]], false)];
    for search in [Search::Lee, Search::AStar] {
        let failure = route(&t, &drawn, &nets, ROUTE_PASSES, search).unwrap_err();
        assert_eq!(failure.net, "boxed", "{search:?}: {}", failure.reason);
        assert!(failure.reason.contains("no path joins"), "{search:?}: {}", failure.reason);
    }
}

#[test]
fn off_grid_terminal_fails_naming_its_net() {
    let t = template();
    let drawn = layout::frame(&t, 6, false);
    for groups in [[vec![(3, 9)], vec![(6, 4)]], [vec![(6, 4)], vec![(3, 9)]]] {
        let nets = [("stray".to_string(), groups.to_vec(), false)];
        for search in [Search::Lee, Search::AStar] {
            let failure = route(&t, &drawn, &nets, ROUTE_PASSES, search).unwrap_err();
            assert_eq!(failure.net, "stray", "{search:?}: {}", failure.reason);
        }
    }
}

fn router_case(name: &str) -> String {
    format!("{}/../tests/cases/router/{name}.spice", env!("CARGO_MANIFEST_DIR"))
}

/// The rectangles of some layers of a .mag, in nm (5 nm a unit under magscale 1 2).
fn mag_rects(magic: &str, layers: &[&str]) -> Vec<Rect> {
    let mut out = Vec::new();
    let mut inside = false;
    for line in magic.lines() {
        if let Some(name) = line.strip_prefix("<< ").and_then(|l| l.strip_suffix(" >>")) {
            inside = layers.contains(&name);
        } else if let (true, Some(values)) = (inside, line.strip_prefix("rect ")) {
            let v: Vec<i64> = values.split_whitespace().map(|x| x.parse::<i64>().unwrap() * 5).collect();
            out.push(Rect::new(v[0], v[1], v[2], v[3]));
        }
    }
    out
}

/// Every neck under the kit's width and notch under the kit's spacing on li1 and met1 of a written cell. Magic's
/// contact types carry the layers that they join, so li1 is locali with every licon and mcon.
fn outline_faults(t: &Template, magic: &str) -> Vec<String> {
    let li: &[&str] = &["locali", "viali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont"];
    let m1: &[&str] = &["metal1", "viali"];
    let mut found = Vec::new();
    for (layers, width, space) in [(li, t.li_width, t.rules["li.3"].kit), (m1, t.m1_width, t.rules["m1.2"].kit)] {
        let rects = mag_rects(magic, layers);
        assert!(!rects.is_empty(), "no {layers:?} in the layout");
        for (fault, place) in Outline::new(&rects).faults(width, space) {
            found.push(format!("{} {fault:?} at {place:?}", layers[0]));
        }
    }
    found
}

// a met1 strip of 135 nm planted beside the cell, and one of 140 nm
#[test]
fn outline_check_finds_a_planted_sliver() {
    let t = template();
    let cell = synthesise(Path::new(&router_case("and2_folded")), &t).unwrap_or_else(|e| panic!("{e}"));
    for (strip, faulty) in [("rect 2000 300 2027 500", true), ("rect 2000 300 2028 500", false)] {
        let magic = cell.magic.replace("<< metal1 >>\n", &format!("<< metal1 >>\n{strip}\n"));
        let found = outline_faults(&t, &magic);
        assert_eq!(found.iter().any(|f| f.starts_with("metal1 Neck")), faulty, "{strip}: {found:?}");
    }
}

// a NAND2 into an inverter whose output pfet folds in two: written without an error, its met1 had a neck of
// 92 nm from corner to corner between two mcon pads and their fills
#[test]
fn folded_and2_has_no_neck_or_notch() {
    let t = template();
    let cell = synthesise(Path::new(&router_case("and2_folded")), &t).unwrap_or_else(|e| panic!("{e}"));
    let found = outline_faults(&t, &cell.magic);
    assert!(found.is_empty(), "{found:?}");
}

// four 1.0 um pfets in series, each folded into two fingers, stopped with an inner net of the stack still
// overlapping another net
#[test]
fn folded_nor4_routes_clean() {
    let t = template();
    let cell = synthesise(Path::new(&router_case("nor4_folded")), &t).unwrap_or_else(|e| panic!("{e}"));
    eprintln!("nor4_folded: {} sites, {} widened", cell.sites, cell.widened);
    let found = outline_faults(&t, &cell.magic);
    assert!(found.is_empty(), "{found:?}");
}

#[test]
fn crowded_pins_fail_naming_the_net_and_the_bounds() {
    let t = template();
    let path = router_case("crowded_pins");
    let error = synthesise(Path::new(&path), &t).err().expect("crowded_pins routed").to_string();
    for part in [format!("{path}:3: cannot route net "), format!("in at most {ROUTE_PASSES} passes"), format!("up to {WIDEN_STEPS} empty gate columns")] {
        assert!(error.contains(&part), "no '{part}' in {error}");
    }
    let net = error.split("cannot route net ").nth(1).and_then(|rest| rest.split(' ').next()).unwrap();
    assert!(["A", "B", "C", "D", "E", "F", "G", "H", "J", "K", "L", "M"].contains(&net), "{error}");
}

/// Every pair of mcons of a written cell closer than the kit's ct.2 that do not coincide.
fn mcon_faults(t: &Template, magic: &str) -> Vec<String> {
    let vias = mag_rects(magic, &["viali"]);
    let mut found = Vec::new();
    for (a, first) in vias.iter().enumerate() {
        for second in &vias[a + 1..] {
            if first != second && first.too_close(second, t.rules["ct.2"].kit) {
                found.push(format!("{first:?} and {second:?}"));
            }
        }
    }
    found
}

fn network(name: &str) -> String {
    format!("{}/../tests/cases/networks/{name}.spice", env!("CARGO_MANIFEST_DIR"))
}

// every placement of this folded stack that routes without an overlap leaves a fill that another net keeps out,
// so it routes only once such fills are priced and negotiated again
#[test]
fn kept_out_fills_are_negotiated_again() {
    let t = template();
    let cell = synthesise(Path::new(&network("stack_026")), &t).unwrap_or_else(|e| panic!("{e}"));
    let mut found = outline_faults(&t, &cell.magic);
    found.extend(mcon_faults(&t, &cell.magic));
    assert!(found.is_empty(), "{found:?}");
}

// negotiated again with its fills priced, this gate was written first with two mcons of one inner net on
// neighbouring columns of one track, 0.07 um apart (ct.2), and then with a met1 hole under 0.14 um2 (m1.7), both
// reported by KLayout's deck
#[test]
fn mcons_of_one_net_keep_their_spacing() {
    let t = template();
    let cell = synthesise(Path::new(&network("ncl_065")), &t).unwrap_or_else(|e| panic!("{e}"));
    let found = mcon_faults(&t, &cell.magic);
    assert!(found.is_empty(), "{found:?}");
    let holes: Vec<i128> = Outline::new(&mag_rects(&cell.magic, &["metal1", "viali"])).holes().into_iter().map(|(_, area)| area).collect();
    assert!(holes.iter().all(|&area| area >= 140_000), "{holes:?}");
}
