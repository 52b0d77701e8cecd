use crate::geom::Rect;
use crate::layout::{Connection, Cut, Drawn, Layer, Shape};
use crate::template::{Nm, Template};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

mod cuts;
mod grid;
mod negotiate;
mod outline;
mod search;

pub use outline::{Edge, Fault, Outline, OUTLINE_FILLS};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Item {
    LiNode(i64, i64),
    LiUp(i64, i64),
    LiRight(i64, i64),
    M1Node(i64, i64),
    M1Right(i64, i64),
    M1Up(i64, i64),
    Via(i64, i64),
    /// two mcons, on tracks k and k + 1
    ViaPair(i64, i64),
    /// the block router's via pad on a pin's access point: held by the pin's net and never drawn
    Access(i64, i64),
}

/// The two routing planes of the grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Plane {
    Li,
    Met1,
}

/// What a search may end on: a terminal of the net, by its number, or a free pin strip.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Target {
    Terminal(usize),
    Pin,
}

/// A grid node: its plane, column and track.
type Node = (Plane, i64, i64);

/// A net to route: its name, the grid nodes of each of its terminals, and whether it reaches a pin.
pub type Net = (String, Vec<Vec<(i64, i64)>>, bool);

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Search {
    Lee,
    AStar,
}

pub struct Grid<'a> {
    t: &'a Template,
    sites: i64,
    pub shapes: Vec<Shape>,
    fixed: usize,
    pub cuts: Vec<Cut>,
    /// charged on an mcon of a pin's net that is not one of a pair, and whether on one stacked on a
    /// one-licon contact too, which has no room for a pair but may be worth avoiding
    pub lone_via: u32,
    pub charge_stacked: bool,
    /// where an input may take its pin on several of its gate columns, the rightmost rather than the leftmost
    pub pins_right: bool,
    pub own_pins: bool,
    /// every net ripped up on every pass, rather than only those that overlap another
    pub rip_all: bool,
    /// a fill kept out after negotiation is priced and negotiated again, rather than failing the variant
    pub reprice_fills: bool,
    /// the access pads of the pins placed, which other nets' met1 keeps clear of after negotiation too
    keepouts: Vec<(Rect, String)>,
    /// by column and track, whether an mcon there would stack on a one-licon diffusion contact
    stacked: Vec<bool>,
}

#[derive(Debug, Clone)]
pub struct Routed {
    pub pins: BTreeMap<String, Rect>,
    pub passes: usize,
    pub cost: u64,
}

#[derive(Debug, Clone)]
pub struct Failure {
    pub net: String,
    pub reason: String,
    /// the fewest overlapping items of any pass where the negotiation ran out, or None where a net found no path
    pub overlaps: Option<usize>,
    /// where a fill after negotiation was kept out: the layer, the place and the net that holds it
    pub blocked: Option<(Layer, Rect, String)>,
}

impl Failure {
    fn after(self, passes: usize) -> Failure {
        Failure { reason: format!("{}, still after {passes} passes", self.reason), ..self }
    }
}

const LI_STEP: u32 = 24;
const LI_RISE: u32 = 37;
const M1_STEP: u32 = 48;
const M1_RISE: u32 = 74;
const VIA: u32 = 100;
/// price of an item's past overlaps, and of each net that would share it now
const HISTORY: u32 = 40;
const SHARING: u32 = 60;
const MOST_PRESENT: u32 = 2_000;
/// passes without fewer overlaps after which a negotiation is given up
pub const STALL: usize = 20;
/// past overlaps charged to each item beside a fill that another net keeps out
const NOTCH_PRICE: u32 = 2;

/// Every grid item of a cell of some width, with the items each one clashes with. It depends on the width alone,
/// so one serves every placement and routing variant of that width.
pub struct Universe {
    sites: i64,
    items: Vec<Item>,
    /// item number by kind, column and track, or NONE
    slots: Vec<u32>,
    columns: i64,
    tracks: i64,
    conflicts: Vec<Vec<usize>>,
}

