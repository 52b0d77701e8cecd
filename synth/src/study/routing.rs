use super::{plural, share, table, wrap};
use crate::error::{Error, Result};
use crate::netlist::Kind;
use crate::template::Template;
use crate::{fold, netlist, Cell, Options, WIDEN_PLACEMENTS, WIDEN_STEPS};
use std::fmt::Write;
use std::panic::{self, AssertUnwindSafe};
use std::path::{Path, PathBuf};
use std::sync::atomic::{self, AtomicUsize};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// Sites of a cell beyond its gate columns, one at each end (Cell template, Gate and contact columns)
pub const END_SITES: usize = 2;

/// Share of the networks that must route, in percent
pub const MIN_SHARE: f64 = 98.0;

/// What the synthesiser drew for one network.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Drawn {
    pub sites: usize,
    /// the exhaustive optimum's width from the order report, None beyond the exhaustive bound
    pub optimum: Option<usize>,
    pub passes: usize,
    pub widened: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Outcome {
    Routed(Drawn),
    Failed(String),
}

pub struct Network {
    pub name: String,
    pub path: PathBuf,
    /// folded N and P fingers
    pub n: usize,
    pub p: usize,
    pub outcome: Outcome,
    pub time: Duration,
}

impl Network {
    /// The longer folded row plus the end sites: no placement of this network is narrower.
    pub fn bound(&self) -> usize {
        self.n.max(self.p) + END_SITES
    }

    pub fn drawn(&self) -> Option<&Drawn> {
        match &self.outcome {
            Outcome::Routed(drawn) => Some(drawn),
            Outcome::Failed(_) => None,
        }
    }

    pub fn over(&self) -> Option<usize> {
        self.drawn().map(|d| d.sites - self.bound())
    }

    /// Drawn wider than the exhaustive optimum, or widened with empty columns.
    pub fn misses(&self) -> bool {
        self.drawn().is_some_and(|d| d.widened > 0 || d.optimum.is_some_and(|o| d.sites > o))
    }

    fn miss(&self) -> String {
        let Some(drawn) = self.drawn() else { return String::new() };
        let against = match drawn.optimum {
            Some(optimum) => format!("against the optimum's {optimum}"),
            None => "with no optimum beyond the exhaustive bound".to_string(),
        };
        let how = if drawn.widened > 0 {
            format!("widened by {}", plural(drawn.widened, "empty column", "empty columns"))
        } else {
            "no narrower placement tried routes".to_string()
        };
        format!("{} sites {against}, {how}", drawn.sites)
    }
}

pub struct Routing {
    pub networks: Vec<Network>,
    pub routed: usize,
    pub passes: usize,
    pub workers: usize,
    pub time: Duration,
}

/// The middle value, or the mean of the two middle values of an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        count if count % 2 == 1 => Some(sorted[middle]),
        _ => Some((sorted[middle - 1] + sorted[middle]) / 2.0),
    }
}

/// The position of the largest value, the first of equals.
pub fn longest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (at, value) in values.iter().enumerate() {
        if best.map_or(true, |b| value.total_cmp(&values[b]).is_gt()) {
            best = Some(at);
        }
    }
    best
}

/// Whether `routed` of `total` reaches `min` percent, and the study's last line; nothing given is no pass.
pub fn judge(routed: usize, total: usize, min: f64) -> (bool, String) {
    if total == 0 {
        return (false, "routing: FAIL no network was given".to_string());
    }
    if routed as f64 * 100.0 >= min * total as f64 {
        (true, "routing: PASS".to_string())
    } else {
        (false, format!("routing: FAIL share {} under {min}%", share(routed as u64, total as u64)))
    }
}

fn write(path: &Path, text: &str) -> Result<()> {
    let failed = |e: std::io::Error| Error::new(path, 0, e.to_string());
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(failed)?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).map_err(failed)?;
    std::fs::rename(&partial, path).map_err(failed)
}

