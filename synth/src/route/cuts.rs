use super::*;

impl Grid<'_> {
    /// Joins shapes of one net that stand closer than the spacing without touching, or that meet over less than the
    /// layer's width.
    pub(super) fn close_notches(&mut self) -> Result<(), Failure> {
        // a pair that needs no fill never needs one after fills are added, so each scan of a shape's pairs goes on
        // where the last one stopped
        let mut scanned: Vec<usize> = Vec::new();
        for _ in 0..64 {
            let mut added = None;
            scanned.resize(self.shapes.len(), 0);
            'scan: for a in 0..self.shapes.len() {
                for b in scanned[a].max(a + 1)..self.shapes.len() {
                    scanned[a] = b;
                    let (sa, sb) = (&self.shapes[a], &self.shapes[b]);
                    if sa.layer != sb.layer || sa.net.is_none() || sa.net != sb.net {
                        continue;
                    }
                    let Some(space) = self.space(sa.layer).filter(|_| sa.layer != Layer::Mcon) else { continue };
                    let net = sa.net.clone().unwrap();
                    let bridge = if sa.rect.touches(&sb.rect) {
                        match self.neck(sa.layer, &sa.rect, &sb.rect, &net) {
                            Some(fill) => fill,
                            None => continue,
                        }
                    } else if sa.rect.too_close(&sb.rect, space) {
                        bridge(&sa.rect, &sb.rect)
                    } else {
                        continue;
                    };

                    // only shapes over the bridge can cover it
                    let mut painted: Vec<(u32, Rect)> = vec![(1, bridge)];
                    painted.extend(
                        self.shapes
                            .iter()
                            .filter(|s| s.layer == sa.layer && s.rect.overlaps(&bridge) && s.net.as_deref() == Some(net.as_str()))
                            .map(|s| (0, s.rect)),
                    );
                    if !crate::geom::tile(&painted).contains_key(&1) {
                        continue;
                    }
                    if let Some(other) = self.blocker(sa.layer, &bridge, &net) {
                        let reason = format!("{net} has a notch at ({:.3}, {:.3}) that {other} keeps from being filled", bridge.x0 as f64 / 1000.0, bridge.y0 as f64 / 1000.0);
                        return Err(Failure { net, reason, overlaps: Some(0), blocked: Some((sa.layer, bridge, other)) });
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
        Err(Failure { net, reason: "notches still open after 64 fills".into(), overlaps: Some(0), blocked: None })
    }

    /// Fails where two mcons of one net stand closer than ct.2 without coinciding, which the negotiation does not
    /// see, since it prices only the items of other nets.
    pub(super) fn check_vias(&self) -> Result<(), Failure> {
        let Some(space) = self.space(Layer::Mcon) else { return Ok(()) };
        let vias: Vec<&Shape> = self.shapes[self.fixed..].iter().filter(|s| s.layer == Layer::Mcon).collect();
        for (a, first) in vias.iter().enumerate() {
            for second in &vias[a + 1..] {
                if first.net != second.net || first.rect == second.rect || !first.rect.too_close(&second.rect, space) {
                    continue;
                }
                let net = first.net.clone().unwrap_or_default();
                let at = |r: &Rect| format!("({:.3}, {:.3})", (r.x0 + r.x1) as f64 / 2000.0, (r.y0 + r.y1) as f64 / 2000.0);
                let reason = format!("{net} has mcons at {} and {} closer than ct.2", at(&first.rect), at(&second.rect));
                let place = first.rect.hull(&second.rect);
                return Err(Failure { net: net.clone(), reason, overlaps: Some(0), blocked: Some((Layer::Mcon, place, net)) });
            }
        }
        Ok(())
    }

    /// Where two shapes of one net meet edge to edge and the net's shapes cross that edge over less than the layer's
    /// width, the fill that joins them at full width: it reaches the width past the junction along both shapes.
    fn neck(&self, layer: Layer, ra: &Rect, rb: &Rect, net: &str) -> Option<Rect> {
        let width = match layer {
            Layer::Li => self.t.li_width,
            Layer::Met1 => self.t.m1_width,
            _ => return None,
        };
        let (x0, x1) = (ra.x0.max(rb.x0), ra.x1.min(rb.x1));
        let (y0, y1) = (ra.y0.max(rb.y0), ra.y1.min(rb.y1));
        let across = if y0 == y1 && x1 - x0 < width {
            self.crossing(layer, net, false, y0, x0)
        } else if x0 == x1 && y1 - y0 < width {
            self.crossing(layer, net, true, x0, y0)
        } else {
            return None;
        };
        if across >= width {
            return None;
        }
        Some(Rect::new(
            ra.x0.min(rb.x0).max(x1 - width),
            ra.y0.min(rb.y0).max(y1 - width),
            ra.x1.max(rb.x1).min(x0 + width),
            ra.y1.max(rb.y1).min(y0 + width),
        ))
    }

    /// How far the net's shapes on the layer stand on both sides of the line at `at` (a vertical line where
    /// `vertical`), along the run that holds `along`.
    fn crossing(&self, layer: Layer, net: &str, vertical: bool, at: Nm, along: Nm) -> Nm {
        let side = |below: bool| -> Vec<(Nm, Nm)> {
            let mut runs: Vec<(Nm, Nm)> = self
                .shapes
                .iter()
                .filter(|s| s.layer == layer && s.net.as_deref() == Some(net))
                .filter_map(|s| {
                    let (low, high, start, end) = if vertical { (s.rect.x0, s.rect.x1, s.rect.y0, s.rect.y1) } else { (s.rect.y0, s.rect.y1, s.rect.x0, s.rect.x1) };
                    let covers = if below { low < at && high >= at } else { low <= at && high > at };
                    covers.then_some((start, end))
                })
                .collect();
            runs.sort();
            let mut merged: Vec<(Nm, Nm)> = Vec::new();
            for (start, end) in runs {
                match merged.last_mut() {
                    Some(last) if start <= last.1 => last.1 = last.1.max(end),
                    _ => merged.push((start, end)),
                }
            }
            merged
        };
        let run = |runs: &[(Nm, Nm)]| runs.iter().find(|(start, end)| *start <= along && along <= *end).copied();
        match (run(&side(true)), run(&side(false))) {
            (Some(low), Some(high)) => low.1.min(high.1) - low.0.max(high.0),
            _ => 0,
        }
    }

    /// The shapes of a second mcon beside the one at (i, k), on the track above or else below, or why neither fits.
    pub(super) fn pair_of(&self, net: &str, i: i64, k: i64) -> Result<Vec<(Layer, Rect)>, String> {
        let t = self.t;
        let mut reasons = Vec::new();
        for kk in [k + 1, k - 1] {
            if kk < t.first_track || kk > t.last_track || !self.inside((Plane::Met1, i, kk)) {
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
    pub(super) fn stacked_single(&self, i: i64, k: i64) -> bool {
        let t = self.t;
        (i >= 0 && i <= 2 * self.sites && k >= t.first_track && k <= t.last_track) && self.stacked[self.track_slot(i, k)]
    }

    pub(super) fn track_slot(&self, i: i64, k: i64) -> usize {
        let t = self.t;
        (i * (t.last_track - t.first_track + 1) + k - t.first_track) as usize
    }

    /// Marks every node whose mcon would stack on a diffusion licon with no licon on either neighbouring track.
    pub(super) fn find_stacked(&mut self) {
        let t = self.t;
        let cut = |i: i64, k: i64| Rect::around(self.x(i), self.y(k), t.mcon / 2, t.mcon / 2);
        let licons: BTreeSet<Rect> = self.shapes[..self.fixed].iter().filter(|s| s.layer == Layer::DiffCut).map(|s| s.rect).collect();
        let mut stacked = Vec::new();
        for i in 0..=2 * self.sites {
            for k in t.first_track..=t.last_track {
                stacked.push(licons.contains(&cut(i, k)) && !licons.contains(&cut(i, k - 1)) && !licons.contains(&cut(i, k + 1)));
            }
        }
        self.stacked = stacked;
    }

    pub(super) fn via_at(&self, net: &str, i: i64, k: i64) -> bool {
        let cut = self.shapes_of(Item::Via(i, k))[0].1;
        self.shapes.iter().any(|s| s.layer == Layer::Mcon && s.net.as_deref() == Some(net) && s.rect == cut)
    }

    /// Gives each mcon of a freshly routed net its pair on a neighbouring track, before the next net is routed.
    pub(super) fn double_net(&mut self, net: &str, pin: bool) {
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout;

    fn template() -> Template {
        Template::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../template")).unwrap()
    }

    fn li(net: &str, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Shape {
        Shape { layer: Layer::Li, rect: Rect::new(x0, y0, x1, y1), net: Some(net.to_string()) }
    }

    fn closed(extra: Vec<Shape>) -> Vec<Shape> {
        let t = template();
        let drawn = layout::frame(&t, 12, false);
        let mut grid = Grid::new(&t, &drawn);
        let fixed = grid.shapes.len();
        grid.shapes.extend(extra);
        grid.close_notches().unwrap();
        grid.shapes[fixed..].to_vec()
    }

    // the shapes of ncl_th22d_1 that met over 30 nm at y = 1.58 before the neck was filled
    #[test]
    fn an_edge_met_over_less_than_the_width_is_filled() {
        let shapes = closed(vec![li("n", 4955, 1460, 5225, 1580), li("n", 5195, 1580, 5605, 1815)]);
        let fill = shapes.iter().find(|s| s.rect == Rect::new(5055, 1460, 5365, 1750));
        assert!(fill.is_some(), "{shapes:?}");
    }

    #[test]
    fn an_edge_met_one_nm_under_the_width_is_filled() {
        let shapes = closed(vec![li("n", 4955, 1460, 5364, 1580), li("n", 5195, 1580, 5605, 1815)]);
        assert_eq!(shapes.len(), 3, "{shapes:?}");
    }

    #[test]
    fn an_edge_met_at_the_width_needs_no_fill() {
        let shapes = closed(vec![li("n", 4955, 1460, 5365, 1580), li("n", 5195, 1580, 5605, 1815)]);
        assert_eq!(shapes.len(), 2, "{shapes:?}");
    }

    // a third shape of the net crosses the same edge wide enough, as in ncl_inv_1
    #[test]
    fn a_wide_crossing_beside_the_junction_needs_no_fill() {
        let shapes = closed(vec![li("n", 5350, 1815, 5720, 1985), li("n", 5690, 1750, 5720, 1815), li("n", 5450, 1750, 5720, 1815)]);
        assert_eq!(shapes.len(), 3, "{shapes:?}");
    }

    #[test]
    fn a_notch_kept_out_names_the_layer_the_place_and_the_net() {
        let t = template();
        let mut grid = Grid::new(&t, &layout::frame(&t, 12, false));
        // n's two pads stand 130 nm apart, and m stands 189 nm above the gap, just under li.3, or 190 nm
        let (gap, clear) = (li("m", 1200, 1359, 1370, 1529), li("m", 1200, 1360, 1370, 1530));
        for (other, kept_out) in [(gap, true), (clear, false)] {
            grid.shapes.truncate(grid.fixed);
            grid.shapes.extend([li("n", 1000, 1000, 1170, 1170), li("n", 1300, 1000, 1470, 1170), other]);
            match grid.close_notches() {
                Err(failure) => {
                    assert!(kept_out, "{}", failure.reason);
                    assert_eq!(failure.net, "n");
                    assert_eq!(failure.blocked, Some((Layer::Li, Rect::new(1170, 1000, 1300, 1170), "m".to_string())));
                }
                Ok(()) => assert!(!kept_out, "the notch was filled beside m"),
            }
        }
    }

    fn mcon(net: &str, x0: Nm, y0: Nm) -> Shape {
        Shape { layer: Layer::Mcon, rect: Rect::new(x0, y0, x0 + 170, y0 + 170), net: Some(net.to_string()) }
    }

    // ct.2 is held at 200 nm
    #[test]
    fn mcons_of_one_net_keep_ct2_unless_they_coincide() {
        let t = template();
        let mut grid = Grid::new(&t, &layout::frame(&t, 12, false));
        for (second, close) in [(mcon("n", 1369, 1000), true), (mcon("n", 1370, 1000), false), (mcon("n", 1000, 1000), false), (mcon("m", 1369, 1000), false)] {
            grid.shapes.truncate(grid.fixed);
            grid.shapes.extend([mcon("n", 1000, 1000), second]);
            match grid.check_vias() {
                Err(failure) => {
                    assert!(close, "{}", failure.reason);
                    assert_eq!(failure.net, "n");
                    assert_eq!(failure.blocked, Some((Layer::Mcon, Rect::new(1000, 1000, 1539, 1170), "n".to_string())));
                }
                Ok(()) => assert!(!close, "two mcons of n 199 nm apart"),
            }
        }
    }

    fn m1(net: &str, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Shape {
        Shape { layer: Layer::Met1, rect: Rect::new(x0, y0, x1, y1), net: Some(net.to_string()) }
    }

    // a met1 ring round a hole 0.349 um by 0.4 um, under m1.7 of 0.14 um2, and one 0.35 um by 0.4 um
    #[test]
    fn a_met1_hole_under_the_least_area_is_filled() {
        let t = template();
        for (inner, filled) in [(349, true), (350, false)] {
            let mut grid = Grid::new(&t, &layout::frame(&t, 12, false));
            let (x0, y0) = (1000, 1000);
            let (x1, y1) = (x0 + 140 + inner, y0 + 140 + 400);
            grid.shapes.extend([
                m1("n", x0, y0, x1 + 140, y0 + 140),
                m1("n", x0, y1, x1 + 140, y1 + 140),
                m1("n", x0, y0, x0 + 140, y1 + 140),
                m1("n", x1, y0, x1 + 140, y1 + 140),
            ]);
            let fixed = grid.shapes.len();
            grid.close_outlines().unwrap();
            let added: Vec<Rect> = grid.shapes[fixed..].iter().map(|s| s.rect).collect();
            assert_eq!(added.iter().any(|r| r.x0 == x0 + 140 && r.x1 == x1), filled, "{inner}: {added:?}");
        }
    }

    #[test]
    fn shapes_of_two_nets_are_never_joined() {
        let shapes = closed(vec![li("n", 4955, 1460, 5225, 1580), li("m", 5195, 1580, 5605, 1815)]);
        assert_eq!(shapes.len(), 2, "{shapes:?}");
    }
}
