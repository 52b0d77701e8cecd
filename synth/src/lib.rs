pub mod emit;
pub mod error;
pub mod fold;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod optimum;
pub mod order;
pub mod place;
pub mod report;
pub mod route;
pub mod study;
pub mod template;

use error::{Error, Result};
use std::collections::BTreeMap;
use std::path::Path;
use template::Template;

pub use place::{ORDERS_PER_ROW, PLACEMENT_TRIES, ROUTED_PLACEMENTS, WIDEN_PLACEMENTS, WIDEN_PLACES, WIDEN_STEPS};

/// Rip-up and reroute passes before a cell is given up
pub const ROUTE_PASSES: usize = 40;
/// Charges on a lone pin via, and whether stacked ones pay it too; each is tried and the fewest single cuts win
pub const LONE_VIA_CHARGES: [(u32, bool); 6] = [(2000, true), (2000, false), (300, true), (300, false), (100, true), (0, false)];

pub struct Cell {
    pub name: String,
    pub magic: String,
    pub lef: String,
    pub yield_report: String,
    pub order_report: String,
    pub sites: i64,
    /// the router's cost of the wiring, and the passes it took
    pub route_cost: u64,
    pub route_passes: usize,
    /// connections with room for two cuts that got one
    pub misses: usize,
    /// empty gate columns added because no placement routed without them
    pub widened: usize,
}

/// A placement that did not route: the error, and the fewest overlapping items that its routing reached, which
/// ranks it for widening.
#[derive(Debug)]
pub struct Unrouted {
    pub error: Error,
    pub overlaps: Option<usize>,
    /// whether a routing variant failed only on a fill that another net kept out, which negotiating again with
    /// that fill priced may mend
    pub notched: bool,
}

impl From<Error> for Unrouted {
    fn from(error: Error) -> Self {
        Unrouted { error, overlaps: None, notched: false }
    }
}

/// How a cell is routed: the search, and the most rip-up and reroute passes.
#[derive(Debug, Clone, Copy)]
pub struct Options {
    pub search: route::Search,
    pub passes: usize,
}

impl Default for Options {
    fn default() -> Self {
        Options { search: route::Search::Lee, passes: ROUTE_PASSES }
    }
}

pub fn synthesise(path: &Path, t: &Template) -> Result<Cell> {
    synthesise_with(path, t, Options::default())
}

pub fn synthesise_with(path: &Path, t: &Template, options: Options) -> Result<Cell> {
    let cell = netlist::read(path, t)?;
    if cell.devices.is_empty() {
        let name = cell.name.to_ascii_lowercase();
        let (drawn, class) = if name.contains("_tap_") {
            (layout::tap(t), emit::Class::WellTap)
        } else if name.contains("_fill_") {
            (layout::fill(t), emit::Class::Spacer)
        } else {
            return Err(cell.error(cell.line, format!("{} has no transistors; only a tap or fill cell may have none", cell.name)));
        };
        return finish(path, t, &cell, drawn, String::new(), class, options, &Universes::default(), false).map_err(|u| u.error);
    }
    let fingers = fold::fold(&cell, t)?;
    let universes = Universes::default();
    let draw = |aligned: &order::Aligned, widened: usize, reprice_fills: bool, heuristic: &order::Aligned, best: Option<&optimum::Optimum>| {
        let drawn = layout::transistors(t, &cell, &fingers, aligned);
        let estimate = order::estimate(t, &fingers, aligned);
        let order_report = report::order_report(&cell.name, path, &fingers, aligned, &estimate, widened, heuristic, best);
        finish(path, t, &cell, drawn, order_report, emit::Class::Logic, options, &universes, reprice_fills).map(|done| Cell { widened, ..done })
    };
    place::sweep(t, &fingers, draw)
}

/// The routing grid of each cell width met so far, built once since it depends on the width alone.
#[derive(Default)]
struct Universes(std::cell::RefCell<BTreeMap<i64, std::rc::Rc<route::Universe>>>);

impl Universes {
    fn of(&self, grid: &route::Grid) -> std::rc::Rc<route::Universe> {
        self.0.borrow_mut().entry(grid.sites()).or_insert_with(|| std::rc::Rc::new(grid.universe())).clone()
    }
}

