use artworksynth::template::Template;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: artworksynth [--template DIR] [--out DIR] CELL.spice ...\n       artworksynth site [--template DIR] [--out DIR]\n       artworksynth study contacts [--groups FILE.toml [--hand FILE.toml] [--pair CELL=KIT_CELL ...]] [--min PERCENT] [--out FILE.rst] REPORT.yield.toml ...\n       artworksynth study ordering [--template DIR] [--min PERCENT] [--out FILE.rst] CELL.spice ...\n       artworksynth study routing [--template DIR] [--workers N] [--out FILE.rst] [--build DIR]\n           [--checks LIMITS.toml --tap TAP.spice --magicrc FILE] (--families FAMILIES.toml | [--min PERCENT] NET.spice ...)";

fn write(path: &Path, text: &str) -> std::io::Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text)?;
    std::fs::rename(&partial, path)
}

struct StudyArgs {
    template: PathBuf,
    min: f64,
    out: Option<PathBuf>,
    inputs: Vec<PathBuf>,
}

/// The options of a study; Err holds the exit code of a usage error, already reported.
fn study_args(args: &[String], takes_template: bool, needs: &str) -> Result<StudyArgs, ExitCode> {
    let mut parsed = StudyArgs { template: PathBuf::from("template"), min: 90.0, out: None, inputs: Vec::new() };
    let mut args = args.iter();
    let usage = |message: String| {
        eprintln!("{message}\n{USAGE}");
        ExitCode::from(2)
    };
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--template" if takes_template => parsed.template = args.next().ok_or_else(|| usage("--template needs a folder".into()))?.into(),
            "--min" => match args.next().and_then(|v| v.parse::<f64>().ok()) {
                Some(value) if (0.0..=100.0).contains(&value) => parsed.min = value,
                _ => return Err(usage("--min needs a percentage from 0 to 100".into())),
            },
            "--out" => parsed.out = Some(args.next().ok_or_else(|| usage("--out needs a file".into()))?.into()),
            _ if arg.starts_with('-') => return Err(usage(format!("unknown option {arg}"))),
            _ => parsed.inputs.push(PathBuf::from(arg)),
        }
    }
    if parsed.inputs.is_empty() {
        return Err(usage(format!("error: {needs}")));
    }
    Ok(parsed)
}

