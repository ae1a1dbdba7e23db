use std::path::PathBuf;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh folder for one test: `<temp>/ledger-farad-test-<pid>-<name>`.
pub fn work(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("ledger-farad-test-{}-{name}", std::process::id()));
    if d.exists() {
        std::fs::remove_dir_all(&d).unwrap();
    }
    std::fs::create_dir_all(&d).unwrap();
    d
}
