use crate::geom::{tile, Rect};
use crate::layout::{Layer, Shape};
use crate::netlist::Subckt;
use crate::template::{Nm, Template};
use lef21::*;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Magic's internal unit with `magscale 1 2`
const MAG_UNIT: Nm = 5;

fn mag(v: Nm) -> Nm {
    debug_assert!(v % MAG_UNIT == 0);
    v / MAG_UNIT
}

fn region(shapes: &[Shape], layer: Layer) -> Vec<&Shape> {
    shapes.iter().filter(|s| s.layer == layer).collect()
}

fn inside(rect: &Rect, of: &[&Shape]) -> bool {
    let mut painted: Vec<(u32, Rect)> = vec![(1, *rect)];
    painted.extend(of.iter().map(|s| (0, s.rect)));
    !tile(&painted).contains_key(&1)
}

pub struct Port {
    pub name: String,
    pub index: usize,
    pub direction: &'static str,
    pub pin: Option<Rect>,
}

pub fn ports(cell: &Subckt, pins: &BTreeMap<String, Rect>) -> Vec<Port> {
    cell.ports
        .iter()
        .enumerate()
        .map(|(index, name)| {
            let driven = cell.devices.iter().any(|d| &d.drain == name || &d.source == name);
            let direction = match name.as_str() {
                "VPWR" | "VGND" | "VPB" | "VNB" => "inout",
                _ if driven => "output",
                _ => "input",
            };
            Port { name: name.clone(), index: index + 1, direction, pin: pins.get(name).copied() }
        })
        .collect()
}

