mod common;

use common::{files_under, folder, run, REPO};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn built(test: &str, cells: &[&str]) -> PathBuf {
    let out = folder("fill", test);
    let mut args = vec!["--template".to_string(), format!("{REPO}/template"), "--out".to_string(), out.display().to_string()];
    args.extend(cells.iter().map(|cell| format!("{REPO}/cells/{cell}.spice")));
    let result = run(&args);
    assert_eq!(result.code, Some(0), "{}", result.stderr);
    out
}

/// The rectangles of every paint layer of a .mag file, in Magic's units, and its properties.
fn magic(path: &Path) -> (BTreeMap<String, Vec<[i64; 4]>>, Vec<String>) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut layers: BTreeMap<String, Vec<[i64; 4]>> = BTreeMap::new();
    let mut properties = Vec::new();
    let mut current = String::new();
    for line in text.lines() {
        if let Some(name) = line.strip_prefix("<< ").and_then(|rest| rest.strip_suffix(" >>")) {
            current = name.to_string();
        } else if let Some(rest) = line.strip_prefix("rect ") {
            let numbers: Vec<i64> = rest.split_whitespace().map(|word| word.parse().unwrap()).collect();
            layers.entry(current.clone()).or_default().push([numbers[0], numbers[1], numbers[2], numbers[3]]);
        } else if let Some(rest) = line.strip_prefix("string ") {
            if current == "properties" {
                properties.push(rest.to_string());
            }
        }
    }
    (layers, properties)
}

/// The bottom and top of every rectangle on a layer that spans the cell from its left to its right edge.
fn spans(layers: &BTreeMap<String, Vec<[i64; 4]>>, layer: &str, width: i64) -> Vec<(i64, i64)> {
    let mut found: Vec<(i64, i64)> = layers[layer].iter().filter(|r| r[0] <= 0 && r[2] >= width).map(|r| (r[1], r[3])).collect();
    found.sort();
    found
}

/// The y of each MASKHINTS rectangle and whether it spans the cell.
fn hints(properties: &[String], width: i64) -> Vec<(String, i64, i64)> {
    let mut found = Vec::new();
    for property in properties.iter().filter(|p| p.starts_with("MASKHINTS_")) {
        let words: Vec<&str> = property.split_whitespace().collect();
        let numbers: Vec<i64> = words[1..].iter().map(|word| word.parse().unwrap()).collect();
        for r in numbers.chunks(4) {
            assert!(r[0] == 0 && r[2] == width, "{property} does not span the cell");
            found.push((words[0].to_string(), r[1], r[3]));
        }
    }
    found.sort();
    found
}

#[test]
fn a_fill_is_one_site_of_rails_wells_and_implants() {
    let out = built("drawn", &["ncl_fill_1"]);
    let (layers, properties) = magic(&out.join("mag/ncl_fill_1.mag"));
    let painted: Vec<&str> = layers.keys().map(String::as_str).collect();
    assert_eq!(painted, ["locali", "metal1", "nwell", "pwell", "viali"], "a fill holds only rails and wells");
    assert!(properties.contains(&"FIXED_BBOX 0 0 96 666".to_string()), "{properties:?}");
    assert_eq!(hints(&properties, 96), [("MASKHINTS_NSDM".to_string(), 0, 423), ("MASKHINTS_PSDM".to_string(), 423, 666)]);

    let lef = std::fs::read_to_string(out.join("lef/ncl_fill_1.lef")).unwrap();
    assert!(lef.contains("CLASS CORE SPACER ;"), "{lef}");
    assert!(lef.contains("SIZE 0.48 BY 3.33 ;"), "{lef}");
    assert!(!lef.contains("USE SIGNAL"), "a fill has no signal pin\n{lef}");
    let pins: Vec<&str> = lef.lines().filter_map(|line| line.trim().strip_prefix("PIN ")).collect();
    assert_eq!(pins, ["VGND", "VNB", "VPB", "VPWR"]);
}

#[test]
fn a_fill_abuts_as_the_other_cells() {
    let out = built("abut", &["ncl_fill_1", "ncl_inv_1", "ncl_tap_1"]);
    let (fill, fill_properties) = magic(&out.join("mag/ncl_fill_1.mag"));
    let (inverter, inverter_properties) = magic(&out.join("mag/ncl_inv_1.mag"));
    let (tap, _) = magic(&out.join("mag/ncl_tap_1.mag"));
    let inverter_width = 5 * 96;

    // the nwell reaches past both sides by the same overhang and spans the same heights
    let well = |layers: &BTreeMap<String, Vec<[i64; 4]>>, width: i64| -> Vec<[i64; 4]> {
        layers["nwell"].iter().map(|r| [r[0], r[1], r[2] - width, r[3]]).collect()
    };
    assert_eq!(well(&fill, 96), well(&inverter, inverter_width));
    assert_eq!(well(&fill, 96), well(&tap, 96));

    // rails on li1 and met1 and the implant line at the same heights as a logic cell's
    for layer in ["locali", "metal1"] {
        assert_eq!(spans(&fill, layer, 96), spans(&inverter, layer, inverter_width), "{layer}");
    }
    assert_eq!(hints(&fill_properties, 96), hints(&inverter_properties, inverter_width));
}

#[test]
fn a_cell_without_devices_that_is_neither_tap_nor_fill_is_refused() {
    let input = format!("{REPO}/tests/cases/ordering/no_devices.spice");
    let out = folder("fill", "refused");
    let result = run(["--template".to_string(), format!("{REPO}/template"), "--out".to_string(), out.display().to_string(), input.clone()]);
    assert_ne!(result.code, Some(0), "accepted\n{}", result.stderr);
    assert!(result.stderr.contains(&format!("{input}:2:")), "{}", result.stderr);
    assert!(result.stderr.contains("no_devices has no transistors; only a tap or fill cell may have none"), "{}", result.stderr);
    assert_eq!(files_under(&out), Vec::<PathBuf>::new(), "files written");
}

#[test]
fn the_tie_is_read_with_each_gate_on_the_other_output_and_routed() {
    let out = built("tie", &["ncl_tie_1"]);
    let lef = std::fs::read_to_string(out.join("lef/ncl_tie_1.lef")).unwrap();
    for pin in ["HI", "LO"] {
        let block = lef.split(&format!("PIN {pin}\n")).nth(1).unwrap_or_else(|| panic!("no pin {pin}\n{lef}"));
        let block = &block[..block.find(&format!("END {pin}")).unwrap()];
        assert!(block.contains("DIRECTION OUTPUT ;") && block.contains("USE SIGNAL ;") && block.contains("LAYER li1 ;"), "{pin}\n{block}");
    }
    let (layers, _) = magic(&out.join("mag/ncl_tie_1.mag"));
    assert_eq!(layers["scnfet"].len() + layers["scpfet"].len(), 2, "two devices");
}
