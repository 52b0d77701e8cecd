use artworksynth::template::Template;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: artworksynth [--template DIR] [--out DIR] CELL.spice ...\n       artworksynth site [--template DIR] [--out DIR]\n       artworksynth study contacts [--min PERCENT] [--out FILE.rst] REPORT.yield.toml ...\n       artworksynth study ordering [--template DIR] [--min PERCENT] [--out FILE.rst] CELL.spice ...";

fn write(path: &Path, text: &str) -> std::io::Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text)?;
    std::fs::rename(&partial, path)
}

fn study(args: &[String]) -> ExitCode {
    if args.first().map(String::as_str) == Some("ordering") {
        return ordering(&args[1..]);
    }
    if args.first().map(String::as_str) != Some("contacts") {
        eprintln!("unknown study {}\n{USAGE}", args.first().map(String::as_str).unwrap_or(""));
        return ExitCode::from(2);
    }
    let mut min = 90.0;
    let mut out = None;
    let mut inputs = Vec::new();
    let mut args = args[1..].iter();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--min" => match args.next().and_then(|v| v.parse::<f64>().ok()) {
                Some(value) if (0.0..=100.0).contains(&value) => min = value,
                _ => {
                    eprintln!("--min needs a percentage from 0 to 100\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "--out" => match args.next() {
                Some(value) => out = Some(PathBuf::from(value)),
                None => {
                    eprintln!("--out needs a file\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            _ if arg.starts_with('-') => {
                eprintln!("unknown option {arg}\n{USAGE}");
                return ExitCode::from(2);
            }
            _ => inputs.push(PathBuf::from(arg)),
        }
    }
    if inputs.is_empty() {
        eprintln!("error: study contacts needs at least one yield report\n{USAGE}");
        return ExitCode::from(2);
    }

    let contacts = match artworksynth::study::contacts(&inputs) {
        Ok(contacts) => contacts,
        Err(e) => {
            eprintln!("error: {e}");
            return ExitCode::FAILURE;
        }
    };
    if let Some(path) = out {
        if let Err(e) = write(&path, &contacts.document(min)) {
            eprintln!("error: {}: {e}", path.display());
            return ExitCode::FAILURE;
        }
    }
    print!("{}", contacts.summary(min));
    if contacts.passes(min) { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}

fn ordering(args: &[String]) -> ExitCode {
    let mut template = PathBuf::from("template");
    let mut min = 90.0;
    let mut out = None;
    let mut inputs = Vec::new();
    let mut args = args.iter();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--template" => match args.next() {
                Some(value) => template = PathBuf::from(value),
                None => {
                    eprintln!("--template needs a folder\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "--min" => match args.next().and_then(|v| v.parse::<f64>().ok()) {
                Some(value) if (0.0..=100.0).contains(&value) => min = value,
                _ => {
                    eprintln!("--min needs a percentage from 0 to 100\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "--out" => match args.next() {
                Some(value) => out = Some(PathBuf::from(value)),
                None => {
                    eprintln!("--out needs a file\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            _ if arg.starts_with('-') => {
                eprintln!("unknown option {arg}\n{USAGE}");
                return ExitCode::from(2);
            }
            _ => inputs.push(PathBuf::from(arg)),
        }
    }
    if inputs.is_empty() {
        eprintln!("error: study ordering needs at least one netlist\n{USAGE}");
        return ExitCode::from(2);
    }
    let t = match Template::load(&template) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("error: {e}");
            return ExitCode::FAILURE;
        }
    };

    let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let ordering = match artworksynth::study::ordering(&inputs, &t, workers) {
        Ok(ordering) => ordering,
        Err(e) => {
            eprintln!("error: {e}");
            return ExitCode::FAILURE;
        }
    };
    if let Some(path) = out {
        if let Err(e) = write(&path, &ordering.document(min)) {
            eprintln!("error: {}: {e}", path.display());
            return ExitCode::FAILURE;
        }
    }
    print!("{}", ordering.summary(min));
    eprintln!("{}", ordering.timing());
    if ordering.passes(min) { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}

fn main() -> ExitCode {
    let all: Vec<String> = std::env::args().skip(1).collect();
    if all.first().map(String::as_str) == Some("study") {
        return study(&all[1..]);
    }
    let mut args = all.into_iter();
    let mut template = PathBuf::from("template");
    let mut out = PathBuf::from("build");
    let mut inputs = Vec::new();
    let mut site = false;
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--template" | "--out" => {
                let Some(value) = args.next() else {
                    eprintln!("{arg} needs a folder\n{USAGE}");
                    return ExitCode::from(2);
                };
                if arg == "--template" { template = value.into() } else { out = value.into() }
            }
            "site" if inputs.is_empty() => site = true,
            "-h" | "--help" => {
                println!("{USAGE}");
                return ExitCode::SUCCESS;
            }
            _ if arg.starts_with('-') => {
                eprintln!("unknown option {arg}\n{USAGE}");
                return ExitCode::from(2);
            }
            _ => inputs.push(PathBuf::from(arg)),
        }
    }
    let t = match Template::load(&template) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("error: {e}");
            return ExitCode::FAILURE;
        }
    };
    if site {
        let text = match artworksynth::emit::site(&t) {
            Ok(text) => text,
            Err(e) => {
                eprintln!("error: site LEF: {e}");
                return ExitCode::FAILURE;
            }
        };
        let path = out.join(format!("{}.lef", t.site_name));
        if let Err(e) = write(&path, &text) {
            eprintln!("error: {}: {e}", path.display());
            return ExitCode::FAILURE;
        }
        return ExitCode::SUCCESS;
    }
    if inputs.is_empty() {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let mut failed = 0;
    for (n, input) in inputs.iter().enumerate() {
        match artworksynth::synthesise(input, &t) {
            Ok(cell) => {
                let files = [
                    (out.join("mag").join(format!("{}.mag", cell.name)), &cell.magic),
                    (out.join("lef").join(format!("{}.lef", cell.name)), &cell.lef),
                    (out.join("reports").join(format!("{}.yield.toml", cell.name)), &cell.yield_report),
                    (out.join("reports").join(format!("{}.order.toml", cell.name)), &cell.order_report),
                ];
                for (path, text) in files {
                    if let Err(e) = write(&path, text) {
                        eprintln!("error: {}: {e}", path.display());
                        return ExitCode::FAILURE;
                    }
                }
                eprintln!("[{}/{}] {} {} sites", n + 1, inputs.len(), cell.name, cell.sites);
            }
            Err(e) => {
                eprintln!("error: {e}");
                failed += 1;
            }
        }
    }
    if failed > 0 { ExitCode::FAILURE } else { ExitCode::SUCCESS }
}
