use crate::fold::Finger;
use crate::geom::Rect;
use crate::netlist::{Kind, Subckt};
use crate::order::Aligned;
use crate::template::{Nm, Template};
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Pwell,
    Ndiff,
    Pdiff,
    Ptap,
    Ntap,
    Poly,
    DiffCut,
    TapCut,
    PolyCut,
    Li,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
}

#[derive(Debug, Clone)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A fixed piece of a net that routing must join: its li1 shape and the grid nodes that lie on it.
#[derive(Debug, Clone)]
pub struct Terminal {
    pub net: String,
    pub what: String,
    pub nodes: Vec<(i64, i64)>,
}

/// What a cut joins, which decides whether the contact study's bound judges it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Connection {
    /// licons on diffusion or tap
    Diffusion,
    /// licons on a poly contact pad
    Poly,
    /// mcons on a net that reaches a pin
    Pin,
    /// mcons on a net inside the cell
    Inner,
}

impl Connection {
    pub fn name(self) -> &'static str {
        match self {
            Connection::Diffusion => "diffusion",
            Connection::Poly => "poly",
            Connection::Pin => "pin",
            Connection::Inner => "inner",
        }
    }

    /// Whether the 90% bound of the contact study counts this kind.
    pub fn bound(self) -> bool {
        matches!(self, Connection::Diffusion | Connection::Pin)
    }
}

/// A connection by licons or mcons: whether the template gives it room for two cuts, and how many it got.
#[derive(Debug, Clone)]
pub struct Cut {
    pub kind: Connection,
    pub layer: &'static str,
    pub rule: &'static str,
    pub net: String,
    pub x: Nm,
    pub y: Nm,
    pub room: bool,
    pub cuts: usize,
    pub reason: String,
}

/// A place where a relaxed rule could not be held, at the kit's value or between the two.
#[derive(Debug, Clone)]
pub struct Relaxed {
    pub layer: &'static str,
    pub rule: &'static str,
    pub x: Nm,
    pub y: Nm,
    pub reason: String,
}

#[derive(Debug, Clone)]
pub struct Drawn {
    pub relaxed: Vec<Relaxed>,
    pub sites: i64,
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
    pub cuts: Vec<Cut>,
    pub gate_columns: BTreeMap<i64, String>,
}

impl Drawn {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|n| n.to_string()) });
    }

    pub fn width(&self, t: &Template) -> Nm {
        self.sites * t.site
    }
}

pub fn frame(t: &Template, sites: i64, tap: bool) -> Drawn {
    let mut d = Drawn { relaxed: Vec::new(), sites, shapes: Vec::new(), terminals: Vec::new(), cuts: Vec::new(), gate_columns: BTreeMap::new() };
    let w = sites * t.site;
    let (hm, hl) = (t.rail_met1 / 2, t.rail_li / 2);
    for (net, y) in [("VGND", 0), ("VPWR", t.height)] {
        d.add(Layer::Met1, Rect::new(0, y - hm, w, y + hm), Some(net));
        d.add(Layer::Li, Rect::new(0, y - hl, w, y + hl), Some(net));
        for k in 0..sites {
            d.add(Layer::Mcon, Rect::around(t.gate_x(k), y, t.mcon / 2, t.mcon / 2), Some(net));
        }
    }
    let o = t.nwell_overhang;
    d.add(Layer::Nwell, Rect::new(-o, t.nwell_bottom, w + o, t.nwell_top), Some("VPB"));
    d.add(Layer::Pwell, Rect::around(t.gate_x(0), 0, t.licon / 2, t.licon / 2), Some("VNB"));
    if tap {
        // each tap keeps only its own implant, in a window round it; the strips left at the rails are a full
        // implant width, so they meet the neighbours and flipped rows as a logic cell's implants do
        let e = t.rules["nsd.5a"].used;
        let (p0, p1) = (t.ptap.0 - e, t.ptap.1 + e);
        let (n0, n1) = (t.ntap.0 - e, t.ntap.1 + e);
        debug_assert!(n0 >= p1);
        d.add(Layer::Nsdm, Rect::new(0, 0, w, p0), None);
        d.add(Layer::Psdm, Rect::new(0, p0, w, p1), None);
        d.add(Layer::Nsdm, Rect::new(0, p1, w, n1), None);
        d.add(Layer::Psdm, Rect::new(0, n1, w, t.height), None);
    } else {
        d.add(Layer::Nsdm, Rect::new(0, 0, w, t.implant), None);
        d.add(Layer::Psdm, Rect::new(0, t.implant, w, t.height), None);
    }
    d
}

