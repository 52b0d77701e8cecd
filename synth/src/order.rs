use crate::fold::Finger;
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet, HashMap};

/// A transistor in a row, drawn with `left` and `right` as its diffusion nets; `wide` when it is wide enough for
/// a contact of two licons.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Slot {
    pub finger: usize,
    pub left: String,
    pub right: String,
    pub wide: bool,
}

pub type Chain = Vec<Slot>;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RowOrder {
    pub chains: Vec<Chain>,
}

impl RowOrder {
    pub fn breaks(&self) -> usize {
        self.chains.len().saturating_sub(1)
    }

    /// Contacts shared by a wide and a narrow device, where the wide diffusion stops at poly.7 and keeps one licon.
    pub fn lost_room(&self) -> usize {
        self.chains.iter().flat_map(|chain| chain.windows(2)).filter(|pair| pair[0].wide != pair[1].wide).count()
    }

    fn signature(&self, fingers: &[Finger]) -> String {
        let parts: Vec<String> = self
            .chains
            .iter()
            .map(|chain| chain.iter().map(|s| format!("{}:{}>{}", fingers[s.finger].name, s.left, s.right)).collect::<Vec<_>>().join(" "))
            .collect();
        parts.join(" | ")
    }
}

struct Search<'a> {
    fingers: &'a [Finger],
    wide: Vec<bool>,
    edges: Vec<usize>,
    used: Vec<bool>,
    chains: Vec<Chain>,
    found: Vec<RowOrder>,
    limit: usize,
    steps: usize,
    step_limit: usize,
    /// where set, the first chain starts only here
    start: Option<String>,
}

impl Search<'_> {
    fn ends(&self, e: usize) -> (&str, &str) {
        let f = &self.fingers[self.edges[e]];
        (f.source.as_str(), f.drain.as_str())
    }

    fn unused_at(&self, node: &str) -> Vec<usize> {
        let mut out: Vec<usize> = (0..self.edges.len())
            .filter(|&e| !self.used[e])
            .filter(|&e| {
                let (a, b) = self.ends(e);
                a == node || b == node
            })
            .collect();
        out.sort_by(|&a, &b| {
            let fa = &self.fingers[self.edges[a]];
            let fb = &self.fingers[self.edges[b]];
            (&fa.gate, &fa.name).cmp(&(&fb.gate, &fb.name))
        });
        // parallel fingers with the same gate, ends and room are interchangeable
        let mut seen = BTreeSet::new();
        out.retain(|&e| {
            let f = &self.fingers[self.edges[e]];
            let (a, b) = if f.source <= f.drain { (&f.source, &f.drain) } else { (&f.drain, &f.source) };
            seen.insert((f.gate.clone(), a.clone(), b.clone(), self.wide[self.edges[e]]))
        });
        out
    }

    fn degree(&self) -> BTreeMap<String, usize> {
        let mut degree = BTreeMap::new();
        for e in 0..self.edges.len() {
            if !self.used[e] {
                let (a, b) = self.ends(e);
                *degree.entry(a.to_string()).or_insert(0) += 1;
                *degree.entry(b.to_string()).or_insert(0) += 1;
            }
        }
        degree
    }

    fn run(&mut self, current: Option<String>) {
        if self.found.len() >= self.limit || self.steps >= self.step_limit {
            return;
        }
        self.steps += 1;
        if self.used.iter().all(|&u| u) {
            self.found.push(RowOrder { chains: self.chains.clone() });
            return;
        }
        if let Some(node) = current {
            let next = self.unused_at(&node);
            if !next.is_empty() {
                for e in next {
                    let (a, b) = self.ends(e);
                    let other = if a == node { b.to_string() } else { a.to_string() };
                    self.used[e] = true;
                    let finger = self.edges[e];
                    self.chains.last_mut().unwrap().push(Slot { finger, left: node.clone(), right: other.clone(), wide: self.wide[finger] });
                    self.run(Some(other));
                    self.chains.last_mut().unwrap().pop();
                    self.used[e] = false;
                }
                return;
            }
        }
        let degree = self.degree();
        let odd: Vec<String> = degree.iter().filter(|(_, &d)| d % 2 == 1).map(|(n, _)| n.clone()).collect();
        let mut starts: Vec<String> = if odd.is_empty() { degree.keys().cloned().collect() } else { odd };
        if self.chains.is_empty() {
            if let Some(only) = &self.start {
                starts.retain(|s| s == only);
            }
        }
        for start in starts {
            self.chains.push(Vec::new());
            self.run(Some(start));
            self.chains.pop();
        }
    }
}

