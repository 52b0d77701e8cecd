#[allow(dead_code)]
mod common;

use common::{folder, run, REPO};

struct Connection {
    kind: String,
    net: String,
    x: f64,
    room: bool,
    cuts: i64,
}

fn synthesise(case: &str) -> (Vec<Connection>, toml::Table) {
    let out = folder("room", case);
    let result = run([
        "--template".to_string(),
        format!("{REPO}/template"),
        "--out".to_string(),
        out.to_string_lossy().into_owned(),
        format!("{REPO}/tests/cases/room/{case}.spice"),
    ]);
    assert_eq!(result.code, Some(0), "{}", result.stderr);
    let text = std::fs::read_to_string(out.join(format!("reports/{case}.yield.toml"))).unwrap();
    let report: toml::Table = text.parse().unwrap();
    let connections = report["connection"]
        .as_array()
        .unwrap()
        .iter()
        .map(|c| Connection {
            kind: c["kind"].as_str().unwrap().to_string(),
            net: c["net"].as_str().unwrap().to_string(),
            x: c["x"].as_float().unwrap(),
            room: c["room"].as_bool().unwrap(),
            cuts: c["cuts"].as_integer().unwrap(),
        })
        .collect();
    (connections, report)
}

/// The N diffusion contact that two devices share, between the two gate columns.
fn shared(connections: &[Connection]) -> &Connection {
    let n: Vec<&Connection> = connections.iter().filter(|c| c.kind == "diffusion" && c.net != "VPWR" && c.net != "mid").collect();
    let xs: Vec<f64> = n.iter().map(|c| c.x).collect();
    let middle = xs.iter().cloned().fold(f64::NAN, f64::max) / 2.0 + xs.iter().cloned().fold(f64::NAN, f64::min) / 2.0;
    n.into_iter().find(|c| (c.x - middle).abs() < 1e-6).expect("a contact between the two gates")
}

#[test]
fn two_devices_under_the_room_width_share_one_licon() {
    let (connections, _) = synthesise("room_0645");
    let contact = shared(&connections);
    assert!(!contact.room, "0.645 um devices were given room at {}", contact.x);
    assert_eq!(contact.cuts, 1);
}

#[test]
fn two_devices_at_the_room_width_share_two_licons() {
    let (connections, _) = synthesise("room_065");
    let contact = shared(&connections);
    assert!(contact.room, "0.65 um devices got no room at {}", contact.x);
    assert_eq!(contact.cuts, 2);
}

#[test]
fn a_narrow_neighbour_takes_the_room() {
    let (connections, _) = synthesise("room_mixed");
    let contact = shared(&connections);
    assert!(!contact.room, "a contact of 0.65 and 0.42 um devices was given room at {}", contact.x);
    assert_eq!(contact.cuts, 1);
}

#[test]
fn an_inner_mcon_pair_stays_out_of_the_bound() {
    let (connections, report) = synthesise("inner_pair");
    let inner: Vec<&Connection> = connections.iter().filter(|c| c.kind == "inner").collect();
    assert!(inner.iter().any(|c| c.cuts == 2), "no inner mcon pair was routed in this case");
    assert!(inner.iter().all(|c| !c.room), "an inner mcon was given room");
    let bound = connections.iter().filter(|c| (c.kind == "diffusion" || c.kind == "pin") && c.room);
    assert_eq!(report["room"].as_integer().unwrap(), bound.count() as i64);
}
