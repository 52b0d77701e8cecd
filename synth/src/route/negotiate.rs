use super::*;

impl Grid<'_> {
    /// Routes every net, letting nets share grid items at a rising price and ripping each up in turn (negotiated
    /// congestion), for at most `passes` passes; then pairs the mcons and fills notches.
    pub fn route(&mut self, nets: &[Net], passes: usize, how: Search) -> Result<Routed, Failure> {
        let universe = self.universe();
        let allowed = self.allowed(&universe, nets);
        self.route_with(&universe, allowed, nets, passes, how)
    }

    /// The items each net may use among the cell's own shapes, before any net is routed.
    pub fn allowed(&self, universe: &Universe, nets: &[Net]) -> Vec<Vec<bool>> {
        self.free_items(universe, nets)
    }

    /// Routes on a universe and clearances made once for the placement, which every routing variant shares.
    pub fn route_with(&mut self, universe: &Universe, mut allowed: Vec<Vec<bool>>, nets: &[Net], passes: usize, how: Search) -> Result<Routed, Failure> {
        assert_eq!(universe.sites, self.sites, "a universe of another width");
        self.shapes.truncate(self.fixed);
        self.cuts.clear();
        self.keepouts.clear();
        if passes == 0 {
            let net = nets.first().map(|n| n.0.clone()).unwrap_or_default();
            return Err(Failure { reason: format!("{net} is not routed after 0 passes, since none is allowed"), net, overlaps: None, blocked: None });
        }
        // a terminal with one usable node will hold that node whatever happens, so no other net may come near it
        let mut held = Vec::new();
        for (n, (_, groups, _)) in nets.iter().enumerate() {
            for nodes in groups {
                let usable: Vec<usize> = nodes.iter().filter_map(|&(i, k)| universe.id(Item::LiNode(i, k))).filter(|&id| allowed[n][id]).collect();
                if let [only] = usable[..] {
                    held.push((n, only));
                }
            }
        }
        for (n, id) in held {
            for &c in &universe.conflicts[id] {
                for (m, row) in allowed.iter_mut().enumerate() {
                    if m != n {
                        row[c] = false;
                    }
                }
            }
        }
        let mut state = Negotiation {
            near: vec![0; universe.items.len() * nets.len()],
            nets: nets.len(),
            holders: vec![0; universe.items.len()],
            history: vec![0; universe.items.len()],
            routes: vec![BTreeSet::new(); nets.len()],
            pins: vec![None; nets.len()],
            present: 1,
        };
        let mut worst = String::new();
        let mut fewest = (usize::MAX, 0);
        // after the first pass only the nets that overlap another are ripped up, unless the variant asks for all
        let mut reroute = vec![true; nets.len()];
        let mut last_notch: Option<Failure> = None;
        for pass in 1..=passes {
            for (n, (net, groups, pin)) in nets.iter().enumerate() {
                if !reroute[n] {
                    continue;
                }
                state.release(universe, n);
                let (items, pin_rect) = self
                    .route_net(universe, &state, &allowed[n], n, groups, *pin, how)
                    .map_err(|reason| Failure { net: net.clone(), reason, overlaps: None, blocked: None })?;
                state.take(universe, n, &items);
                state.routes[n] = items;
                state.pins[n] = pin_rect;
            }
            let mut clashes: BTreeMap<usize, usize> = BTreeMap::new();
            for (n, route) in state.routes.iter().enumerate() {
                for &item in route {
                    if state.occupied(item, n) > 0 {
                        state.history[item] += 1;
                        *clashes.entry(n).or_default() += 1;
                    }
                }
            }
            if clashes.is_empty() {
                for (n, route) in state.routes.iter().enumerate() {
                    for &item in route {
                        self.place(universe.items[item], &nets[n].0);
                        if let Item::Access(..) = universe.items[item] {
                            let (_, pad) = self.shapes_of(universe.items[item])[0];
                            self.keepouts.push((pad, nets[n].0.clone()));
                        }
                    }
                }
                for (net, _, pin) in nets {
                    self.double_net(net, *pin);
                }
                let failure = match self.check_vias().and_then(|_| self.close_notches()).and_then(|_| self.close_outlines()) {
                    Ok(_) => {
                        let pins = nets.iter().zip(&state.pins).filter_map(|((net, _, _), pin)| pin.map(|r| (net.clone(), r))).collect();
                        let cost = state.routes.iter().flatten().map(|&item| base_cost(universe.items[item])).sum();
                        return Ok(Routed { pins, passes: pass, cost });
                    }
                    Err(failure) => failure,
                };

                // a fill that another net keeps out, or two mcons of one net too close, is priced as an overlap of
                // the items beside it and both nets are routed again, since the negotiation sees other nets only
                let Some((layer, place, other)) = failure.blocked.clone().filter(|_| self.reprice_fills) else { return Err(failure) };
                if pass == passes {
                    return Err(failure.after(pass));
                }
                self.shapes.truncate(self.fixed);
                self.cuts.clear();
                self.keepouts.clear();
                let reach = self.space(layer).unwrap_or(0) + self.t.track_pitch;
                let mut priced = 0;
                for (n, (net, _, _)) in nets.iter().enumerate() {
                    if *net != failure.net && *net != other {
                        continue;
                    }
                    let beside: Vec<usize> = state.routes[n]
                        .iter()
                        .copied()
                        .filter(|&item| self.shapes_of(universe.items[item]).iter().any(|(l, rect)| *l == layer && rect.too_close(&place, reach)))
                        .collect();
                    priced += beside.len();
                    for item in beside {
                        state.history[item] += NOTCH_PRICE;
                    }
                    clashes.insert(n, 1);
                }
                // where only the drawn shapes and the supplies stand beside the place, routing again cannot move it
                if priced == 0 {
                    return Err(failure);
                }
                last_notch = Some(failure);
            } else {
                last_notch = None;
            }
            reroute = (0..nets.len()).map(|n| self.rip_all || clashes.contains_key(&n)).collect();
            let (&n, _) = clashes.iter().max_by_key(|(&n, &c)| (c, std::cmp::Reverse(n))).unwrap();
            worst = nets[n].0.clone();
            state.present = (state.present * 3 / 2 + 1).min(MOST_PRESENT);

            // a negotiation that has not lowered its overlaps for STALL passes is given up
            let overlaps: usize = clashes.values().sum();
            if overlaps < fewest.0 {
                fewest = (overlaps, pass);
            } else if pass - fewest.1 >= STALL {
                if let Some(failure) = last_notch {
                    return Err(failure.after(pass));
                }
                return Err(Failure { net: worst.clone(), reason: format!("{worst} still overlaps another net after {pass} passes, the last {STALL} without fewer overlaps"), overlaps: Some(fewest.0), blocked: None });
            }
        }
        if let Some(failure) = last_notch {
            return Err(failure.after(passes));
        }
        Err(Failure { net: worst.clone(), reason: format!("{worst} still overlaps another net after {passes} passes"), overlaps: Some(fewest.0), blocked: None })
    }

    pub(super) fn route_net(
        &self,
        universe: &Universe,
        state: &Negotiation,
        allowed: &[bool],
        net: usize,
        groups: &[Vec<(i64, i64)>],
        pin: bool,
        how: Search,
    ) -> Result<(BTreeSet<usize>, Option<Rect>), String> {
        let node_id = |node: Node| universe.id(Self::node_item(node));
        // a terminal's grid nodes stretch its li1, so only those clear of other nets may be used
        let groups: Vec<Vec<(i64, i64)>> = groups
            .iter()
            .map(|nodes| nodes.iter().copied().filter(|&(i, k)| node_id((Plane::Li, i, k)).is_some_and(|id| allowed[id])).collect())
            .collect();
        if groups.iter().any(|g| g.is_empty()) {
            return Err("a terminal has no routing node clear of other nets".into());
        }
        let mut items: BTreeSet<usize> = BTreeSet::new();
        let mut tree: BTreeSet<Node> = BTreeSet::new();
        let mut joined = vec![false; groups.len()];
        let mut pin_rect = None;
        let strip_ids = |i: i64, low: i64| -> Option<Vec<usize>> { self.pin_items(i, low).iter().map(|&item| universe.id(item)).collect() };
        // with own_pins, an input's pin goes on one of its own gate columns where a strip is clear, the least
        // congested first; otherwise the search finds the nearest clear strip
        if pin && self.own_pins {
            let own: BTreeSet<i64> = groups.iter().flatten().map(|&(i, _)| i).filter(|i| i % 2 == 1).collect();
            let choice = own
                .iter()
                .flat_map(|&i| self.t.pin_low.iter().map(move |&low| (i, low)))
                .filter_map(|(i, low)| {
                    let ids = strip_ids(i, low).filter(|ids| ids.iter().all(|&id| allowed[id]))?;
                    Some((ids.iter().map(|&id| state.congestion(id, net) as u64).sum::<u64>(), i, low, ids))
                })
                .min_by_key(|(shared, i, low, _)| (*shared, if self.pins_right { -*i } else { *i }, *low));
            if let Some((_, i, low, ids)) = choice {
                items.extend(ids);
                tree.extend([(Plane::Li, i, low), (Plane::Li, i, low + 1)]);
                pin_rect = Some(self.pin_strip(i, low));
            }
        }
        // the tree grows from the pin where it was placed, else from the first terminal
        if tree.is_empty() {
            if let Some(first) = groups.first() {
                tree.extend(first.iter().map(|&(i, k)| (Plane::Li, i, k)));
                joined[0] = true;
            }
        }
        loop {
            for (g, nodes) in groups.iter().enumerate() {
                if !joined[g] && nodes.iter().any(|&(i, k)| tree.contains(&(Plane::Li, i, k))) {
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
            let mut targets: BTreeMap<Node, Target> = BTreeMap::new();
            let mut strips: BTreeMap<Node, (i64, i64)> = BTreeMap::new();
            for (g, nodes) in groups.iter().enumerate() {
                if !joined[g] {
                    for &(i, k) in nodes {
                        targets.insert((Plane::Li, i, k), Target::Terminal(g));
                    }
                }
            }
            if pin_open {
                // a free strip if there is one, else one that another net holds for now
                for shared in [false, true] {
                    for i in (1..2 * self.sites).step_by(2) {
                        for &low in &self.t.pin_low {
                            let Some(strip) = strip_ids(i, low) else { continue };
                            if strip.iter().all(|&id| allowed[id] && (shared || state.occupied(id, net) == 0)) {
                                for k in [low, low + 1] {
                                    targets.entry((Plane::Li, i, k)).or_insert(Target::Pin);
                                    strips.entry((Plane::Li, i, k)).or_insert((i, low));
                                }
                            }
                        }
                    }
                    if targets.values().any(|&g| g == Target::Pin) {
                        break;
                    }
                }
            }
            if tree.is_empty() {
                let Some((&node, _)) = targets.iter().next() else { return Err("no free pin column".into()) };
                tree.insert(node);
            }
            let Some((path, nodes, reached, _)) = self.search(universe, state, allowed, net, &tree, &targets, pin, how) else {
                let what = if targets.values().all(|&g| g == Target::Pin) { "its pin" } else { "all of its terminals" };
                return Err(format!("no path joins {what}"));
            };
            items.extend(path);
            tree.extend(nodes.iter().copied());
            if reached == Target::Pin {
                let (i, low) = strips[&nodes[0]];
                items.extend(self.pin_items(i, low).iter().filter_map(|&item| universe.id(item)));
                tree.extend([(Plane::Li, i, low), (Plane::Li, i, low + 1)]);
                pin_rect = Some(self.pin_strip(i, low));
            }
        }
    }
}