/// Euler-trail orders of one row, fewest breaks first, bounded by count.
pub fn row_orders(t: &Template, fingers: &[Finger], members: &[usize], limit: usize) -> Vec<RowOrder> {
    if members.is_empty() {
        return vec![RowOrder { chains: Vec::new() }];
    }
    let mut search = Search {
        fingers,
        wide: fingers.iter().map(|f| t.room(f.kind, f.w)).collect(),
        edges: members.to_vec(),
        used: vec![false; members.len()],
        chains: Vec::new(),
        found: Vec::new(),
        limit,
        steps: 0,
        step_limit: 200_000,
        start: None,
    };
    search.run(None);
    let mut found = search.found;
    let mut seen = BTreeSet::new();
    found.retain(|order| seen.insert(order.signature(fingers)));
    found.sort_by_key(|order| (order.breaks(), order.signature(fingers)));
    found
}

/// Euler-trail orders of one row for the placement sweep: the orders of `row_orders`, and as many again found from
/// every start node in turn, which reach orders that the first start's search never gets to. The second set is
/// ranked by breaks and then by the row's own density, the most nets over one contact column.
pub fn sweep_orders(t: &Template, fingers: &[Finger], members: &[usize], limit: usize) -> Vec<RowOrder> {
    let mut found = row_orders(t, fingers, members, limit);
    if members.is_empty() {
        return found;
    }
    let mut nodes: BTreeSet<String> = BTreeSet::new();
    for &m in members {
        nodes.insert(fingers[m].source.clone());
        nodes.insert(fingers[m].drain.clone());
    }
    let mut more: Vec<RowOrder> = Vec::new();
    for start in nodes {
        let mut search = Search {
            fingers,
            wide: fingers.iter().map(|f| t.room(f.kind, f.w)).collect(),
            edges: members.to_vec(),
            used: vec![false; members.len()],
            chains: Vec::new(),
            found: Vec::new(),
            limit,
            steps: 0,
            step_limit: 200_000,
            start: Some(start),
        };
        search.run(None);
        more.extend(search.found);
    }
    let mut seen: BTreeSet<String> = found.iter().map(|order| order.signature(fingers)).collect();
    more.retain(|order| seen.insert(order.signature(fingers)));
    more.sort_by_cached_key(|order| (order.breaks(), row_density(fingers, order), order.signature(fingers)));
    found.extend(more.into_iter().take(limit));
    found
}

/// The most signal nets that cross one contact column of a row drawn alone, its chains a break apart.
fn row_density(fingers: &[Finger], order: &RowOrder) -> usize {
    let mut spans: BTreeMap<&str, (usize, usize)> = BTreeMap::new();
    let mut at = 0;
    for chain in &order.chains {
        for slot in chain {
            let gate = fingers[slot.finger].gate.as_str();
            for (net, i) in [(slot.left.as_str(), at), (gate, at + 1), (slot.right.as_str(), at + 2)] {
                let span = spans.entry(net).or_insert((i, i));
                *span = (span.0.min(i), span.1.max(i));
            }
            at += 2;
        }
        at += 4;
    }
    (0..at)
        .step_by(2)
        .map(|i| spans.iter().filter(|(net, (low, high))| !matches!(**net, "VPWR" | "VGND") && *low < i && i < *high).count())
        .max()
        .unwrap_or(0)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Token {
    Gate(usize, usize),
    Break,
}

fn tokens(order: &RowOrder) -> Vec<Token> {
    let mut out = Vec::new();
    for (c, chain) in order.chains.iter().enumerate() {
        if c > 0 {
            out.push(Token::Break);
        }
        for p in 0..chain.len() {
            out.push(Token::Gate(c, p));
        }
    }
    out
}

/// A gate column: the slot of each row drawn in it, as (chain, position).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Column {
    pub n: Option<(usize, usize)>,
    pub p: Option<(usize, usize)>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Aligned {
    pub n: RowOrder,
    pub p: RowOrder,
    pub columns: Vec<Column>,
}

impl Aligned {
    pub fn sites(&self) -> usize {
        self.columns.len() + 2
    }

    pub fn lost_room(&self) -> usize {
        self.n.lost_room() + self.p.lost_room()
    }

    pub fn breaks(&self) -> usize {
        self.n.breaks() + self.p.breaks()
    }

    /// What the ordering minimises, in this order: width in sites, contacts that lose their room, breaks.
    pub fn cost(&self) -> (usize, usize, usize) {
        (self.sites(), self.lost_room(), self.breaks())
    }
}

/// A step of the alignment: a column of both rows, of one row alone or of neither, a break in one row, or the end.
/// Ties of equal width go to the earlier kind.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Move {
    Both,
    NAlone,
    PAlone,
    Empty,
    BreakN,
    BreakP,
    Done,
}