fn save(folder: &Path, cell: &Cell) -> Result<()> {
    let files = [
        (folder.join("mag").join(format!("{}.mag", cell.name)), &cell.magic),
        (folder.join("lef").join(format!("{}.lef", cell.name)), &cell.lef),
        (folder.join("reports").join(format!("{}.yield.toml", cell.name)), &cell.yield_report),
        (folder.join("reports").join(format!("{}.order.toml", cell.name)), &cell.order_report),
    ];
    for (path, text) in files {
        write(&path, text)?;
    }
    Ok(())
}

fn optimum_sites(path: &Path, report: &str) -> Result<Option<usize>> {
    let table: toml::Table = report.parse().map_err(|e| Error::new(path, 0, format!("order report: {e}")))?;
    match table.get("optimum_sites") {
        None if table.contains_key("optimum") => Ok(None),
        Some(toml::Value::Integer(sites)) if *sites > 0 => Ok(Some(*sites as usize)),
        _ => Err(Error::new(path, 0, "order report: no optimum_sites and no optimum reason")),
    }
}

/// One network through the synthesiser, its files written to `folder`. A routing failure is an outcome; a file that
/// cannot be written, an order report that cannot be read or a cell under its lower bound stops the study.
fn synthesise(template: &Template, network: &mut Network, folder: &Path, options: Options) -> Result<()> {
    let start = Instant::now();
    let result = panic::catch_unwind(AssertUnwindSafe(|| crate::synthesise_with(&network.path, template, options)));
    network.time = start.elapsed();
    let cell = match result {
        Ok(Ok(cell)) => cell,
        Ok(Err(e)) => {
            network.outcome = Outcome::Failed(e.to_string());
            return Ok(());
        }
        Err(_) => return Err(Error::new(&network.path, 0, format!("the synthesiser panicked on {}", network.name))),
    };
    save(folder, &cell)?;
    let sites = usize::try_from(cell.sites).unwrap_or(0);
    if sites < network.bound() {
        let message = format!("{} is drawn at {} sites, under its lower bound of {}", network.name, cell.sites, network.bound());
        return Err(Error::new(&network.path, 0, message));
    }
    let optimum = optimum_sites(&network.path, &cell.order_report)?;
    network.outcome = Outcome::Routed(Drawn { sites, optimum, passes: cell.route_passes, widened: cell.widened });
    Ok(())
}

/// Reads and folds every netlist before any is synthesised, so that the share's denominator is fixed first and a
/// bad file stops the study. Then synthesises them on `workers` threads, each writing to its own folder under
/// `build`.
pub fn routing(paths: &[PathBuf], template: &Template, workers: usize, build: &Path) -> Result<Routing> {
    let start = Instant::now();
    let mut networks = Vec::new();
    for path in paths {
        let cell = netlist::read(path, template)?;
        let fingers = fold::fold(&cell, template)?;
        let n = fingers.iter().filter(|f| f.kind == Kind::N).count();
        let p = fingers.len() - n;
        let (line, name) = (cell.line, cell.name);
        networks.push((line, Network { name, path: path.clone(), n, p, outcome: Outcome::Failed(String::new()), time: Duration::ZERO }));
    }
    networks.sort_by(|a, b| a.1.name.cmp(&b.1.name));
    for pair in networks.windows(2) {
        if pair[0].1.name == pair[1].1.name {
            let message = format!("subckt {} is also in {}", pair[1].1.name, pair[0].1.path.display());
            return Err(Error::new(&pair[1].1.path, pair[1].0, message));
        }
    }
    let mut networks: Vec<Network> = networks.into_iter().map(|(_, network)| network).collect();

    // stale run folders would mix another run's cells with this one's
    let workers = workers.clamp(1, networks.len().max(1));
    if let Ok(entries) = std::fs::read_dir(build) {
        for entry in entries.flatten() {
            if entry.file_name().to_string_lossy().starts_with("worker_") {
                std::fs::remove_dir_all(entry.path()).map_err(|e| Error::new(&entry.path(), 0, e.to_string()))?;
            }
        }
    }
    let folders: Vec<PathBuf> = (1..=workers).map(|w| build.join(format!("worker_{w}"))).collect();
    for folder in &folders {
        std::fs::create_dir_all(folder).map_err(|e| Error::new(folder, 0, e.to_string()))?;
    }

    // largest first, so that no long synthesis is left to run alone at the end
    let mut queue: Vec<usize> = (0..networks.len()).collect();
    queue.sort_by_key(|&at| std::cmp::Reverse(networks[at].n + networks[at].p));
    let options = Options::default();
    let total = networks.len();
    let next = AtomicUsize::new(0);
    let finished = AtomicUsize::new(0);
    let slots: Vec<Mutex<&mut Network>> = networks.iter_mut().map(Mutex::new).collect();
    let errors: Mutex<Vec<Error>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for folder in &folders {
            let (queue, next, finished, slots, errors) = (&queue, &next, &finished, &slots, &errors);
            scope.spawn(move || loop {
                if !errors.lock().unwrap().is_empty() {
                    break;
                }
                let Some(&at) = queue.get(next.fetch_add(1, atomic::Ordering::Relaxed)) else { break };
                let mut network = slots[at].lock().unwrap();
                if let Err(e) = synthesise(template, &mut network, folder, options) {
                    errors.lock().unwrap().push(e);
                    break;
                }
                let done = finished.fetch_add(1, atomic::Ordering::Relaxed) + 1;
                let outcome = match &network.outcome {
                    Outcome::Routed(d) => format!("{} sites, {}", d.sites, plural(d.passes, "pass", "passes")),
                    Outcome::Failed(e) => format!("does not route: {e}"),
                };
                eprintln!("[{done}/{total}] {} {outcome}, {:.2} s in {}", network.name, network.time.as_secs_f64(), folder.display());
            });
        }
    });
    drop(slots);
    if let Some(e) = errors.into_inner().unwrap().into_iter().min_by(|a, b| a.file.cmp(&b.file)) {
        return Err(e);
    }

    let routed = networks.iter().filter(|n| n.drawn().is_some()).count();
    Ok(Routing { networks, routed, passes: options.passes, workers, time: start.elapsed() })
}

