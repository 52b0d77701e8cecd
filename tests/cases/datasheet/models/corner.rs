use std::path::{Path, PathBuf};

pub fn model_includes(process: &str) -> Result<Vec<PathBuf>, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let models = Path::new(&root).join("sky130A/libs.tech/test_models");
    Ok(vec![models.join(format!("corners/{process}.spice"))])
}
