use crate::template::Nm;
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn around(x: Nm, y: Nm, half_w: Nm, half_h: Nm) -> Rect {
        Rect::new(x - half_w, y - half_h, x + half_w, y + half_h)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn gap_x(&self, o: &Rect) -> Nm {
        (o.x0 - self.x1).max(self.x0 - o.x1)
    }

    pub fn gap_y(&self, o: &Rect) -> Nm {
        (o.y0 - self.y1).max(self.y0 - o.y1)
    }

    /// True where the two share area or an edge.
    pub fn touches(&self, o: &Rect) -> bool {
        self.gap_x(o) <= 0 && self.gap_y(o) <= 0 && !(self.gap_x(o) == 0 && self.gap_y(o) == 0)
    }

    pub fn overlaps(&self, o: &Rect) -> bool {
        self.gap_x(o) < 0 && self.gap_y(o) < 0
    }

    /// Euclidean distance between the two, zero where they touch or overlap.
    pub fn distance(&self, o: &Rect) -> f64 {
        let dx = self.gap_x(o).max(0) as f64;
        let dy = self.gap_y(o).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    /// True where two shapes of different nets, or two unjoined shapes of one net, stand closer than `space`.
    pub fn too_close(&self, o: &Rect, space: Nm) -> bool {
        if self.gap_x(o) >= space || self.gap_y(o) >= space {
            return false;
        }
        self.distance(o) < space as f64 - 1e-6
    }

    pub fn hull(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }

    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(o.x0), y0: self.y0.max(o.y0), x1: self.x1.min(o.x1), y1: self.y1.min(o.y1) };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
}