const NONE: u32 = u32::MAX;
const KINDS: i64 = 9;

impl Universe {
    fn slot(&self, item: Item) -> Option<usize> {
        let (kind, i, k) = match item {
            Item::LiNode(i, k) => (0, i, k),
            Item::LiUp(i, k) => (1, i, k),
            Item::LiRight(i, k) => (2, i, k),
            Item::M1Node(i, k) => (3, i, k),
            Item::M1Right(i, k) => (4, i, k),
            Item::M1Up(i, k) => (5, i, k),
            Item::Via(i, k) => (6, i, k),
            Item::ViaPair(i, k) => (7, i, k),
            Item::Access(i, k) => (8, i, k),
        };
        (i >= 0 && i < self.columns && k >= 0 && k < self.tracks).then(|| ((kind * self.columns + i) * self.tracks + k) as usize)
    }

    /// The number of an item, where the grid has it.
    fn id(&self, item: Item) -> Option<usize> {
        self.slot(item).map(|s| self.slots[s]).filter(|&n| n != NONE).map(|n| n as usize)
    }
}

struct Negotiation {
    /// for each item and net (item by item, `nets` to an item), how many of the net's items clash with it, and
    /// how many nets have any
    near: Vec<u16>,
    nets: usize,
    holders: Vec<u32>,
    history: Vec<u32>,
    routes: Vec<BTreeSet<usize>>,
    pins: Vec<Option<Rect>>,
    present: u32,
}

impl Negotiation {
    /// How many other nets hold an item that clashes with this one.
    fn occupied(&self, id: usize, net: usize) -> u32 {
        self.holders[id] - u32::from(self.near[id * self.nets + net] > 0)
    }

    /// The price of an item's past overlaps and of the nets that would share it now. A shared item's price rises
    /// with its past too, so that a net stuck on one finds it dearer than a longer way round.
    fn congestion(&self, id: usize, net: usize) -> u32 {
        let past = self.history[id].saturating_mul(HISTORY);
        let shared = self.present.saturating_mul(self.occupied(id, net)).saturating_mul(SHARING.saturating_add(past));
        past.saturating_add(shared)
    }

    fn take(&mut self, universe: &Universe, net: usize, items: &BTreeSet<usize>) {
        for &item in items {
            for &c in &universe.conflicts[item] {
                let count = &mut self.near[c * self.nets + net];
                *count += 1;
                if *count == 1 {
                    self.holders[c] += 1;
                }
            }
        }
    }

    fn release(&mut self, universe: &Universe, net: usize) {
        let items = std::mem::take(&mut self.routes[net]);
        for &item in &items {
            for &c in &universe.conflicts[item] {
                let count = &mut self.near[c * self.nets + net];
                *count -= 1;
                if *count == 0 {
                    self.holders[c] -= 1;
                }
            }
        }
    }
}

/// The wiring cost of an item, without the price of sharing it.
fn base_cost(item: Item) -> u64 {
    (match item {
        Item::LiNode(..) | Item::M1Node(..) | Item::Access(..) => 0,
        Item::LiRight(..) => LI_STEP,
        Item::LiUp(..) => LI_RISE,
        Item::M1Right(..) => M1_STEP,
        Item::M1Up(..) => M1_RISE,
        Item::Via(..) | Item::ViaPair(..) => VIA,
    }) as u64
}

/// The rectangle that fills the gap between two shapes.
fn bridge(ra: &Rect, rb: &Rect) -> Rect {
    if ra.gap_x(rb) < 0 {
        Rect::new(ra.x0.max(rb.x0), ra.y1.min(rb.y1), ra.x1.min(rb.x1), ra.y0.max(rb.y0))
    } else if ra.gap_y(rb) < 0 {
        Rect::new(ra.x1.min(rb.x1), ra.y0.max(rb.y0), ra.x0.max(rb.x0), ra.y1.min(rb.y1))
    } else {
        ra.hull(rb)
    }
}
