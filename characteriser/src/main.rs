use characteriser::run::{self, Options};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage:
  characterise --corners FILE --cells FILE --netlists DIR --lef DIR --run DIR --out DIR [--workers N] [--corner NAME]...
               [--cell NAME]... [--grids DIR]
  characterise specify --lib FILE FILE.v...
  characterise fine-step --entries FILE --corners FILE --cells FILE --netlists DIR --lib DIR --run DIR";

fn value(args: &mut impl Iterator<Item = String>, flag: &str) -> Result<String, String> {
    args.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"))
}

fn specify(mut args: impl Iterator<Item = String>) -> Result<(), String> {
    let mut lib: Option<PathBuf> = None;
    let mut files = Vec::new();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--lib" => lib = Some(value(&mut args, "--lib")?.into()),
            flag if flag.starts_with("--") => return Err(format!("unknown option {flag}\n{USAGE}")),
            _ => files.push(PathBuf::from(arg)),
        }
    }
    let lib = lib.ok_or_else(|| format!("--lib is needed\n{USAGE}"))?;
    if files.is_empty() {
        return Err(format!("no Verilog file given\n{USAGE}"));
    }
    characteriser::specify::write_specify(&lib, &files)
}

// Ok(false) where an entry lies outside its allowance
fn fine_step(mut args: impl Iterator<Item = String>) -> Result<bool, String> {
    let mut slots: [(&str, Option<PathBuf>); 6] = [("--entries", None), ("--corners", None), ("--cells", None), ("--netlists", None), ("--lib", None), ("--run", None)];
    while let Some(arg) = args.next() {
        let Some(slot) = slots.iter_mut().find(|(flag, _)| *flag == arg) else {
            return Err(format!("unknown argument {arg}\n{USAGE}"));
        };
        slot.1 = Some(value(&mut args, &arg)?.into());
    }
    let mut given = Vec::new();
    for (flag, slot) in slots {
        given.push(slot.ok_or_else(|| format!("{flag} is needed\n{USAGE}"))?);
    }
    let [entries, corners, cells, netlists, lib, run]: [PathBuf; 6] = given.try_into().unwrap();
    let judged = characteriser::finestep::check(&characteriser::finestep::Options { entries, corners, cells, netlists, lib, run })?;
    Ok(judged.iter().all(|(_, figures)| figures.holds()))
}

fn characterise(mut args: impl Iterator<Item = String>) -> Result<(), String> {
    let mut options = Options::default();
    let given = |name: &str, slot: &mut Option<PathBuf>, args: &mut dyn Iterator<Item = String>| -> Result<(), String> {
        *slot = Some(args.next().ok_or_else(|| format!("{name} needs a value\n{USAGE}"))?.into());
        Ok(())
    };
    let mut corners = None;
    let mut cells = None;
    let mut netlists = None;
    let mut lef = None;
    let mut run_folder = None;
    let mut out = None;
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--corners" => given("--corners", &mut corners, &mut args)?,
            "--cells" => given("--cells", &mut cells, &mut args)?,
            "--netlists" => given("--netlists", &mut netlists, &mut args)?,
            "--lef" => given("--lef", &mut lef, &mut args)?,
            "--run" => given("--run", &mut run_folder, &mut args)?,
            "--out" => given("--out", &mut out, &mut args)?,
            "--workers" => {
                let text = value(&mut args, "--workers")?;
                options.workers = text.parse().ok().filter(|count| *count > 0).ok_or_else(|| format!("--workers {text} is not a count of at least 1"))?;
            }
            "--corner" => options.corner_names.push(value(&mut args, "--corner")?),
            "--cell" => options.cell_names.push(value(&mut args, "--cell")?),
            "--grids" => options.grids = Some(value(&mut args, "--grids")?.into()),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let need = |slot: Option<PathBuf>, flag: &str| slot.ok_or_else(|| format!("{flag} is needed\n{USAGE}"));
    options.corners = need(corners, "--corners")?;
    options.cells = need(cells, "--cells")?;
    options.netlists = need(netlists, "--netlists")?;
    options.lef = need(lef, "--lef")?;
    options.run = need(run_folder, "--run")?;
    options.out = need(out, "--out")?;
    run::characterise(&options)
}

fn main() -> ExitCode {
    let mut args = std::env::args().skip(1).peekable();
    let result = match args.peek().map(|arg| arg.as_str()) {
        Some("specify") => {
            args.next();
            specify(args).map(|()| true)
        }
        Some("fine-step") => {
            args.next();
            fine_step(args)
        }
        _ => characterise(args).map(|()| true),
    };
    match result {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(error) => {
            eprintln!("characterise: {error}");
            ExitCode::FAILURE
        }
    }
}
