use std::path::{Path, PathBuf};

pub fn model_includes(process: &str) -> Result<Vec<PathBuf>, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let combined = Path::new(&root).join("sky130A/libs.tech/combined");
    let binned = Path::new(&root).join("sky130A/libs.tech/ngspice");
    Ok(vec![combined.join(format!("corners/{process}.spice")), binned.join("sky130.lib.spice")])
}
