use crate::error::{Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

pub type Nm = i64;

pub fn nm(microns: f64) -> Nm {
    (microns * 1000.0).round() as Nm
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    row: Row,
    rails: Rails,
    tracks: Tracks,
    columns: Columns,
    ndiff: NDiff,
    pdiff: PDiff,
    poly: Poly,
    licon: Licon,
    mcon: Mcon,
    met1: Width,
    li1: Width,
    implant: Implant,
    nwell: Nwell,
    tap: Tap,
    fingers: Fingers,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Row { height: f64, site_width: f64, site_name: String, grid: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Rails { met1_width: f64, li1_width: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Tracks { pitch: f64, offset: f64, first: i64, last: i64, pin_low: Vec<i64>, access_pad: [f64; 2] }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Columns { gate_offset: f64, contact_offset: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct NDiff { bottom: f64, max_width: f64, licon_bottom: Vec<f64>, double_width: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PDiff { top: f64, max_width: f64, licon_bottom: Vec<f64>, double_width: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Poly { gate_length: f64, end_cap: f64, pad_x: f64, pad_y: f64, contact_low: f64, contact_high: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Licon { size: f64, diff_end: f64, li_end: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Mcon { size: f64, met1_along: f64, met1_across: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Width { width: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Implant { boundary: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Nwell { bottom: f64, top: f64, overhang: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Tap { ptap: [f64; 2], ntap: [f64; 2], width: f64, tap_distance: f64 }
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Fingers { nfet_min: f64, pfet_min: f64 }

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RulesFile {
    margin: f64,
    rule: Vec<RuleEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RuleEntry {
    name: String,
    what: String,
    kit: f64,
    used: f64,
    reason: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Rule {
    pub name: String,
    pub what: String,
    pub kit: Nm,
    pub used: Nm,
}

/// Every length of the cell template in nm.
#[derive(Debug, Clone)]
pub struct Template {
    pub site_name: String,
    pub height: Nm,
    pub site: Nm,
    pub grid: Nm,
    pub rail_met1: Nm,
    pub rail_li: Nm,
    pub track_pitch: Nm,
    pub track_offset: Nm,
    pub first_track: i64,
    pub last_track: i64,
    /// the lower track of each strip that a pin may take; a strip covers that track and the next
    pub pin_low: Vec<i64>,
    /// met1 of the block router's via on a pin, along and across the track
    pub access_pad: (Nm, Nm),
    pub gate_offset: Nm,
    pub contact_offset: Nm,
    pub ndiff_bottom: Nm,
    pub nfet_max: Nm,
    pub n_licon: Vec<Nm>,
    pub n_double: Nm,
    pub pdiff_top: Nm,
    pub pfet_max: Nm,
    pub p_licon: Vec<Nm>,
    pub p_double: Nm,
    pub gate_length: Nm,
    pub end_cap: Nm,
    pub pad_x: Nm,
    pub pad_y: Nm,
    pub pc_low: Nm,
    pub pc_high: Nm,
    pub licon: Nm,
    pub diff_end: Nm,
    pub li_end: Nm,
    pub mcon: Nm,
    pub m1_along: Nm,
    pub m1_across: Nm,
    pub m1_width: Nm,
    pub li_width: Nm,
    pub implant: Nm,
    pub nwell_bottom: Nm,
    pub nwell_top: Nm,
    pub nwell_overhang: Nm,
    pub ptap: (Nm, Nm),
    pub ntap: (Nm, Nm),
    pub tap_width: Nm,
    pub tap_distance: Nm,
    pub nfet_min: Nm,
    pub pfet_min: Nm,
    pub rules: BTreeMap<String, Rule>,
    pub margin: Nm,
}

fn read_toml<T: for<'a> Deserialize<'a>>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(path, 0, format!("cannot read: {e}")))?;
    toml::from_str(&text).map_err(|e| {
        let line = e.span().map(|s| text[..s.start].lines().count().max(1)).unwrap_or(0);
        Error::new(path, line, e.message().to_string())
    })
}

impl Template {
    pub fn load(folder: &Path) -> Result<Template> {
        let path = folder.join("template.toml");
        let f: File = read_toml(&path)?;
        let rules_path = folder.join("rules.toml");
        let r: RulesFile = read_toml(&rules_path)?;
        let margin = nm(r.margin);
        let mut rules = BTreeMap::new();
        for entry in r.rule {
            let rule = Rule { name: entry.name.clone(), what: entry.what, kit: nm(entry.kit), used: nm(entry.used) };
            if rule.used < rule.kit {
                return Err(Error::new(&rules_path, 0, format!("{}: used value is below the kit's minimum", rule.name)));
            }
            if rule.used < rule.kit + margin && entry.reason.is_none() {
                return Err(Error::new(&rules_path, 0, format!("{}: margin under {} um needs a reason", rule.name, r.margin)));
            }
            rules.insert(entry.name, rule);
        }
        let t = Template {
            site_name: f.row.site_name,
            height: nm(f.row.height),
            site: nm(f.row.site_width),
            grid: nm(f.row.grid),
            rail_met1: nm(f.rails.met1_width),
            rail_li: nm(f.rails.li1_width),
            track_pitch: nm(f.tracks.pitch),
            track_offset: nm(f.tracks.offset),
            first_track: f.tracks.first,
            last_track: f.tracks.last,
            pin_low: f.tracks.pin_low,
            access_pad: (nm(f.tracks.access_pad[0]), nm(f.tracks.access_pad[1])),
            gate_offset: nm(f.columns.gate_offset),
            contact_offset: nm(f.columns.contact_offset),
            ndiff_bottom: nm(f.ndiff.bottom),
            nfet_max: nm(f.ndiff.max_width),
            n_licon: f.ndiff.licon_bottom.iter().map(|&v| nm(v)).collect(),
            n_double: nm(f.ndiff.double_width),
            pdiff_top: nm(f.pdiff.top),
            pfet_max: nm(f.pdiff.max_width),
            p_licon: f.pdiff.licon_bottom.iter().map(|&v| nm(v)).collect(),
            p_double: nm(f.pdiff.double_width),
            gate_length: nm(f.poly.gate_length),
            end_cap: nm(f.poly.end_cap),
            pad_x: nm(f.poly.pad_x),
            pad_y: nm(f.poly.pad_y),
            pc_low: nm(f.poly.contact_low),
            pc_high: nm(f.poly.contact_high),
            licon: nm(f.licon.size),
            diff_end: nm(f.licon.diff_end),
            li_end: nm(f.licon.li_end),
            mcon: nm(f.mcon.size),
            m1_along: nm(f.mcon.met1_along),
            m1_across: nm(f.mcon.met1_across),
            m1_width: nm(f.met1.width),
            li_width: nm(f.li1.width),
            implant: nm(f.implant.boundary),
            nwell_bottom: nm(f.nwell.bottom),
            nwell_top: nm(f.nwell.top),
            nwell_overhang: nm(f.nwell.overhang),
            ptap: (nm(f.tap.ptap[0]), nm(f.tap.ptap[1])),
            ntap: (nm(f.tap.ntap[0]), nm(f.tap.ntap[1])),
            tap_width: nm(f.tap.width),
            tap_distance: nm(f.tap.tap_distance),
            nfet_min: nm(f.fingers.nfet_min),
            pfet_min: nm(f.fingers.pfet_min),
            rules,
            margin,
        };
        for name in ["poly.2", "li.3", "m1.2", "ct.2", "difftap.3", "licon.2"] {
            if !t.rules.contains_key(name) {
                return Err(Error::new(&rules_path, 0, format!("rule {name} is missing")));
            }
        }
        Ok(t)
    }

    pub fn rule(&self, name: &str) -> Nm {
        self.rules[name].used
    }

    /// Whether a diffusion contact that only devices of this width or wider meet has room for two licons.
    pub fn room(&self, kind: crate::netlist::Kind, w: Nm) -> bool {
        w >= match kind {
            crate::netlist::Kind::N => self.n_double,
            crate::netlist::Kind::P => self.p_double,
        }
    }

    pub fn track_y(&self, k: i64) -> Nm {
        self.track_offset + self.track_pitch * k
    }

    pub fn gate_x(&self, k: i64) -> Nm {
        self.gate_offset + self.site * k
    }

    pub fn contact_x(&self, j: i64) -> Nm {
        self.contact_offset + self.site * j
    }
}