struct Align<'a> {
    n: Vec<Token>,
    p: Vec<Token>,
    ng: Vec<&'a str>,
    pg: Vec<&'a str>,
    memo: HashMap<(usize, usize, u8, u8), (usize, Move)>,
}

impl Align<'_> {
    fn best(&mut self, i: usize, j: usize, on: u8, op: u8) -> (usize, Move) {
        if let Some(&hit) = self.memo.get(&(i, j, on, op)) {
            return hit;
        }
        let dec = |o: u8| o.saturating_sub(1);
        let result = if i < self.n.len() && self.n[i] == Token::Break {
            (self.best(i + 1, j, 2, op).0, Move::BreakN)
        } else if j < self.p.len() && self.p[j] == Token::Break {
            (self.best(i, j + 1, on, 2).0, Move::BreakP)
        } else if i == self.n.len() && j == self.p.len() {
            (0, Move::Done)
        } else {
            let mut best = (usize::MAX, Move::Done);
            let n_gate = i < self.n.len();
            let p_gate = j < self.p.len();
            if n_gate && p_gate && on == 0 && op == 0 && self.ng[i] == self.pg[j] {
                best = best.min((1 + self.best(i + 1, j + 1, 0, 0).0, Move::Both));
            }
            if n_gate && on == 0 {
                let c = 1 + self.best(i + 1, j, 0, dec(op)).0;
                if c < best.0 {
                    best = (c, Move::NAlone);
                }
            }
            if p_gate && op == 0 {
                let c = 1 + self.best(i, j + 1, dec(on), 0).0;
                if c < best.0 {
                    best = (c, Move::PAlone);
                }
            }
            if on > 0 || op > 0 {
                let c = 1 + self.best(i, j, dec(on), dec(op)).0;
                if c < best.0 {
                    best = (c, Move::Empty);
                }
            }
            best
        };
        self.memo.insert((i, j, on, op), result);
        result
    }
}

/// Gate columns for two row orders, sharing a column wherever both rows gate the same net.
pub fn align(fingers: &[Finger], n: &RowOrder, p: &RowOrder) -> Aligned {
    let nt = tokens(n);
    let pt = tokens(p);
    let gate_of = |order: &RowOrder, t: &Token| -> String {
        match t {
            Token::Gate(c, s) => fingers[order.chains[*c][*s].finger].gate.clone(),
            Token::Break => String::new(),
        }
    };
    let ngates: Vec<String> = nt.iter().map(|t| gate_of(n, t)).collect();
    let pgates: Vec<String> = pt.iter().map(|t| gate_of(p, t)).collect();
    let mut a = Align {
        n: nt.clone(),
        p: pt.clone(),
        ng: ngates.iter().map(|s| s.as_str()).collect(),
        pg: pgates.iter().map(|s| s.as_str()).collect(),
        memo: HashMap::new(),
    };
    let (mut i, mut j, mut on, mut op) = (0usize, 0usize, 0u8, 0u8);
    let mut columns = Vec::new();
    loop {
        let (_, mv) = a.best(i, j, on, op);
        let slot = |t: Token| match t {
            Token::Gate(c, s) => Some((c, s)),
            Token::Break => None,
        };
        match mv {
            Move::Both => {
                columns.push(Column { n: slot(nt[i]), p: slot(pt[j]) });
                i += 1;
                j += 1;
            }
            Move::NAlone => {
                columns.push(Column { n: slot(nt[i]), p: None });
                i += 1;
                op = op.saturating_sub(1);
            }
            Move::PAlone => {
                columns.push(Column { n: None, p: slot(pt[j]) });
                j += 1;
                on = on.saturating_sub(1);
            }
            Move::Empty => {
                columns.push(Column::default());
                on = on.saturating_sub(1);
                op = op.saturating_sub(1);
            }
            Move::BreakN => {
                i += 1;
                on = 2;
            }
            Move::BreakP => {
                j += 1;
                op = 2;
            }
            Move::Done => break,
        }
    }
    Aligned { n: n.clone(), p: p.clone(), columns }
}