/// The fill cell: rails, wells and full-width implants of one site, with no device and no tap
pub fn fill(t: &Template) -> Drawn {
    frame(t, 1, false)
}

/// The tap cell: a ptap and an ntap column on the site centre, each with two licons and li1 to its rail.
pub fn tap(t: &Template) -> Drawn {
    let mut d = frame(t, 1, true);
    let x = t.gate_x(0);
    let half = t.tap_width / 2;
    for (layer, net, (y0, y1), rail) in [(Layer::Ptap, "VGND", t.ptap, 0), (Layer::Ntap, "VPWR", t.ntap, t.height)] {
        d.add(layer, Rect::new(x - half, y0, x + half, y1), Some(net));
        let end = t.rule("licon.7");
        let first = y0 + end;
        let second = y1 - end - t.licon;
        for y in [first, second] {
            d.add(Layer::TapCut, Rect::new(x - t.licon / 2, y, x + t.licon / 2, y + t.licon), Some(net));
        }
        let li = Rect::new(x - t.li_width / 2, first - t.li_end, x + t.li_width / 2, second + t.licon + t.li_end);
        d.add(Layer::Li, li.hull(&Rect::new(li.x0, rail, li.x1, rail)), Some(net));
        d.cuts.push(Cut {
            kind: Connection::Diffusion,
            layer: "licon",
            rule: "licon.2",
            net: net.to_string(),
            x,
            y: (first + second + t.licon) / 2,
            room: true,
            cuts: 2,
            reason: String::new(),
        });
    }
    d
}

struct Node {
    net: String,
    contacts: Vec<i64>,
    width: Nm,
}

/// The gate column of every slot of one chain.
fn chain_columns(aligned: &Aligned, kind: Kind, chain: usize) -> Vec<i64> {
    let order = if kind == Kind::N { &aligned.n } else { &aligned.p };
    (0..order.chains[chain].len())
        .map(|p| {
            let k = aligned.columns.iter().position(|col| if kind == Kind::N { col.n == Some((chain, p)) } else { col.p == Some((chain, p)) });
            k.expect("every slot has a column") as i64 + 1
        })
        .collect()
}

fn row_nodes(fingers: &[Finger], aligned: &Aligned, kind: Kind) -> Vec<Node> {
    let order = if kind == Kind::N { &aligned.n } else { &aligned.p };
    let mut nodes = Vec::new();
    for (c, chain) in order.chains.iter().enumerate() {
        let at = chain_columns(aligned, kind, c);
        let mut current = Node { net: chain[0].left.clone(), contacts: vec![at[0]], width: fingers[chain[0].finger].w };
        for (p, slot) in chain.iter().enumerate() {
            let k = at[p];
            let w = fingers[slot.finger].w;
            current.width = current.width.min(w);
            if p > 0 {
                // stretched columns between two gates of one chain
                for j in at[p - 1] + 1..=k {
                    if !current.contacts.contains(&j) {
                        current.contacts.push(j);
                    }
                }
            }
            nodes.push(std::mem::replace(&mut current, Node { net: slot.right.clone(), contacts: vec![k + 1], width: w }));
        }
        nodes.push(current);
    }
    nodes
}

