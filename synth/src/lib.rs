pub mod emit;
pub mod error;
pub mod fold;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod order;
pub mod report;
pub mod route;
pub mod study;
pub mod template;

use error::{Error, Result};
use std::collections::BTreeMap;
use std::path::Path;
use template::Template;

/// Candidate Euler orders kept for each row
pub const ORDERS_PER_ROW: usize = 64;
/// Rip-up and reroute passes before a cell is given up
pub const ROUTE_PASSES: usize = 40;
/// Charges on a lone pin via, tried in turn
pub const LONE_VIA_CHARGES: [u32; 3] = [300, 100, 0];
/// Placements of the least width that are tried in turn until one routes
pub const PLACEMENT_TRIES: usize = 48;

pub struct Cell {
    pub name: String,
    pub magic: String,
    pub lef: String,
    pub yield_report: String,
    pub order_report: String,
    pub sites: i64,
}

pub fn synthesise(path: &Path, t: &Template) -> Result<Cell> {
    let cell = netlist::read(path, t)?;
    let tap = cell.devices.is_empty();
    if tap && !cell.name.contains("_tap_") {
        return Err(cell.error(cell.line, format!("{} has no transistors; only a tap cell may have none", cell.name)));
    }
    if tap {
        return finish(path, t, &cell, layout::tap(t), String::new(), true);
    }
    let fingers = fold::fold(&cell, t)?;
    let tries = order::candidates(&fingers, ORDERS_PER_ROW, PLACEMENT_TRIES);
    let mut last = None;
    for aligned in &tries {
        let drawn = layout::transistors(t, &cell, &fingers, aligned);
        match finish(path, t, &cell, drawn, report::order_report(&cell.name, &fingers, aligned), false) {
            Ok(done) => return Ok(done),
            Err(e) => last = Some(e),
        }
    }
    Err(last.expect("at least one placement"))
}

fn finish(path: &Path, t: &Template, cell: &netlist::Subckt, drawn: layout::Drawn, order_report: String, tap: bool) -> Result<Cell> {
    let mut groups: BTreeMap<String, Vec<Vec<(i64, i64)>>> = BTreeMap::new();
    for terminal in &drawn.terminals {
        if terminal.net == "VPWR" || terminal.net == "VGND" {
            continue;
        }
        if terminal.nodes.is_empty() {
            return Err(cell.error(cell.line, format!("the {} of net {} reaches no routing track", terminal.what, terminal.net)));
        }
        groups.entry(terminal.net.clone()).or_default().push(terminal.nodes.clone());
    }
    for port in &cell.ports {
        if !netlist::Subckt::is_supply(port) && !groups.contains_key(port) {
            return Err(cell.error(cell.line, format!("port {port} has no terminal in the layout")));
        }
    }
    let mut nets: Vec<(String, Vec<Vec<(i64, i64)>>, bool)> =
        groups.into_iter().map(|(net, g)| { let pin = cell.ports.contains(&net); (net, g, pin) }).collect();
    nets.sort_by(|a, b| (b.1.len(), &a.0).cmp(&(a.1.len(), &b.0)));

    // the charge on a lone pin via trades pairs against congestion; the next is tried where one fails
    let mut grid = route::Grid::new(t, &drawn);
    let mut outcome = Err(route::Failure { net: String::new(), reason: String::new() });
    for lone_via in LONE_VIA_CHARGES {
        grid = route::Grid::new(t, &drawn);
        grid.lone_via = lone_via;
        outcome = grid.route(&nets, ROUTE_PASSES, route::Search::Lee);
        if outcome.is_ok() {
            break;
        }
    }
    let routed = outcome.map_err(|f| {
        cell.error(cell.line, format!("cannot route net {} within the template after {ROUTE_PASSES} passes: {}", f.net, f.reason))
    })?;
    grid.close_notches(None).map_err(|e| cell.error(cell.line, e))?;
    let mut cuts = drawn.cuts.clone();
    cuts.extend(grid.cuts.iter().cloned());

    let width = drawn.width(t);
    let ports = emit::ports(cell, &routed.pins);
    let magic = emit::magic(t, &cell.name, width, &grid.shapes, &ports);
    let lef = emit::lef(t, &cell.name, width, &grid.shapes, &ports, tap).map_err(|e| Error::new(path, 0, format!("LEF: {e}")))?;
    Ok(Cell {
        name: cell.name.clone(),
        magic,
        lef,
        yield_report: report::yield_report(&cell.name, &cuts, &drawn.relaxed),
        order_report,
        sites: drawn.sites,
    })
}