pub fn magic(t: &Template, width: Nm, shapes: &[Shape], ports: &[Port]) -> String {
    let ndiff = region(shapes, Layer::Ndiff);
    let pdiff = region(shapes, Layer::Pdiff);
    let ptap = region(shapes, Layer::Ptap);
    let poly = region(shapes, Layer::Poly);

    // active plane, contacts first
    let mut active: Vec<(u32, Rect)> = Vec::new();
    for s in shapes {
        let kind = match s.layer {
            Layer::DiffCut if inside(&s.rect, &ndiff) => 1,
            Layer::DiffCut if inside(&s.rect, &pdiff) => 2,
            Layer::DiffCut => unreachable!("diffusion licon off diffusion at {:?}", s.rect),
            Layer::PolyCut => 3,
            Layer::TapCut if inside(&s.rect, &ptap) => 5,
            Layer::TapCut => 4,
            Layer::Ndiff => 20,
            Layer::Pdiff => 21,
            Layer::Ntap => 22,
            Layer::Ptap => 23,
            Layer::Poly => 30,
            _ => continue,
        };
        active.push((kind, s.rect));
    }
    for p in &poly {
        for d in ndiff.iter() {
            if let Some(gate) = p.rect.intersection(&d.rect) {
                active.push((10, gate));
            }
        }
        for d in pdiff.iter() {
            if let Some(gate) = p.rect.intersection(&d.rect) {
                active.push((11, gate));
            }
        }
    }
    let mut li: Vec<(u32, Rect)> = Vec::new();
    let mut m1: Vec<(u32, Rect)> = Vec::new();
    for s in shapes {
        match s.layer {
            Layer::Mcon => {
                li.push((1, s.rect));
                m1.push((1, s.rect));
            }
            Layer::DiffCut | Layer::PolyCut | Layer::TapCut => li.push((2, s.rect)),
            Layer::Li => li.push((10, s.rect)),
            Layer::Met1 => m1.push((10, s.rect)),
            _ => {}
        }
    }
    let mut well: Vec<(u32, Rect)> = Vec::new();
    for s in shapes {
        match s.layer {
            Layer::Nwell => well.push((1, s.rect)),
            Layer::Pwell => well.push((2, s.rect)),
            _ => {}
        }
    }
    let active = tile(&active);
    let li = tile(&li);
    let m1 = tile(&m1);
    let well = tile(&well);
    let sections: [(&str, &BTreeMap<u32, Vec<Rect>>, u32); 19] = [
        ("nwell", &well, 1),
        ("pwell", &well, 2),
        ("scnfet", &active, 10),
        ("scpfet", &active, 11),
        ("ndiff", &active, 20),
        ("pdiff", &active, 21),
        ("nsubdiff", &active, 22),
        ("psubdiff", &active, 23),
        ("ndiffc", &active, 1),
        ("pdiffc", &active, 2),
        ("nsubdiffcont", &active, 4),
        ("psubdiffcont", &active, 5),
        ("poly", &active, 30),
        ("polycont", &active, 3),
        ("locali", &li, 10),
        ("viali", &li, 1),
        ("metal1", &m1, 10),
        ("", &m1, 0),
        ("", &m1, 0),
    ];
    let mut out = String::new();
    out.push_str("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for (section, tiles, kind) in sections {
        if section.is_empty() {
            continue;
        }
        if let Some(rects) = tiles.get(&kind) {
            writeln!(out, "<< {section} >>").unwrap();
            for r in rects {
                writeln!(out, "rect {} {} {} {}", mag(r.x0), mag(r.y0), mag(r.x1), mag(r.y1)).unwrap();
            }
        }
    }
    out.push_str("<< labels >>\n");
    let h = t.licon / 2;
    for port in ports {
        let (layer, rect, class) = match port.name.as_str() {
            "VGND" => ("metal1", Rect::around(t.gate_x(0), 0, h, h), "ground bidirectional abutment"),
            "VPWR" => ("metal1", Rect::around(t.gate_x(0), t.height, h, h), "power bidirectional abutment"),
            "VPB" => ("nwell", Rect::around(t.gate_x(0), t.height, h, h), "power bidirectional"),
            "VNB" => ("pwell", Rect::around(t.gate_x(0), 0, h, h), "ground bidirectional"),
            _ => match port.pin {
                Some(rect) => ("locali", rect, if port.direction == "input" { "signal input" } else { "signal output" }),
                None => continue,
            },
        };
        writeln!(out, "flabel {layer} s {} {} {} {} 0 FreeSans 200 0 0 0 {}", mag(rect.x0), mag(rect.y0), mag(rect.x1), mag(rect.y1), port.name).unwrap();
        writeln!(out, "port {} nsew {class}", port.index).unwrap();
    }
    out.push_str("<< properties >>\n");
    writeln!(out, "string FIXED_BBOX 0 0 {} {}", mag(width), mag(t.height)).unwrap();
    writeln!(out, "string LEFclass CORE").unwrap();
    writeln!(out, "string LEFsite {}", t.site_name).unwrap();
    writeln!(out, "string LEFsymmetry X Y").unwrap();
    for (layer, key) in [(Layer::Nsdm, "MASKHINTS_NSDM"), (Layer::Psdm, "MASKHINTS_PSDM")] {
        let rects: Vec<String> = region(shapes, layer).iter().map(|s| format!("{} {} {} {}", mag(s.rect.x0), mag(s.rect.y0), mag(s.rect.x1), mag(s.rect.y1))).collect();
        if !rects.is_empty() {
            writeln!(out, "string {key} {}", rects.join(" ")).unwrap();
        }
    }
    out.push_str("<< end >>\n");
    out
}

fn um(v: Nm) -> LefDecimal {
    LefDecimal::new(v, 3).normalize()
}

fn rects_of(shapes: &[Shape], layer: Layer, net: Option<&str>) -> Vec<Rect> {
    let painted: Vec<(u32, Rect)> = shapes.iter().filter(|s| s.layer == layer && net.map_or(true, |n| s.net.as_deref() == Some(n))).map(|s| (0, s.rect)).collect();
    tile(&painted).remove(&0).unwrap_or_default()
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(|r| LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))).collect(),
        ..Default::default()
    }
}

/// The LEF class of a cell: CORE, CORE WELLTAP for a tap and CORE SPACER for a fill
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Class {
    Logic,
    WellTap,
    Spacer,
}