pub fn transistors(t: &Template, cell: &Subckt, fingers: &[Finger], aligned: &Aligned) -> Drawn {
    let sites = aligned.sites() as i64;
    let mut d = frame(t, sites, false);
    let ports: Vec<&str> = cell.ports.iter().map(|s| s.as_str()).collect();
    let nodes_n = row_nodes(fingers, aligned, Kind::N);
    let nodes_p = row_nodes(fingers, aligned, Kind::P);
    let mut uses: BTreeMap<&str, usize> = BTreeMap::new();
    for node in nodes_n.iter().chain(nodes_p.iter()) {
        *uses.entry(node.net.as_str()).or_default() += 1;
    }
    for f in fingers {
        *uses.entry(f.gate.as_str()).or_default() += 1;
    }

    // diffusion: each gate at its own width, chain ends, and the joints between neighbouring gates
    let reach = t.licon / 2 + t.diff_end;
    let overhang = t.rules["poly.7"].kit;
    for kind in [Kind::N, Kind::P] {
        let order = if kind == Kind::N { &aligned.n } else { &aligned.p };
        for (ch, chain) in order.chains.iter().enumerate() {
            let gates: Vec<(i64, Nm)> = chain_columns(aligned, kind, ch).into_iter().zip(chain).map(|(k, slot)| (k, fingers[slot.finger].w)).collect();
            for &(k, w) in &gates {
                let (layer, y0, y1) = diffusion_span(t, kind, w);
                d.add(layer, Rect::new(t.contact_x(k), y0, t.contact_x(k + 1), y1), None);
            }
            let (k0, w0) = gates[0];
            let (layer, y0, y1) = diffusion_span(t, kind, w0);
            d.add(layer, Rect::new(t.contact_x(k0) - reach, y0, t.contact_x(k0), y1), None);
            let (kn, wn) = gates[gates.len() - 1];
            let (layer, y0, y1) = diffusion_span(t, kind, wn);
            d.add(layer, Rect::new(t.contact_x(kn + 1), y0, t.contact_x(kn + 1) + reach, y1), None);
            for pair in gates.windows(2) {
                let ((k1, w1), (k2, w2)) = (pair[0], pair[1]);
                if k2 > k1 + 1 {
                    let (layer, y0, y1) = diffusion_span(t, kind, w1.max(w2));
                    d.add(layer, Rect::new(t.contact_x(k1 + 1), y0, t.contact_x(k2), y1), None);
                } else if w1 != w2 {
                    // a step between gates on one contact: the wide one gets the kit's poly.7, the narrow one poly.4
                    let x = t.contact_x(k2);
                    let gate_edge = t.site / 2 - t.gate_length / 2;
                    let reach_wide = overhang - gate_edge;
                    let narrow_space = gate_edge - reach_wide;
                    let (layer, y0, y1) = diffusion_span(t, kind, w1.max(w2));
                    let rect = if w1 > w2 { Rect::new(x, y0, x + reach_wide, y1) } else { Rect::new(x - reach_wide, y0, x, y1) };
                    d.add(layer, rect, None);

                    // both spots sit on the part of the wide diffusion that stands past the narrow one
                    let (_, n0, n1) = diffusion_span(t, kind, w1.min(w2));
                    let step_y = if kind == Kind::N { (n1 + y1) / 2 } else { (y0 + n0) / 2 };
                    let toward_narrow = if w1 > w2 { 1 } else { -1 };
                    let widths = format!("gates of {:.3} and {:.3} um share this contact", w1 as f64 / 1000.0, w2 as f64 / 1000.0);
                    d.relaxed.push(Relaxed {
                        layer: "diff",
                        rule: "poly.7",
                        x: x + toward_narrow * (reach_wide - gate_edge) / 2,
                        y: step_y,
                        reason: format!("{widths}; the wider one's diffusion ends {:.3} um past its gate (kit poly.7)", overhang as f64 / 1000.0),
                    });
                    d.relaxed.push(Relaxed {
                        layer: "poly",
                        rule: "poly.4",
                        x: x + toward_narrow * (reach_wide + gate_edge) / 2,
                        y: step_y,
                        reason: format!("{widths}; the narrower gate's poly is {:.3} um from the wider one's diffusion end", narrow_space as f64 / 1000.0),
                    });
                }
            }
        }
    }
    for (kind, nodes) in [(Kind::N, &nodes_n), (Kind::P, &nodes_p)] {
        for node in nodes.iter() {
            let first = *node.contacts.first().unwrap();
            let joined = ports.contains(&node.net.as_str()) || uses[node.net.as_str()] > 1;
            if joined {
                contact(&mut d, t, kind, node, first);
            }
        }
    }

    // gates, poly contacts and their pads
    for (c, column) in aligned.columns.iter().enumerate() {
        let k = c as i64 + 1;
        let gate = match (column.n, column.p) {
            (Some((ch, p)), _) => &fingers[aligned.n.chains[ch][p].finger].gate,
            (None, Some((ch, p))) => &fingers[aligned.p.chains[ch][p].finger].gate,
            (None, None) => continue,
        };
        d.gate_columns.insert(k, gate.clone());
    }
    let columns = d.gate_columns.clone();
    for (&k, gate) in &columns {
        let c = (k - 1) as usize;
        let x = t.gate_x(k);
        let alone = !columns.contains_key(&(k - 1)) && !columns.contains_key(&(k + 1));
        let rows: Vec<Nm> = if alone { vec![t.pc_low, t.pc_high] } else if k % 2 == 0 { vec![t.pc_low] } else { vec![t.pc_high] };
        let pad = Rect::new(x - t.licon / 2 - t.pad_x, rows[0] - t.pad_y, x + t.licon / 2 + t.pad_x, rows[rows.len() - 1] + t.licon + t.pad_y);
        // the pad's li1 encloses its licons left and right only, so that it keeps li.3 from two-licon contacts
        let pad_li = Rect::new(x - t.licon / 2 - t.li_end, rows[0], x + t.licon / 2 + t.li_end, rows[rows.len() - 1] + t.licon);
        let mut bottom = pad.y0;
        let mut top = pad.y1;
        if aligned.columns[c].n.is_some() {
            bottom = t.ndiff_bottom - t.end_cap;
        }
        if aligned.columns[c].p.is_some() {
            top = t.pdiff_top + t.end_cap;
        }
        d.add(Layer::Poly, Rect::new(x - t.gate_length / 2, bottom.min(pad.y0), x + t.gate_length / 2, top.max(pad.y1)), Some(gate));
        d.add(Layer::Poly, pad, Some(gate));
        for &y in &rows {
            d.add(Layer::PolyCut, Rect::new(x - t.licon / 2, y, x + t.licon / 2, y + t.licon), Some(gate));
        }
        d.add(Layer::Li, pad_li, Some(gate));
        let i = 2 * k + 1;
        // a node within li.3 of the pad's li1 joins it through the notch that routing fills
        let reach = t.rule("li.3");
        let nodes: Vec<(i64, i64)> = (t.first_track..=t.last_track)
            .filter(|&track| {
                let y = t.track_y(track);
                y + t.li_width / 2 > pad_li.y0 - reach && y - t.li_width / 2 < pad_li.y1 + reach
            })
            .map(|track| (i, track))
            .collect();
        d.terminals.push(Terminal { net: gate.clone(), what: format!("poly contact at x={:.3}", x as f64 / 1000.0), nodes });
        d.cuts.push(Cut {
            kind: Connection::Poly,
            layer: "licon",
            rule: "licon.2",
            net: gate.clone(),
            x,
            y: (pad.y0 + pad.y1) / 2,
            room: alone,
            cuts: rows.len(),
            reason: if alone { String::new() } else { "neighbouring gate columns take the other contact row".into() },
        });
    }
    d
}

