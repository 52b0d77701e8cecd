use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

// the corners of the specification, chosen by name or all in file order
pub fn read(path: &Path, names: &[String]) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let value: toml::Value = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    let file: LimitsFile = value.try_into().map_err(|error| format!("{}: {error}", path.display()))?;
    if file.corner.is_empty() {
        return Err(format!("{}: no [[corner]]", path.display()));
    }
    for corner in &file.corner {
        if !PROCESSES.contains(&corner.process.as_str()) {
            return Err(format!("{}: corner {} has process {}, not one of {}", path.display(), corner.name, corner.process, PROCESSES.join(" ")));
        }
        if !(corner.vdd > 0.0) {
            return Err(format!("{}: corner {} has vdd {}", path.display(), corner.name, corner.vdd));
        }
    }
    if names.is_empty() {
        return Ok(file.corner);
    }
    names
        .iter()
        .map(|name| {
            file.corner.iter().find(|corner| &corner.name == name).cloned().ok_or_else(|| {
                let known: Vec<&str> = file.corner.iter().map(|corner| corner.name.as_str()).collect();
                format!("{}: no corner {name} (it has {})", path.display(), known.join(", "))
            })
        })
        .collect()
}

// the kit's combined models for the corner's process, as signoff's own decks load them
pub fn model_includes(corner: &Corner) -> Result<Vec<PathBuf>, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let combined = Path::new(&root).join("sky130A/libs.tech/combined");
    let process = &corner.process;
    let files = [
        format!("continuous/parameters_fet_{process}.spice"),
        "continuous/parameters_res_nom.spice".to_string(),
        "continuous/parameters_cap_nom.spice".to_string(),
        "continuous/models_global.spice".to_string(),
        "continuous/models_fet.spice".to_string(),
        format!("corners/{process}.spice"),
        format!("corners/{process}/specialized_cells.spice"),
        "rescap/res_typical__cap_typical.spice".to_string(),
        "rescap/res_typical__cap_typical__lin.spice".to_string(),
    ];
    files
        .iter()
        .map(|file| {
            let path = combined.join(file);
            if path.is_file() {
                Ok(path)
            } else {
                Err(format!("{} is missing", path.display()))
            }
        })
        .collect()
}
