use super::{line, share, table, um, wrap};
use crate::error::{Error, Result};
use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use toml::Spanned;

pub const KIT_PAIRS: [(&str, &str); 3] = [
    ("ncl_inv_1", "sky130_fd_sc_hd__inv_1"),
    ("ncl_th12_1", "sky130_fd_sc_hd__or2_1"),
    ("ncl_th22_1", "sky130_fd_sc_hd__maj3_1"),
];

pub const KIT_KEY: &str = "study:contacts:kit";

#[derive(Deserialize, Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Diffusion,
    Poly,
    Pin,
    Inner,
}

pub const KINDS: [Kind; 4] = [Kind::Diffusion, Kind::Poly, Kind::Pin, Kind::Inner];

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Diffusion => "diffusion",
            Kind::Poly => "poly",
            Kind::Pin => "pin",
            Kind::Inner => "inner",
        }
    }

    pub fn bound(self) -> bool {
        matches!(self, Kind::Diffusion | Kind::Pin)
    }

    fn layer(self) -> &'static str {
        match self {
            Kind::Diffusion | Kind::Poly => "licon",
            Kind::Pin | Kind::Inner => "mcon",
        }
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    cell: Spanned<String>,
    room: Spanned<u64>,
    doubled: Spanned<u64>,
    share: Option<Spanned<f64>>,
    #[serde(default)]
    connection: Vec<Entry>,
    #[serde(default)]
    relaxed: Vec<Relaxed>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    kind: Kind,
    layer: Spanned<String>,
    rule: String,
    net: String,
    x: f64,
    y: f64,
    room: bool,
    cuts: Spanned<u64>,
    reason: Option<String>,
}

pub struct Connection {
    pub kind: Kind,
    pub layer: String,
    pub rule: String,
    pub net: String,
    pub x: f64,
    pub y: f64,
    pub room: bool,
    pub cuts: u64,
    pub reason: Option<String>,
}

impl Connection {
    pub fn missed(&self) -> bool {
        self.room && self.cuts < 2
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Relaxed {
    pub layer: String,
    pub rule: String,
    pub x: f64,
    pub y: f64,
    pub reason: String,
}

/// connections, with room, with room and two cuts, with two cuts
#[derive(Debug, Default, Clone, Copy, PartialEq, Eq)]
pub struct Count {
    pub connections: u64,
    pub room: u64,
    pub doubled: u64,
    pub two_cuts: u64,
}

impl Count {
    fn add(&mut self, c: &Connection) {
        self.connections += 1;
        self.room += c.room as u64;
        self.doubled += (c.room && c.cuts >= 2) as u64;
        self.two_cuts += (c.cuts >= 2) as u64;
    }

    fn plus(self, other: Count) -> Count {
        Count {
            connections: self.connections + other.connections,
            room: self.room + other.room,
            doubled: self.doubled + other.doubled,
            two_cuts: self.two_cuts + other.two_cuts,
        }
    }
}

pub struct Report {
    pub path: PathBuf,
    pub cell: String,
    pub connections: Vec<Connection>,
    pub relaxed: Vec<Relaxed>,
}

impl Report {
    pub fn count(&self, kind: Kind) -> Count {
        let mut count = Count::default();
        for c in self.connections.iter().filter(|c| c.kind == kind) {
            count.add(c);
        }
        count
    }

    pub fn bound(&self) -> Count {
        KINDS.iter().filter(|k| k.bound()).fold(Count::default(), |sum, k| sum.plus(self.count(*k)))
    }
}

pub struct Miss<'a> {
    pub cell: &'a str,
    pub connection: &'a Connection,
}

fn parse<T: serde::de::DeserializeOwned>(path: &Path, what: &str) -> Result<(String, T)> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(path, 0, format!("cannot read {what}: {e}")))?;
    let file = toml::from_str(&text).map_err(|e| {
        let at = e.span().map(|s| line(&text, s.start)).unwrap_or(0);
        Error::new(path, at, e.message().trim().to_string())
    })?;
    Ok((text, file))
}

