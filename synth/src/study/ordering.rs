use super::{grouped, plural, share, table, wrap};
use crate::error::{Error, Result};
use crate::fold::Finger;
use crate::netlist::Kind;
use crate::template::Template;
use crate::{fold, netlist, optimum, order};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{self, AtomicUsize};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// The exhaustive optimum of one netlist, or the reason it has none.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Optimal {
    Found { sites: usize, breaks: usize },
    Beyond,
    StateLimit,
    Empty,
}

pub struct Network {
    pub path: PathBuf,
    pub name: String,
    pub n: usize,
    pub p: usize,
    pub sites: usize,
    pub breaks: usize,
    pub optimum: Optimal,
    pub time: Duration,
}

impl Network {
    /// Whether the heuristic reaches the optimum by width and by breaks; None when it is not judged.
    pub fn reaches(&self) -> Option<(bool, bool)> {
        match self.optimum {
            Optimal::Found { sites, breaks } => Some((self.sites == sites, self.breaks == breaks)),
            _ => None,
        }
    }

    fn library(&self) -> bool {
        self.name.starts_with("ncl_")
    }

    fn outcome(&self) -> String {
        match (self.optimum, self.reaches()) {
            (_, Some((true, true))) => "optimum".to_string(),
            (_, Some((false, true))) => "misses width".to_string(),
            (_, Some((true, false))) => "misses breaks".to_string(),
            (_, Some((false, false))) => "misses width and breaks".to_string(),
            (Optimal::Beyond, _) => format!("beyond the exhaustive bound of {} devices a row", optimum::EXHAUSTIVE_BOUND),
            (Optimal::StateLimit, _) => format!("search outgrew its {} states", grouped(optimum::STATE_LIMIT)),
            _ => "no transistors".to_string(),
        }
    }
}

pub struct Ordering {
    pub networks: Vec<Network>,
    pub judged: usize,
    pub by_width: usize,
    pub by_breaks: usize,
    pub workers: usize,
    pub time: Duration,
}



fn figures(sites: usize, breaks: usize) -> String {
    format!("{sites} sites {}", plural(breaks, "break", "breaks"))
}

fn judge(path: &Path, name: &str, fingers: &[Finger]) -> Network {
    let start = Instant::now();
    let n = fingers.iter().filter(|f| f.kind == Kind::N).count();
    let p = fingers.len() - n;
    let heuristic = order::candidates(fingers, crate::ORDERS_PER_ROW, 1).remove(0);
    let optimum = if fingers.is_empty() {
        Optimal::Empty
    } else if n > optimum::EXHAUSTIVE_BOUND || p > optimum::EXHAUSTIVE_BOUND {
        Optimal::Beyond
    } else {
        match optimum::optimum(fingers) {
            Some(best) => Optimal::Found { sites: best.sites, breaks: best.breaks },
            None => Optimal::StateLimit,
        }
    };
    Network {
        path: path.to_path_buf(),
        name: name.to_string(),
        n,
        p,
        sites: heuristic.sites(),
        breaks: heuristic.n.breaks() + heuristic.p.breaks(),
        optimum,
        time: start.elapsed(),
    }
}

