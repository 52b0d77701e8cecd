use super::*;

impl Grid<'_> {
    /// Lee wavefront (or A*, on the same grid and costs) from the tree to the nearest target. Each item costs its
    /// length, a via its charge, and an item near another net's wire the present and past price of sharing.
    #[allow(clippy::too_many_arguments)]
    pub(super) fn search(
        &self,
        universe: &Universe,
        state: &Negotiation,
        allowed: &[bool],
        net: usize,
        tree: &BTreeSet<Node>,
        targets: &BTreeMap<Node, Target>,
        pin: bool,
        how: Search,
    ) -> Option<(Vec<usize>, Vec<Node>, Target, u32)> {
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
        let price = |id: usize, base: u32| -> Option<u32> { allowed[id].then(|| base.saturating_add(state.congestion(id, net))) };
        // distances and the way back are kept by node item number, whose order is that of the nodes, so ties
        // break as they would by node
        let node_id = |node: Node| universe.id(Self::node_item(node));
        let node_of = |id: usize| match universe.items[id] {
            Item::LiNode(i, k) => (Plane::Li, i, k),
            Item::M1Node(i, k) => (Plane::Met1, i, k),
            other => unreachable!("{other:?} is no node"),
        };
        let mut dist = vec![u32::MAX; universe.items.len()];
        let mut back = vec![(NONE, NONE); universe.items.len()];
        let mut heap = BinaryHeap::new();
        for &n in tree {
            let Some(id) = node_id(n) else { continue };
            dist[id] = 0;
            heap.push(Reverse((guess(n), 0u32, id)));
        }
        while let Some(Reverse((_, d, at))) = heap.pop() {
            if d > dist[at] {
                continue;
            }
            let node = node_of(at);
            if let Some(&reached) = targets.get(&node) {
                let mut path = Vec::new();
                let mut nodes = vec![node];
                let mut here = at;
                while back[here].0 != NONE {
                    let (prev, step) = back[here];
                    path.push(step as usize);
                    nodes.push(node_of(prev as usize));
                    here = prev as usize;
                }
                for &n in &nodes {
                    if let Some(id) = node_id(n) {
                        path.push(id);
                    }
                }
                return Some((path, nodes, reached, d));
            }
            for (next, step, base) in self.moves(node, pin) {
                let (Some(step_id), Some(next_id)) = (universe.id(step), node_id(next)) else { continue };
                let (Some(step_cost), Some(node_cost)) = (price(step_id, base), price(next_id, 0)) else { continue };
                let nd = d.saturating_add(step_cost).saturating_add(node_cost);
                if dist[next_id] <= nd {
                    continue;
                }
                dist[next_id] = nd;
                back[next_id] = (at as u32, step_id as u32);
                heap.push(Reverse((nd.saturating_add(guess(next)), nd, next_id)));
            }
        }
        None
    }
}
