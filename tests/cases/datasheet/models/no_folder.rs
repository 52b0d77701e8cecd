use std::path::{Path, PathBuf};

pub fn model_includes(process: &str) -> Result<Vec<PathBuf>, String> {
    let root = std::env::var("MODELS").map_err(|_| "MODELS is not set".to_string())?;
    Ok(vec![Path::new(&root).join(format!("corners/{process}.spice"))])
}

pub fn other() -> PathBuf {
    Path::new("/pdk").join("sky130A/libs.tech/combined")
}