/// Paints typed rectangles by priority (lower number wins) and returns disjoint rectangles for each type.
pub fn tile(painted: &[(u32, Rect)]) -> BTreeMap<u32, Vec<Rect>> {
    let mut xs: Vec<Nm> = painted.iter().flat_map(|(_, r)| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = painted.iter().flat_map(|(_, r)| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        return BTreeMap::new();
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut cells = vec![u32::MAX; nx * ny];
    for (kind, r) in painted {
        let ix0 = xs.binary_search(&r.x0).unwrap();
        let ix1 = xs.binary_search(&r.x1).unwrap();
        let iy0 = ys.binary_search(&r.y0).unwrap();
        let iy1 = ys.binary_search(&r.y1).unwrap();
        for iy in iy0..iy1 {
            for ix in ix0..ix1 {
                let cell = &mut cells[iy * nx + ix];
                if *kind < *cell {
                    *cell = *kind;
                }
            }
        }
    }
    // horizontal strips, then strips stacked where their spans agree
    let mut open: BTreeMap<(u32, usize, usize), Rect> = BTreeMap::new();
    let mut out: BTreeMap<u32, Vec<Rect>> = BTreeMap::new();
    for iy in 0..ny {
        let mut strips = Vec::new();
        let mut ix = 0;
        while ix < nx {
            let kind = cells[iy * nx + ix];
            let start = ix;
            while ix < nx && cells[iy * nx + ix] == kind {
                ix += 1;
            }
            if kind != u32::MAX {
                strips.push((kind, start, ix));
            }
        }
        let mut next: BTreeMap<(u32, usize, usize), Rect> = BTreeMap::new();
        for key in strips {
            let rect = match open.remove(&key) {
                Some(mut r) => {
                    r.y1 = ys[iy + 1];
                    r
                }
                None => Rect::new(xs[key.1], ys[iy], xs[key.2], ys[iy + 1]),
            };
            next.insert(key, rect);
        }
        for (key, r) in open {
            out.entry(key.0).or_default().push(r);
        }
        open = next;
    }
    for (key, r) in open {
        out.entry(key.0).or_default().push(r);
    }
    for rects in out.values_mut() {
        rects.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect::new(x0, y0, x1, y1)
    }

    // the kind each unit square ends up with, or None
    fn painted_at(out: &BTreeMap<u32, Vec<Rect>>, x: Nm, y: Nm) -> Option<u32> {
        let unit = r(x, y, x + 1, y + 1);
        let hits: Vec<u32> = out.iter().flat_map(|(&k, rects)| rects.iter().filter(|q| q.contains(&unit)).map(move |_| k)).collect();
        assert!(hits.len() <= 1, "({x}, {y}) is covered {} times", hits.len());
        hits.first().copied()
    }

    fn check_tile(painted: &[(u32, Rect)]) {
        let out = tile(painted);
        for x in 0..12 {
            for y in 0..12 {
                let unit = r(x, y, x + 1, y + 1);
                let want = painted.iter().filter(|(_, q)| q.contains(&unit)).map(|&(k, _)| k).min();
                assert_eq!(painted_at(&out, x, y), want, "at ({x}, {y})");
            }
        }
        let all: Vec<Rect> = out.values().flatten().copied().collect();
        for (a, ra) in all.iter().enumerate() {
            for rb in &all[a + 1..] {
                assert!(!ra.overlaps(rb), "{ra:?} overlaps {rb:?}");
            }
        }
    }

    #[test]
    fn tile_is_disjoint_and_lowest_kind_wins() {
        check_tile(&[(2, r(0, 0, 8, 6)), (1, r(4, 2, 10, 10)), (3, r(2, 4, 6, 11))]);
        check_tile(&[(3, r(2, 4, 6, 11)), (1, r(4, 2, 10, 10)), (2, r(0, 0, 8, 6))]);
    }

    #[test]
    fn tile_priority_both_ways() {
        let (a, b) = (r(0, 0, 6, 4), r(4, 0, 10, 4));
        for painted in [[(1, a), (2, b)], [(2, b), (1, a)]] {
            let out = tile(&painted);
            assert_eq!(out[&1], vec![a]);
            assert_eq!(out[&2], vec![r(6, 0, 10, 4)]);
        }
        for painted in [[(2, a), (1, b)], [(1, b), (2, a)]] {
            let out = tile(&painted);
            assert_eq!(out[&1], vec![b]);
            assert_eq!(out[&2], vec![r(0, 0, 4, 4)]);
        }
    }

    #[test]
    fn touching_and_overlapping() {
        let a = r(0, 0, 100, 100);
        let edge = r(100, 0, 200, 100);
        let over = r(50, 50, 150, 150);
        let corner = r(100, 100, 200, 200);
        let apart = r(101, 0, 200, 100);
        for (p, q) in [(a, edge), (edge, a)] {
            assert!(p.touches(&q) && !p.overlaps(&q) && p.too_close(&q, 170));
        }
        for (p, q) in [(a, over), (over, a)] {
            assert!(p.touches(&q) && p.overlaps(&q) && p.too_close(&q, 170));
        }
        for (p, q) in [(a, corner), (corner, a)] {
            assert!(!p.touches(&q) && !p.overlaps(&q) && p.too_close(&q, 170));
        }
        for (p, q) in [(a, apart), (apart, a)] {
            assert!(!p.touches(&q) && !p.overlaps(&q));
        }
    }

    #[test]
    fn spacing_just_under_and_over() {
        let a = r(0, 0, 100, 100);
        let under = r(269, 0, 369, 100);
        let exact = r(270, 0, 370, 100);
        let over = r(271, 0, 371, 100);
        for (p, q) in [(a, under), (under, a)] {
            assert!(p.too_close(&q, 170));
        }
        for (p, q) in [(a, exact), (exact, a), (a, over), (over, a)] {
            assert!(!p.too_close(&q, 170));
        }

        // diagonal gaps of 120 nm (169.7 apart) and 121 nm (171.1 apart)
        let near = r(220, 220, 300, 300);
        let far = r(221, 221, 300, 300);
        for (p, q) in [(a, near), (near, a)] {
            assert!(p.too_close(&q, 170));
        }
        for (p, q) in [(a, far), (far, a)] {
            assert!(!p.too_close(&q, 170));
        }
    }
}
