use super::{grouped, plural, share, table, wrap};
use crate::error::{Error, Result};
use crate::fold::Finger;
use crate::netlist::Kind;
use crate::template::{Nm, Template};
use crate::{fold, netlist, optimum, order};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{self, AtomicUsize};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// The exhaustive optimum of one netlist, or the reason it has none.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Optimal {
    Found { sites: usize, lost_room: usize, breaks: usize },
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
    pub lost_room: usize,
    pub breaks: usize,
    pub optimum: Optimal,
    /// whether a row holds devices both wider and narrower than the room width, the only rows that can lose room
    pub mixed: bool,
    pub time: Duration,
}

/// Whether the heuristic's width, lost room and breaks each equal the optimum's.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Reach {
    pub width: bool,
    pub lost_room: bool,
    pub breaks: bool,
}

impl Reach {
    fn all(&self) -> bool {
        self.width && self.lost_room && self.breaks
    }

    fn missed(&self) -> String {
        let aspects = [(self.width, "width"), (self.lost_room, "lost room"), (self.breaks, "breaks")];
        let missed: Vec<&str> = aspects.iter().filter(|(hit, _)| !hit).map(|(_, what)| *what).collect();
        match missed.split_last() {
            Some((last, [])) => last.to_string(),
            Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
            None => String::new(),
        }
    }
}

impl Network {
    /// How the heuristic compares with the optimum; None when it is not judged.
    pub fn reaches(&self) -> Option<Reach> {
        match self.optimum {
            Optimal::Found { sites, lost_room, breaks } => {
                Some(Reach { width: self.sites == sites, lost_room: self.lost_room == lost_room, breaks: self.breaks == breaks })
            }
            _ => None,
        }
    }

    fn library(&self) -> bool {
        self.name.starts_with("ncl_")
    }