/// The spread of every signal net over the columns, in half sites: a guide to how hard the cell is to route.
pub fn spread(fingers: &[Finger], aligned: &Aligned) -> usize {
    let mut places: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    let mut rows: BTreeMap<(usize, &str), Vec<usize>> = BTreeMap::new();
    for (c, column) in aligned.columns.iter().enumerate() {
        for (row, order, slot) in [(0, &aligned.n, column.n), (1, &aligned.p, column.p)] {
            if let Some((ch, p)) = slot {
                let s = &order.chains[ch][p];
                let f = &fingers[s.finger];
                places.entry(f.gate.as_str()).or_default().push(2 * c + 3);
                for (net, at) in [(s.left.as_str(), 2 * c + 2), (s.right.as_str(), 2 * c + 4)] {
                    places.entry(net).or_default().push(at);
                    rows.entry((row, net)).or_default().push(at);
                }
            }
        }
    }
    let span = |at: &Vec<usize>| at.iter().max().unwrap() - at.iter().min().unwrap();
    let signal = |net: &str| !matches!(net, "VPWR" | "VGND");
    // a net split within one row needs a wire across that row's contacts, the scarcest room in the cell
    let across: usize = places.iter().filter(|(net, _)| signal(net)).map(|(_, at)| span(at)).sum();
    let within: usize = rows.iter().filter(|((_, net), _)| signal(net)).map(|(_, at)| span(at)).sum();
    across + 3 * within
}

/// A routing estimate of a placement, made before it is routed. A boundary is a contact column between two gate
/// columns, where the nets of the cell must cross the poly contact band.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Estimate {
    /// inputs gated in both rows with no column where their N and P gates meet
    pub unshared: usize,
    /// the most signal nets that cross one boundary
    pub density: usize,
    /// the tracks at the boundary where the crossing nets exceed the tracks most, and by how many they do
    pub tracks: usize,
    pub overflow: usize,
}

impl Estimate {
    /// What the ranking minimises, in this order: nets over the tracks, inputs without a shared column, density.
    pub fn key(&self) -> (usize, usize, usize) {
        (self.overflow, self.unshared, self.density)
    }
}

/// Each boundary of a placement, by the gate column that follows it (1 to columns - 1): the signal nets that
/// cross it and the tracks there. The tracks are the met1 tracks less one for each diffusion contact on that
/// contact column, and three more where a neighbouring gate column is empty, whose poly contact band is free.
pub fn boundaries(t: &Template, fingers: &[Finger], aligned: &Aligned) -> Vec<(usize, usize, usize)> {
    let mut places: BTreeMap<&str, (usize, usize)> = BTreeMap::new();
    let mut uses: BTreeMap<&str, usize> = BTreeMap::new();
    let mut contacts: BTreeMap<usize, usize> = BTreeMap::new();
    let mut nodes: Vec<(bool, usize, &str)> = Vec::new();
    for (n_row, order) in [(true, &aligned.n), (false, &aligned.p)] {
        for (ch, chain) in order.chains.iter().enumerate() {
            let at: Vec<usize> = (0..chain.len())
                .map(|p| {
                    let same = |slot: Option<(usize, usize)>| slot == Some((ch, p));
                    let c = aligned.columns.iter().position(|col| same(if n_row { col.n } else { col.p }));
                    c.expect("every slot has a column")
                })
                .collect();
            // a node's contact is drawn on its first contact column, as the layout draws it
            nodes.push((n_row, at[0] + 1, chain[0].left.as_str()));
            for p in 0..chain.len() {
                nodes.push((n_row, at[p] + 2, chain[p].right.as_str()));
            }
            for (p, slot) in chain.iter().enumerate() {
                let gate = fingers[slot.finger].gate.as_str();
                *uses.entry(gate).or_default() += 1;
                let half = [2 * at[p] + 2, 2 * at[p] + 3, 2 * at[p] + 4];
                for (net, i) in [(slot.left.as_str(), half[0]), (gate, half[1]), (slot.right.as_str(), half[2])] {
                    let span = places.entry(net).or_insert((i, i));
                    *span = (span.0.min(i), span.1.max(i));
                }
            }
        }
    }
    for &(_, _, net) in &nodes {
        *uses.entry(net).or_default() += 1;
    }
    for &(_, column, net) in &nodes {
        if uses[net] > 1 || matches!(net, "VPWR" | "VGND") {
            *contacts.entry(column).or_default() += 1;
        }
    }
    let signal = |net: &str| !matches!(net, "VPWR" | "VGND");
    let met1 = (t.last_track - t.first_track + 1) as usize;
    (1..aligned.columns.len())
        .map(|at| {
            let i = 2 * at + 2;
            let crossing = places.iter().filter(|(net, (low, high))| signal(net) && *low < i && i < *high).count();
            let empty = aligned.columns[at - 1] == Column::default() || aligned.columns[at] == Column::default();
            let tracks = met1.saturating_sub(contacts.get(&(at + 1)).copied().unwrap_or(0)) + if empty { 3 } else { 0 };
            (at, crossing, tracks)
        })
        .collect()
}