fn seconds(value: f64) -> String {
    format!("{value:.2} s")
}

fn halves(value: f64) -> String {
    if value.fract() == 0.0 { format!("{value:.0}") } else { format!("{value:.1}") }
}

impl Routing {
    pub fn judge(&self, min: f64) -> (bool, String) {
        judge(self.routed, self.networks.len(), min)
    }

    pub fn passes(&self, min: f64) -> bool {
        self.judge(min).0
    }

    fn failures(&self) -> Vec<&Network> {
        self.networks.iter().filter(|n| n.drawn().is_none()).collect()
    }

    fn misses(&self) -> Vec<&Network> {
        self.networks.iter().filter(|n| n.misses()).collect()
    }

    fn widened(&self) -> usize {
        self.networks.iter().filter(|n| n.drawn().is_some_and(|d| d.widened > 0)).count()
    }

    fn median_over(&self) -> Option<f64> {
        let over: Vec<f64> = self.networks.iter().filter_map(|n| n.over()).map(|o| o as f64).collect();
        median(&over)
    }

    fn most_passes(&self) -> Option<usize> {
        self.networks.iter().filter_map(|n| n.drawn()).map(|d| d.passes).max()
    }

    fn median_passes(&self) -> Option<f64> {
        let passes: Vec<f64> = self.networks.iter().filter_map(|n| n.drawn()).map(|d| d.passes as f64).collect();
        median(&passes)
    }

    /// Median and longest synthesis, with the network that took longest.
    pub fn times(&self) -> Option<(f64, f64, &str)> {
        let times: Vec<f64> = self.networks.iter().map(|n| n.time.as_secs_f64()).collect();
        let slowest = &self.networks[longest(&times)?];
        Some((median(&times)?, slowest.time.as_secs_f64(), &slowest.name))
    }

    fn share(&self) -> String {
        share(self.routed as u64, self.networks.len() as u64)
    }