/// Reads and folds every netlist before anything is judged, then orders them on `workers` threads; the
/// netlists are listed by name so that the order of the inputs never changes the result.
pub fn ordering(paths: &[PathBuf], template: &Template, workers: usize) -> Result<Ordering> {
    let start = Instant::now();
    let mut read = Vec::new();
    for path in paths {
        let cell = netlist::read(path, template)?;
        let fingers = fold::fold(&cell, template)?;
        read.push((cell, fingers));
    }
    read.sort_by(|a, b| a.0.name.cmp(&b.0.name));
    for pair in read.windows(2) {
        if pair[0].0.name == pair[1].0.name {
            let message = format!("subckt {} is also in {}", pair[1].0.name, pair[0].0.file.display());
            return Err(pair[1].0.error(pair[1].0.line, message));
        }
    }

    // largest first, so that no long search is left to run alone at the end
    let mut queue: Vec<usize> = (0..read.len()).collect();
    queue.sort_by_key(|&at| std::cmp::Reverse(read[at].1.len()));
    let workers = workers.clamp(1, read.len().max(1));
    let next = AtomicUsize::new(0);
    let finished = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Network>>> = read.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let Some(&at) = queue.get(next.fetch_add(1, atomic::Ordering::Relaxed)) else { break };
                let (cell, fingers) = &read[at];
                *slots[at].lock().unwrap() = Some(judge(&cell.file, &cell.name, fingers));
                let done = finished.fetch_add(1, atomic::Ordering::Relaxed) + 1;
                if done % 25 == 0 || done == read.len() {
                    eprintln!("ordering: {done} of {} netlists searched", read.len());
                }
            });
        }
    });
    let networks: Vec<Network> = slots.into_iter().map(|slot| slot.into_inner().unwrap().expect("every netlist judged")).collect();

    // the heuristic's orders are among those searched, so a heuristic ahead of the optimum is a fault in one of them
    for network in &networks {
        if let Optimal::Found { sites, breaks } = network.optimum {
            if (network.sites, network.breaks) < (sites, breaks) {
                let message =
                    format!("the heuristic's {} beat the exhaustive optimum's {}", figures(network.sites, network.breaks), figures(sites, breaks));
                return Err(Error::new(&network.path, 0, message));
            }
        }
    }
    let judged = networks.iter().filter(|n| n.reaches().is_some()).count();
    let by_width = networks.iter().filter(|n| matches!(n.reaches(), Some((true, _)))).count();
    let by_breaks = networks.iter().filter(|n| matches!(n.reaches(), Some((_, true)))).count();
    Ok(Ordering { networks, judged, by_width, by_breaks, workers, time: start.elapsed() })
}

/// Netlists left out of both shares, and why
const LEFT_OUT: [(Optimal, &str); 3] = [
    (Optimal::Beyond, "beyond the exhaustive bound"),
    (Optimal::StateLimit, "over the search's state limit"),
    (Optimal::Empty, "without transistors"),
];

impl Ordering {
    /// Nothing judged is no pass.
    pub fn passes(&self, min: f64) -> bool {
        self.judged > 0 && self.enough(self.by_width, min) && self.enough(self.by_breaks, min)
    }

    fn enough(&self, reached: usize, min: f64) -> bool {
        reached as f64 * 100.0 >= min * self.judged as f64
    }

    fn left_out(&self, optimal: Optimal) -> Vec<&Network> {
        self.networks.iter().filter(|n| n.optimum == optimal).collect()
    }

    pub fn verdict(&self, min: f64) -> String {
        if self.judged == 0 {
            let beyond = self.left_out(Optimal::Beyond).len();
            let reason = if beyond == self.networks.len() { "every netlist is beyond the exhaustive bound" } else { "no netlist was judged" };
            return format!("ordering: FAIL {reason}");
        }
        let mut under = Vec::new();
        for (what, reached) in [("width", self.by_width), ("breaks", self.by_breaks)] {
            if !self.enough(reached, min) {
                under.push(format!("{what} share {} under {min}%", share(reached as u64, self.judged as u64)));
            }
        }
        if under.is_empty() { "ordering: PASS".to_string() } else { format!("ordering: FAIL {}", under.join(", ")) }
    }

    fn misses(&self) -> Vec<&Network> {
        self.networks.iter().filter(|n| matches!(n.reaches(), Some((w, b)) if !(w && b))).collect()
    }

