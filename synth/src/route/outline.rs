use super::*;

/// A straight piece of the outline of a net's shapes on one layer. A horizontal edge lies at y = `at` from x =
/// `from` to `to`; `inward` is true where the shapes lie on its greater side (above, or to the right).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Edge {
    pub vertical: bool,
    pub at: Nm,
    pub from: Nm,
    pub to: Nm,
    pub inward: bool,
}

/// What is wrong between two edges of one net's outline.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fault {
    /// two edges with the shapes between them stand closer than the layer's width
    Neck,
    /// two edges with empty space between them stand closer than the layer's spacing
    Notch,
}

/// The union of a net's rectangles on one layer, on the grid of their own edges.
pub struct Outline {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
    filled: Vec<bool>,
    pub edges: Vec<Edge>,
}

impl Outline {
    pub fn new(rects: &[Rect]) -> Outline {
        let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let (nx, ny) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));
        let mut filled = vec![false; nx * ny];
        for r in rects.iter().filter(|r| r.x0 < r.x1 && r.y0 < r.y1) {
            let (ix0, ix1) = (xs.binary_search(&r.x0).unwrap(), xs.binary_search(&r.x1).unwrap());
            let (iy0, iy1) = (ys.binary_search(&r.y0).unwrap(), ys.binary_search(&r.y1).unwrap());
            for iy in iy0..iy1 {
                for ix in ix0..ix1 {
                    filled[iy * nx + ix] = true;
                }
            }
        }
        let mut outline = Outline { xs, ys, filled, edges: Vec::new() };
        outline.edges = outline.trace();
        outline
    }

    fn at(&self, ix: usize, iy: usize) -> bool {
        self.filled[iy * (self.xs.len() - 1) + ix]
    }

    /// Maximal straight edges: horizontal ones on each y line, then vertical ones on each x line.
    fn trace(&self) -> Vec<Edge> {
        let mut edges = Vec::new();
        if self.xs.len() < 2 || self.ys.len() < 2 {
            return edges;
        }
        let (nx, ny) = (self.xs.len() - 1, self.ys.len() - 1);
        for vertical in [false, true] {
            let (lines, cells) = if vertical { (nx, ny) } else { (ny, nx) };
            for line in 0..=lines {
                let mut run: Option<(usize, bool)> = None;
                for cell in 0..=cells {
                    let side = if cell == cells {
                        None
                    } else {
                        let fill = |l: usize| if vertical { self.at(l, cell) } else { self.at(cell, l) };
                        let low = line > 0 && fill(line - 1);
                        let high = line < lines && fill(line);
                        (low != high).then_some(high)
                    };
                    if let Some((start, inward)) = run {
                        if side != Some(inward) {
                            let (at, along) = if vertical { (&self.xs, &self.ys) } else { (&self.ys, &self.xs) };
                            edges.push(Edge { vertical, at: at[line], from: along[start], to: along[cell], inward });
                            run = None;
                        }
                    }
                    if run.is_none() {
                        run = side.map(|inward| (cell, inward));
                    }
                }
            }
        }
        edges
    }

    /// The empty places that the union encloses, each as its cells and its area.
    pub fn holes(&self) -> Vec<(Vec<Rect>, i128)> {
        if self.xs.len() < 2 || self.ys.len() < 2 {
            return Vec::new();
        }
        let (nx, ny) = (self.xs.len() - 1, self.ys.len() - 1);
        let mut seen = vec![false; nx * ny];
        let mut out = Vec::new();
        for start in 0..nx * ny {
            if seen[start] || self.filled[start] {
                continue;
            }
            let (mut cells, mut open, mut stack) = (Vec::new(), false, vec![start]);
            seen[start] = true;
            while let Some(cell) = stack.pop() {
                let (ix, iy) = (cell % nx, cell / nx);
                cells.push(Rect::new(self.xs[ix], self.ys[iy], self.xs[ix + 1], self.ys[iy + 1]));
                open |= ix == 0 || iy == 0 || ix == nx - 1 || iy == ny - 1;
                let next = [(ix > 0).then(|| cell - 1), (ix + 1 < nx).then(|| cell + 1), (iy > 0).then(|| cell - nx), (iy + 1 < ny).then(|| cell + nx)];
                for n in next.into_iter().flatten() {
                    if !seen[n] && !self.filled[n] {
                        seen[n] = true;
                        stack.push(n);
                    }
                }
            }
            if !open {
                let area = cells.iter().map(|r| i128::from(r.width()) * i128::from(r.height())).sum();
                out.push((cells, area));
            }
        }
        out
    }

    /// Whether the union covers all of a rectangle (`all`) or none of it. A rectangle of no width or height is
    /// judged by the two strips of 1 nm on either side of it.
    fn covers(&self, rect: &Rect, all: bool) -> bool {
        let rect = Rect::new(rect.x0 - i64::from(rect.x0 == rect.x1), rect.y0 - i64::from(rect.y0 == rect.y1), rect.x1 + i64::from(rect.x0 == rect.x1), rect.y1 + i64::from(rect.y0 == rect.y1));
        let mut area: i128 = 0;
        for iy in 0..self.ys.len().saturating_sub(1) {
            for ix in 0..self.xs.len().saturating_sub(1) {
                if self.at(ix, iy) {
                    let cell = Rect::new(self.xs[ix], self.ys[iy], self.xs[ix + 1], self.ys[iy + 1]);
                    if let Some(common) = cell.intersection(&rect) {
                        area += i128::from(common.width()) * i128::from(common.height());
                    }
                }
            }
        }
        if all {
            area == i128::from(rect.width()) * i128::from(rect.height())
        } else {
            area == 0
        }
    }

    /// Every pair of edges that stand too close: a neck under `width` where the shapes fill the place between the
    /// two, and a notch under `space` where it is empty. Distances are Euclidean, so two edges that end corner to
    /// corner are judged as well. Each fault comes with the place between the two edges.
    pub fn faults(&self, width: Nm, space: Nm) -> Vec<(Fault, Rect)> {
        let mut out = Vec::new();
        for a in &self.edges {
            for b in &self.edges {
                if a.vertical != b.vertical || b.at <= a.at || a.inward == b.inward {
                    continue;
                }
                let (fault, limit) = if a.inward { (Fault::Neck, width) } else { (Fault::Notch, space) };
                let across = b.at - a.at;
                let along = (a.from.max(b.from) - a.to.min(b.to)).max(0);
                if across >= limit || along >= limit || ((across * across + along * along) as f64).sqrt() >= limit as f64 - 1e-6 {
                    continue;
                }
                let place = between(a, b);
                if self.covers(&place, fault == Fault::Neck) {
                    out.push((fault, place));
                }
            }
        }
        out.sort_by_key(|(fault, rect)| (rect.y0, rect.x0, rect.y1, rect.x1, *fault == Fault::Notch));
        out.dedup();
        out
    }
}