    pub fn summary(&self, min: f64) -> String {
        let width = self.networks.iter().map(|n| n.name.len()).max().unwrap_or(0).max(7);
        let mut out = String::new();
        for network in &self.networks {
            let head = format!("{:<width$}  n {:>2}  p {:>2}  bound {:>2}", network.name, network.n, network.p, network.bound());
            match network.drawn() {
                Some(d) => {
                    let over = d.sites - network.bound();
                    writeln!(out, "{head}  sites {:>2}  over {over}  passes {:>2}  widened {}", d.sites, d.passes, d.widened).unwrap()
                }
                None => writeln!(out, "{head}  does not route").unwrap(),
            }
        }
        let total = self.networks.len();
        writeln!(out, "routed {} of {total}, share {}", self.routed, self.share()).unwrap();
        if let Some(over) = self.median_over() {
            writeln!(out, "sites over the bound: median {}", halves(over)).unwrap();
        }
        if let (Some(middle), Some(most)) = (self.median_passes(), self.most_passes()) {
            writeln!(out, "passes: median {}, most {most} of {}", halves(middle), self.passes).unwrap();
        }
        if let Some((middle, slowest, name)) = self.times() {
            let on = plural(self.workers, "worker", "workers");
            writeln!(out, "time: median {}, longest {} ({name}), whole run {} on {on}", seconds(middle), seconds(slowest), seconds(self.time.as_secs_f64()))
                .unwrap();
        }
        for network in self.failures() {
            if let Outcome::Failed(e) = &network.outcome {
                writeln!(out, "fail {}: {e}", network.name).unwrap();
            }
        }
        for network in self.misses() {
            writeln!(out, "miss {}: {}", network.name, network.miss()).unwrap();
        }
        writeln!(out, "{}", self.judge(min).1).unwrap();
        out
    }

