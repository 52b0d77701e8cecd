use crate::fold::Finger;
use crate::netlist::Kind;
use crate::order::{Aligned, Chain, Column, RowOrder, Slot};
use crate::template::Template;
use std::collections::{BTreeMap, HashMap};
use std::hash::{BuildHasherDefault, Hasher};

/// Rows up to this many devices are searched exhaustively
pub const EXHAUSTIVE_BOUND: usize = 8;
/// States the search may hold before it gives up
pub const STATE_LIMIT: usize = 12_000_000;

const OPEN: u8 = u8::MAX;

/// One row's part of the state: devices used, the net that its open chain ends on (OPEN when none is open),
/// columns still owed to a break, and whether the open chain's last device is wide.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
struct Row {
    used: u16,
    end: u8,
    owe: u8,
    wide: bool,
}

/// Width in gate columns, contacts that lose their room, breaks; compared in that order. Bytes are enough and keep
/// a memo entry at 16 bytes.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Cost {
    columns: u8,
    lost: u8,
    breaks: u8,
}

impl Cost {
    const NONE: Cost = Cost { columns: 0, lost: 0, breaks: 0 };
    const WORST: Cost = Cost { columns: u8::MAX, lost: u8::MAX, breaks: u8::MAX };

    fn plus(self, columns: u8, lost: u8, breaks: u8) -> Cost {
        Cost {
            columns: self.columns.saturating_add(columns),
            lost: self.lost.saturating_add(lost),
            breaks: self.breaks.saturating_add(breaks),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Step {
    Done,
    BreakN,
    BreakP,
    Column(Option<(u8, bool)>, Option<(u8, bool)>),
}

/// A multiplicative hash for the packed state keys, far quicker than the default one on this many states.
#[derive(Default)]
struct Packed(u64);

impl Hasher for Packed {
    fn finish(&self) -> u64 {
        self.0
    }

    fn write(&mut self, bytes: &[u8]) {
        for &b in bytes {
            self.write_u64(b as u64);
        }
    }

    fn write_u64(&mut self, v: u64) {
        // splitmix64's finaliser, so that every bit of the key reaches the low bits the table indexes by
        let mut z = (self.0 ^ v).wrapping_add(0x9e37_79b9_7f4a_7c15);
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        self.0 = z ^ (z >> 31);
    }
}

/// The devices that may go next in one row, each as (device, flipped, end left open). A row has at most
/// EXHAUSTIVE_BOUND devices, and each may go either way round.
#[derive(Clone, Copy)]
struct Options {
    list: [(u8, bool, u8); 2 * EXHAUSTIVE_BOUND],
    count: usize,
}

impl Default for Options {
    fn default() -> Self {
        Options { list: [(0, false, 0); 2 * EXHAUSTIVE_BOUND], count: 0 }
    }
}

impl Options {
    fn as_slice(&self) -> &[(u8, bool, u8)] {
        &self.list[..self.count]
    }
}

fn key(n: Row, p: Row) -> u64 {
    // owe is at most 2, so it and the wide bit share the low byte
    let row = |r: Row| (r.used as u64) << 16 | (r.end as u64) << 8 | (r.owe as u64) << 1 | r.wide as u64;
    row(n) << 32 | row(p)
}

struct Search {
    n: Vec<usize>,
    p: Vec<usize>,
    ends: Vec<(u8, u8)>,
    gates: Vec<u8>,
    wide: Vec<bool>,
    same: Vec<(u8, u8, u8, bool)>,
    memo: HashMap<u64, (Cost, Step), BuildHasherDefault<Packed>>,
    overflow: bool,
}

#[derive(Debug, Clone)]
pub struct Optimum {
    pub sites: usize,
    pub lost_room: usize,
    pub breaks: usize,
    pub aligned: Aligned,
}

impl Search {
    fn row(&self, kind: Kind) -> &[usize] {
        if kind == Kind::N { &self.n } else { &self.p }
    }

    /// Devices of a row that may go in the next column, with the end they leave open (as device, flipped).
    fn options(&self, kind: Kind, row: Row) -> Options {
        let members = self.row(kind);
        let mut out = Options::default();
        if row.owe > 0 {
            return out;
        }
        for (d, &f) in members.iter().enumerate() {
            if row.used & (1 << d) != 0 {
                continue;
            }
            // of interchangeable devices (one gate, one pair of ends, one room) only the first unused one is tried
            if members[..d].iter().enumerate().any(|(e, &g)| row.used & (1 << e) == 0 && self.same[g] == self.same[f]) {
                continue;
            }
            let (source, drain) = self.ends[f];
            for flipped in [false, true] {
                let (left, right) = if flipped { (drain, source) } else { (source, drain) };
                if row.end == OPEN || row.end == left {
                    out.list[out.count] = (d as u8, flipped, right);
                    out.count += 1;
                }
            }
        }
        out
    }

    /// The row after placing device `d` with `right` left open, and whether the contact it joins loses its room.
    fn place(&self, kind: Kind, row: Row, d: u8, right: u8) -> (Row, u8) {
        let wide = self.wide[self.row(kind)[d as usize]];
        let lost = row.end != OPEN && row.wide != wide;
        (Row { used: row.used | 1 << d, end: right, owe: 0, wide }, lost as u8)
    }

    fn best(&mut self, n: Row, p: Row) -> Cost {
        if let Some(&(cost, _)) = self.memo.get(&key(n, p)) {
            return cost;
        }
        if self.memo.len() >= STATE_LIMIT {
            self.overflow = true;
            return Cost::WORST;
        }
        let n_full = (1u32 << self.n.len()) - 1;
        let p_full = (1u32 << self.p.len()) - 1;
        let n_done = n.used as u32 == n_full;
        let p_done = p.used as u32 == p_full;
        if n_done && p_done {
            self.memo.insert(key(n, p), (Cost::NONE, Step::Done));
            return Cost::NONE;
        }
        let mut choice = (Cost::WORST, Step::Done);
        let consider = |cost: Cost, step: Step, choice: &mut (Cost, Step)| {
            if cost < choice.0 {
                *choice = (cost, step);
            }
        };
        let dec = |o: u8| o.saturating_sub(1);
        let n_options = if n_done { Options::default() } else { self.options(Kind::N, n) };
        let p_options = if p_done { Options::default() } else { self.options(Kind::P, p) };
        let (n_options, p_options) = (n_options.as_slice(), p_options.as_slice());
        let gate = |s: &Search, kind: Kind, d: u8| s.gates[s.row(kind)[d as usize]];

        // no order of the rest needs fewer columns than either row's devices and owed columns, so a step that
        // reaches that with no lost room and no break is taken without trying the others, as the first of equals
        let owed = |row: Row, full: u32| match full.count_ones() - (row.used as u32).count_ones() {
            0 => 0,
            left => left + row.owe as u32,
        };
        let bound = Cost { columns: owed(n, n_full).max(owed(p, p_full)) as u8, lost: 0, breaks: 0 };
        'steps: {
            for &(dn, fn_, rn) in n_options {
                for &(dp, fp, rp) in p_options {
                    if gate(self, Kind::N, dn) == gate(self, Kind::P, dp) {
                        let (next_n, lost_n) = self.place(Kind::N, n, dn, rn);
                        let (next_p, lost_p) = self.place(Kind::P, p, dp, rp);
                        let cost = self.best(next_n, next_p).plus(1, lost_n + lost_p, 0);
                        consider(cost, Step::Column(Some((dn, fn_)), Some((dp, fp))), &mut choice);
                        if choice.0 == bound {
                            break 'steps;
                        }
                    }
                }
            }
            for &(dn, fn_, rn) in n_options {
                let (next_n, lost) = self.place(Kind::N, n, dn, rn);
                let next_p = Row { owe: dec(p.owe), ..p };
                let cost = self.best(next_n, next_p).plus(1, lost, 0);
                consider(cost, Step::Column(Some((dn, fn_)), None), &mut choice);
                if choice.0 == bound {
                    break 'steps;
                }
            }
            for &(dp, fp, rp) in p_options {
                let next_n = Row { owe: dec(n.owe), ..n };
                let (next_p, lost) = self.place(Kind::P, p, dp, rp);
                let cost = self.best(next_n, next_p).plus(1, lost, 0);
                consider(cost, Step::Column(None, Some((dp, fp))), &mut choice);
                if choice.0 == bound {
                    break 'steps;
                }
            }
            if n.owe > 0 || p.owe > 0 {
                let cost = self.best(Row { owe: dec(n.owe), ..n }, Row { owe: dec(p.owe), ..p }).plus(1, 0, 0);
                consider(cost, Step::Column(None, None), &mut choice);
                if choice.0 == bound {
                    break 'steps;
                }
            }
            if n.end != OPEN && !n_done {
                let cost = self.best(broken(n), p).plus(0, 0, 1);
                consider(cost, Step::BreakN, &mut choice);
                if choice.0 == bound {
                    break 'steps;
                }
            }
            if p.end != OPEN && !p_done {
                let cost = self.best(n, broken(p)).plus(0, 0, 1);
                consider(cost, Step::BreakP, &mut choice);
            }
        }
        self.memo.insert(key(n, p), choice);
        choice.0
    }
}

fn broken(row: Row) -> Row {
    Row { end: OPEN, owe: 2, wide: false, ..row }
}

/// The least cell width in sites over every order of both rows, ties going to less lost room and then to fewer
/// breaks; None where a row is beyond the exhaustive bound or the search outgrows its state limit.
pub fn optimum(t: &Template, fingers: &[Finger]) -> Option<Optimum> {
    let n: Vec<usize> = (0..fingers.len()).filter(|&f| fingers[f].kind == Kind::N).collect();
    let p: Vec<usize> = (0..fingers.len()).filter(|&f| fingers[f].kind == Kind::P).collect();
    if n.len() > EXHAUSTIVE_BOUND || p.len() > EXHAUSTIVE_BOUND {
        return None;
    }
    let mut names: BTreeMap<&str, u8> = BTreeMap::new();
    for f in fingers {
        for net in [&f.source, &f.drain] {
            let next = names.len() as u8;
            names.entry(net.as_str()).or_insert(next);
        }
    }
    let ends = fingers.iter().map(|f| (names[f.source.as_str()], names[f.drain.as_str()])).collect();
    let net_name: BTreeMap<u8, String> = names.iter().map(|(k, &v)| (v, k.to_string())).collect();
    let mut gate_names: BTreeMap<&str, u8> = BTreeMap::new();
    for f in fingers {
        let next = gate_names.len() as u8;
        gate_names.entry(f.gate.as_str()).or_insert(next);
    }
    let gates: Vec<u8> = fingers.iter().map(|f| gate_names[f.gate.as_str()]).collect();
    let wide: Vec<bool> = fingers.iter().map(|f| t.room(f.kind, f.w)).collect();
    let same = fingers
        .iter()
        .enumerate()
        .map(|(f, finger)| {
            let (a, b) = (names[finger.source.as_str()], names[finger.drain.as_str()]);
            (gates[f], a.min(b), a.max(b), wide[f])
        })
        .collect();
    let mut search = Search { n, p, ends, gates, wide, same, memo: HashMap::default(), overflow: false };
    let start = Row { used: 0, end: OPEN, owe: 0, wide: false };
    let cost = search.best(start, start);
    if search.overflow {
        return None;
    }

    // walk the choices back into row orders and columns
    let mut rows = [RowOrder { chains: Vec::new() }, RowOrder { chains: Vec::new() }];
    let mut open = [false, false];
    let mut cols = Vec::new();
    let (mut n, mut p) = (start, start);
    loop {
        let step = search.memo[&key(n, p)].1;
        match step {
            Step::Done => break,
            Step::BreakN => {
                open[0] = false;
                n = broken(n);
            }
            Step::BreakP => {
                open[1] = false;
                p = broken(p);
            }
            Step::Column(a, b) => {
                let mut column = Column::default();
                for (side, kind, pick) in [(0usize, Kind::N, a), (1usize, Kind::P, b)] {
                    let row = if side == 0 { &mut n } else { &mut p };
                    match pick {
                        Some((d, flipped)) => {
                            let f = search.row(kind)[d as usize];
                            let (source, drain) = search.ends[f];
                            let (left, right) = if flipped { (drain, source) } else { (source, drain) };
                            if !open[side] {
                                rows[side].chains.push(Chain::new());
                                open[side] = true;
                            }
                            let chain = rows[side].chains.len() - 1;
                            let slot = Slot { finger: f, left: net_name[&left].clone(), right: net_name[&right].clone(), wide: search.wide[f] };
                            rows[side].chains[chain].push(slot);
                            let slot = Some((chain, rows[side].chains[chain].len() - 1));
                            if side == 0 { column.n = slot } else { column.p = slot }
                            *row = search.place(kind, *row, d, right).0;
                        }
                        None => row.owe = row.owe.saturating_sub(1),
                    }
                }
                cols.push(column);
            }
        }
    }
    let [n_order, p_order] = rows;
    let aligned = Aligned { n: n_order, p: p_order, columns: cols };
    debug_assert_eq!(aligned.cost(), (cost.columns as usize + 2, cost.lost as usize, cost.breaks as usize));
    Some(Optimum { sites: cost.columns as usize + 2, lost_room: cost.lost as usize, breaks: cost.breaks as usize, aligned })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::order;
    use crate::template::Nm;
    use std::path::Path;

    fn template() -> Template {
        Template::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../template"))).unwrap()
    }

    fn finger(name: &str, kind: Kind, w: Nm, drain: &str, gate: &str, source: &str) -> Finger {
        Finger { name: name.into(), device: 0, kind, drain: drain.into(), gate: gate.into(), source: source.into(), w }
    }

    fn both_ways(fingers: Vec<Finger>) -> [Vec<Finger>; 2] {
        let reversed = fingers.iter().rev().cloned().collect();
        [fingers, reversed]
    }

    #[test]
    fn wide_beside_narrow_loses_room() {
        let t = template();
        for fingers in both_ways(vec![finger("XA", Kind::N, 650, "mid", "A", "VGND"), finger("XB", Kind::N, 420, "Y", "B", "mid")]) {
            let best = optimum(&t, &fingers).unwrap();
            assert_eq!((best.sites, best.lost_room, best.breaks), (4, 1, 0));
            assert_eq!(best.aligned.lost_room(), 1);
        }
    }

    // written for this test: four N devices on VGND in two chains, which keep their room only when the wide
    // devices are paired
    #[test]
    fn room_decides_between_equal_widths() {
        let t = template();
        let star = vec![
            finger("XA", Kind::N, 650, "Y1", "A", "VGND"),
            finger("XB", Kind::N, 420, "Y2", "B", "VGND"),
            finger("XC", Kind::N, 650, "Y3", "C", "VGND"),
            finger("XD", Kind::N, 420, "Y4", "D", "VGND"),
        ];
        for fingers in both_ways(star) {
            let best = optimum(&t, &fingers).unwrap();
            assert_eq!((best.sites, best.lost_room, best.breaks), (8, 0, 1));
            for chain in &best.aligned.n.chains {
                assert!(chain.iter().all(|slot| slot.wide == chain[0].wide), "{:?}", best.aligned.n);
            }
        }
    }

    // written for this test: the P chain is four columns long, so breaking the N pair costs no width and keeps the
    // wide device's room, where the Euler heuristic never breaks a row it can draw in one chain
    #[test]
    fn room_before_breaks() {
        let t = template();
        let cell = vec![
            finger("XN1", Kind::N, 650, "Y", "A", "VGND"),
            finger("XN2", Kind::N, 420, "Y", "B", "VGND"),
            finger("XP1", Kind::P, 420, "p1", "A", "VPWR"),
            finger("XP2", Kind::P, 420, "p2", "C", "p1"),
            finger("XP3", Kind::P, 420, "p3", "D", "p2"),
            finger("XP4", Kind::P, 420, "Y", "B", "p3"),
        ];
        for fingers in both_ways(cell) {
            let best = optimum(&t, &fingers).unwrap();
            assert_eq!((best.sites, best.lost_room, best.breaks), (6, 0, 1));
            assert_eq!(best.aligned.cost(), (6, 0, 1));
            let heuristic = order::place(&t, &fingers, 64);
            assert_eq!(heuristic.cost(), (6, 1, 0));
        }
    }
}