fn diffusion_span(t: &Template, kind: Kind, w: Nm) -> (Layer, Nm, Nm) {
    match kind {
        Kind::N => (Layer::Ndiff, t.ndiff_bottom, t.ndiff_bottom + w),
        Kind::P => (Layer::Pdiff, t.pdiff_top - w, t.pdiff_top),
    }
}

fn contact(d: &mut Drawn, t: &Template, kind: Kind, node: &Node, j: i64) {
    let x = t.contact_x(j);
    let room = t.room(kind, node.width);
    let licons = if kind == Kind::N { &t.n_licon } else { &t.p_licon };
    let bottoms: Vec<Nm> = if room { licons.clone() } else { vec![licons[0]] };
    for &y in &bottoms {
        d.add(Layer::DiffCut, Rect::new(x - t.licon / 2, y, x + t.licon / 2, y + t.licon), Some(&node.net));
    }
    let low = *bottoms.iter().min().unwrap();
    let high = *bottoms.iter().max().unwrap() + t.licon;
    let mut li = Rect::new(x - t.li_width / 2, low - t.li_end, x + t.li_width / 2, high + t.li_end);
    let rail = match (kind, node.net.as_str()) {
        (Kind::N, "VGND") => Some(0),
        (Kind::P, "VPWR") => Some(t.height),
        _ => None,
    };
    if let Some(y) = rail {
        li = li.hull(&Rect::new(li.x0, y, li.x1, y));
    }
    d.add(Layer::Li, li, Some(&node.net));
    let i = 2 * j;
    let nodes: Vec<(i64, i64)> = (t.first_track..=t.last_track)
        .filter(|&k| {
            let y = t.track_y(k);
            y - t.li_width / 2 >= li.y0 && y + t.li_width / 2 <= li.y1
        })
        .map(|k| (i, k))
        .collect();
    d.terminals.push(Terminal { net: node.net.clone(), what: format!("{:?} diffusion contact at x={:.3}", kind, x as f64 / 1000.0), nodes });
    let reason = if room {
        String::new()
    } else {
        let double = if kind == Kind::N { t.n_double } else { t.p_double };
        format!("a {} of {:.3} um meets this contact, under the two-licon width of {:.3} um", if kind == Kind::N { "nfet" } else { "pfet" }, node.width as f64 / 1000.0, double as f64 / 1000.0)
    };
    d.cuts.push(Cut { kind: Connection::Diffusion, layer: "licon", rule: "licon.2", net: node.net.clone(), x, y: (low + high) / 2, room, cuts: bottoms.len(), reason });
}