    fn outcome(&self) -> String {
        match (self.optimum, self.reaches()) {
            (_, Some(reach)) if reach.all() => "optimum".to_string(),
            (_, Some(reach)) => format!("misses {}", reach.missed()),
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
    pub by_lost_room: usize,
    pub by_breaks: usize,
    /// the template's least N and P widths for a contact of two licons
    pub room: (Nm, Nm),
    pub workers: usize,
    pub time: Duration,
}

fn figures(sites: usize, lost_room: usize, breaks: usize) -> String {
    format!("{sites} sites {lost_room} lost room {}", plural(breaks, "break", "breaks"))
}

fn judge(template: &Template, path: &Path, name: &str, fingers: &[Finger]) -> Network {
    let start = Instant::now();
    let n = fingers.iter().filter(|f| f.kind == Kind::N).count();
    let p = fingers.len() - n;
    let heuristic = order::candidates(template, fingers, crate::ORDERS_PER_ROW, 1).remove(0);
    let optimum = if fingers.is_empty() {
        Optimal::Empty
    } else if n > optimum::EXHAUSTIVE_BOUND || p > optimum::EXHAUSTIVE_BOUND {
        Optimal::Beyond
    } else {
        match optimum::optimum(template, fingers) {
            Some(best) => Optimal::Found { sites: best.sites, lost_room: best.lost_room, breaks: best.breaks },
            None => Optimal::StateLimit,
        }
    };
    let (sites, lost_room, breaks) = heuristic.cost();
    let mixed = [Kind::N, Kind::P].iter().any(|&kind| {
        let row: Vec<bool> = fingers.iter().filter(|f| f.kind == kind).map(|f| template.room(kind, f.w)).collect();
        row.contains(&true) && row.contains(&false)
    });
    let path = path.to_path_buf();
    Network { path, name: name.to_string(), n, p, sites, lost_room, breaks, optimum, mixed, time: start.elapsed() }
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
                *slots[at].lock().unwrap() = Some(judge(template, &cell.file, &cell.name, fingers));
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
        if let Optimal::Found { sites, lost_room, breaks } = network.optimum {
            if (network.sites, network.lost_room, network.breaks) < (sites, lost_room, breaks) {
                let message = format!(
                    "the heuristic's {} beat the exhaustive optimum's {}",
                    figures(network.sites, network.lost_room, network.breaks),
                    figures(sites, lost_room, breaks)
                );
                return Err(Error::new(&network.path, 0, message));
            }
        }
    }
    let judged = networks.iter().filter(|n| n.reaches().is_some()).count();
    let by_width = networks.iter().filter(|n| n.reaches().is_some_and(|r| r.width)).count();
    let by_lost_room = networks.iter().filter(|n| n.reaches().is_some_and(|r| r.lost_room)).count();
    let by_breaks = networks.iter().filter(|n| n.reaches().is_some_and(|r| r.breaks)).count();
    let room = (template.n_double, template.p_double);
    Ok(Ordering { networks, judged, by_width, by_lost_room, by_breaks, room, workers, time: start.elapsed() })
}

/// Netlists left out of the shares, and why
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
        self.networks.iter().filter(|n| n.reaches().is_some_and(|r| !r.all())).collect()
    }

    pub fn summary(&self, min: f64) -> String {
        let width = self.networks.iter().map(|n| n.name.len()).max().unwrap_or(0).max(7);
        let mut out = String::new();
        for network in &self.networks {
            let optimum = match network.optimum {
                Optimal::Found { sites, lost_room, breaks } => format!("optimum {}", figures(sites, lost_room, breaks)),
                _ => network.outcome(),
            };
            let heuristic =
                if network.optimum == Optimal::Empty { "-".to_string() } else { figures(network.sites, network.lost_room, network.breaks) };
            writeln!(out, "{:<width$}  n {:>2}  p {:>2}  heuristic {heuristic:<30}  {optimum}", network.name, network.n, network.p).unwrap();
        }
        let mut reasons = Vec::new();
        for (optimal, what) in LEFT_OUT {
            let count = self.left_out(optimal).len();
            if count > 0 {
                reasons.push(format!("{count} {what}"));
            }
        }
        if !reasons.is_empty() {
            writeln!(out, "judged {} of {}, leaving out of the shares {}", self.judged, self.networks.len(), reasons.join(", ")).unwrap();
        } else {
            writeln!(out, "judged {} of {}", self.judged, self.networks.len()).unwrap();
        }
        for (what, reached) in [("width", self.by_width), ("lost room", self.by_lost_room), ("breaks", self.by_breaks)] {
            let of = share(reached as u64, self.judged as u64);
            writeln!(out, "{what:<9} {reached:>4} of {:>4} reach the optimum, share {of}", self.judged).unwrap();
        }
        for network in self.misses() {
            if let (Optimal::Found { sites, lost_room, breaks }, Some(reach)) = (network.optimum, network.reaches()) {
                let heuristic = figures(network.sites, network.lost_room, network.breaks);
                let optimum = figures(sites, lost_room, breaks);
                writeln!(out, "miss {} {}: heuristic {heuristic}, optimum {optimum}", network.name, reach.missed()).unwrap();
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
        let microns = |v: Nm| format!("{:.3}", v as f64 / 1000.0);
        let mut out = String::new();
        writeln!(out, ".. generated by artworksynth study ordering\n").unwrap();
        writeln!(out, "Ordering study\n==============\n").unwrap();
        let method = format!(
            "The P and N diffusion rows of every netlist are ordered twice, once by the Euler heuristic of the \
             synthesiser and once by an exhaustive search. Both minimise the same cost: the cell width in sites first, \
             then the contacts that lose their room, then the diffusion breaks over both rows. The width is the number \
             of gate columns plus two, a break costs two columns in its row, and a column holds a P and an N gate only \
             when both are on the same net. A contact between two neighbouring devices of one chain loses its room when \
             one device is wide enough for two licons ({} um in the N row, {} um in the P row) and the other is \
             narrower, because the wide diffusion then stops at poly.7 and holds one licon. A contact at a chain end \
             meets one device and never loses its room.",
            microns(self.room.0),
            microns(self.room.1)
        );
        writeln!(out, "{}\n", wrap(&method)).unwrap();
        let method = format!(
            "The heuristic finds up to {} Euler-trail orders for each row, aligns every pair of orders so that gates \
             of the same net share a poly column where the orders allow, and keeps the alignment of least cost, ties \
             going to the lesser spread of the signal nets and then by name. The exhaustive search covers every order \
             and orientation of the devices of both rows together. It is run on rows of up to {bound} transistors \
             after folding, which is what the N row and P row columns below count, within a limit of {} search states. \
             A netlist with a larger row is listed as beyond the exhaustive bound and is left out of the shares. A \
             netlist reaches the optimum by width when the heuristic's width equals the optimum's, by lost room when \
             its lost room equals the optimum's, and by breaks when its breaks equal the optimum's. Because the \
             heuristic's orders are among those searched, a heuristic result ahead of the optimum stops the study with \
             an error.",
            crate::ORDERS_PER_ROW,
            grouped(optimum::STATE_LIMIT)
        );
        writeln!(out, "{}\n", wrap(&method)).unwrap();

        let row = |n: &Network| -> Vec<String> {
            let none = || "-".to_string();
            let best = match n.optimum {
                Optimal::Found { sites, lost_room, breaks } => [sites, lost_room, breaks].map(|v| v.to_string()),
                _ => [none(), none(), none()],
            };
            let heuristic =
                if n.optimum == Optimal::Empty { [none(), none(), none()] } else { [n.sites, n.lost_room, n.breaks].map(|v| v.to_string()) };
            let mut cells = vec![n.name.clone(), n.n.to_string(), n.p.to_string()];
            cells.extend(heuristic);
            cells.extend(best);
            cells.push(n.outcome());
            cells
        };
        let header = [
            "netlist",
            "N row",
            "P row",
            "heuristic sites",
            "heuristic lost room",
            "heuristic breaks",
            "optimum sites",
            "optimum lost room",
            "optimum breaks",
            "outcome",
        ];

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
                    let count = |hit: fn(&Reach) -> bool| group.iter().filter(|n| n.reaches().is_some_and(|r| hit(&r))).count().to_string();
                    let judged = group.iter().filter(|n| n.reaches().is_some()).count();
                    vec![
                        size.to_string(),
                        group.len().to_string(),
                        judged.to_string(),
                        count(|r| r.width),
                        count(|r| r.lost_room),
                        count(|r| r.breaks),
                    ]
                })
                .collect();
            let header = ["larger row", "netlists", "judged", "optimum by width", "optimum by lost room", "optimum by breaks"];
            table(&mut out, &header, rows);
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
            let left = if left.is_empty() { String::new() } else { format!(" {} {verb} left out of the shares.", left.join(" and ")) };
            let of = |reached: usize| share(reached as u64, self.judged as u64);
            let mixed = self.networks.iter().filter(|n| n.reaches().is_some() && n.mixed).count();
            format!(
                "Of {} judged netlists, {} reach the optimum by width, a share of {}, and {} by breaks, a share of {}. \
                 By lost room, {} reach it, a share of {}, and {} of the judged netlists have a row with devices on \
                 both sides of the room width, the only rows that can lose room.{left} The bound is {min}% for the \
                 shares by width and by breaks, so the study {outcome}. The share by lost room is reported without a \
                 bound. Shares are rounded down to a tenth of a percent.",
                self.judged,
                self.by_width,
                of(self.by_width),
                self.by_breaks,
                of(self.by_breaks),
                self.by_lost_room,
                of(self.by_lost_room),
                mixed
            )
        };
        writeln!(out, "{}\n", wrap(&result)).unwrap();

        writeln!(out, "Misses\n------\n").unwrap();
        let misses: Vec<Vec<String>> = self.misses().into_iter().map(row).collect();
        if misses.is_empty() {
            writeln!(out, "Every judged netlist reaches the optimum by width, by lost room and by breaks.\n").unwrap();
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