pub fn estimate(t: &Template, fingers: &[Finger], aligned: &Aligned) -> Estimate {
    let mut rows: BTreeMap<&str, (bool, bool)> = BTreeMap::new();
    let mut shared: BTreeSet<&str> = BTreeSet::new();
    let gate = |order: &RowOrder, slot: Option<(usize, usize)>| slot.map(|(c, p)| fingers[order.chains[c][p].finger].gate.as_str());
    for column in &aligned.columns {
        let (n, p) = (gate(&aligned.n, column.n), gate(&aligned.p, column.p));
        if let Some(net) = n {
            rows.entry(net).or_default().0 = true;
        }
        if let Some(net) = p {
            rows.entry(net).or_default().1 = true;
        }
        if let (Some(net), true) = (n, n == p) {
            shared.insert(net);
        }
    }
    let unshared = rows.iter().filter(|(net, &(n, p))| n && p && !shared.contains(*net)).count();
    let mut estimate = Estimate { unshared, ..Estimate::default() };
    let mut worst: Option<(i64, usize, usize)> = None;
    for (_, crossing, tracks) in boundaries(t, fingers, aligned) {
        estimate.density = estimate.density.max(crossing);
        let over = crossing as i64 - tracks as i64;
        if worst.map_or(true, |(o, c, _)| (over, crossing) > (o, c)) {
            worst = Some((over, crossing, tracks));
        }
    }
    if let Some((over, _, tracks)) = worst {
        estimate.tracks = tracks;
        estimate.overflow = over.max(0) as usize;
    }
    estimate
}

/// The places where an empty gate column helps most: the boundaries where the crossing nets exceed the tracks
/// most, then by the most crossing nets, then from the left; at most `keep`.
pub fn worst_places(t: &Template, fingers: &[Finger], aligned: &Aligned, keep: usize) -> Vec<usize> {
    let mut all = boundaries(t, fingers, aligned);
    all.sort_by_key(|&(at, crossing, tracks)| (std::cmp::Reverse(crossing as i64 - tracks as i64), std::cmp::Reverse(crossing), at));
    all.into_iter().take(keep).map(|(at, _, _)| at).collect()
}

/// Alignments of the candidate row orders for the placement sweep, ranked, at most `keep`; and the Euler
/// heuristic's best, the first by `candidates`.
pub fn ranked(t: &Template, fingers: &[Finger], limit: usize, keep: usize) -> (Aligned, Vec<Aligned>) {
    let heuristic = candidates(t, fingers, limit, 1).remove(0);
    let all = alignments(t, fingers, limit, sweep_orders).into_iter().map(|(_, aligned)| aligned).collect();
    let mut tries = rank(t, fingers, all);
    tries.truncate(keep);
    (heuristic, tries)
}

/// Placements narrowest first, then by the routing estimate, lost room, breaks, spread and name, so that the
/// order given does not matter.
pub fn rank(t: &Template, fingers: &[Finger], placements: Vec<Aligned>) -> Vec<Aligned> {
    let mut keyed: Vec<_> = placements
        .into_iter()
        .map(|aligned| {
            let (sites, lost, breaks) = aligned.cost();
            let name = format!("{} / {} / {:?}", aligned.n.signature(fingers), aligned.p.signature(fingers), aligned.columns);
            ((sites, estimate(t, fingers, &aligned).key(), lost, breaks, spread(fingers, &aligned), name), aligned)
        })
        .collect();
    keyed.sort_by(|a, b| a.0.cmp(&b.0));
    keyed.into_iter().map(|(_, aligned)| aligned).collect()
}

type Keyed = ((usize, usize, usize, usize, String), Aligned);

fn alignments(t: &Template, fingers: &[Finger], limit: usize, orders: fn(&Template, &[Finger], &[usize], usize) -> Vec<RowOrder>) -> Vec<Keyed> {
    let members = |kind| -> Vec<usize> { (0..fingers.len()).filter(|&f| fingers[f].kind == kind).collect() };
    let n_orders = orders(t, fingers, &members(crate::netlist::Kind::N), limit);
    let p_orders = orders(t, fingers, &members(crate::netlist::Kind::P), limit);
    let mut all: Vec<Keyed> = Vec::new();
    for n in &n_orders {
        for p in &p_orders {
            let aligned = align(fingers, n, p);
            let (sites, lost, breaks) = aligned.cost();
            let key = (sites, lost, breaks, spread(fingers, &aligned), format!("{} / {}", n.signature(fingers), p.signature(fingers)));
            all.push((key, aligned));
        }
    }
    all
}

/// Alignments of the candidate row orders, narrowest first, then by lost room, breaks, spread and name; at most
/// `keep`.
pub fn candidates(t: &Template, fingers: &[Finger], limit: usize, keep: usize) -> Vec<Aligned> {
    let mut all = alignments(t, fingers, limit, row_orders);
    all.sort_by(|a, b| a.0.cmp(&b.0));
    all.into_iter().take(keep).map(|(_, aligned)| aligned).collect()
}