/// The place between two parallel edges: their common span, or the gap between the spans where they do not
/// overlap, across the distance between the lines.
fn between(a: &Edge, b: &Edge) -> Rect {
    let (low, high) = if a.from.max(b.from) < a.to.min(b.to) { (a.from.max(b.from), a.to.min(b.to)) } else { (a.to.min(b.to), a.from.max(b.from)) };
    if a.vertical {
        Rect::new(a.at, low, b.at, high)
    } else {
        Rect::new(low, a.at, high, b.at)
    }
}

/// A rectangle grown to at least `size` in both directions, first about its centre and then flush with either
/// side, each on the drawing grid.
fn grown(rect: &Rect, size: Nm, grid: Nm) -> Vec<Rect> {
    let spans = |low: Nm, high: Nm| -> Vec<(Nm, Nm)> {
        if high - low >= size {
            return vec![(low, high)];
        }
        let span = (size + grid - 1) / grid * grid;
        let centre = (low + high - span).div_euclid(2 * grid) * grid;
        vec![(centre, centre + span), (low, low + span), (high - span, high)]
    };
    let mut out = Vec::new();
    for (x0, x1) in spans(rect.x0, rect.x1) {
        for (y0, y1) in spans(rect.y0, rect.y1) {
            let r = Rect::new(x0, y0, x1, y1);
            if !out.contains(&r) {
                out.push(r);
            }
        }
    }
    out
}