pub fn lef(t: &Template, name: &str, source: &Path, width: Nm, shapes: &[Shape], ports: &[Port], class: Class) -> Result<String, String> {
    let mut pins = Vec::new();
    let mut pinned = Vec::new();
    for port in ports {
        let (direction, use_, layers) = match port.name.as_str() {
            "VPB" => (LefPinDirection::Inout, LefPinUse::Power, vec![geometries("nwell", &rects_of(shapes, Layer::Nwell, None))]),
            "VNB" => (LefPinDirection::Inout, LefPinUse::Ground, vec![geometries("pwell", &rects_of(shapes, Layer::Pwell, None))]),
            net => {
                let li = rects_of(shapes, Layer::Li, Some(net));
                let m1 = rects_of(shapes, Layer::Met1, Some(net));
                let mut layers = vec![geometries("li1", &li)];
                if !m1.is_empty() {
                    layers.push(geometries("met1", &m1));
                }
                pinned.push(net.to_string());
                let use_ = match net {
                    "VPWR" => LefPinUse::Power,
                    "VGND" => LefPinUse::Ground,
                    _ => LefPinUse::Signal,
                };
                let direction = match port.direction {
                    "input" => LefPinDirection::Input,
                    "output" => LefPinDirection::Output { tristate: false },
                    _ => LefPinDirection::Inout,
                };
                (direction, use_, layers)
            }
        };
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            shape: matches!(port.name.as_str(), "VPWR" | "VGND").then_some(LefPinShape::Abutment),
            ..Default::default()
        });
    }
    let other = |layer: Layer| -> Vec<Rect> {
        let painted: Vec<(u32, Rect)> = shapes
            .iter()
            .filter(|s| s.layer == layer && !s.net.as_ref().is_some_and(|n| pinned.contains(n)))
            .map(|s| (0, s.rect))
            .collect();
        tile(&painted).remove(&0).unwrap_or_default()
    };
    let mut obs = Vec::new();
    for (layer, lef_layer) in [(Layer::Li, "li1"), (Layer::Met1, "met1")] {
        let rects = other(layer);
        if !rects.is_empty() {
            obs.push(geometries(lef_layer, &rects));
        }
    }
    // every mcon, pins' too, so that the block router keeps its own cuts at mcon.2 from them
    let cuts: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::Mcon).map(|s| s.rect).collect();
    if !cuts.is_empty() {
        obs.push(geometries("mcon", &cuts));
    }
    let mac = LefMacro {
        name: name.to_string(),
        pins,
        obs,
        class: Some(LefMacroClass::Core {
            tp: match class {
                Class::Logic => None,
                Class::WellTap => Some(LefCoreClassType::WellTap),
                Class::Spacer => Some(LefCoreClassType::Spacer),
            },
        }),
        foreign: Some(LefForeign { cell_name: name.to_string(), pt: Some(LefPoint::new(um(0), um(0))), orient: Default::default() }),
        origin: Some(LefPoint::new(um(0), um(0))),
        size: Some((um(width), um(t.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(t.site_name.clone()),
        ..Default::default()
    };
    let library = LefLibrary { macros: vec![mac], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
    library.to_string().map(|text| format!("# generated by artworksynth from {}\n{}", source.display(), lef_syntax(&text))).map_err(|e| format!("{e:?}"))
}

/// lef21 0.2 ends the MACRO and SITE lines with a semicolon, which LEF readers refuse, and leaves trailing blanks.
fn lef_syntax(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let line = line.trim_end();
        let trimmed = line.trim_start();
        let indent = &line[..line.len() - trimmed.len()];
        let fixed = if trimmed.starts_with("MACRO ") || trimmed.starts_with("SITE ") && indent.is_empty() || trimmed.starts_with("END ") {
            trimmed.trim_end_matches(';').trim_end().to_string()
        } else {
            trimmed.replace(";", " ;").replace("  ;", " ;")
        };
        out.push_str(indent);
        out.push_str(&fixed);
        out.push('\n');
    }
    out
}

pub fn site(t: &Template) -> Result<String, String> {
    let site = LefSite {
        name: t.site_name.clone(),
        class: LefSiteClass::Core,
        size: (um(t.site), um(t.height)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    };
    let library = LefLibrary { sites: vec![site], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
    library.to_string().map(|text| format!("# generated by artworksynth from template/template.toml\n{}", lef_syntax(&text))).map_err(|e| format!("{e:?}"))
}
