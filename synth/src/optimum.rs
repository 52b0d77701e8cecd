use crate::fold::Finger;
use crate::netlist::Kind;
use crate::order::{Aligned, Chain, Column, RowOrder, Slot};
use std::collections::{BTreeMap, HashMap};
use std::hash::{BuildHasherDefault, Hasher};

/// Rows up to this many devices are searched exhaustively
pub const EXHAUSTIVE_BOUND: usize = 8;
/// States the search may hold before it gives up
pub const STATE_LIMIT: usize = 12_000_000;

const OPEN: u8 = u8::MAX;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
struct Row {
    used: u16,
    end: u8,
    owe: u8,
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

fn key(n: Row, p: Row) -> u64 {
    let row = |r: Row| (r.used as u64) << 16 | (r.end as u64) << 8 | r.owe as u64;
    row(n) << 32 | row(p)
}

struct Search {
    n: Vec<usize>,
    p: Vec<usize>,
    ends: Vec<(u8, u8)>,
    gates: Vec<u8>,
    same: Vec<(u8, u8, u8)>,
    memo: HashMap<u64, (u16, u16, Step), BuildHasherDefault<Packed>>,
    overflow: bool,
}

#[derive(Debug, Clone)]
pub struct Optimum {
    pub sites: usize,
    pub breaks: usize,
    pub aligned: Aligned,
}

impl Search {
    fn row(&self, kind: Kind) -> &[usize] {
        if kind == Kind::N { &self.n } else { &self.p }
    }

    /// Devices of a row that may go in the next column, with the end they leave open (as device, flipped).
    fn options(&self, kind: Kind, row: Row) -> Vec<(u8, bool, u8)> {
        let members = self.row(kind);
        let mut out = Vec::with_capacity(2 * members.len());
        if row.owe > 0 {
            return out;
        }
        for (d, &f) in members.iter().enumerate() {
            if row.used & (1 << d) != 0 {
                continue;
            }
            // of interchangeable devices (one gate, one pair of ends) only the first unused one is tried
            if members[..d].iter().enumerate().any(|(e, &g)| row.used & (1 << e) == 0 && self.same[g] == self.same[f]) {
                continue;
            }
            let (source, drain) = self.ends[f];
            for flipped in [false, true] {
                let (left, right) = if flipped { (drain, source) } else { (source, drain) };
                if row.end == OPEN || row.end == left {
                    out.push((d as u8, flipped, right));
                }
            }
        }
        out
    }

