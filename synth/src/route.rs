use crate::geom::Rect;
use crate::layout::{Connection, Cut, Drawn, Layer, Shape};
use crate::template::{Nm, Template};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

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

type Node = (u8, i64, i64);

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
    /// the access pads of the pins placed, which other nets' met1 keeps clear of after negotiation too
    keepouts: Vec<(Rect, String)>,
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

struct Universe {
    items: Vec<Item>,
    index: std::collections::HashMap<Item, usize>,
    conflicts: Vec<Vec<usize>>,
}

struct Negotiation {
    users: Vec<Vec<usize>>,
    history: Vec<u32>,
    routes: Vec<BTreeSet<usize>>,
    pins: Vec<Option<Rect>>,
    present: u32,
}

impl Negotiation {
    /// How many other nets hold an item that clashes with this one.
    fn occupied(&self, u: &Universe, id: usize, net: usize) -> u32 {
        let mut others: Vec<usize> = u.conflicts[id].iter().flat_map(|&c| self.users[c].iter().copied()).filter(|&m| m != net).collect();
        others.sort_unstable();
        others.dedup();
        others.len() as u32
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

impl<'a> Grid<'a> {
    pub fn new(t: &'a Template, drawn: &Drawn) -> Grid<'a> {
        Grid {
            t,
            sites: drawn.sites,
            shapes: drawn.shapes.clone(),
            fixed: drawn.shapes.len(),
            cuts: Vec::new(),
            lone_via: 100,
            charge_stacked: false,
            pins_right: false,
            own_pins: true,
            keepouts: Vec::new(),
        }
    }

    fn x(&self, i: i64) -> Nm {
        i * self.t.site / 2
    }

    fn y(&self, k: i64) -> Nm {
        self.t.track_y(k)
    }

    pub fn shapes_of(&self, item: Item) -> Vec<(Layer, Rect)> {
        let t = self.t;
        let (hl, hm) = (t.li_width / 2, t.m1_width / 2);
        match item {
            Item::LiNode(i, k) => vec![(Layer::Li, Rect::around(self.x(i), self.y(k), hl, hl))],
            Item::LiUp(i, k) => vec![(Layer::Li, Rect::new(self.x(i) - hl, self.y(k) - hl, self.x(i) + hl, self.y(k + 1) + hl))],
            Item::LiRight(i, k) => vec![(Layer::Li, Rect::new(self.x(i) - hl, self.y(k) - hl, self.x(i + 1) + hl, self.y(k) + hl))],
            Item::M1Node(i, k) => vec![(Layer::Met1, Rect::around(self.x(i), self.y(k), hm, hm))],
            Item::M1Right(i, k) => vec![(Layer::Met1, Rect::new(self.x(i) - hm, self.y(k) - hm, self.x(i + 1) + hm, self.y(k) + hm))],
            Item::M1Up(i, k) => vec![(Layer::Met1, Rect::new(self.x(i) - hm, self.y(k) - hm, self.x(i) + hm, self.y(k + 1) + hm))],
            Item::Via(i, k) => {
                let (ex, ey) = self.pad(i);
                vec![
                    (Layer::Mcon, Rect::around(self.x(i), self.y(k), t.mcon / 2, t.mcon / 2)),
                    (Layer::Met1, Rect::around(self.x(i), self.y(k), t.mcon / 2 + ex, t.mcon / 2 + ey)),
                ]
            }
            Item::ViaPair(i, k) => {
                let (ex, ey) = self.pad(i);
                vec![
                    (Layer::Mcon, Rect::around(self.x(i), self.y(k), t.mcon / 2, t.mcon / 2)),
                    (Layer::Mcon, Rect::around(self.x(i), self.y(k + 1), t.mcon / 2, t.mcon / 2)),
                    (Layer::Li, Rect::new(self.x(i) - hl, self.y(k) - hl, self.x(i) + hl, self.y(k + 1) + hl)),
                    (Layer::Met1, Rect::new(self.x(i) - t.mcon / 2 - ex, self.y(k) - t.mcon / 2 - ey, self.x(i) + t.mcon / 2 + ex, self.y(k + 1) + t.mcon / 2 + ey)),
                ]
            }
            Item::Access(i, k) => vec![(Layer::Met1, Rect::around(self.x(i), self.y(k), t.access_pad.0 / 2, t.access_pad.1 / 2))],
        }
    }

    fn space(&self, layer: Layer) -> Option<Nm> {
        match layer {
            Layer::Li => Some(self.t.rule("li.3")),
            Layer::Met1 => Some(self.t.rule("m1.2")),
            Layer::Mcon => Some(self.t.rule("ct.2")),
            _ => None,
        }
    }

    /// The net whose shape keeps this one out, if any.
    pub fn blocker(&self, layer: Layer, rect: &Rect, net: &str) -> Option<String> {
        let space = self.space(layer)?;
        for s in &self.shapes {
            let cut = matches!(s.layer, Layer::DiffCut | Layer::PolyCut | Layer::TapCut);
            // an mcon may stack exactly on a licon, never partly over one
            if layer == Layer::Mcon && cut && s.rect.overlaps(rect) && s.rect != *rect {
                return Some(s.net.clone().unwrap_or_default());
            }
            if s.layer != layer {
                continue;
            }
            let other = s.net.as_deref() != Some(net);
            if (other || layer == Layer::Mcon) && s.rect != *rect && rect.too_close(&s.rect, space) {
                return Some(s.net.clone().unwrap_or_default());
            }
        }
        if layer == Layer::Met1 {
            if let Some((_, owner)) = self.keepouts.iter().find(|(pad, owner)| owner != net && rect.too_close(pad, space)) {
                return Some(owner.clone());
            }
        }
        None
    }

    fn free(&self, item: Item, net: &str) -> bool {
        self.shapes_of(item).iter().all(|(layer, rect)| self.blocker(*layer, rect, net).is_none() && self.fillable(*layer, rect, net))
    }

    /// False where the shape would stand too near a piece of its own net and another net holds the gap between.
    fn fillable(&self, layer: Layer, rect: &Rect, net: &str) -> bool {
        let Some(space) = self.space(layer).filter(|_| layer != Layer::Mcon) else { return true };
        self.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).all(|s| {
            s.rect.touches(rect) || !s.rect.too_close(rect, space) || self.blocker(layer, &bridge(&s.rect, rect), net).is_none()
        })
    }

    fn inside(&self, node: Node) -> bool {
        let (_, i, k) = node;
        i >= 1 && i <= 2 * self.sites - 1 && k >= self.t.first_track && k <= self.t.last_track
    }

    /// The met1 enclosure of an mcon across and along: on the edge gate columns the longer enclosure (m1.5) runs
    /// up and down, which keeps the pad clear of the neighbouring cell's.
    fn pad(&self, i: i64) -> (Nm, Nm) {
        let t = self.t;
        if i == 1 || i == 2 * self.sites - 1 {
            (t.m1_across, t.m1_along)
        } else {
            (t.m1_along, t.m1_across)
        }
    }

    fn via_column(&self, i: i64) -> bool {
        i >= 1 && i <= 2 * self.sites - 1
    }

    fn node_item(node: Node) -> Item {
        if node.0 == 0 {
            Item::LiNode(node.1, node.2)
        } else {
            Item::M1Node(node.1, node.2)
        }
    }

    fn moves(&self, node: Node, pin: bool) -> Vec<(Node, Item, u32)> {
        let lone = |i: i64, k: i64| if pin && (self.charge_stacked || !self.stacked_single(i, k)) { VIA.saturating_add(self.lone_via) } else { VIA };
        let (layer, i, k) = node;
        let mut out = Vec::new();
        if layer == 0 {
            out.push(((0, i + 1, k), Item::LiRight(i, k), LI_STEP));
            out.push(((0, i - 1, k), Item::LiRight(i - 1, k), LI_STEP));
            out.push(((0, i, k + 1), Item::LiUp(i, k), LI_RISE));
            out.push(((0, i, k - 1), Item::LiUp(i, k - 1), LI_RISE));
            out.push(((1, i, k), Item::Via(i, k), lone(i, k)));
            out.push(((1, i, k), Item::ViaPair(i, k), VIA));
            out.push(((1, i, k), Item::ViaPair(i, k - 1), VIA));
        } else {
            out.push(((1, i + 1, k), Item::M1Right(i, k), M1_STEP));
            out.push(((1, i - 1, k), Item::M1Right(i - 1, k), M1_STEP));
            out.push(((1, i, k + 1), Item::M1Up(i, k), M1_RISE));
            out.push(((1, i, k - 1), Item::M1Up(i, k - 1), M1_RISE));
            out.push(((0, i, k), Item::Via(i, k), lone(i, k)));
            out.push(((0, i, k), Item::ViaPair(i, k), VIA));
            out.push(((0, i, k), Item::ViaPair(i, k - 1), VIA));
        }
        out.retain(|(next, item, _)| {
            self.inside(*next) && match *item {
                Item::ViaPair(i, k) => self.via_column(i) && self.inside((0, i, k + 1)),
                Item::Via(i, _) => self.via_column(i),
                _ => true,
            }
        });
        out
    }

    fn place(&mut self, item: Item, net: &str) {
        if matches!(item, Item::Access(..)) {
            return;
        }
        for (layer, rect) in self.shapes_of(item) {
            if !self.shapes.iter().any(|s| s.layer == layer && s.rect == rect && s.net.as_deref() == Some(net)) {
                self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
            }
        }
    }

    /// The items of a pin strip on column i that covers tracks low and low + 1.
    fn pin_items(&self, i: i64, low: i64) -> Vec<Item> {
        vec![Item::LiNode(i, low), Item::LiNode(i, low + 1), Item::LiUp(i, low), Item::Access(i, low), Item::Access(i, low + 1)]
    }

    fn pin_strip(&self, i: i64, low: i64) -> Rect {
        let h = self.t.li_width / 2;
        Rect::new(self.x(i) - h, self.y(low) - h, self.x(i) + h, self.y(low + 1) + h)
    }

    fn universe(&self) -> Universe {
        let t = self.t;
        let mut items = Vec::new();
        for k in t.first_track..=t.last_track {
            for i in 0..=2 * self.sites {
                for (layer, item) in [(0u8, Item::LiNode(i, k)), (1, Item::M1Node(i, k))] {
                    if self.inside((layer, i, k)) {
                        items.push(item);
                    }
                }
                for (from, to, item) in [
                    ((0u8, i, k), (0u8, i + 1, k), Item::LiRight(i, k)),
                    ((0, i, k), (0, i, k + 1), Item::LiUp(i, k)),
                    ((1, i, k), (1, i + 1, k), Item::M1Right(i, k)),
                    ((1, i, k), (1, i, k + 1), Item::M1Up(i, k)),
                    ((1, i, k), (0, i, k), Item::Via(i, k)),
                    ((1, i, k), (0, i, k + 1), Item::ViaPair(i, k)),
                ] {
                    let via = matches!(item, Item::Via(..) | Item::ViaPair(..));
                    if self.inside(from) && self.inside(to) && (!via || self.via_column(i)) {
                        items.push(item);
                    }
                }
            }
        }
        let access: BTreeSet<i64> = t.pin_low.iter().flat_map(|&low| [low, low + 1]).collect();
        items.extend((1..2 * self.sites).step_by(2).flat_map(|i| access.iter().map(move |&k| Item::Access(i, k))));
        items.sort();
        let shapes: Vec<Vec<(Layer, Rect)>> = items.iter().map(|&item| self.shapes_of(item)).collect();
        let mut conflicts = vec![Vec::new(); items.len()];
        for a in 0..items.len() {
            for b in a..items.len() {
                let clash = shapes[a].iter().any(|(la, ra)| {
                    shapes[b].iter().any(|(lb, rb)| la == lb && self.space(*la).is_some_and(|space| ra.too_close(rb, space)))
                });
                if clash {
                    conflicts[a].push(b);
                    if a != b {
                        conflicts[b].push(a);
                    }
                }
            }
        }
        let index = items.iter().enumerate().map(|(n, &item)| (item, n)).collect();
        Universe { items, index, conflicts }
    }

    /// Routes every net, letting nets share grid items at a rising price and ripping each up in turn (negotiated
    /// congestion), for at most `passes` passes; then pairs the mcons and fills notches.
    pub fn route(&mut self, nets: &[(String, Vec<Vec<(i64, i64)>>, bool)], passes: usize, how: Search) -> Result<Routed, Failure> {
        self.shapes.truncate(self.fixed);
        self.cuts.clear();
        self.keepouts.clear();
        if passes == 0 {
            let net = nets.first().map(|n| n.0.clone()).unwrap_or_default();
            return Err(Failure { net, reason: "no routing pass is allowed".into() });
        }
        let u = self.universe();
        let mut allowed: Vec<Vec<bool>> = nets
            .iter()
            .map(|(net, _, _)| u.items.iter().map(|&item| self.free(item, net)).collect())
            .collect();
        // a terminal with one usable node will hold that node whatever happens, so no other net may come near it
        let mut held = Vec::new();
        for (n, (_, groups, _)) in nets.iter().enumerate() {
            for nodes in groups {
                let usable: Vec<usize> = nodes.iter().filter_map(|&(i, k)| u.index.get(&Item::LiNode(i, k)).copied()).filter(|&id| allowed[n][id]).collect();
                if let [only] = usable[..] {
                    held.push((n, only));
                }
            }
        }
        for (n, id) in held {
            for &c in &u.conflicts[id] {
                for (m, row) in allowed.iter_mut().enumerate() {
                    if m != n {
                        row[c] = false;
                    }
                }
            }
        }
        let mut state = Negotiation {
            users: vec![Vec::new(); u.items.len()],
            history: vec![0; u.items.len()],
            routes: vec![BTreeSet::new(); nets.len()],
            pins: vec![None; nets.len()],
            present: 1,
        };
        let mut worst = String::new();
        for pass in 1..=passes {
            for (n, (net, groups, pin)) in nets.iter().enumerate() {
                for &item in &state.routes[n] {
                    state.users[item].retain(|&m| m != n);
                }
                let (items, pin_rect) = self
                    .route_net(&u, &state, &allowed[n], n, groups, *pin, how)
                    .map_err(|reason| Failure { net: net.clone(), reason })?;
                for &item in &items {
                    state.users[item].push(n);
                }
                state.routes[n] = items;
                state.pins[n] = pin_rect;
            }
            let mut clashes: BTreeMap<usize, usize> = BTreeMap::new();
            for (n, route) in state.routes.iter().enumerate() {
                for &item in route {
                    if u.conflicts[item].iter().any(|&c| state.users[c].iter().any(|&m| m != n)) {
                        state.history[item] += 1;
                        *clashes.entry(n).or_default() += 1;
                    }
                }
            }
            if clashes.is_empty() {
                for (n, route) in state.routes.iter().enumerate() {
                    for &item in route {
                        self.place(u.items[item], &nets[n].0);
                        if let Item::Access(..) = u.items[item] {
                            let (_, pad) = self.shapes_of(u.items[item])[0];
                            self.keepouts.push((pad, nets[n].0.clone()));
                        }
                    }
                }
                for (net, _, pin) in nets {
                    self.double_net(net, *pin);
                }
                self.close_notches()?;
                let pins = nets.iter().zip(&state.pins).filter_map(|((net, _, _), pin)| pin.map(|r| (net.clone(), r))).collect();
                let cost = state.routes.iter().flatten().map(|&item| base_cost(u.items[item])).sum();
                return Ok(Routed { pins, passes: pass, cost });
            }
            let (&n, _) = clashes.iter().max_by_key(|(&n, &c)| (c, std::cmp::Reverse(n))).unwrap();
            worst = nets[n].0.clone();
            state.present = (state.present * 3 / 2 + 1).min(MOST_PRESENT);
        }
        Err(Failure { net: worst.clone(), reason: format!("{worst} still overlaps another net after {passes} passes") })
    }

    fn route_net(
        &self,
        u: &Universe,
        state: &Negotiation,
        allowed: &[bool],
        net: usize,
        groups: &[Vec<(i64, i64)>],
        pin: bool,
        how: Search,
    ) -> Result<(BTreeSet<usize>, Option<Rect>), String> {
        let node_id = |node: Node| u.index.get(&Self::node_item(node)).copied();
        // a terminal's grid nodes stretch its li1, so only those clear of other nets may be used
        let groups: Vec<Vec<(i64, i64)>> = groups
            .iter()
            .map(|nodes| nodes.iter().copied().filter(|&(i, k)| node_id((0, i, k)).is_some_and(|id| allowed[id])).collect())
            .collect();
        if groups.iter().any(|g| g.is_empty()) {
            return Err("a terminal has no routing node clear of other nets".into());
        }
        let mut items: BTreeSet<usize> = BTreeSet::new();
        let mut tree: BTreeSet<Node> = BTreeSet::new();
        let mut joined = vec![false; groups.len()];
        let mut pin_rect = None;
        let strip_ids = |i: i64, low: i64| -> Option<Vec<usize>> { self.pin_items(i, low).iter().map(|item| u.index.get(item).copied()).collect() };
        // with own_pins, an input's pin goes on one of its own gate columns where a strip is clear, the least
        // shared first; otherwise the search finds the nearest clear strip
        if pin && self.own_pins {
            let own: BTreeSet<i64> = groups.iter().flatten().map(|&(i, _)| i).filter(|i| i % 2 == 1).collect();
            let choice = own
                .iter()
                .flat_map(|&i| self.t.pin_low.iter().map(move |&low| (i, low)))
                .filter_map(|(i, low)| {
                    let ids = strip_ids(i, low).filter(|ids| ids.iter().all(|&id| allowed[id]))?;
                    Some((ids.iter().map(|&id| state.occupied(u, id, net)).sum::<u32>(), i, low, ids))
                })
                .min_by_key(|(shared, i, low, _)| (*shared, if self.pins_right { -*i } else { *i }, *low));
            if let Some((_, i, low, ids)) = choice {
                items.extend(ids);
                tree.extend([(0u8, i, low), (0u8, i, low + 1)]);
                pin_rect = Some(self.pin_strip(i, low));
            }
        }
        // the tree grows from the pin where it was placed, else from the first terminal
        if tree.is_empty() {
            if let Some(first) = groups.first() {
                tree.extend(first.iter().map(|&(i, k)| (0u8, i, k)));
                joined[0] = true;
            }
        }
        loop {
            for (g, nodes) in groups.iter().enumerate() {
                if !joined[g] && nodes.iter().any(|&(i, k)| tree.contains(&(0, i, k))) {
                    joined[g] = true;
                }
            }
            let pin_open = pin && pin_rect.is_none();
            if joined.iter().all(|&j| j) && !pin_open {
                for &node in &tree {
                    if let Some(id) = node_id(node) {
                        items.insert(id);
                    }
                }
                return Ok((items, pin_rect));
            }
            let mut targets: BTreeMap<Node, usize> = BTreeMap::new();
            let mut strips: BTreeMap<Node, (i64, i64)> = BTreeMap::new();
            for (g, nodes) in groups.iter().enumerate() {
                if !joined[g] {
                    for &(i, k) in nodes {
                        targets.insert((0, i, k), g);
                    }
                }
            }
            if pin_open {
                // a free strip if there is one, else one that another net holds for now
                for shared in [false, true] {
                    for i in (1..2 * self.sites).step_by(2) {
                        for &low in &self.t.pin_low {
                            let Some(strip) = strip_ids(i, low) else { continue };
                            if strip.iter().all(|&id| allowed[id] && (shared || state.occupied(u, id, net) == 0)) {
                                for k in [low, low + 1] {
                                    targets.entry((0, i, k)).or_insert(usize::MAX);
                                    strips.entry((0, i, k)).or_insert((i, low));
                                }
                            }
                        }
                    }
                    if targets.values().any(|&g| g == usize::MAX) {
                        break;
                    }
                }
            }
            if tree.is_empty() {
                let Some((&node, _)) = targets.iter().next() else { return Err("no free pin column".into()) };
                tree.insert(node);
            }
            let Some((path, nodes, group, _)) = self.search(u, state, allowed, net, &tree, &targets, pin, how) else {
                let what = if targets.values().all(|&g| g == usize::MAX) { "its pin" } else { "all of its terminals" };
                return Err(format!("no path joins {what}"));
            };
            items.extend(path);
            tree.extend(nodes.iter().copied());
            if group == usize::MAX {
                let (i, low) = strips[&nodes[0]];
                items.extend(self.pin_items(i, low).iter().filter_map(|item| u.index.get(item).copied()));
                tree.extend([(0u8, i, low), (0u8, i, low + 1)]);
                pin_rect = Some(self.pin_strip(i, low));
            }
        }
    }

    /// Lee wavefront (or A*, on the same grid and costs) from the tree to the nearest target. Each item costs its
    /// length, a via its charge, and an item near another net's wire the present and past price of sharing.
    #[allow(clippy::too_many_arguments)]
    fn search(
        &self,
        u: &Universe,
        state: &Negotiation,
        allowed: &[bool],
        net: usize,
        tree: &BTreeSet<Node>,
        targets: &BTreeMap<Node, usize>,
        pin: bool,
        how: Search,
    ) -> Option<(Vec<usize>, Vec<Node>, usize, u32)> {
        let guess = |node: Node| -> u32 {
            if how == Search::Lee {
                return 0;
            }
            targets
                .keys()
                .map(|&(_, i, k)| (node.1 - i).unsigned_abs() as u32 * LI_STEP + (node.2 - k).unsigned_abs() as u32 * LI_RISE)
                .min()
                .unwrap_or(0)
        };
        let price = |id: usize, base: u32| -> Option<u32> {
            let shared = state.present.saturating_mul(state.occupied(u, id, net)).saturating_mul(SHARING);
            allowed[id].then(|| base.saturating_add(state.history[id].saturating_mul(HISTORY)).saturating_add(shared))
        };
        let mut dist: BTreeMap<Node, u32> = BTreeMap::new();
        let mut back: BTreeMap<Node, (Node, usize)> = BTreeMap::new();
        let mut heap = BinaryHeap::new();
        for &n in tree {
            dist.insert(n, 0);
            heap.push(Reverse((guess(n), 0u32, n)));
        }
        while let Some(Reverse((_, d, node))) = heap.pop() {
            if dist.get(&node).is_some_and(|&best| d > best) {
                continue;
            }
            if let Some(&group) = targets.get(&node) {
                let mut path = Vec::new();
                let mut nodes = vec![node];
                let mut at = node;
                while let Some(&(prev, step)) = back.get(&at) {
                    path.push(step);
                    nodes.push(prev);
                    at = prev;
                }
                for &n in &nodes {
                    if let Some(&id) = u.index.get(&Self::node_item(n)) {
                        path.push(id);
                    }
                }
                return Some((path, nodes, group, d));
            }
            for (next, step, base) in self.moves(node, pin) {
                let (Some(&step_id), Some(&next_id)) = (u.index.get(&step), u.index.get(&Self::node_item(next))) else { continue };
                let (Some(step_cost), Some(node_cost)) = (price(step_id, base), price(next_id, 0)) else { continue };
                let nd = d.saturating_add(step_cost).saturating_add(node_cost);
                if dist.get(&next).is_some_and(|&best| best <= nd) {
                    continue;
                }
                dist.insert(next, nd);
                back.insert(next, (node, step_id));
                heap.push(Reverse((nd.saturating_add(guess(next)), nd, next)));
            }
        }
        None
    }

    /// Joins shapes of one net that stand closer than the spacing without touching.
    fn close_notches(&mut self) -> Result<(), Failure> {
        for _ in 0..64 {
            let mut added = None;
            'scan: for a in 0..self.shapes.len() {
                for b in a + 1..self.shapes.len() {
                    let (sa, sb) = (&self.shapes[a], &self.shapes[b]);
                    if sa.layer != sb.layer || sa.net.is_none() || sa.net != sb.net {
                        continue;
                    }
                    let Some(space) = self.space(sa.layer).filter(|_| sa.layer != Layer::Mcon) else { continue };
                    if sa.rect.touches(&sb.rect) || !sa.rect.too_close(&sb.rect, space) {
                        continue;
                    }
                    let bridge = bridge(&sa.rect, &sb.rect);
                    let net = sa.net.clone().unwrap();
                    let mut painted: Vec<(u32, Rect)> = vec![(1, bridge)];
                    painted.extend(self.shapes.iter().filter(|s| s.layer == sa.layer && s.net.as_deref() == Some(net.as_str())).map(|s| (0, s.rect)));
                    if !crate::geom::tile(&painted).contains_key(&1) {
                        continue;
                    }
                    if let Some(other) = self.blocker(sa.layer, &bridge, &net) {
                        let reason = format!("{net} has a notch at ({:.3}, {:.3}) that {other} keeps from being filled", bridge.x0 as f64 / 1000.0, bridge.y0 as f64 / 1000.0);
                        return Err(Failure { net, reason });
                    }
                    added = Some(Shape { layer: sa.layer, rect: bridge, net: Some(net) });
                    break 'scan;
                }
            }
            match added {
                Some(shape) => self.shapes.push(shape),
                None => return Ok(()),
            }
        }
        let net = self.shapes.last().and_then(|s| s.net.clone()).unwrap_or_default();
        Err(Failure { net, reason: "notches still open after 64 fills".into() })
    }

    /// The shapes of a second mcon beside the one at (i, k), on the track above or else below, or why neither fits.
    fn pair_of(&self, net: &str, i: i64, k: i64) -> Result<Vec<(Layer, Rect)>, String> {
        let t = self.t;
        let mut reasons = Vec::new();
        for kk in [k + 1, k - 1] {
            if kk < t.first_track || kk > t.last_track || !self.inside((1, i, kk)) {
                continue;
            }
            let low = k.min(kk);
            let h = t.mcon / 2 + self.pad(i).0;
            let mut shapes = Vec::new();
            for item in [Item::Via(i, kk), Item::LiNode(i, kk), Item::LiUp(i, low)] {
                shapes.extend(self.shapes_of(item));
            }
            shapes.push((Layer::Met1, Rect::new(self.x(i) - h, self.y(low), self.x(i) + h, self.y(low + 1))));
            let unfillable = shapes.iter().any(|(layer, rect)| !self.fillable(*layer, rect, net));
            match shapes.iter().find_map(|(layer, rect)| self.blocker(*layer, rect, net)) {
                None if !unfillable => return Ok(shapes),
                None => reasons.push(format!("track {kk} would leave a gap in {net} that another net holds")),
                Some(other) => reasons.push(format!("track {kk} is held by {}", if other.is_empty() { "a cut".to_string() } else { other })),
            }
        }
        if reasons.is_empty() {
            reasons.push(format!("no met1 track beside track {k}"));
        }
        Err(reasons.join(", "))
    }

    /// True where an mcon at (i, k) would stack on a diffusion licon whose contact has no licon centred on a
    /// neighbouring track, so that a second mcon could only sit partly over a licon.
    fn stacked_single(&self, i: i64, k: i64) -> bool {
        let cut = self.shapes_of(Item::Via(i, k))[0].1;
        let on_track = |kk: i64| self.shapes_of(Item::Via(i, kk))[0].1;
        self.shapes[..self.fixed].iter().any(|s| s.layer == Layer::DiffCut && s.rect == cut)
            && ![k - 1, k + 1].iter().any(|&kk| self.shapes[..self.fixed].iter().any(|s| s.layer == Layer::DiffCut && s.rect == on_track(kk)))
    }

    fn via_at(&self, net: &str, i: i64, k: i64) -> bool {
        let cut = self.shapes_of(Item::Via(i, k))[0].1;
        self.shapes.iter().any(|s| s.layer == Layer::Mcon && s.net.as_deref() == Some(net) && s.rect == cut)
    }

    /// Gives each mcon of a freshly routed net its pair on a neighbouring track, before the next net is routed.
    fn double_net(&mut self, net: &str, pin: bool) {
        let t = self.t;
        let mut vias: Vec<(i64, i64)> = self.shapes[self.fixed..]
            .iter()
            .filter(|s| s.layer == Layer::Mcon && s.net.as_deref() == Some(net))
            .map(|s| ((s.rect.x0 + s.rect.x1) / t.site, ((s.rect.y0 + s.rect.y1) / 2 - t.track_offset) / t.track_pitch))
            .collect();
        vias.sort();
        vias.dedup();
        let mut paired: BTreeSet<(i64, i64)> = BTreeSet::new();
        for &(i, k) in &vias {
            if paired.contains(&(i, k)) {
                continue;
            }
            let (cuts, reason) = if let Some(kk) = [k + 1, k - 1].into_iter().find(|&kk| !paired.contains(&(i, kk)) && self.via_at(net, i, kk)) {
                paired.insert((i, kk));
                (2, String::new())
            } else {
                match self.pair_of(net, i, k) {
                    Ok(shapes) => {
                        for (layer, rect) in shapes {
                            self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
                        }
                        (2, String::new())
                    }
                    Err(reason) => (1, reason),
                }
            };
            paired.insert((i, k));
            // room is the template's: a pin net's mcon, unless it stacks on a contact with no licon on the next track
            let stacked = self.stacked_single(i, k);
            let room = pin && !stacked;
            let reason = if room || cuts == 2 {
                reason
            } else if !pin {
                "on an inner net; two vias are asked only where the cell reaches a pin".to_string()
            } else {
                "stacked on a diffusion contact with no licon on the next met1 track, where a second mcon would sit partly over a licon".to_string()
            };
            let kind = if pin { Connection::Pin } else { Connection::Inner };
            self.cuts.push(Cut { kind, layer: "mcon", rule: "ct.2", net: net.to_string(), x: self.x(i), y: self.y(k), room, cuts, reason });
        }
    }
}