impl Grid<'_> {
    fn layer_width(&self, layer: Layer) -> Option<Nm> {
        match layer {
            Layer::Li => Some(self.t.li_width),
            Layer::Met1 => Some(self.t.m1_width),
            _ => None,
        }
    }

    /// The first fault of a net's outline on a layer, with the fill that mends it, or the net whose shapes keep
    /// every fill out.
    fn outline_fill(&self, layer: Layer, net: &str) -> Option<Result<Rect, (Rect, String)>> {
        let (width, space) = (self.layer_width(layer)?, self.space(layer)?);
        let rects: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
        let (fault, place) = *Outline::new(&rects).faults(width, space).first()?;
        let size = if fault == Fault::Neck { width } else { 0 };
        let mut blocked = String::new();
        for fill in grown(&place, size, self.t.grid) {
            match self.blocker(layer, &fill, net) {
                None => return Some(Ok(fill)),
                Some(other) if blocked.is_empty() => blocked = other,
                Some(_) => {}
            }
        }
        Some(Err((place, blocked)))
    }

    /// Mends necks and notches of every net's outline on li1 and met1, the places where shapes of one net meet over
    /// less than the layer's width or leave a gap under its spacing, which pairs of shapes alone do not show.
    pub(super) fn close_outlines(&mut self) -> Result<usize, Failure> {
        let mut nets: Vec<(Layer, String)> = self.shapes[self.fixed..]
            .iter()
            .filter(|s| matches!(s.layer, Layer::Li | Layer::Met1))
            .filter_map(|s| s.net.clone().map(|net| (s.layer, net)))
            .collect();
        nets.extend(self.shapes[..self.fixed].iter().filter(|s| s.layer == Layer::Li).filter_map(|s| s.net.clone().map(|net| (s.layer, net))));
        nets.sort();
        nets.dedup();
        let mut added = 0;
        for (layer, net) in nets {
            // a hole in met1 under the kit's m1.7 is filled, since only the net itself stands round it
            if layer == Layer::Met1 {
                let rects: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net.as_str())).map(|s| s.rect).collect();
                for (cells, area) in Outline::new(&rects).holes() {
                    if area < MET1_HOLE {
                        self.shapes.extend(cells.into_iter().map(|rect| Shape { layer, rect, net: Some(net.clone()) }));
                    }
                }
            }
            while let Some(fill) = self.outline_fill(layer, &net) {
                match fill {
                    Ok(rect) if added < OUTLINE_FILLS => {
                        self.shapes.push(Shape { layer, rect, net: Some(net.clone()) });
                        added += 1;
                    }
                    Ok(_) => {
                        let reason = format!("{net} still has a neck or notch on {layer:?} after {OUTLINE_FILLS} fills");
                        return Err(Failure { net, reason, overlaps: Some(0), blocked: None });
                    }
                    Err((place, other)) => {
                        let what = if other.is_empty() { "a cut".to_string() } else { other.clone() };
                        let reason = format!(
                            "{net} has a neck or notch on {layer:?} at ({:.3}, {:.3}) that {what} keeps from being filled",
                            place.x0 as f64 / 1000.0,
                            place.y0 as f64 / 1000.0
                        );
                        return Err(Failure { net, reason, overlaps: Some(0), blocked: Some((layer, place, other)) });
                    }
                }
            }
        }
        Ok(added)
    }
}