    pub fn summary(&self, min: f64) -> String {
        let width = self.networks.iter().map(|n| n.name.len()).max().unwrap_or(0).max(7);
        let mut out = String::new();
        for network in &self.networks {
            let optimum = match network.optimum {
                Optimal::Found { sites, breaks } => format!("optimum {}", figures(sites, breaks)),
                _ => network.outcome(),
            };
            let heuristic = if network.optimum == Optimal::Empty { "-".to_string() } else { figures(network.sites, network.breaks) };
            writeln!(out, "{:<width$}  n {:>2}  p {:>2}  heuristic {heuristic:<18}  {optimum}", network.name, network.n, network.p).unwrap();
        }
        let mut reasons = Vec::new();
        for (optimal, what) in LEFT_OUT {
            let count = self.left_out(optimal).len();
            if count > 0 {
                reasons.push(format!("{count} {what}"));
            }
        }
        if !reasons.is_empty() {
            writeln!(out, "judged {} of {}, leaving out of both shares {}", self.judged, self.networks.len(), reasons.join(", ")).unwrap();
        } else {
            writeln!(out, "judged {} of {}", self.judged, self.networks.len()).unwrap();
        }
        for (what, reached) in [("width", self.by_width), ("breaks", self.by_breaks)] {
            writeln!(out, "{what:<7} {reached:>4} of {:>4} reach the optimum, share {}", self.judged, share(reached as u64, self.judged as u64)).unwrap();
        }
        for network in self.misses() {
            if let Optimal::Found { sites, breaks } = network.optimum {
                let what = network.outcome();
                let what = what.trim_start_matches("misses ");
                writeln!(out, "miss {} {what}: heuristic {}, optimum {}", network.name, figures(network.sites, network.breaks), figures(sites, breaks)).unwrap();
            }
        }
        writeln!(out, "{}", self.verdict(min)).unwrap();
        out
    }

    /// Run time and the slowest netlists, which vary from run to run and so stay out of the summary.
    pub fn timing(&self) -> String {
        let mut slow: Vec<&Network> = self.networks.iter().collect();
        slow.sort_by(|a, b| b.time.cmp(&a.time).then(a.name.cmp(&b.name)));
        let slowest: Vec<String> = slow.iter().take(3).map(|n| format!("{} {:.2} s", n.name, n.time.as_secs_f64())).collect();
        format!(
            "timing: {} in {:.2} s on {}, slowest {}",
            plural(self.networks.len(), "netlist", "netlists"),
            self.time.as_secs_f64(),
            plural(self.workers, "thread", "threads"),
            slowest.join(", ")
        )
    }

