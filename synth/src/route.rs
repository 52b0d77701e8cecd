use crate::geom::Rect;
use crate::layout::{Cut, Drawn, Layer, Shape};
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
}

type Node = (u8, i64, i64);

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Search {
    Lee,
}

pub struct Grid<'a> {
    t: &'a Template,
    sites: i64,
    pub shapes: Vec<Shape>,
    fixed: usize,
}

#[derive(Debug, Clone)]
pub struct Routed {
    pub pins: BTreeMap<String, Rect>,
    pub passes: usize,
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

impl<'a> Grid<'a> {
    pub fn new(t: &'a Template, drawn: &Drawn) -> Grid<'a> {
        Grid { t, sites: drawn.sites, shapes: drawn.shapes.clone(), fixed: drawn.shapes.len() }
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
            Item::Via(i, k) => vec![
                (Layer::Mcon, Rect::around(self.x(i), self.y(k), t.mcon / 2, t.mcon / 2)),
                (Layer::Met1, Rect::around(self.x(i), self.y(k), t.mcon / 2 + t.m1_along, t.mcon / 2 + t.m1_across)),
            ],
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
            // an mcon may stack exactly on a diffusion or tap licon, never partly over one
            if layer == Layer::Mcon && cut && s.rect.overlaps(rect) && (s.rect != *rect || s.layer == Layer::PolyCut) {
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
        None
    }

    fn free(&self, item: Item, net: &str) -> bool {
        self.shapes_of(item).iter().all(|(layer, rect)| self.blocker(*layer, rect, net).is_none())
    }

    fn inside(&self, node: Node) -> bool {
        let (layer, i, k) = node;
        let margin = if layer == 0 { 1 } else { 2 };
        i >= margin && i <= 2 * self.sites - margin && k >= self.t.first_track && k <= self.t.last_track
    }

    fn node_item(node: Node) -> Item {
        if node.0 == 0 {
            Item::LiNode(node.1, node.2)
        } else {
            Item::M1Node(node.1, node.2)
        }
    }

    fn moves(&self, node: Node) -> Vec<(Node, Vec<Item>, u32)> {
        let (layer, i, k) = node;
        let mut out = Vec::new();
        if layer == 0 {
            out.push(((0, i + 1, k), vec![Item::LiRight(i, k)], LI_STEP));
            out.push(((0, i - 1, k), vec![Item::LiRight(i - 1, k)], LI_STEP));
            out.push(((0, i, k + 1), vec![Item::LiUp(i, k)], LI_RISE));
            out.push(((0, i, k - 1), vec![Item::LiUp(i, k - 1)], LI_RISE));
            out.push(((1, i, k), vec![Item::Via(i, k)], VIA));
        } else {
            out.push(((1, i + 1, k), vec![Item::M1Right(i, k)], M1_STEP));
            out.push(((1, i - 1, k), vec![Item::M1Right(i - 1, k)], M1_STEP));
            out.push(((1, i, k + 1), vec![Item::M1Up(i, k)], M1_RISE));
            out.push(((1, i, k - 1), vec![Item::M1Up(i, k - 1)], M1_RISE));
            out.push(((0, i, k), vec![Item::Via(i, k)], VIA));
        }
        out.retain(|(next, _, _)| self.inside(*next));
        out
    }

    fn place(&mut self, item: Item, net: &str) {
        for (layer, rect) in self.shapes_of(item) {
            if !self.shapes.iter().any(|s| s.layer == layer && s.rect == rect && s.net.as_deref() == Some(net)) {
                self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
            }
        }
    }

    /// Lee wavefront from the tree to the nearest target, with costs by length and a charge for each via.
    fn search(&self, tree: &BTreeSet<Node>, targets: &BTreeMap<Node, usize>, net: &str, _how: Search) -> Option<(Vec<Item>, Vec<Node>, usize)> {
        let mut dist: BTreeMap<Node, u32> = BTreeMap::new();
        let mut back: BTreeMap<Node, (Node, Vec<Item>)> = BTreeMap::new();
        let mut heap = BinaryHeap::new();
        for &n in tree {
            dist.insert(n, 0);
            heap.push(Reverse((0u32, n)));
        }
        while let Some(Reverse((d, node))) = heap.pop() {
            if dist.get(&node).is_some_and(|&best| d > best) {
                continue;
            }
            if let Some(&group) = targets.get(&node) {
                let mut items = vec![Self::node_item(node)];
                let mut nodes = vec![node];
                let mut at = node;
                while let Some((prev, step)) = back.get(&at) {
                    items.extend(step.iter().copied());
                    items.push(Self::node_item(*prev));
                    nodes.push(*prev);
                    at = *prev;
                }
                return Some((items, nodes, group));
            }
            for (next, step, cost) in self.moves(node) {
                let nd = d + cost;
                if dist.get(&next).is_some_and(|&best| best <= nd) {
                    continue;
                }
                if !self.free(Self::node_item(next), net) || !step.iter().all(|&item| self.free(item, net)) {
                    continue;
                }
                dist.insert(next, nd);
                back.insert(next, (node, step));
                heap.push(Reverse((nd, next)));
            }
        }
        None
    }

    fn pin_items(&self, i: i64) -> Vec<Item> {
        let (a, b) = self.t.pin_tracks;
        let mut items: Vec<Item> = (a..=b).map(|k| Item::LiNode(i, k)).collect();
        items.extend((a..b).map(|k| Item::LiUp(i, k)));
        items
    }

    fn route_net(&mut self, net: &str, groups: &[Vec<(i64, i64)>], pin: bool, how: Search) -> Result<Option<Rect>, String> {
        let mut tree: BTreeSet<Node> = BTreeSet::new();
        let mut joined = vec![false; groups.len()];
        let mut pin_rect = None;
        if let Some(first) = groups.first() {
            tree.extend(first.iter().map(|&(i, k)| (0u8, i, k)));
            joined[0] = true;
        }
        loop {
            for (g, nodes) in groups.iter().enumerate() {
                if !joined[g] && nodes.iter().any(|&(i, k)| tree.contains(&(0, i, k))) {
                    joined[g] = true;
                }
            }
            let pin_open = pin && pin_rect.is_none();
            if joined.iter().all(|&j| j) && !pin_open {
                return Ok(pin_rect);
            }
            let mut targets: BTreeMap<Node, usize> = BTreeMap::new();
            for (g, nodes) in groups.iter().enumerate() {
                if !joined[g] {
                    for &(i, k) in nodes {
                        targets.insert((0, i, k), g);
                    }
                }
            }
            if pin_open {
                for i in (1..2 * self.sites).step_by(2) {
                    if self.pin_items(i).iter().all(|&item| self.free(item, net)) {
                        let (a, b) = self.t.pin_tracks;
                        for k in a..=b {
                            targets.entry((0, i, k)).or_insert(usize::MAX);
                        }
                    }
                }
            }
            if tree.is_empty() {
                // a net with only a pin starts from the pin
                let Some((&node, _)) = targets.iter().next() else { return Err("no free pin column".into()) };
                tree.insert(node);
            }
            let Some((items, nodes, group)) = self.search(&tree, &targets, net, how) else {
                let what = if targets.values().all(|&g| g == usize::MAX) { "its pin" } else { "all of its terminals" };
                return Err(format!("no path joins {what}"));
            };
            for item in items {
                self.place(item, net);
            }
            tree.extend(nodes.iter().copied());
            if group == usize::MAX {
                let (_, i, _) = nodes[0];
                for item in self.pin_items(i) {
                    self.place(item, net);
                }
                let (a, b) = self.t.pin_tracks;
                tree.extend((a..=b).map(|k| (0u8, i, k)));
                let h = self.t.li_width / 2;
                pin_rect = Some(Rect::new(self.x(i) - h, self.y(a) - h, self.x(i) + h, self.y(b) + h));
            }
        }
    }

    /// Routes every net, ripping all up and putting the failed net first, at most `passes` times.
    pub fn route(&mut self, nets: &[(String, Vec<Vec<(i64, i64)>>, bool)], passes: usize, how: Search) -> Result<Routed, Failure> {
        let mut order: Vec<usize> = (0..nets.len()).collect();
        let mut last = None;
        for pass in 1..=passes {
            self.shapes.truncate(self.fixed);
            let mut pins = BTreeMap::new();
            let mut failed = None;
            for &n in &order {
                let (net, groups, pin) = &nets[n];
                match self.route_net(net, groups, *pin, how) {
                    Ok(Some(rect)) => {
                        pins.insert(net.clone(), rect);
                    }
                    Ok(None) => {}
                    Err(reason) => {
                        if std::env::var_os("ARTWORKSYNTH_MAP").is_some() {
                            eprintln!("pass {pass}, net {net}: {reason}\n{}", self.map(net));
                        }
                        failed = Some((n, reason));
                        break;
                    }
                }
            }
            match failed {
                None => return Ok(Routed { pins, passes: pass }),
                Some((n, reason)) => {
                    order.retain(|&m| m != n);
                    order.insert(0, n);
                    last = Some(Failure { net: nets[n].0.clone(), reason });
                }
            }
        }
        Err(last.unwrap_or(Failure { net: String::new(), reason: "no pass was allowed".into() }))
    }

    /// Joins shapes of one net that stand closer than the spacing without touching.
    pub fn close_notches(&mut self) -> Result<(), String> {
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
                    let (ra, rb) = (sa.rect, sb.rect);
                    let bridge = if ra.gap_x(&rb) < 0 {
                        Rect::new(ra.x0.max(rb.x0), ra.y1.min(rb.y1), ra.x1.min(rb.x1), ra.y0.max(rb.y0))
                    } else if ra.gap_y(&rb) < 0 {
                        Rect::new(ra.x1.min(rb.x1), ra.y0.max(rb.y0), ra.x0.max(rb.x0), ra.y1.min(rb.y1))
                    } else {
                        ra.hull(&rb)
                    };
                    let net = sa.net.clone().unwrap();
                    let mut painted: Vec<(u32, Rect)> = vec![(1, bridge)];
                    painted.extend(self.shapes.iter().filter(|s| s.layer == sa.layer && s.net.as_deref() == Some(net.as_str())).map(|s| (0, s.rect)));
                    if !crate::geom::tile(&painted).contains_key(&1) {
                        continue;
                    }
                    if let Some(other) = self.blocker(sa.layer, &bridge, &net) {
                        return Err(format!("{net} has a notch at ({:.3}, {:.3}) that {other} keeps from being filled", bridge.x0 as f64 / 1000.0, bridge.y0 as f64 / 1000.0));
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
        Err("notches still open after 64 fills".into())
    }

    /// Adds a second mcon on a neighbouring track beside every single one, and reports those that found no room.
    pub fn double_vias(&mut self) -> Vec<Cut> {
        let t = self.t;
        let vias: Vec<(String, Rect)> = self.shapes[self.fixed..]
            .iter()
            .filter(|s| s.layer == Layer::Mcon)
            .map(|s| (s.net.clone().unwrap_or_default(), s.rect))
            .collect();
        let mut report = Vec::new();
        let mut done: BTreeSet<(i64, i64)> = BTreeSet::new();
        for (net, rect) in vias {
            let i = (rect.x0 + rect.x1) / 2 * 2 / t.site;
            let k = ((rect.y0 + rect.y1) / 2 - t.track_offset) / t.track_pitch;
            if done.contains(&(i, k)) {
                continue;
            }
            let mut cuts = 1;
            let mut reason = String::new();
            let has = |g: &Grid, kk: i64| g.shapes.iter().any(|s| s.layer == Layer::Mcon && s.net.as_deref() == Some(net.as_str()) && s.rect == g.shapes_of(Item::Via(i, kk))[0].1);
            if has(self, k + 1) || has(self, k - 1) {
                cuts = 2;
                done.insert((i, k + 1));
                done.insert((i, k - 1));
            } else {
                for kk in [k + 1, k - 1] {
                    if kk < t.first_track || kk > t.last_track {
                        continue;
                    }
                    let low = k.min(kk);
                    let h = t.mcon / 2 + t.m1_along;
                    let joint = (Layer::Met1, Rect::new(self.x(i) - h, self.y(low), self.x(i) + h, self.y(low + 1)));
                    let mut shapes = Vec::new();
                    for item in [Item::Via(i, kk), Item::LiNode(i, kk), Item::LiUp(i, low)] {
                        shapes.extend(self.shapes_of(item));
                    }
                    shapes.push(joint);
                    let blocked = shapes.iter().find_map(|(layer, rect)| self.blocker(*layer, rect, &net));
                    match blocked {
                        None => {
                            for (layer, rect) in shapes {
                                self.shapes.push(Shape { layer, rect, net: Some(net.clone()) });
                            }
                            cuts = 2;
                            done.insert((i, kk));
                            break;
                        }
                        Some(other) => reason = format!("track {kk} is held by {}", if other.is_empty() { "a cut".into() } else { other }),
                    }
                }
            }
            done.insert((i, k));
            report.push(Cut { layer: "mcon", rule: "ct.2", net, x: self.x(i), y: self.y(k), room: true, cuts, reason: if cuts == 2 { String::new() } else { reason } });
        }
        report
    }
}

impl Grid<'_> {
    /// A text map of the li1 (upper) and met1 (lower) grid as `net` sees it: `.` free, `#` held by another net, `o` its own.
    pub fn map(&self, net: &str) -> String {
        let mut out = String::new();
        for layer in [0u8, 1] {
            for k in (self.t.first_track..=self.t.last_track).rev() {
                out.push_str(&format!("{k} "));
                for i in 0..=2 * self.sites {
                    let item = Self::node_item((layer, i, k));
                    let own = self.shapes_of(item).iter().any(|(l, r)| self.shapes.iter().any(|s| s.layer == *l && s.net.as_deref() == Some(net) && s.rect.contains(r)));
                    out.push(if !self.inside((layer, i, k)) { ' ' } else if own { 'o' } else if self.free(item, net) { '.' } else { '#' });
                }
                out.push('\n');
            }
            out.push('\n');
        }
        out
    }
}