pub fn read(path: &Path) -> Result<Report> {
    let (text, file): (String, File) = parse(path, "the yield report")?;
    let at = |offset: usize| line(&text, offset);

    let mut connections = Vec::new();
    for e in file.connection {
        if e.layer.get_ref() != e.kind.layer() {
            let message = format!("a {} connection on {}, expected {}", e.kind.name(), e.layer.get_ref(), e.kind.layer());
            return Err(Error::new(path, at(e.layer.span().start), message));
        }
        if *e.cuts.get_ref() == 0 {
            return Err(Error::new(path, at(e.cuts.span().start), "cuts = 0, a connection has at least one cut"));
        }
        let layer = e.layer.into_inner();
        let cuts = e.cuts.into_inner();
        connections.push(Connection { kind: e.kind, layer, rule: e.rule, net: e.net, x: e.x, y: e.y, room: e.room, cuts, reason: e.reason });
    }
    let report = Report { path: path.to_path_buf(), cell: file.cell.into_inner(), connections, relaxed: file.relaxed };

    // the report's totals against its own connections
    let (room, doubled) = (*file.room.get_ref(), *file.doubled.get_ref());
    let listed = report.bound();
    if doubled > room {
        return Err(Error::new(path, at(file.doubled.span().start), format!("doubled = {doubled} is more than room = {room}")));
    }
    if room != listed.room {
        let message = format!("room = {room} but the report lists {} diffusion and pin connections with room", listed.room);
        return Err(Error::new(path, at(file.room.span().start), message));
    }
    if doubled != listed.doubled {
        let message = format!("doubled = {doubled} but the report lists {} diffusion and pin connections with room and two cuts", listed.doubled);
        return Err(Error::new(path, at(file.doubled.span().start), message));
    }
    match (&file.share, room) {
        (None, 0) => {}
        (None, _) => return Err(Error::new(path, at(file.doubled.span().start), format!("missing field `share` with room = {room}"))),
        (Some(s), 0) => return Err(Error::new(path, at(s.span().start), "share given with room = 0")),
        (Some(s), _) => {
            let expected = doubled as f64 / room as f64;
            if (s.get_ref() - expected).abs() > 0.0005 {
                let message = format!("share = {} disagrees with doubled / room = {expected:.3}", s.get_ref());
                return Err(Error::new(path, at(s.span().start), message));
            }
        }
    }
    Ok(report)
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct GroupsFile {
    #[serde(default)]
    cell: Vec<GroupCell>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct GroupCell {
    name: Spanned<String>,
    gds: String,
    groups: Spanned<u64>,
    doubled: Spanned<u64>,
    #[serde(default)]
    group: Vec<GroupEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct GroupEntry {
    region: Spanned<String>,
    x: f64,
    y: f64,
    licons: Spanned<u64>,
}

#[derive(Debug, Clone)]
pub struct Groups {
    pub cell: String,
    pub gds: String,
    pub groups: u64,
    pub doubled: u64,
    line: usize,
}

impl Groups {
    pub fn share(&self) -> String {
        share(self.doubled, self.groups)
    }
}

fn read_groups(path: &Path) -> Result<Vec<Groups>> {
    let (text, file): (String, GroupsFile) = parse(path, "the groups file")?;
    let at = |offset: usize| line(&text, offset);
    let mut cells: Vec<Groups> = Vec::new();
    for c in file.cell {
        let name_line = at(c.name.span().start);
        let name = c.name.into_inner();
        if cells.iter().any(|g| g.cell == name) {
            return Err(Error::new(path, name_line, format!("cell {name} is counted twice")));
        }
        for g in &c.group {
            if !["diff", "tap"].contains(&g.region.get_ref().as_str()) {
                return Err(Error::new(path, at(g.region.span().start), format!("region {} is neither diff nor tap", g.region.get_ref())));
            }
            if *g.licons.get_ref() == 0 {
                return Err(Error::new(path, at(g.licons.span().start), format!("a group of {name} at ({}, {}) with no licon", um(g.x), um(g.y))));
            }
        }
        let listed = c.group.len() as u64;
        let doubled = c.group.iter().filter(|g| *g.licons.get_ref() >= 2).count() as u64;
        if *c.groups.get_ref() != listed {
            let message = format!("groups = {} but {name} lists {listed} groups", c.groups.get_ref());
            return Err(Error::new(path, at(c.groups.span().start), message));
        }
        if *c.doubled.get_ref() != doubled {
            let message = format!("doubled = {} but {name} lists {doubled} groups of two licons or more", c.doubled.get_ref());
            return Err(Error::new(path, at(c.doubled.span().start), message));
        }
        cells.push(Groups { cell: name, gds: c.gds, groups: listed, doubled, line: name_line });
    }
    cells.sort_by(|a, b| a.cell.cmp(&b.cell));
    Ok(cells)
}

pub struct Pair {
    pub library: Groups,
    pub kit: Groups,
}

impl Pair {
    pub fn short(&self) -> bool {
        self.library.doubled * self.kit.groups < self.kit.doubled * self.library.groups
    }

    pub fn key(&self) -> String {
        format!("{KIT_KEY}:{}", self.library.cell)
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct HandFile {
    cell: Spanned<String>,
    diffusion: HandKind,
    poly: HandKind,
    pin: HandKind,
    inner: HandKind,
    groups: HandGroups,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct HandKind {
    connections: u64,
    room: u64,
    doubled: u64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct HandGroups {
    groups: u64,
    doubled: u64,
}

pub struct Hand {
    pub path: PathBuf,
    pub cell: String,
    pub rows: Vec<(String, u64, u64)>,
}

impl Hand {
    pub fn agrees(&self) -> bool {
        self.rows.iter().all(|(_, hand, study)| hand == study)
    }
}

fn read_hand(path: &Path, reports: &[Report], groups: &[Groups], groups_path: &Path) -> Result<Hand> {
    let (text, file): (String, HandFile) = parse(path, "the hand count")?;
    let cell_line = line(&text, file.cell.span().start);
    let cell = file.cell.into_inner();
    let Some(report) = reports.iter().find(|r| r.cell == cell) else {
        return Err(Error::new(path, cell_line, format!("cell {cell} has no yield report among the inputs")));
    };
    let Some(counted) = groups.iter().find(|g| g.cell == cell) else {
        return Err(Error::new(path, cell_line, format!("cell {cell} is not in the groups file {}", groups_path.display())));
    };
    let mut rows = Vec::new();
    for (kind, hand) in [(Kind::Diffusion, &file.diffusion), (Kind::Poly, &file.poly), (Kind::Pin, &file.pin), (Kind::Inner, &file.inner)] {
        let study = report.count(kind);
        for (figure, hand, study) in [("connections", hand.connections, study.connections), ("room", hand.room, study.room), ("doubled", hand.doubled, study.doubled)] {
            rows.push((format!("{} {figure}", kind.name()), hand, study));
        }
    }
    rows.push(("diffusion contact groups".to_string(), file.groups.groups, counted.groups));
    rows.push(("doubled groups".to_string(), file.groups.doubled, counted.doubled));
    Ok(Hand { path: path.to_path_buf(), cell, rows })
}

fn library_cells(pairs: &[&Pair]) -> String {
    let names: Vec<&str> = pairs.iter().map(|p| p.library.cell.as_str()).collect();
    match names.split_last() {
        Some((last, [])) => last.to_string(),
        Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
        None => String::new(),
    }
}

pub struct Contacts {
    pub reports: Vec<Report>,
    pub groups: Vec<Groups>,
    pub pairs: Vec<Pair>,
    pub hand: Option<Hand>,
    pub compared: bool,
}

/// Reads every input before anything is judged, and lists the cells by name so that the order of the inputs
/// never changes the result.
/// Without a groups file the kit is not compared, which the summary, the page and a passing verdict say.
pub fn contacts(paths: &[PathBuf], groups_path: Option<&Path>, hand: Option<&Path>, more_pairs: &[(String, String)]) -> Result<Contacts> {
    let mut reports = Vec::new();
    for path in paths {
        reports.push(read(path)?);
    }
    reports.sort_by(|a, b| a.cell.cmp(&b.cell));
    for pair in reports.windows(2) {
        if pair[0].cell == pair[1].cell {
            let message = format!("cell {} is also reported by {}", pair[1].cell, pair[0].path.display());
            return Err(Error::new(&pair[1].path, 0, message));
        }
    }

    let Some(groups_path) = groups_path else {
        if let Some(path) = hand {
            return Err(Error::new(path, 0, "a hand count needs the groups file (--groups) for its groups"));
        }
        return Ok(Contacts { reports, groups: Vec::new(), pairs: Vec::new(), hand: None, compared: false });
    };
    let groups = read_groups(groups_path)?;
    let find = |cell: &str| -> Result<Groups> {
        let found = groups.iter().find(|g| g.cell == cell).cloned();
        let found = found.ok_or_else(|| Error::new(groups_path, 0, format!("no cell {cell} in the groups file")))?;
        if found.groups == 0 {
            return Err(Error::new(groups_path, found.line, format!("{cell} has no diffusion contact group to compare")));
        }
        Ok(found)
    };
    let mut pairs = Vec::new();
    let given = more_pairs.iter().map(|(library, kit)| (library.as_str(), kit.as_str()));
    for (library, kit) in KIT_PAIRS.into_iter().chain(given) {
        pairs.push(Pair { library: find(library)?, kit: find(kit)? });
    }

    let hand = match hand {
        Some(path) => Some(read_hand(path, &reports, &groups, groups_path)?),
        None => None,
    };
    Ok(Contacts { reports, groups, pairs, hand, compared: true })
}

impl Contacts {
    pub fn count(&self, kind: Kind) -> Count {
        self.reports.iter().fold(Count::default(), |sum, r| sum.plus(r.count(kind)))
    }

    pub fn bound(&self) -> Count {
        self.reports.iter().fold(Count::default(), |sum, r| sum.plus(r.bound()))
    }

    pub fn misses(&self) -> Vec<Miss<'_>> {
        self.reports
            .iter()
            .flat_map(|r| r.connections.iter().filter(|c| c.missed()).map(move |c| Miss { cell: &r.cell, connection: c }))
            .collect()
    }

    pub fn shortfalls(&self) -> Vec<&Pair> {
        self.pairs.iter().filter(|p| p.short()).collect()
    }

    fn share_holds(&self, min: f64) -> bool {
        let bound = self.bound();
        bound.room > 0 && bound.doubled as f64 * 100.0 >= min * bound.room as f64
    }

    /// No connection with room means nothing was judged, which fails.
    pub fn passes(&self, min: f64) -> bool {
        self.share_holds(min) && self.shortfalls().is_empty() && self.hand.as_ref().map_or(true, Hand::agrees)
    }

    /// Failures that no pending row may open come first, then the share, then the kit's open figures.
    pub fn verdict(&self, min: f64) -> String {
        let bound = self.bound();
        if bound.room == 0 {
            "contacts: FAIL no connection has room for two cuts".to_string()
        } else if let Some(hand) = self.hand.as_ref().filter(|h| !h.agrees()) {
            format!("contacts: FAIL hand count of {} differs from the study's", hand.cell)
        } else if !self.share_holds(min) {
            format!("contacts: FAIL share {} under {min}%", share(bound.doubled, bound.room))
        } else if !self.shortfalls().is_empty() {
            "contacts: FAIL open figures".to_string()
        } else if !self.compared {
            "contacts: PASS on the share alone, the kit was not compared".to_string()
        } else {
            "contacts: PASS".to_string()
        }
    }

    fn outside(&self) -> String {
        let poly = self.count(Kind::Poly);
        let inner = self.count(Kind::Inner);
        let bound = self.bound();
        format!(
            "poly licons with room {} ({} doubled), inner-net mcons {} ({} with two cuts), diffusion and pin connections without room {}",
            poly.room,
            poly.doubled,
            inner.connections,
            inner.two_cuts,
            bound.connections - bound.room
        )
    }

    pub fn summary(&self, min: f64) -> String {
        let width = self.reports.iter().map(|r| r.cell.len()).max().unwrap_or(0).max(5);
        let mut out = String::new();
        let row = |out: &mut String, cell: &str, kind: &str, c: Count| {
            writeln!(
                out,
                "{cell:<width$}  {kind:<9}  connections {:>4}  room {:>4}  doubled {:>4}  share {:>6}  two cuts {:>4}  of all {:>6}",
                c.connections,
                c.room,
                c.doubled,
                share(c.doubled, c.room),
                c.two_cuts,
                share(c.two_cuts, c.connections)
            )
            .unwrap();
        };
        for r in &self.reports {
            for kind in KINDS {
                row(&mut out, &r.cell, kind.name(), r.count(kind));
            }
        }
        for kind in KINDS {
            row(&mut out, "total", kind.name(), self.count(kind));
        }
        let bound = self.bound();
        writeln!(out, "bound over diffusion and pin  room {}  doubled {}  share {}", bound.room, bound.doubled, share(bound.doubled, bound.room)).unwrap();
        writeln!(out, "outside the bound: {}", self.outside()).unwrap();
        for m in self.misses() {
            let c = m.connection;
            let reason = c.reason.as_deref().unwrap_or("no reason given");
            writeln!(out, "miss {} {} {} {} net {} at ({}, {}): {reason}", m.cell, c.kind.name(), c.layer, c.rule, c.net, um(c.x), um(c.y)).unwrap();
        }
        if !self.compared {
            writeln!(out, "kit not compared: no groups file given").unwrap();
        }
        for p in &self.pairs {
            let (l, k) = (&p.library, &p.kit);
            writeln!(out, "kit {} {} of {} groups doubled ({}), {} {} of {} ({})", l.cell, l.doubled, l.groups, l.share(), k.cell, k.doubled, k.groups, k.share()).unwrap();
        }
        if let Some(hand) = &self.hand {
            for (figure, by_hand, study) in &hand.rows {
                let mark = if by_hand == study { "agrees" } else { "differs" };
                writeln!(out, "hand {} {figure}: hand {by_hand}, study {study}, {mark}", hand.cell).unwrap();
            }
        }
        for p in self.shortfalls() {
            writeln!(out, "open {} {} doubles {} of its diffusion contact groups, {} {}", p.key(), p.library.cell, p.library.share(), p.kit.cell, p.kit.share()).unwrap();
        }
        writeln!(out, "{}", self.verdict(min)).unwrap();
        out
    }

    pub fn document(&self, min: f64) -> String {
        let mut out = String::new();
        writeln!(out, ".. generated by artworksynth study contacts\n").unwrap();
        writeln!(out, "Contact study\n=============\n").unwrap();
        let design = format!(
            "Each cell's yield report lists every connection made by licons or mcons, with its kind, whether the template \
             gives it room for two cuts, and the cuts it got. Room is judged on the ordered rows from the devices' widths and \
             the template, before routing (artworksynth architecture, section Relaxed-rule table), so a connection with room \
             that got one cut stays in the count as a miss. Four kinds are counted apart: licons on diffusion and tap \
             contacts, licons on poly contact pads, mcons on nets that reach a pin and mcons on nets inside the cell. The \
             bound of {min}% is held over the diffusion licons and pin mcons with room, taken together over every cell. Poly \
             licons and inner-net mcons are counted and shown, but stay out of the bound."
        );
        writeln!(out, "{}\n", wrap(&design)).unwrap();

        writeln!(out, "Kinds\n-----\n").unwrap();
        let header = ["kind", "connections", "room", "doubled", "share", "two cuts", "share of all"];
        let figures = |c: Count| vec![c.connections.to_string(), c.room.to_string(), c.doubled.to_string(), share(c.doubled, c.room), c.two_cuts.to_string(), share(c.two_cuts, c.connections)];
        let kinds = KINDS.iter().map(|k| std::iter::once(k.name().to_string()).chain(figures(self.count(*k))).collect()).collect();
        table(&mut out, &header, kinds);
        let explained = "Share is doubled over room, and share of all is the connections with two cuts over every connection \
            of the kind, with room or not. Shares are rounded down to a tenth of a percent.";
        writeln!(out, "{}\n", wrap(explained)).unwrap();

        let (bound, poly, inner) = (self.bound(), self.count(Kind::Poly), self.count(Kind::Inner));
        let result = if bound.room == 0 {
            "No diffusion or pin connection has room for two cuts, so nothing was judged and the study fails.".to_string()
        } else {
            let outcome = if self.share_holds(min) { "holds" } else { "is not met" };
            format!(
                "Over {} cells, {} of {} diffusion licons and pin mcons with room got two cuts, a share of {}. The bound is \
                 {min}%, so it {outcome}. Outside the bound are {} poly licons with room ({} of them doubled), {} inner-net \
                 mcons ({} with two cuts) and {} diffusion and pin connections without room.",
                self.reports.len(),
                bound.doubled,
                bound.room,
                share(bound.doubled, bound.room),
                poly.room,
                poly.doubled,
                inner.connections,
                inner.two_cuts,
                bound.connections - bound.room
            )
        };
        writeln!(out, "{}\n", wrap(&result)).unwrap();

        writeln!(out, "Cells\n-----\n").unwrap();
        let mut cells = Vec::new();
        for r in &self.reports {
            for kind in KINDS {
                cells.push([r.cell.clone(), kind.name().to_string()].into_iter().chain(figures(r.count(kind))).collect());
            }
        }
        table(&mut out, &["cell", "kind", "connections", "room", "doubled", "share", "two cuts", "share of all"], cells);

        writeln!(out, "Kit comparison\n--------------\n").unwrap();
        let kit = format!(
            "The library cells are set beside the kit cells they are compared with, by diffusion contact groups counted \
             from each cell's GDS by one script. A group is the licons on one diffusion or tap region under one li1 shape \
             with no gate between them, and it is doubled when it holds two licons or more. The kit cells are read in place \
             from the kit's GDS library and the library cells from the GDS that Magic streams for them. A library cell that \
             doubles a smaller share of its groups than its kit cell is a shortfall, which stays open only while the pending \
             list carries it under ``{KIT_KEY}:CELL``."
        );
        writeln!(out, "{}\n", wrap(&kit)).unwrap();
        if !self.compared {
            writeln!(out, "The kit was not compared in this run, because no groups file was given.\n").unwrap();
        } else {
            let pairs = self
                .pairs
                .iter()
                .map(|p| {
                    let (l, k) = (&p.library, &p.kit);
                    let short = if p.short() { "yes" } else { "no" };
                    vec![l.cell.clone(), l.groups.to_string(), l.doubled.to_string(), l.share(), k.cell.clone(), k.groups.to_string(), k.doubled.to_string(), k.share(), short.to_string()]
                })
                .collect();
            table(&mut out, &["library cell", "groups", "doubled", "share", "kit cell", "groups", "doubled", "share", "shortfall"], pairs);
            let shortfalls = self.shortfalls();
            if shortfalls.is_empty() {
                writeln!(out, "No library cell doubles a smaller share of its groups than its kit cell.\n").unwrap();
            } else {
                let mut keys: Vec<String> = shortfalls.iter().map(|p| format!("``{}``", p.key())).collect();
                let last = keys.pop().unwrap();
                let keys = if keys.is_empty() { last } else { format!("{} and {last}", keys.join(", ")) };
                let text = match shortfalls.as_slice() {
                    [one] => format!("{} doubles a smaller share of its groups than its kit cell, an open figure under {keys}.", one.library.cell),
                    _ => format!("{} double smaller shares of their groups than their kit cells, open figures under {keys}.", library_cells(&shortfalls)),
                };
                writeln!(out, "{}\n", wrap(&text)).unwrap();
            }
            writeln!(out, "Every cell counted for the comparison:\n").unwrap();
            let counted = self.groups.iter().map(|g| vec![g.cell.clone(), g.groups.to_string(), g.doubled.to_string(), g.share()]).collect();
            table(&mut out, &["cell", "groups", "doubled", "share"], counted);
        }

        writeln!(out, "Misses\n------\n").unwrap();
        let misses: Vec<Vec<String>> = self
            .misses()
            .iter()
            .map(|m| {
                let c = m.connection;
                let reason = c.reason.clone().unwrap_or_else(|| "no reason given".to_string());
                vec![m.cell.to_string(), c.kind.name().to_string(), c.net.clone(), um(c.x), um(c.y), reason]
            })
            .collect();
        if misses.is_empty() {
            writeln!(out, "Every connection with room got two cuts.\n").unwrap();
        } else {
            table(&mut out, &["cell", "kind", "net", "x", "y", "reason"], misses);
        }

        writeln!(out, "Relaxed rules\n-------------\n").unwrap();
        let relaxed: Vec<Vec<String>> = self
            .reports
            .iter()
            .flat_map(|r| r.relaxed.iter().map(|p| vec![r.cell.clone(), p.layer.clone(), p.rule.clone(), um(p.x), um(p.y), p.reason.clone()]))
            .collect();
        if relaxed.is_empty() {
            writeln!(out, "Every relaxed rule was held at its relaxed value.\n").unwrap();
        } else {
            table(&mut out, &["cell", "layer", "rule", "x", "y", "reason"], relaxed);
        }

        writeln!(out, "Hand count\n----------\n").unwrap();
        match &self.hand {
            None => writeln!(
                out,
                "{}\n",
                wrap("No hand count was given to this run. A hand count of one cell, taken from its layout, is passed with \
                      ``--hand`` and set here beside the study's own count, and the study fails where the two differ.")
            )
            .unwrap(),
            Some(hand) => {
                let outcome = if hand.agrees() { "agrees with the study's count" } else { "differs from the study's count, so the study fails" };
                writeln!(out, "{}\n", wrap(&format!("The hand count of {} {outcome}. Doubled means room and two cuts.", hand.cell))).unwrap();
                let rows = hand.rows.iter().map(|(figure, by_hand, study)| vec![figure.clone(), by_hand.to_string(), study.to_string()]).collect();
                table(&mut out, &["figure", "hand", "study"], rows);
            }
        }

        let made = "This page is made by ``make contacts`` from the cells' yield reports and the contact groups counted in the GDS \
            of the library and the kit.";
        writeln!(out, "{}", wrap(made)).unwrap();
        out
    }
}
