use std::path::{Path, PathBuf};
use std::process::Command;

const REPO: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/..");
const CELLS: [&str; 3] = ["ncl_inv_1", "ncl_th12_1", "ncl_tap_1"];

fn build(name: &str) -> PathBuf {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rebuild").join(name);
    let _ = std::fs::remove_dir_all(&out);
    // the cells are named as make names them, since the LEF header gives the path read
    let result = Command::new(env!("CARGO_BIN_EXE_artworksynth"))
        .current_dir(REPO)
        .arg("--template")
        .arg("template")
        .arg("--out")
        .arg(&out)
        .args(CELLS.iter().map(|cell| format!("cells/{cell}.spice")))
        .output()
        .unwrap();
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    out
}

fn files(out: &Path) -> Vec<String> {
    let mut names = Vec::new();
    for folder in ["mag", "lef", "reports"] {
        for entry in std::fs::read_dir(out.join(folder)).unwrap() {
            names.push(format!("{folder}/{}", entry.unwrap().file_name().to_string_lossy()));
        }
    }
    names.sort();
    names
}

#[test]
fn rebuild_is_byte_identical() {
    let first = build("first");
    let second = build("second");
    let names = files(&first);
    assert_eq!(names, files(&second));
    for cell in CELLS {
        for file in [format!("mag/{cell}.mag"), format!("lef/{cell}.lef"), format!("reports/{cell}.yield.toml"), format!("reports/{cell}.order.toml")] {
            assert!(names.contains(&file), "no {file}");
        }
    }
    for name in &names {
        let a = std::fs::read(first.join(name)).unwrap();
        let b = std::fs::read(second.join(name)).unwrap();
        assert!(a == b, "{name} differs between two runs");
    }
    for cell in CELLS {
        let built = std::fs::read(first.join(format!("lef/{cell}.lef"))).unwrap();
        let committed = std::fs::read(format!("{REPO}/lef/{cell}.lef")).unwrap();
        assert!(built == committed, "lef/{cell}.lef differs from the rebuilt copy");
    }
}
