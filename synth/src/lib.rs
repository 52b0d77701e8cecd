pub mod emit;
pub mod error;
pub mod fold;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod order;
pub mod report;
pub mod route;
pub mod template;

use error::{Error, Result};
use std::collections::BTreeMap;
use std::path::Path;
use template::Template;

/// Candidate Euler orders kept for each row
pub const ORDERS_PER_ROW: usize = 64;
/// Rip-up and reroute passes before a cell is given up
pub const ROUTE_PASSES: usize = 8;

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
    let (drawn, order_report) = if tap {
        (layout::tap(t), String::new())
    } else {
        let fingers = fold::fold(&cell, t)?;
        let aligned = order::place(&fingers, ORDERS_PER_ROW);
        (layout::transistors(t, &cell, &fingers, &aligned), report::order_report(&cell.name, &fingers, &aligned))
    };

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

    let mut grid = route::Grid::new(t, &drawn);
    let routed = grid.route(&nets, ROUTE_PASSES, route::Search::Lee).map_err(|f| {
        cell.error(cell.line, format!("cannot route net {} within the template after {ROUTE_PASSES} passes: {}", f.net, f.reason))
    })?;
    grid.close_notches().map_err(|e| cell.error(cell.line, e))?;
    let mut cuts = drawn.cuts.clone();
    cuts.extend(grid.double_vias());
    grid.close_notches().map_err(|e| cell.error(cell.line, e))?;

    let width = drawn.width(t);
    let ports = emit::ports(&cell, &routed.pins);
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