/// The alignment with an empty gate column inserted before column `at`, a free channel for routing.
pub fn widen(aligned: &Aligned, at: usize) -> Aligned {
    let mut wider = aligned.clone();
    wider.columns.insert(at.min(wider.columns.len()), Column::default());
    wider
}

/// The narrowest alignment over the candidate orders of both rows; ties go to less lost room, fewer breaks, less
/// spread, then by name.
pub fn place(t: &Template, fingers: &[Finger], limit: usize) -> Aligned {
    candidates(t, fingers, limit, 1).remove(0)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Kind;
    use crate::template::Nm;
    use std::path::Path;

    fn template() -> Template {
        Template::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../template"))).unwrap()
    }

    fn finger(name: &str, kind: Kind, drain: &str, gate: &str, source: &str) -> Finger {
        Finger {
            name: name.into(),
            device: 0,
            kind,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            w: 420,
        }
    }

    fn sized(w: Nm, finger: Finger) -> Finger {
        Finger { w, ..finger }
    }

    fn gates(fingers: &[Finger], aligned: &Aligned) -> Vec<(Option<String>, Option<String>)> {
        let gate = |order: &RowOrder, slot: Option<(usize, usize)>| slot.map(|(c, p)| fingers[order.chains[c][p].finger].gate.clone());
        aligned.columns.iter().map(|col| (gate(&aligned.n, col.n), gate(&aligned.p, col.p))).collect()
    }

    #[test]
    fn series_pair_is_one_chain() {
        let t = template();
        let fingers = [finger("XA", Kind::N, "mid", "A", "VGND"), finger("XB", Kind::N, "Y", "B", "mid")];
        for members in [[0, 1], [1, 0]] {
            let orders = row_orders(&t, &fingers, &members, 64);
            assert_eq!(orders[0].chains.len(), 1);
            assert_eq!(orders[0].breaks(), 0);
            assert_eq!(orders[0].chains[0].len(), 2);
        }
    }

    #[test]
    fn unshared_pair_needs_a_break() {
        let t = template();
        let fingers = [finger("XA", Kind::N, "Y", "A", "VGND"), finger("XB", Kind::N, "Z", "B", "W")];
        for members in [[0, 1], [1, 0]] {
            let orders = row_orders(&t, &fingers, &members, 64);
            assert!(!orders.is_empty());
            assert!(orders.iter().all(|order| order.breaks() == 1));
        }
    }

    #[test]
    fn align_shares_only_matching_gates() {
        let fingers = [
            finger("XNA", Kind::N, "Y", "A", "VGND"),
            finger("XPA", Kind::P, "Y", "A", "VPWR"),
            finger("XPB", Kind::P, "Y", "B", "VPWR"),
        ];
        let t = template();
        let n = &row_orders(&t, &fingers, &[0], 64)[0];
        let pa = &row_orders(&t, &fingers, &[1], 64)[0];
        let pb = &row_orders(&t, &fingers, &[2], 64)[0];

        let same = align(&fingers, n, pa);
        assert_eq!(gates(&fingers, &same), vec![(Some("A".into()), Some("A".into()))]);
        assert_eq!(same.sites(), 3);

        let other = align(&fingers, n, pb);
        assert_eq!(other.columns.len(), 2);
        assert!(other.columns.iter().all(|col| col.n.is_none() || col.p.is_none()));
        assert_eq!(other.sites(), 4);
    }

    // nor gate with parallel N and series P, where one N order lines up with the P chain
    fn nor(reverse: bool) -> Vec<Finger> {
        let mut fingers = vec![
            finger("XNA", Kind::N, "Y", "A", "VGND"),
            finger("XNB", Kind::N, "Y", "B", "VGND"),
            finger("XPA", Kind::P, "mid", "A", "VPWR"),
            finger("XPB", Kind::P, "Y", "B", "mid"),
        ];
        if reverse {
            fingers.reverse();
        }
        fingers
    }

    #[test]
    fn place_picks_the_narrower() {
        let t = template();
        for reverse in [false, true] {
            let fingers = nor(reverse);
            let members = |kind| -> Vec<usize> { (0..fingers.len()).filter(|&f| fingers[f].kind == kind).collect() };
            let n_orders = row_orders(&t, &fingers, &members(Kind::N), 64);
            let p_orders = row_orders(&t, &fingers, &members(Kind::P), 64);
            let mut widths: Vec<usize> = Vec::new();
            for n in &n_orders {
                for p in &p_orders {
                    widths.push(align(&fingers, n, p).sites());
                }
            }
            let (least, most) = (*widths.iter().min().unwrap(), *widths.iter().max().unwrap());
            assert!(least < most, "no narrower alternative: {widths:?}");

            let placed = place(&t, &fingers, 64);
            assert_eq!(placed.sites(), least);
            assert_eq!(placed.sites(), 4);
            assert!(gates(&fingers, &placed).iter().all(|(n, p)| n == p));
        }
    }

    // written for this test: the lost room of a two-device chain at the widths that the template judges
    fn pair(t: &Template, first: Nm, second: Nm) -> (Vec<Finger>, Aligned) {
        let fingers = vec![sized(first, finger("XA", Kind::N, "mid", "A", "VGND")), sized(second, finger("XB", Kind::N, "Y", "B", "mid"))];
        let placed = place(t, &fingers, 64);
        assert_eq!(placed.n.chains.len(), 1);
        assert_eq!(placed.n.chains[0].len(), 2);
        (fingers, placed)
    }

    #[test]
    fn wide_beside_narrow_loses_room() {
        let t = template();
        let (fingers, placed) = pair(&t, 650, 420);
        assert!(t.room(Kind::N, 650));
        assert!(!t.room(Kind::N, fingers.iter().map(|f| f.w).min().unwrap()));
        assert_eq!(placed.lost_room(), 1);
        assert_eq!(placed.cost(), (4, 1, 0));
    }

    #[test]
    fn equal_widths_lose_nothing() {
        let t = template();
        let (_, placed) = pair(&t, 645, 645);
        assert!(!t.room(Kind::N, 645));
        assert_eq!(placed.lost_room(), 0);

        let (_, placed) = pair(&t, 650, 650);
        assert!(t.room(Kind::N, 650));
        assert_eq!(placed.lost_room(), 0);

        for kind in [Kind::N, Kind::P] {
            assert!(!t.room(kind, 645));
            assert!(t.room(kind, 650));
        }
    }

    // written for this test: four N devices meet on VGND in two chains, named so that the first Euler trail and
    // the least signature both pair each wide device with a narrow one
    fn star(reverse: bool) -> Vec<Finger> {
        let mut fingers = vec![
            sized(650, finger("XA", Kind::N, "Y1", "A", "VGND")),
            sized(420, finger("XB", Kind::N, "Y2", "B", "VGND")),
            sized(650, finger("XC", Kind::N, "Y3", "C", "VGND")),
            sized(420, finger("XD", Kind::N, "Y4", "D", "VGND")),
        ];
        if reverse {
            fingers.reverse();
        }
        fingers
    }

    #[test]
    fn room_decides_between_equal_widths() {
        let t = template();
        let mut picked = Vec::new();
        for reverse in [false, true] {
            let fingers = star(reverse);
            let all = candidates(&t, &fingers, 64, usize::MAX);
            let best = &all[0];
            assert_eq!(best.cost(), (8, 0, 1));
            assert!(all.iter().any(|a| a.sites() == best.sites() && a.breaks() == best.breaks() && a.lost_room() == 2), "no lossy alternative");
            let mut chains: Vec<Vec<&str>> =
                best.n.chains.iter().map(|chain| chain.iter().map(|s| fingers[s.finger].name.as_str()).collect()).collect();
            for chain in &mut chains {
                chain.sort();
            }
            chains.sort();
            picked.push(chains.iter().map(|chain| chain.join(" ")).collect::<Vec<_>>().join(" | "));
        }
        assert_eq!(picked, ["XA XC | XB XD", "XA XC | XB XD"]);
    }

    fn slot(fingers: &[Finger], finger: usize, left: &str, right: &str) -> Slot {
        assert!([&fingers[finger].source, &fingers[finger].drain].iter().all(|end| end.as_str() == left || end.as_str() == right));
        Slot { finger, left: left.into(), right: right.into(), wide: false }
    }

    // written for these tests: a NAND2 with its nfets in series and its pfets in parallel
    fn nand() -> Vec<Finger> {
        vec![
            finger("XNA", Kind::N, "n1", "A", "VGND"),
            finger("XNB", Kind::N, "Y", "B", "n1"),
            finger("XPA", Kind::P, "Y", "A", "VPWR"),
            finger("XPB", Kind::P, "Y", "B", "VPWR"),
        ]
    }

    fn nand_rows(fingers: &[Finger], p_outer: bool) -> (RowOrder, RowOrder) {
        let n = RowOrder { chains: vec![vec![slot(fingers, 0, "VGND", "n1"), slot(fingers, 1, "n1", "Y")]] };
        let p = if p_outer {
            vec![slot(fingers, 2, "Y", "VPWR"), slot(fingers, 3, "VPWR", "Y")]
        } else {
            vec![slot(fingers, 2, "VPWR", "Y"), slot(fingers, 3, "Y", "VPWR")]
        };
        (n, RowOrder { chains: vec![p] })
    }

    #[test]
    fn estimate_counts_unshared_inputs_and_crossings() {
        let t = template();
        let fingers = nand();

        // Y on both P ends crosses the middle contact column, where VGND and n1 have no contact
        let (n, p) = nand_rows(&fingers, true);
        let outer = align(&fingers, &n, &p);
        assert_eq!(gates(&fingers, &outer), vec![(Some("A".into()), Some("A".into())), (Some("B".into()), Some("B".into()))]);
        assert_eq!(estimate(&t, &fingers, &outer), Estimate { unshared: 0, density: 1, tracks: 6, overflow: 0 });

        let (n, p) = nand_rows(&fingers, false);
        let inner = align(&fingers, &n, &p);
        assert_eq!(estimate(&t, &fingers, &inner), Estimate { unshared: 0, density: 0, tracks: 6, overflow: 0 });

        // A gated in two columns of its own
        let apart = Aligned { n: n.clone(), p: p.clone(), columns: vec![Column { n: Some((0, 0)), p: None }, Column { n: None, p: Some((0, 0)) }, Column { n: Some((0, 1)), p: Some((0, 1)) }] };
        assert_eq!(estimate(&t, &fingers, &apart).unshared, 1);
    }

    #[test]
    fn unequal_estimates_rank_the_same_in_both_orders() {
        let t = template();
        let fingers = nand();
        let (n, p) = nand_rows(&fingers, false);
        let shared = widen(&align(&fingers, &n, &p), 2);
        let apart = Aligned { n: n.clone(), p: p.clone(), columns: vec![Column { n: Some((0, 0)), p: None }, Column { n: None, p: Some((0, 0)) }, Column { n: Some((0, 1)), p: Some((0, 1)) }] };
        let (n, p_outer) = nand_rows(&fingers, true);
        let crossed = align(&fingers, &n, &p_outer);
        let (n, p_inner) = nand_rows(&fingers, false);
        let clear = align(&fingers, &n, &p_inner);

        for (better, worse) in [(&shared, &apart), (&clear, &crossed)] {
            assert_eq!(better.sites(), worse.sites());
            let (b, w) = (estimate(&t, &fingers, better), estimate(&t, &fingers, worse));
            assert!(b.key() < w.key(), "{b:?} against {w:?}");
            for given in [vec![better.clone(), worse.clone()], vec![worse.clone(), better.clone()]] {
                assert_eq!(&rank(&t, &fingers, given)[0], better);
            }
        }
        assert!(estimate(&t, &fingers, &shared).unshared < estimate(&t, &fingers, &apart).unshared);
        assert!(estimate(&t, &fingers, &clear).density < estimate(&t, &fingers, &crossed).density);
    }

    #[test]
    fn widening_goes_where_most_nets_cross() {
        let t = template();
        let fingers = nand();
        let (n, p) = nand_rows(&fingers, true);
        let outer = widen(&align(&fingers, &n, &p), 2);
        // Y crosses the boundary before the second gate column and not the one before the empty column
        let crossing: Vec<(usize, usize)> = boundaries(&t, &fingers, &outer).iter().map(|&(at, crossing, _)| (at, crossing)).collect();
        assert_eq!(crossing, vec![(1, 1), (2, 0)]);
        assert_eq!(worst_places(&t, &fingers, &outer, 1), vec![1]);
    }

    #[test]
    fn every_start_adds_orders_of_less_density() {
        let t = template();
        // four pfets in series, each folded into two fingers: only starts inside the stack reach the orders whose
        // inner nets stay short
        let mut fingers = Vec::new();
        for (gate, drain, source) in [("A", "p1", "VPWR"), ("B", "p2", "p1"), ("C", "p3", "p2"), ("D", "Y", "p3")] {
            for half in 1..=2 {
                fingers.push(sized(500, finger(&format!("XP{gate}.{half}"), Kind::P, drain, gate, source)));
            }
        }
        let members: Vec<usize> = (0..fingers.len()).collect();
        let first = row_orders(&t, &fingers, &members, 64);
        let every = sweep_orders(&t, &fingers, &members, 64);
        let least = |orders: &[RowOrder]| orders.iter().filter(|o| o.breaks() == 0).map(|o| row_density(&fingers, o)).min().unwrap();
        assert!(every.len() > first.len());
        assert!(least(&every) < least(&first), "{} against {}", least(&every), least(&first));
    }
}