    pub fn document(&self, min: f64) -> String {
        let total = self.networks.len();
        let mut out = String::new();
        writeln!(out, ".. generated by artworksynth study routing\n").unwrap();
        writeln!(out, "Routing study\n=============\n").unwrap();
        let method = format!(
            "Every network is synthesised as a cell by the same flow as the library cells. Placements are tried \
             narrowest first, and each is routed with at most {} passes of rip-up and reroute. The passes of a cell \
             are those of the routing that was kept, counting the first. Where no placement routes, an empty gate column \
             is added at every place in the {WIDEN_PLACEMENTS} narrowest placements, and then again in the \
             {WIDEN_PLACEMENTS} widened placements whose routing came nearest, by the fewest overlapping items, up to \
             {WIDEN_STEPS} columns. The cells are written to the study's own build folder, one run folder for each \
             worker, and are never library cells.",
            self.passes
        );
        writeln!(out, "{}\n", wrap(&method)).unwrap();
        let method = format!(
            "The lower bound of a network is its longer row after folding, in gate columns, plus the {END_SITES} end \
             sites of the template (Cell template, Gate and contact columns). No placement is narrower, so a cell under \
             it stops the study with an error. Sites over the bound count what breaks, unshared columns and widening \
             cost. A network is a miss against the optimum width when it is drawn wider than the exhaustive optimum \
             of its rows, as in the ordering study, and every widened network is one. The time of a network is the \
             wall time of its synthesis on one worker."
        );
        writeln!(out, "{}\n", wrap(&method)).unwrap();
        let method = format!(
            "The share that routes is taken over the {} given, which are read and folded before any is synthesised. \
             A file that cannot be read stops the study, so none falls outside the share.",
            plural(total, "network", "networks")
        );
        writeln!(out, "{}\n", wrap(&method)).unwrap();

        writeln!(out, "Result\n------\n").unwrap();
        let none = || "-".to_string();
        let mut rows = vec![
            vec!["networks".to_string(), total.to_string()],
            vec!["routed".to_string(), self.routed.to_string()],
            vec!["share routed".to_string(), self.share()],
            vec!["bound on the share".to_string(), format!("{min}%")],
            vec!["median sites over the lower bound".to_string(), self.median_over().map(halves).unwrap_or_else(none)],
            vec!["median passes".to_string(), self.median_passes().map(halves).unwrap_or_else(none)],
            vec!["most passes".to_string(), self.most_passes().map(|p| format!("{p} of {}", self.passes)).unwrap_or_else(none)],
            vec!["widened".to_string(), self.widened().to_string()],
            vec!["misses against the optimum width".to_string(), self.misses().len().to_string()],
        ];
        if let Some((middle, slowest, name)) = self.times() {
            rows.push(vec!["median synthesis time".to_string(), seconds(middle)]);
            rows.push(vec!["longest synthesis time".to_string(), format!("{} ({name})", seconds(slowest))]);
            rows.push(vec!["whole run".to_string(), format!("{} on {}", seconds(self.time.as_secs_f64()), plural(self.workers, "worker", "workers"))]);
        }
        table(&mut out, &["figure", "value"], rows);
        let outcome = if self.passes(min) { "passes" } else { "fails" };
        let result = format!(
            "{} of {total} networks route, a share of {}. The bound is {min}%, so the study {outcome}. The share is \
             rounded down to a tenth of a percent. The times are those of the run that made this page and are \
             reported without a bound.",
            self.routed,
            self.share()
        );
        writeln!(out, "{}\n", wrap(&result)).unwrap();

        writeln!(out, "By larger row\n-------------\n").unwrap();
        let mut sizes: Vec<usize> = self.networks.iter().map(|n| n.n.max(n.p)).collect();
        sizes.sort();
        sizes.dedup();
        let rows = sizes
            .iter()
            .map(|&size| {
                let group: Vec<&Network> = self.networks.iter().filter(|n| n.n.max(n.p) == size).collect();
                let over: Vec<f64> = group.iter().filter_map(|n| n.over()).map(|o| o as f64).collect();
                let drawn: Vec<&Drawn> = group.iter().filter_map(|n| n.drawn()).collect();
                vec![
                    size.to_string(),
                    group.len().to_string(),
                    drawn.len().to_string(),
                    drawn.iter().filter(|d| d.widened > 0).count().to_string(),
                    median(&over).map(halves).unwrap_or_else(none),
                    drawn.iter().map(|d| d.passes).max().map(|p| p.to_string()).unwrap_or_else(none),
                ]
            })
            .collect();
        let header = ["larger row", "networks", "routed", "widened", "median sites over the bound", "most passes"];
        table(&mut out, &header, rows);

        writeln!(out, "Failures\n--------\n").unwrap();
        let failures = self.failures();
        if failures.is_empty() {
            writeln!(out, "Every network routes.\n").unwrap();
        } else {
            let rows = failures
                .iter()
                .map(|n| {
                    let error = if let Outcome::Failed(e) = &n.outcome { e.clone() } else { String::new() };
                    vec![n.name.clone(), n.n.to_string(), n.p.to_string(), format!("``{error}``")]
                })
                .collect();
            table(&mut out, &["network", "N row", "P row", "error"], rows);
        }

        writeln!(out, "Misses against the optimum width\n--------------------------------\n").unwrap();
        let misses = self.misses();
        if misses.is_empty() {
            writeln!(out, "Every network that routes is drawn at its optimum width without widening.\n").unwrap();
        } else {
            let rows = misses
                .iter()
                .filter_map(|n| {
                    let d = n.drawn()?;
                    let optimum = d.optimum.map(|o| o.to_string()).unwrap_or_else(none);
                    let row = [n.name.clone(), n.bound().to_string(), optimum, d.sites.to_string(), d.widened.to_string()];
                    Some(row.to_vec())
                })
                .collect();
            table(&mut out, &["network", "lower bound", "optimum sites", "sites", "empty columns added"], rows);
        }

        writeln!(out, "Networks\n--------\n").unwrap();
        let rows = self
            .networks
            .iter()
            .map(|n| {
                let mut row = vec![n.name.clone(), n.n.to_string(), n.p.to_string(), n.bound().to_string()];
                match n.drawn() {
                    Some(d) => {
                        let figures = [d.sites, d.sites - n.bound(), d.passes, d.widened];
                        row.extend(figures.map(|v| v.to_string()));
                    }
                    None => row.extend([none(), none(), none(), none()]),
                }
                row
            })
            .collect();
        let header = ["network", "N row", "P row", "lower bound", "sites", "over the bound", "passes", "widened"];
        table(&mut out, &header, rows);

        writeln!(out, "This page is made by ``make routing`` from the networks that ``scripts/gen_networks.py`` writes").unwrap();
        writeln!(out, "from a fixed seed.").unwrap();
        out
    }
}
