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
        let count = (device.w + widest - 1) / widest;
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
