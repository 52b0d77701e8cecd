use crate::cells::{self, Cell, Logic};
use crate::characterise::{self, Characterised};
use crate::corner::{self, Corner};
use crate::grid::Committed;
use crate::liberty::{self, Entry};
use crate::sim;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};
use std::time::Instant;

#[derive(Debug, Default, Clone)]
pub struct Options {
    pub corners: PathBuf,
    pub corner_names: Vec<String>,
    pub cells: PathBuf,
    pub cell_names: Vec<String>,
    // the folder of the committed Liberty files whose grids are swept; None searches for the grids
    pub grids: Option<PathBuf>,
    pub netlists: PathBuf,
    pub lef: PathBuf,
    pub run: PathBuf,
    pub out: PathBuf,
    pub workers: usize,
}

struct Task {
    cell: Cell,
    corner: Corner,
    prepared: characterise::Prepared,
}

pub fn characterise(options: &Options) -> Result<(), String> {
    let corners = corner::read(&options.corners, &options.corner_names)?;
    let cells = cells::select(cells::read(&options.cells)?, &options.cell_names, &options.cells)?;
    let workers = options.workers.max(1);

    // every deck is written before any is run, so a bad input stops the run at once
    let mut tasks = Vec::new();
    for corner in &corners {
        let committed = match &options.grids {
            Some(folder) => Some(Committed::read(&folder.join(format!("ncl_{}.lib", corner.name)), &corner.name)?),
            None => None,
        };
        for cell in cells.iter().filter(|cell| !matches!(cell.logic, Logic::None)) {
            let netlist = options.netlists.join(format!("{}.spice", cell.name));
            let grid = match &committed {
                Some(committed) if cell.constants().is_empty() => Some(committed.grid(&cell.name)?),
                _ => None,
            };
            let prepared = characterise::prepare(cell, corner, &netlist, grid.as_ref())?;
            tasks.push(Task { cell: cell.clone(), corner: corner.clone(), prepared });
        }
    }
    let mut areas = BTreeMap::new();
    for cell in &cells {
        areas.insert(cell.name.clone(), liberty::lef_area(&options.lef.join(format!("{}.lef", cell.name)), &cell.name)?);
    }

    // longest decks first
    let mut order: Vec<usize> = (0..tasks.len()).collect();
    order.sort_by_key(|&index| (std::cmp::Reverse(tasks[index].prepared.deck.jobs.len()), index));
    let queue = Arc::new(Mutex::new(order));
    let tasks = Arc::new(tasks);
    let done: Arc<Mutex<BTreeMap<usize, Result<(Characterised, usize), String>>>> = Arc::new(Mutex::new(BTreeMap::new()));
    let started = Instant::now();
    let total = tasks.len();
    let points: usize = tasks.iter().map(|task| task.prepared.deck.jobs.len()).sum();
    let grids = match &options.grids {
        Some(folder) => format!("at the grids of {}/ncl_*.lib", folder.display()),
        None => "with the search for bend points".to_string(),
    };
    eprintln!("characterise: {total} cells and corners, each an ngspice process and a second for its short output edges, {points} sweep points {grids}, on {workers} workers");

    let mut handles = Vec::new();
    for worker in 0..workers.min(total.max(1)) {
        let queue = Arc::clone(&queue);
        let tasks = Arc::clone(&tasks);
        let done = Arc::clone(&done);
        let folder = options.run.join(format!("worker{worker}"));
        handles.push(std::thread::spawn(move || loop {
            let next = {
                let mut queue = queue.lock().unwrap();
                if queue.is_empty() {
                    None
                } else {
                    Some(queue.remove(0))
                }
            };
            let Some(index) = next else { break };
            let task = &tasks[index];
            let clock = Instant::now();
            let stem = format!("{}.{}", task.cell.name, task.corner.name);
            let result = simulate(task, &folder, &stem);
            let mut done = done.lock().unwrap();
            let status = match &result {
                Ok((figures, refined)) => format!("{} sweep points, {refined} again at a finer step, in {:.0} s", figures.runs, clock.elapsed().as_secs_f64()),
                Err(_) => "failed".to_string(),
            };
            eprintln!("characterise: [{}/{total}] {} at {}: {status} (worker {worker})", done.len() + 1, task.cell.name, task.corner.name);
            done.insert(index, result);
        }));
    }
    for handle in handles {
        handle.join().map_err(|_| "a worker panicked".to_string())?;
    }
    let done = Arc::try_unwrap(done).map_err(|_| "workers still hold results")?.into_inner().unwrap();

    let mut errors = Vec::new();
    let mut figures: BTreeMap<(String, String), Characterised> = BTreeMap::new();
    let (mut processes, mut again) = (0, 0);
    for (index, result) in done {
        match result {
            Ok((result, refined)) => {
                processes += if refined > 0 { 2 } else { 1 };
                again += refined;
                figures.insert((tasks[index].corner.name.clone(), tasks[index].cell.name.clone()), result);
            }
            Err(error) => errors.push(error),
        }
    }
    if figures.len() + errors.len() != total {
        errors.push(format!("{} of {total} cells and corners have no result", total - figures.len() - errors.len()));
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    // each file whole or not at all
    std::fs::create_dir_all(&options.out).map_err(|error| format!("{}: {error}", options.out.display()))?;
    let source = format!("{}/*.spice", options.netlists.display());
    let mut written = Vec::new();
    for corner in &corners {
        let entries: Vec<Entry> = cells.iter().map(|cell| Entry { cell, area: areas[&cell.name], figures: figures.get(&(corner.name.clone(), cell.name.clone())) }).collect();
        let text = liberty::write(corner, &source, &entries);
        let path = options.out.join(format!("ncl_{}.lib", corner.name));
        let temporary = path.with_extension("lib.partial");
        std::fs::write(&temporary, text).map_err(|error| format!("{}: {error}", temporary.display()))?;
        written.push((temporary, path));
    }
    for (temporary, path) in written {
        std::fs::rename(&temporary, &path).map_err(|error| format!("{}: {error}", path.display()))?;
        eprintln!("characterise: wrote {}", path.display());
    }
    eprintln!("characterise: {processes} ngspice processes, {points} sweep points and {again} of them again at a finer step in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

// the sweep, then its short output edges again at a finer largest step; the count of those run again comes back
fn simulate(task: &Task, folder: &Path, stem: &str) -> Result<(Characterised, usize), String> {
    let prepared = &task.prepared;
    let (cell, corner, grid) = (&task.cell, &task.corner, &prepared.sweep.grid);
    let (log, log_path) = sim::run(&prepared.deck.text, folder, stem)?;
    let mut results = sim::parse(&log, &log_path.display().to_string(), cell, corner, grid, &prepared.arcs, &prepared.states, &prepared.deck.jobs)?;
    let mut refined = 0;
    if let Some(fine) = sim::refine(&prepared.deck, &results, cell, corner, grid, &prepared.arcs, &prepared.states)? {
        let (log, log_path) = sim::run(&fine.text, folder, &format!("{stem}.fine"))?;
        let again = sim::parse(&log, &log_path.display().to_string(), cell, corner, grid, &prepared.arcs, &prepared.states, &fine.jobs)?;
        refined = again.arcs.len();
        results.arcs.extend(again.arcs);
    }
    Ok((characterise::assemble(cell, corner, prepared, &results)?, refined))
}