#[allow(clippy::too_many_arguments)]
fn finish(
    path: &Path,
    t: &Template,
    cell: &netlist::Subckt,
    drawn: layout::Drawn,
    order_report: String,
    class: emit::Class,
    options: Options,
    universes: &Universes,
    reprice_fills: bool,
) -> std::result::Result<Cell, Unrouted> {
    let mut groups: BTreeMap<String, Vec<Vec<(i64, i64)>>> = BTreeMap::new();
    for terminal in &drawn.terminals {
        if terminal.net == "VPWR" || terminal.net == "VGND" {
            continue;
        }
        if terminal.nodes.is_empty() {
            return Err(cell.error(cell.line, format!("the {} of net {} reaches no routing track", terminal.what, terminal.net)).into());
        }
        groups.entry(terminal.net.clone()).or_default().push(terminal.nodes.clone());
    }
    for port in &cell.ports {
        if !netlist::Subckt::is_supply(port) && !groups.contains_key(port) {
            return Err(cell.error(cell.line, format!("port {port} has no terminal in the layout")).into());
        }
    }
    let mut nets: Vec<route::Net> =
        groups.into_iter().map(|(net, g)| { let pin = cell.ports.contains(&net); (net, g, pin) }).collect();
    nets.sort_by(|a, b| (b.1.len(), &a.0).cmp(&(a.1.len(), &b.0)));

    // the charge on a lone pin via trades pairs against congestion: each is tried in turn, the fewest single cuts
    // win, and the first with none ends the trial. The variants without a charge go first, ripping up only the
    // nets that overlap and then every net on each pass, and a placement that none of them routes is given up, which
    // spares the other variants' passes on placements that route under none.
    let mut best: Option<(usize, u64, route::Grid, route::Routed)> = None;
    let mut failure = None;
    let mut overlaps: Option<usize> = None;
    let mut shared: Option<(std::rc::Rc<route::Universe>, Vec<Vec<bool>>)> = None;
    let pin_places = [(true, false), (true, true), (false, false)];
    let mut variants: Vec<((u32, bool), (bool, bool), bool)> =
        LONE_VIA_CHARGES.iter().flat_map(|&c| pin_places.map(|p| (c, p, false))).collect();
    let probes = [
        ((0, false), (true, false), false),
        ((0, false), (false, false), false),
        ((0, false), (true, false), true),
        ((0, false), (false, false), true),
    ];
    variants.retain(|v| !probes.contains(v));
    variants.splice(0..0, probes);
    let mut notched = false;
    for (tried, ((lone_via, charge_stacked), (own_pins, pins_right), rip_all)) in variants.into_iter().enumerate() {
        let mut grid = route::Grid::new(t, &drawn);
        let (universe, allowed) = shared.get_or_insert_with(|| {
            let universe = universes.of(&grid);
            let allowed = grid.allowed(&universe, &nets);
            (universe, allowed)
        });
        grid.lone_via = lone_via;
        grid.charge_stacked = charge_stacked;
        grid.own_pins = own_pins;
        grid.pins_right = pins_right;
        grid.rip_all = rip_all;
        grid.reprice_fills = reprice_fills;
        match grid.route_with(universe, allowed.clone(), &nets, options.passes, options.search) {
            Ok(routed) => {
                let misses = grid.cuts.iter().filter(|c| c.room && c.cuts < 2).count();
                if best.as_ref().map_or(true, |b| (misses, routed.cost) < (b.0, b.1)) {
                    best = Some((misses, routed.cost, grid, routed));
                }
                if misses == 0 {
                    break;
                }
            }
            Err(f) => {
                overlaps = match (overlaps, f.overlaps) {
                    (Some(a), Some(b)) => Some(a.min(b)),
                    (a, b) => a.or(b),
                };
                notched |= f.blocked.is_some();
                failure = Some(f);
                if tried == probes.len() - 1 && best.is_none() {
                    break;
                }
            }
        }
    }
    let Some((_, _, grid, routed)) = best else {
        let f = failure.expect("at least one charge");
        let error = cell.error(cell.line, format!("cannot route net {} within the template in at most {} passes: {}", f.net, options.passes, f.reason));
        return Err(Unrouted { error, overlaps, notched: notched && !reprice_fills });
    };
    let mut cuts = drawn.cuts.clone();
    cuts.extend(grid.cuts.iter().cloned());
    let misses = cuts.iter().filter(|c| c.room && c.cuts < 2).count();

    let width = drawn.width(t);
    let ports = emit::ports(cell, &routed.pins);
    let magic = emit::magic(t, width, &grid.shapes, &ports);
    let lef = emit::lef(t, &cell.name, path, width, &grid.shapes, &ports, class).map_err(|e| Unrouted::from(Error::new(path, 0, format!("LEF: {e}"))))?;
    Ok(Cell {
        name: cell.name.clone(),
        magic,
        lef,
        yield_report: report::yield_report(&cell.name, path, &cuts, &drawn.relaxed),
        order_report,
        sites: drawn.sites,
        route_cost: routed.cost,
        route_passes: routed.passes,
        misses,
        widened: 0,
    })
}