    pub fn document(&self, min: f64) -> String {
        let bound = optimum::EXHAUSTIVE_BOUND;
        let mut out = String::new();
        writeln!(out, ".. generated by artworksynth study ordering\n").unwrap();
        writeln!(out, "Ordering study\n==============\n").unwrap();
        let method = format!(
            "The P and N diffusion rows of every netlist are ordered twice, once by the Euler heuristic of the \
             synthesiser and once by an exhaustive search. The heuristic finds up to {} Euler-trail orders for each row, \
             aligns every pair of orders so that gates of the same net share a poly column where the orders allow, and \
             keeps the narrowest alignment, ties going to fewer diffusion breaks. The exhaustive search covers every \
             order and orientation of the devices of both rows together and finds the least cell width in sites, then \
             the fewest breaks over both rows. The width is the number of gate columns plus two, a break costs two \
             columns in its row, and a column holds a P and an N gate only when both are on the same net. The search is \
             run on rows of up to {bound} transistors after folding, which is what the N row and P row columns below \
             count, within a limit of {} search states. A netlist with a larger row is \
             listed as beyond the exhaustive bound and is left out of both shares. A netlist reaches the optimum by \
             width when the heuristic's width equals the optimum's, and by breaks when its breaks equal the optimum's. \
             Because the heuristic's orders are among those searched, a heuristic result ahead of the optimum stops the \
             study with an error.",
            crate::ORDERS_PER_ROW,
            grouped(optimum::STATE_LIMIT)
        );
        writeln!(out, "{}\n", wrap(&method)).unwrap();

        let row = |n: &Network| -> Vec<String> {
            let none = || "-".to_string();
            let (sites, breaks) = match n.optimum {
                Optimal::Found { sites, breaks } => (sites.to_string(), breaks.to_string()),
                _ => (none(), none()),
            };
            let (h_sites, h_breaks) = if n.optimum == Optimal::Empty { (none(), none()) } else { (n.sites.to_string(), n.breaks.to_string()) };
            vec![n.name.clone(), n.n.to_string(), n.p.to_string(), h_sites, h_breaks, sites, breaks, n.outcome()]
        };
        let header = ["netlist", "N row", "P row", "heuristic sites", "heuristic breaks", "optimum sites", "optimum breaks", "outcome"];

        writeln!(out, "Library cells\n-------------\n").unwrap();
        let library: Vec<Vec<String>> = self.networks.iter().filter(|n| n.library()).map(row).collect();
        if library.is_empty() {
            writeln!(out, "No library cell was given.\n").unwrap();
        } else {
            let mut header = header;
            header[0] = "cell";
            table(&mut out, &header, library);
        }

        writeln!(out, "Networks\n--------\n").unwrap();
        let others: Vec<&Network> = self.networks.iter().filter(|n| !n.library()).collect();
        if others.is_empty() {
            writeln!(out, "No network was given besides the library cells.\n").unwrap();
        } else {
            let text = format!(
                "The other {} are grouped below by their larger row.",
                plural(others.len(), "netlist", "netlists")
            );
            writeln!(out, "{}\n", wrap(&text)).unwrap();
            let mut sizes: Vec<usize> = others.iter().map(|n| n.n.max(n.p)).collect();
            sizes.sort();
            sizes.dedup();
            let rows = sizes
                .iter()
                .map(|&size| {
                    let group: Vec<&&Network> = others.iter().filter(|n| n.n.max(n.p) == size).collect();
                    let judged = group.iter().filter(|n| n.reaches().is_some()).count();
                    let width = group.iter().filter(|n| matches!(n.reaches(), Some((true, _)))).count();
                    let breaks = group.iter().filter(|n| matches!(n.reaches(), Some((_, true)))).count();
                    vec![size.to_string(), group.len().to_string(), judged.to_string(), width.to_string(), breaks.to_string()]
                })
                .collect();
            table(&mut out, &["larger row", "netlists", "judged", "optimum by width", "optimum by breaks"], rows);
        }

        writeln!(out, "Result\n------\n").unwrap();
        let result = if self.judged == 0 {
            "No netlist was judged, so the study fails.".to_string()
        } else {
            let outcome = if self.passes(min) { "passes" } else { "fails" };
            let mut left = Vec::new();
            for (optimal, what) in LEFT_OUT {
                let count = self.left_out(optimal).len();
                if count > 0 {
                    left.push(format!("{} {what}", plural(count, "netlist", "netlists")));
                }
            }
            let verb = if self.networks.len() - self.judged == 1 { "is" } else { "are" };
            let left = if left.is_empty() { String::new() } else { format!(" {} {verb} left out of both shares.", left.join(" and ")) };
            format!(
                "Of {} judged netlists, {} reach the optimum by width, a share of {}, and {} by breaks, a share of {}.{left} \
                 The bound is {min}% for each share, so the study {outcome}. Shares are rounded down to a tenth of a percent.",
                self.judged,
                self.by_width,
                share(self.by_width as u64, self.judged as u64),
                self.by_breaks,
                share(self.by_breaks as u64, self.judged as u64)
            )
        };
        writeln!(out, "{}\n", wrap(&result)).unwrap();

        writeln!(out, "Misses\n------\n").unwrap();
        let misses: Vec<Vec<String>> = self.misses().into_iter().map(row).collect();
        if misses.is_empty() {
            writeln!(out, "Every judged netlist reaches the optimum by width and by breaks.\n").unwrap();
        } else {
            table(&mut out, &header, misses);
        }

        writeln!(out, "Beyond the exhaustive bound\n---------------------------\n").unwrap();
        let beyond: Vec<&Network> = self.networks.iter().filter(|n| matches!(n.optimum, Optimal::Beyond | Optimal::StateLimit)).collect();
        if beyond.is_empty() {
            writeln!(out, "Every netlist with transistors has rows of at most {bound} devices and was searched in full.\n").unwrap();
        } else {
            for network in beyond {
                writeln!(out, "* {}, {} N and {} P devices, {}", network.name, network.n, network.p, network.outcome()).unwrap();
            }
            writeln!(out).unwrap();
        }

        writeln!(out, "This page is made by ``make ordering`` from the library cells and the networks that").unwrap();
        writeln!(out, "``scripts/gen_networks.py`` writes from a fixed seed.").unwrap();
        out
    }
}