/// Fills that the outline check may add to one cell
pub const OUTLINE_FILLS: usize = 64;
/// the kit's m1.7, the least area of a hole in met1, in square nm
const MET1_HOLE: i128 = 140_000;

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect::new(x0, y0, x1, y1)
    }

    #[test]
    fn a_rectangle_has_four_edges() {
        let outline = Outline::new(&[r(0, 0, 300, 200)]);
        assert_eq!(outline.edges.len(), 4);
        assert!(outline.faults(140, 160).is_empty());
    }

    #[test]
    fn overlapping_rectangles_give_one_outline() {
        let edges = Outline::new(&[r(0, 0, 300, 200), r(100, 100, 400, 300)]).edges;
        assert_eq!(edges.len(), 8, "{edges:?}");
    }

    #[test]
    fn a_strip_just_under_and_at_the_width() {
        for (height, faulty) in [(135, true), (140, false)] {
            let found = Outline::new(&[r(0, 0, 1000, height)]).faults(140, 160);
            assert_eq!(!found.is_empty(), faulty, "height {height}");
        }
    }

    // the met1 of and2_folded where two mcon pads and their fills left a neck of 92 nm from corner to corner
    #[test]
    fn a_staircase_neck_is_found() {
        let shapes = [r(2505, 1870, 2775, 2200), r(2425, 2200, 2645, 2270), r(2235, 2270, 2565, 2540)];
        for order in [[0, 1, 2], [2, 1, 0]] {
            let rects: Vec<Rect> = order.iter().map(|&i| shapes[i]).collect();
            let found = Outline::new(&rects).faults(140, 160);
            assert!(found.iter().any(|(fault, place)| *fault == Fault::Neck && *place == r(2505, 2200, 2565, 2270)), "{found:?}");
        }
    }

    #[test]
    fn corners_just_under_and_at_the_width() {
        // inner corners 60 across and 128 or 129 up: 141.4 and 142.3 apart, against a width of 142
        for (up, faulty) in [(128, true), (129, false)] {
            let shapes = [r(0, 0, 300, 200), r(-100, 200, 200, 200 + up), r(-300, 200 + up, 60, 500)];
            let found = Outline::new(&shapes).faults(142, 160);
            assert_eq!(!found.is_empty(), faulty, "{up}: {found:?}");
        }
    }

    #[test]
    fn a_notch_just_under_and_at_the_spacing() {
        // two arms of a U whose gap is 155 or 160 wide, against a spacing of 160
        for (gap, faulty) in [(155, true), (160, false)] {
            let shapes = [r(0, 0, 140, 600), r(0, 0, 600 + gap, 140), r(140 + gap, 0, 280 + gap, 600)];
            let found = Outline::new(&shapes).faults(140, 160);
            assert_eq!(found.iter().any(|(fault, _)| *fault == Fault::Notch), faulty, "{gap}: {found:?}");
        }
    }

    // li1 of ncl_inv_1's net Y: two columns joined by a bar, whose inner corners face each other across li1
    #[test]
    fn corners_across_the_shapes_are_no_notch() {
        let shapes = [r(155, 470, 325, 1750), r(155, 1580, 565, 1750), r(395, 1580, 565, 2860)];
        assert!(Outline::new(&shapes).faults(170, 190).is_empty());
    }

    #[test]
    fn corners_across_a_gap_are_a_notch() {
        for (apart, faulty) in [(130, true), (140, false)] {
            let shapes = [r(0, 0, 170, 600), r(170 + apart, 600 + apart, 340 + apart, 1200)];
            let found = Outline::new(&shapes).faults(170, 190);
            assert_eq!(found.iter().any(|(fault, _)| *fault == Fault::Notch), faulty, "{apart}: {found:?}");
        }
    }

    #[test]
    fn fills_reach_the_width_on_the_grid() {
        for fill in grown(&r(2505, 2200, 2565, 2270), 140, 5) {
            assert!(fill.width() >= 140 && fill.height() >= 140, "{fill:?}");
            assert!([fill.x0, fill.y0, fill.x1, fill.y1].iter().all(|v| v % 5 == 0), "{fill:?}");
        }
    }
}