/// Writes the study's page when asked, prints its summary, and exits by its verdict.
fn report(out: &Option<PathBuf>, document: String, summary: String, passes: bool) -> ExitCode {
    if let Some(path) = out {
        if let Err(e) = write(path, &document) {
            eprintln!("error: {}: {e}", path.display());
            return ExitCode::FAILURE;
        }
    }
    print!("{summary}");
    if passes { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}

fn study(args: &[String]) -> ExitCode {
    match args.first().map(String::as_str) {
        Some("contacts") => {
            let mut rest = Vec::new();
            let (mut groups, mut hand) = (None, None);
            let mut pairs = Vec::new();
            let mut given = args[1..].iter();
            while let Some(arg) = given.next() {
                if arg == "--pair" {
                    match given.next().and_then(|value| value.split_once('=')) {
                        Some((library, kit)) if !library.is_empty() && !kit.is_empty() => pairs.push((library.to_string(), kit.to_string())),
                        _ => {
                            eprintln!("--pair needs LIBRARY_CELL=KIT_CELL\n{USAGE}");
                            return ExitCode::from(2);
                        }
                    }
                    continue;
                }
                let slot = match arg.as_str() {
                    "--groups" => &mut groups,
                    "--hand" => &mut hand,
                    _ => {
                        rest.push(arg.clone());
                        continue;
                    }
                };
                let (Some(value), None) = (given.next(), slot.as_ref()) else {
                    eprintln!("{arg} needs one file, given once\n{USAGE}");
                    return ExitCode::from(2);
                };
                *slot = Some(PathBuf::from(value));
            }
            let a = match study_args(&rest, false, "study contacts needs at least one yield report") {
                Ok(a) => a,
                Err(code) => return code,
            };
            match artworksynth::study::contacts(&a.inputs, groups.as_deref(), hand.as_deref(), &pairs) {
                Ok(c) => report(&a.out, c.document(a.min), c.summary(a.min), c.passes(a.min)),
                Err(e) => {
                    eprintln!("error: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        Some("ordering") => {
            let a = match study_args(&args[1..], true, "study ordering needs at least one netlist") {
                Ok(a) => a,
                Err(code) => return code,
            };
            let t = match Template::load(&a.template) {
                Ok(t) => t,
                Err(e) => {
                    eprintln!("error: {e}");
                    return ExitCode::FAILURE;
                }
            };
            let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
            match artworksynth::study::ordering(&a.inputs, &t, workers) {
                Ok(o) => {
                    eprintln!("{}", o.timing());
                    report(&a.out, o.document(a.min), o.summary(a.min), o.passes(a.min))
                }
                Err(e) => {
                    eprintln!("error: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        Some("routing") => {
            let mut rest = Vec::new();
            let mut workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
            let mut build = PathBuf::from("build/routing");
            let (mut manifest, mut limits, mut tap, mut magicrc) = (None, None, None, None);
            let mut given = args[1..].iter();
            while let Some(arg) = given.next() {
                let slot = match arg.as_str() {
                    "--workers" => {
                        match given.next().and_then(|v| v.parse::<usize>().ok()) {
                            Some(count) if count > 0 => workers = count,
                            _ => {
                                eprintln!("--workers needs a count of at least 1\n{USAGE}");
                                return ExitCode::from(2);
                            }
                        }
                        continue;
                    }
                    "--build" => {
                        match given.next() {
                            Some(folder) => build = folder.into(),
                            None => {
                                eprintln!("--build needs a folder\n{USAGE}");
                                return ExitCode::from(2);
                            }
                        }
                        continue;
                    }
                    "--families" => &mut manifest,
                    "--checks" => &mut limits,
                    "--tap" => &mut tap,
                    "--magicrc" => &mut magicrc,
                    _ => {
                        rest.push(arg.clone());
                        continue;
                    }
                };
                let (Some(value), None) = (given.next(), slot.as_ref()) else {
                    eprintln!("{arg} needs one file, given once\n{USAGE}");
                    return ExitCode::from(2);
                };
                *slot = Some(PathBuf::from(value));
            }
            let checks = match (limits, tap, magicrc) {
                (Some(limits), Some(tap), Some(magicrc)) => Some(artworksynth::study::Checks { limits, tap, magicrc }),
                (None, None, None) => None,
                _ => {
                    eprintln!("--checks, --tap and --magicrc go together\n{USAGE}");
                    return ExitCode::from(2);
                }
            };
            let min_given = rest.iter().any(|arg| arg == "--min");

            // the manifest stands in for the netlists that the shared option reader asks for
            if let Some(manifest) = &manifest {
                rest.push(manifest.display().to_string());
            }
            let mut a = match study_args(&rest, true, "study routing needs a manifest or at least one netlist") {
                Ok(a) => a,
                Err(code) => return code,
            };
            if manifest.is_some() && (min_given || a.inputs.len() > 1) {
                eprintln!("--families takes its networks and bounds from the manifest, with no netlist or --min beside it\n{USAGE}");
                return ExitCode::from(2);
            }
            if !min_given {
                a.min = artworksynth::study::MIN_SHARE;
            }
            let families = match &manifest {
                Some(manifest) => match artworksynth::study::families(manifest) {
                    Ok(families) => families,
                    Err(e) => {
                        eprintln!("error: {e}");
                        return ExitCode::FAILURE;
                    }
                },
                None => vec![artworksynth::study::Family::given(&a.inputs, a.min)],
            };
            let t = match Template::load(&a.template) {
                Ok(t) => t,
                Err(e) => {
                    eprintln!("error: {e}");
                    return ExitCode::FAILURE;
                }
            };
            match artworksynth::study::routing(&families, &t, workers, &build, checks.as_ref()) {
                Ok(r) => report(&a.out, r.document(), r.summary(), r.passes()),
                Err(e) => {
                    eprintln!("error: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        other => {
            eprintln!("unknown study {}\n{USAGE}", other.unwrap_or(""));
            ExitCode::from(2)
        }
    }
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
    // every netlist is read before any is drawn, so that a name given twice is drawn from neither file
    let read: Vec<_> = inputs.iter().map(|input| artworksynth::netlist::read(input, &t)).collect();
    let cells: Vec<_> = read.iter().map(|r| r.as_ref().ok()).collect();
    let repeats = artworksynth::netlist::repeated(&cells);
    let mut failed = 0;
    for (n, input) in inputs.iter().enumerate() {
        if let Some(e) = read[n].as_ref().err().or(repeats[n].as_ref()) {
            eprintln!("error: {e}");
            failed += 1;
            continue;
        }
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