    fn best(&mut self, n: Row, p: Row) -> (u16, u16) {
        if let Some(&(c, b, _)) = self.memo.get(&key(n, p)) {
            return (c, b);
        }
        if self.memo.len() >= STATE_LIMIT {
            self.overflow = true;
            return (u16::MAX / 4, 0);
        }
        let n_full = (1u32 << self.n.len()) - 1;
        let p_full = (1u32 << self.p.len()) - 1;
        let n_done = n.used as u32 == n_full;
        let p_done = p.used as u32 == p_full;
        if n_done && p_done {
            self.memo.insert(key(n, p), (0, 0, Step::Done));
            return (0, 0);
        }
        let mut choice = (u16::MAX, u16::MAX, Step::Done);
        let consider = |cost: (u16, u16), step: Step, choice: &mut (u16, u16, Step)| {
            if (cost.0, cost.1) < (choice.0, choice.1) {
                *choice = (cost.0, cost.1, step);
            }
        };
        let dec = |o: u8| o.saturating_sub(1);
        let n_options = if n_done { Vec::new() } else { self.options(Kind::N, n) };
        let p_options = if p_done { Vec::new() } else { self.options(Kind::P, p) };
        let gate = |s: &Search, kind: Kind, d: u8| s.gates[s.row(kind)[d as usize]];
        for &(dn, fn_, rn) in &n_options {
            for &(dp, fp, rp) in &p_options {
                if gate(self, Kind::N, dn) == gate(self, Kind::P, dp) {
                    let next_n = Row { used: n.used | 1 << dn, end: rn, owe: 0 };
                    let next_p = Row { used: p.used | 1 << dp, end: rp, owe: 0 };
                    let (c, b) = self.best(next_n, next_p);
                    consider((c.saturating_add(1), b), Step::Column(Some((dn, fn_)), Some((dp, fp))), &mut choice);
                }
            }
        }
        for &(dn, fn_, rn) in &n_options {
            let next_n = Row { used: n.used | 1 << dn, end: rn, owe: 0 };
            let next_p = Row { owe: dec(p.owe), ..p };
            let (c, b) = self.best(next_n, next_p);
            consider((c.saturating_add(1), b), Step::Column(Some((dn, fn_)), None), &mut choice);
        }
        for &(dp, fp, rp) in &p_options {
            let next_n = Row { owe: dec(n.owe), ..n };
            let next_p = Row { used: p.used | 1 << dp, end: rp, owe: 0 };
            let (c, b) = self.best(next_n, next_p);
            consider((c.saturating_add(1), b), Step::Column(None, Some((dp, fp))), &mut choice);
        }
        if n.owe > 0 || p.owe > 0 {
            let (c, b) = self.best(Row { owe: dec(n.owe), ..n }, Row { owe: dec(p.owe), ..p });
            consider((c.saturating_add(1), b), Step::Column(None, None), &mut choice);
        }
        if n.end != OPEN && !n_done {
            let (c, b) = self.best(Row { end: OPEN, owe: 2, ..n }, p);
            consider((c, b.saturating_add(1)), Step::BreakN, &mut choice);
        }
        if p.end != OPEN && !p_done {
            let (c, b) = self.best(n, Row { end: OPEN, owe: 2, ..p });
            consider((c, b.saturating_add(1)), Step::BreakP, &mut choice);
        }
        self.memo.insert(key(n, p), choice);
        (choice.0, choice.1)
    }
}

/// The least cell width in sites over every order of both rows, ties going to fewer breaks; None where a row is
/// beyond the exhaustive bound or the search outgrows its state limit.
pub fn optimum(fingers: &[Finger]) -> Option<Optimum> {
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
    let same = fingers
        .iter()
        .enumerate()
        .map(|(f, finger)| {
            let (a, b) = (names[finger.source.as_str()], names[finger.drain.as_str()]);
            (gates[f], a.min(b), a.max(b))
        })
        .collect();
    let mut search = Search { n, p, ends, gates, same, memo: HashMap::default(), overflow: false };
    let start = Row { used: 0, end: OPEN, owe: 0 };
    let (columns, breaks) = search.best(start, start);
    if search.overflow {
        return None;
    }

    // walk the choices back into row orders and columns
    let mut rows = [RowOrder { chains: Vec::new() }, RowOrder { chains: Vec::new() }];
    let mut open = [false, false];
    let mut cols = Vec::new();
    let (mut n, mut p) = (start, start);
    loop {
        let step = search.memo[&key(n, p)].2;
        match step {
            Step::Done => break,
            Step::BreakN => {
                open[0] = false;
                n = Row { end: OPEN, owe: 2, ..n };
            }
            Step::BreakP => {
                open[1] = false;
                p = Row { end: OPEN, owe: 2, ..p };
            }
            Step::Column(a, b) => {
                let mut column = Column::default();
                for (side, pick) in [(0usize, a), (1usize, b)] {
                    let row = if side == 0 { &mut n } else { &mut p };
                    match pick {
                        Some((d, flipped)) => {
                            let f = if side == 0 { search.n[d as usize] } else { search.p[d as usize] };
                            let (source, drain) = search.ends[f];
                            let (left, right) = if flipped { (drain, source) } else { (source, drain) };
                            if !open[side] {
                                rows[side].chains.push(Chain::new());
                                open[side] = true;
                            }
                            let chain = rows[side].chains.len() - 1;
                            rows[side].chains[chain].push(Slot { finger: f, left: net_name[&left].clone(), right: net_name[&right].clone() });
                            let slot = Some((chain, rows[side].chains[chain].len() - 1));
                            if side == 0 { column.n = slot } else { column.p = slot }
                            *row = Row { used: row.used | 1 << d, end: right, owe: 0 };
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
    debug_assert_eq!(aligned.columns.len(), columns as usize);
    Some(Optimum { sites: columns as usize + 2, breaks: breaks as usize, aligned })
}
