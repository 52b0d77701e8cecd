use super::*;

impl<'a> Grid<'a> {
    pub fn new(t: &'a Template, drawn: &Drawn) -> Grid<'a> {
        let mut grid = Grid {
            t,
            sites: drawn.sites,
            shapes: drawn.shapes.clone(),
            fixed: drawn.shapes.len(),
            cuts: Vec::new(),
            lone_via: 100,
            charge_stacked: false,
            pins_right: false,
            own_pins: true,
            rip_all: false,
            reprice_fills: false,
            keepouts: Vec::new(),
            stacked: Vec::new(),
        };
        grid.find_stacked();
        grid
    }

    pub fn sites(&self) -> i64 {
        self.sites
    }

    pub(super) fn x(&self, i: i64) -> Nm {
        i * self.t.site / 2
    }

    pub(super) fn y(&self, k: i64) -> Nm {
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

    pub(super) fn space(&self, layer: Layer) -> Option<Nm> {
        match layer {
            Layer::Li => Some(self.t.rule("li.3")),
            Layer::Met1 => Some(self.t.rule("m1.2")),
            Layer::Mcon => Some(self.t.rule("ct.2")),
            _ => None,
        }
    }

    /// The net whose shape keeps this one out, if any.
    pub fn blocker(&self, layer: Layer, rect: &Rect, net: &str) -> Option<String> {
        self.blocker_among(&self.shapes, layer, rect, net)
    }

    fn blocker_among<'s>(&self, shapes: impl IntoIterator<Item = &'s Shape>, layer: Layer, rect: &Rect, net: &str) -> Option<String> {
        let space = self.space(layer)?;
        for s in shapes {
            let cut = matches!(s.layer, Layer::DiffCut | Layer::PolyCut | Layer::TapCut);
            // an mcon may stack exactly on a licon, never partly over one
            if layer == Layer::Mcon && cut && s.rect.overlaps(rect) && s.rect != *rect {
                return Some(s.net.clone().unwrap_or_default());
            }
            if s.layer != layer {
                continue;
            }
            if s.rect != *rect && rect.too_close(&s.rect, space) && (layer == Layer::Mcon || s.net.as_deref() != Some(net)) {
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

    /// True where a drawn shape could keep this one out or stand too near it: a cut under an mcon, or a shape of
    /// the same layer within spacing.
    fn near(&self, s: &Shape, layer: Layer, rect: &Rect) -> bool {
        let cut = matches!(s.layer, Layer::DiffCut | Layer::PolyCut | Layer::TapCut);
        (layer == Layer::Mcon && cut && s.rect.overlaps(rect)) || (s.layer == layer && self.space(layer).is_some_and(|space| rect.too_close(&s.rect, space)))
    }

    /// Whether each net may use each item among the cell's own shapes.
    pub(super) fn free_items(&self, universe: &Universe, nets: &[Net]) -> Vec<Vec<bool>> {
        let mut rows = vec![Vec::with_capacity(universe.items.len()); nets.len()];
        for &item in &universe.items {
            let shapes = self.shapes_of(item);
            let near: Vec<&Shape> = self.shapes.iter().filter(|s| shapes.iter().any(|(layer, rect)| self.near(s, *layer, rect))).collect();
            for (row, (net, _, _)) in rows.iter_mut().zip(nets) {
                let free = shapes.iter().all(|(layer, rect)| {
                    self.blocker_among(near.iter().copied(), *layer, rect, net).is_none() && self.fillable_among(near.iter().copied(), *layer, rect, net)
                });
                row.push(free);
            }
        }
        rows
    }

    /// False where the shape would stand too near a piece of its own net and another net holds the gap between.
    pub(super) fn fillable(&self, layer: Layer, rect: &Rect, net: &str) -> bool {
        self.fillable_among(&self.shapes, layer, rect, net)
    }

    fn fillable_among<'s>(&self, shapes: impl IntoIterator<Item = &'s Shape>, layer: Layer, rect: &Rect, net: &str) -> bool {
        let Some(space) = self.space(layer).filter(|_| layer != Layer::Mcon) else { return true };
        shapes.into_iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).all(|s| {
            s.rect.touches(rect) || !s.rect.too_close(rect, space) || self.blocker(layer, &bridge(&s.rect, rect), net).is_none()
        })
    }

    pub(super) fn inside(&self, node: Node) -> bool {
        let (_, i, k) = node;
        i >= 1 && i <= 2 * self.sites - 1 && k >= self.t.first_track && k <= self.t.last_track
    }

    /// The met1 enclosure of an mcon across and along: on the edge gate columns the longer enclosure (m1.5) runs
    /// up and down, which keeps the pad clear of the neighbouring cell's.
    pub(super) fn pad(&self, i: i64) -> (Nm, Nm) {
        let t = self.t;
        if i == 1 || i == 2 * self.sites - 1 {
            (t.m1_across, t.m1_along)
        } else {
            (t.m1_along, t.m1_across)
        }
    }

    pub(super) fn via_column(&self, i: i64) -> bool {
        i >= 1 && i <= 2 * self.sites - 1
    }

    pub(super) fn node_item(node: Node) -> Item {
        if node.0 == Plane::Li {
            Item::LiNode(node.1, node.2)
        } else {
            Item::M1Node(node.1, node.2)
        }
    }

    pub(super) fn moves(&self, node: Node, pin: bool) -> impl Iterator<Item = (Node, Item, u32)> + '_ {
        let lone = |i: i64, k: i64| if pin && (self.charge_stacked || !self.stacked_single(i, k)) { VIA.saturating_add(self.lone_via) } else { VIA };
        let (plane, i, k) = node;
        let out = if plane == Plane::Li {
            [
                ((Plane::Li, i + 1, k), Item::LiRight(i, k), LI_STEP),
                ((Plane::Li, i - 1, k), Item::LiRight(i - 1, k), LI_STEP),
                ((Plane::Li, i, k + 1), Item::LiUp(i, k), LI_RISE),
                ((Plane::Li, i, k - 1), Item::LiUp(i, k - 1), LI_RISE),
                ((Plane::Met1, i, k), Item::Via(i, k), lone(i, k)),
                ((Plane::Met1, i, k), Item::ViaPair(i, k), VIA),
                ((Plane::Met1, i, k), Item::ViaPair(i, k - 1), VIA),
            ]
        } else {
            [
                ((Plane::Met1, i + 1, k), Item::M1Right(i, k), M1_STEP),
                ((Plane::Met1, i - 1, k), Item::M1Right(i - 1, k), M1_STEP),
                ((Plane::Met1, i, k + 1), Item::M1Up(i, k), M1_RISE),
                ((Plane::Met1, i, k - 1), Item::M1Up(i, k - 1), M1_RISE),
                ((Plane::Li, i, k), Item::Via(i, k), lone(i, k)),
                ((Plane::Li, i, k), Item::ViaPair(i, k), VIA),
                ((Plane::Li, i, k), Item::ViaPair(i, k - 1), VIA),
            ]
        };
        out.into_iter().filter(|(next, item, _)| {
            self.inside(*next) && match *item {
                Item::ViaPair(i, k) => self.via_column(i) && self.inside((Plane::Li, i, k + 1)),
                Item::Via(i, _) => self.via_column(i),
                _ => true,
            }
        })
    }

    pub(super) fn place(&mut self, item: Item, net: &str) {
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
    pub(super) fn pin_items(&self, i: i64, low: i64) -> Vec<Item> {
        vec![Item::LiNode(i, low), Item::LiNode(i, low + 1), Item::LiUp(i, low), Item::Access(i, low), Item::Access(i, low + 1)]
    }

    pub(super) fn pin_strip(&self, i: i64, low: i64) -> Rect {
        let h = self.t.li_width / 2;
        Rect::new(self.x(i) - h, self.y(low) - h, self.x(i) + h, self.y(low + 1) + h)
    }

    pub fn universe(&self) -> Universe {
        let t = self.t;
        let mut items = Vec::new();
        for k in t.first_track..=t.last_track {
            for i in 0..=2 * self.sites {
                for (plane, item) in [(Plane::Li, Item::LiNode(i, k)), (Plane::Met1, Item::M1Node(i, k))] {
                    if self.inside((plane, i, k)) {
                        items.push(item);
                    }
                }
                for (from, to, item) in [
                    ((Plane::Li, i, k), (Plane::Li, i + 1, k), Item::LiRight(i, k)),
                    ((Plane::Li, i, k), (Plane::Li, i, k + 1), Item::LiUp(i, k)),
                    ((Plane::Met1, i, k), (Plane::Met1, i + 1, k), Item::M1Right(i, k)),
                    ((Plane::Met1, i, k), (Plane::Met1, i, k + 1), Item::M1Up(i, k)),
                    ((Plane::Met1, i, k), (Plane::Li, i, k), Item::Via(i, k)),
                    ((Plane::Met1, i, k), (Plane::Li, i, k + 1), Item::ViaPair(i, k)),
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
        let columns = 2 * self.sites + 1;
        let tracks = t.last_track + 2;
        let mut universe = Universe { sites: self.sites, items: Vec::new(), slots: vec![NONE; (KINDS * columns * tracks) as usize], columns, tracks, conflicts: Vec::new() };
        for (n, &item) in items.iter().enumerate() {
            let slot = universe.slot(item).expect("every item lies on the grid");
            universe.slots[slot] = n as u32;
        }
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
        universe.items = items;
        universe.conflicts = conflicts;
        universe
    }
}
