use super::{line, share, table, um, wrap};
use crate::error::{Error, Result};
use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use toml::Spanned;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    cell: Spanned<String>,
    room: Spanned<u64>,
    doubled: Spanned<u64>,
    share: Option<Spanned<f64>>,
    #[serde(default)]
    miss: Vec<Miss>,
    #[serde(default)]
    relaxed: Vec<Relaxed>,
    #[serde(default, rename = "single")]
    _single: Vec<toml::Table>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Miss {
    pub layer: String,
    pub rule: String,
    pub net: String,
    pub x: f64,
    pub y: f64,
    pub reason: String,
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

pub struct Report {
    pub path: PathBuf,
    pub cell: String,
    pub room: u64,
    pub doubled: u64,
    pub miss: Vec<Miss>,
    pub relaxed: Vec<Relaxed>,
}

pub struct Contacts {
    pub reports: Vec<Report>,
    pub room: u64,
    pub doubled: u64,
}




pub fn read(path: &Path) -> Result<Report> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(path, 0, format!("cannot read: {e}")))?;
    let file: File = toml::from_str(&text).map_err(|e| {
        let at = e.span().map(|s| line(&text, s.start)).unwrap_or(0);
        Error::new(path, at, e.message().trim().to_string())
    })?;

    let (room, doubled) = (*file.room.get_ref(), *file.doubled.get_ref());
    let at = line(&text, file.doubled.span().start);
    if doubled > room {
        return Err(Error::new(path, at, format!("doubled = {doubled} is more than room = {room}")));
    }
    if file.miss.len() as u64 != room - doubled {
        let message = format!("room - doubled = {} but the report lists {} [[miss]]", room - doubled, file.miss.len());
        return Err(Error::new(path, at, message));
    }
    match (&file.share, room) {
        (None, 0) => {}
        (None, _) => return Err(Error::new(path, at, format!("missing field `share` with room = {room}"))),
        (Some(s), 0) => return Err(Error::new(path, line(&text, s.span().start), "share given with room = 0")),
        (Some(s), _) => {
            let expected = doubled as f64 / room as f64;
            if (s.get_ref() - expected).abs() > 0.0005 {
                let message = format!("share = {} disagrees with doubled / room = {expected:.3}", s.get_ref());
                return Err(Error::new(path, line(&text, s.span().start), message));
            }
        }
    }

    let File { cell, miss, relaxed, .. } = file;
    Ok(Report { path: path.to_path_buf(), cell: cell.into_inner(), room, doubled, miss, relaxed })
}

/// Reads every report before anything is judged, and lists the cells by name so that the order of the inputs
/// never changes the result.
pub fn contacts(paths: &[PathBuf]) -> Result<Contacts> {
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
    let room = reports.iter().map(|r| r.room).sum();
    let doubled = reports.iter().map(|r| r.doubled).sum();
    Ok(Contacts { reports, room, doubled })
}

impl Contacts {
    /// No connection with room means nothing was judged, which fails.
    pub fn passes(&self, min: f64) -> bool {
        self.room > 0 && self.doubled as f64 * 100.0 >= min * self.room as f64
    }

    pub fn verdict(&self, min: f64) -> String {
        if self.room == 0 {
            "contacts: FAIL no connection has room for two cuts".to_string()
        } else if self.passes(min) {
            "contacts: PASS".to_string()
        } else {
            format!("contacts: FAIL share {} under {min}%", share(self.doubled, self.room))
        }
    }

    pub fn summary(&self, min: f64) -> String {
        let width = self.reports.iter().map(|r| r.cell.len()).max().unwrap_or(0).max(5);
        let mut out = String::new();
        for r in &self.reports {
            writeln!(out, "{:<width$}  room {:>4}  doubled {:>4}  share {}", r.cell, r.room, r.doubled, share(r.doubled, r.room)).unwrap();
        }
        writeln!(out, "{:<width$}  room {:>4}  doubled {:>4}  share {}", "total", self.room, self.doubled, share(self.doubled, self.room)).unwrap();
        for r in &self.reports {
            for m in &r.miss {
                writeln!(out, "miss {} {} {} net {} at ({}, {}): {}", r.cell, m.layer, m.rule, m.net, um(m.x), um(m.y), m.reason).unwrap();
            }
        }
        writeln!(out, "{}", self.verdict(min)).unwrap();
        out
    }

    pub fn document(&self, min: f64) -> String {
        let mut out = String::new();
        writeln!(out, ".. generated by artworksynth study contacts\n").unwrap();
        writeln!(out, "Contact study\n=============\n").unwrap();
        let room = "Two cuts are placed on every connection for which the template gives room. Room is judged from the \
            template and the device's width, never from what placement and routing left, so a connection with room that \
            got one cut stays in the count as a miss. The cases are those of the Cell template, section Room for \
            two cuts: a P diffusion contact from the two-licon width, never an N diffusion contact, every tap, a poly \
            contact on a gate column with no gate beside it, and an mcon on a net that reaches a pin unless it stacks \
            on a one-licon diffusion contact. Single cuts without room are listed in the yield reports and are not \
            counted here.";
        writeln!(out, "{}\n", wrap(room)).unwrap();

        writeln!(out, "Cells\n-----\n").unwrap();
        let cells = self.reports.iter().map(|r| vec![r.cell.clone(), r.room.to_string(), r.doubled.to_string(), share(r.doubled, r.room)]).collect();
        table(&mut out, &["cell", "room", "doubled", "share"], cells);
        let result = if self.room == 0 {
            "No connection has room for two cuts, so nothing was judged and the study fails.".to_string()
        } else {
            let outcome = if self.passes(min) { "passes" } else { "fails" };
            format!(
                "Over {} cells, {} of {} connections with room got two cuts, a share of {}. The bound is {min}%, so the \
                 study {outcome}. Shares are rounded down to a tenth of a percent.",
                self.reports.len(),
                self.doubled,
                self.room,
                share(self.doubled, self.room)
            )
        };
        writeln!(out, "{}\n", wrap(&result)).unwrap();

        writeln!(out, "Misses\n------\n").unwrap();
        let misses: Vec<Vec<String>> = self
            .reports
            .iter()
            .flat_map(|r| r.miss.iter().map(|m| vec![r.cell.clone(), m.layer.clone(), m.rule.clone(), m.net.clone(), um(m.x), um(m.y), m.reason.clone()]))
            .collect();
        if misses.is_empty() {
            writeln!(out, "Every connection with room got two cuts.\n").unwrap();
        } else {
            table(&mut out, &["cell", "layer", "rule", "net", "x", "y", "reason"], misses);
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

        writeln!(out, "This page is made by ``make contacts`` from the cells' yield reports.").unwrap();
        out
    }
}
