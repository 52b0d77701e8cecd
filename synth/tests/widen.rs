use artworksynth::route::Search;
use artworksynth::template::Template;
use artworksynth::{synthesise, synthesise_with, Options, WIDEN_STEPS};
use std::path::Path;

const REPO: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/..");

fn template() -> Template {
    Template::load(Path::new(&format!("{REPO}/template"))).unwrap()
}

fn field(report: &str, key: &str) -> i64 {
    let line = report.lines().find(|l| l.starts_with(&format!("{key} = "))).unwrap_or_else(|| panic!("no {key} in\n{report}"));
    line.split(" = ").nth(1).unwrap().parse().unwrap()
}

#[test]
fn inverter_routes_one_site_wider() {
    // two-licon contacts on every contact column of both rows leave no pin strip clear at 4 sites
    let cell = synthesise(Path::new(&format!("{REPO}/cells/ncl_inv_1.spice")), &template()).unwrap();
    assert_eq!((cell.sites, cell.widened), (5, 1));
    assert_eq!(field(&cell.order_report, "widened"), 1);
    assert_eq!(field(&cell.order_report, "optimum_sites"), 4);
}

#[test]
fn nets_that_cannot_route_within_the_bounds_fail() {
    let path = format!("{REPO}/cells/ncl_th22n_1.spice");
    let Err(error) = synthesise_with(Path::new(&path), &template(), Options { search: Search::Lee, passes: 1 }) else {
        panic!("ncl_th22n_1 routed in one pass");
    };
    let text = error.to_string();
    for part in [format!("{path}:2:"), "cannot route net".into(), "after 1 passes".into(), format!("up to {WIDEN_STEPS} empty gate columns")] {
        assert!(text.contains(&part), "no '{part}' in {text}");
    }
}
