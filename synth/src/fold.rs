use crate::error::Result;
use crate::netlist::{Kind, Subckt};
use crate::template::{Nm, Template};

/// One drawn transistor: a device, or one finger of a wide or multiplied device.
#[derive(Debug, Clone)]
pub struct Finger {
    pub name: String,
    pub device: usize,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub w: Nm,
}

pub fn fold(cell: &Subckt, template: &Template) -> Result<Vec<Finger>> {
    let mut fingers = Vec::new();
    for (index, device) in cell.devices.iter().enumerate() {
        let (widest, least) = match device.kind {
            Kind::N => (template.nfet_max, template.nfet_min),
            Kind::P => (template.pfet_max, template.pfet_min),
        };
        // each of the schematic's nf fingers is folded again where it is wider than the template's widest
        let nf = device.nf as Nm;
        let count = nf * (((device.w + nf - 1) / nf + widest - 1) / widest);
        let w = device.w / count;
        if device.w % count != 0 || w % template.grid != 0 {
            return Err(cell.error(
                device.line,
                format!("{}: w={} um does not fold into {count} equal fingers on the {} um grid", device.name, device.w as f64 / 1000.0, template.grid as f64 / 1000.0),
            ));
        }
        if w < least {
            return Err(cell.error(device.line, format!("{}: folding gives fingers of {} um, under the least width", device.name, w as f64 / 1000.0)));
        }
        let total = count as usize * device.m;
        for finger in 0..total {
            let name = if total == 1 { device.name.clone() } else { format!("{}.{}", device.name, finger + 1) };
            fingers.push(Finger {
                name,
                device: index,
                kind: device.kind,
                drain: device.drain.clone(),
                gate: device.gate.clone(),
                source: device.source.clone(),
                w,
            });
        }
    }
    Ok(fingers)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;
    use std::path::{Path, PathBuf};

    fn template() -> Template {
        Template::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../template"))).unwrap()
    }

    fn cell(kind: Kind, w: Nm, m: usize) -> Subckt {
        let (drain, source, body) = match kind {
            Kind::N => ("Y", "VGND", "VNB"),
            Kind::P => ("Y", "VPWR", "VPB"),
        };
        let device = Device {
            name: "XM".into(),
            kind,
            drain: drain.into(),
            gate: "A".into(),
            source: source.into(),
            body: body.into(),
            w,
            l: 150,
            m,
            nf: 1,
            line: 3,
            written: [drain, "A", source, body].map(String::from),
        };
        Subckt {
            name: "ncl_fold_1".into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            devices: vec![device],
            file: PathBuf::from("fold.spice"),
            line: 2,
        }
    }

    fn widths(kind: Kind, w: Nm, m: usize) -> Vec<Nm> {
        fold(&cell(kind, w, m), &template()).unwrap().iter().map(|f| f.w).collect()
    }

    fn fingers(kind: Kind, w: Nm, nf: usize) -> Result<Vec<Nm>> {
        let mut cell = cell(kind, w, 1);
        cell.devices[0].nf = nf;
        Ok(fold(&cell, &template())?.iter().map(|f| f.w).collect())
    }

    #[test]
    fn at_maximum_stays_one_finger() {
        let t = template();
        assert_eq!(widths(Kind::N, t.nfet_max, 1), vec![t.nfet_max]);
        assert_eq!(widths(Kind::P, t.pfet_max, 1), vec![t.pfet_max]);
    }

    #[test]
    fn just_over_maximum_folds_in_two() {
        let t = template();
        // two fingers of half the widest, which is under the least width
        let error = fold(&cell(Kind::N, t.nfet_max + 10, 1), &t).unwrap_err();
        assert_eq!(error.line, 3);
        assert!(error.message.contains("fingers of 0.33 um, under the least width"), "{}", error.message);
        let error = fold(&cell(Kind::P, t.pfet_max + 10, 1), &t).unwrap_err();
        assert!(error.message.contains("fingers of 0.335 um"), "{}", error.message);
    }

    #[test]
    fn two_fingers() {
        assert_eq!(widths(Kind::N, 840, 1), vec![420, 420]);
        assert_eq!(widths(Kind::N, 1300, 1), vec![650, 650]);
        assert_eq!(widths(Kind::P, 1300, 1), vec![650, 650]);
        assert_eq!(widths(Kind::P, 1320, 1), vec![660, 660]);
        let fingers = fold(&cell(Kind::N, 840, 1), &template()).unwrap();
        assert_eq!(fingers.iter().map(|f| f.name.as_str()).collect::<Vec<_>>(), ["XM.1", "XM.2"]);
    }

    #[test]
    fn output_nfet_of_the_kit_stays_one_finger() {
        assert_eq!(widths(Kind::N, 650, 1), vec![650]);
    }

    #[test]
    fn fingers_under_least_width_fail() {
        let t = template();
        let error = fold(&cell(Kind::N, 830, 1), &t).unwrap_err();
        assert_eq!((error.file.as_path(), error.line), (Path::new("fold.spice"), 3));
        assert!(error.message.contains("under the least width"), "{}", error.message);
    }

    #[test]
    fn multiplier_gives_fingers() {
        assert_eq!(widths(Kind::N, 420, 2), vec![420, 420]);
        assert_eq!(widths(Kind::P, 1000, 2), vec![500, 500, 500, 500]);
        let fingers = fold(&cell(Kind::N, 420, 2), &template()).unwrap();
        assert_eq!(fingers.iter().map(|f| f.name.as_str()).collect::<Vec<_>>(), ["XM.1", "XM.2"]);
        assert!(fingers.iter().all(|f| f.device == 0 && f.gate == "A"));
    }

    #[test]
    fn fingers_of_the_schematic() {
        assert_eq!(fingers(Kind::P, 1260, 3).unwrap(), vec![420, 420, 420]);
        assert_eq!(fingers(Kind::P, 1300, 2).unwrap(), vec![650, 650]);
        assert_eq!(fingers(Kind::N, 840, 2).unwrap(), vec![420, 420]);
    }

    #[test]
    fn fingers_of_the_schematic_fold_again() {
        // two fingers of 1.3 are each wider than the widest nfet finger
        assert_eq!(fingers(Kind::N, 2600, 2).unwrap(), vec![650, 650, 650, 650]);
    }

    #[test]
    fn fingers_of_the_schematic_within_the_template() {
        let error = fingers(Kind::N, 650, 2).unwrap_err();
        assert!(error.message.contains("fingers of 0.325 um, under the least width"), "{}", error.message);
        let error = fingers(Kind::P, 1300, 3).unwrap_err();
        assert!(error.message.contains("does not fold into 3 equal fingers"), "{}", error.message);
    }
}
