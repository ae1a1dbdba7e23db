use anyhow::{anyhow, bail, Result};
use std::path::{Path, PathBuf};

/// Write through a temporary name, so that a file is whole or absent.
pub fn write_file(path: &Path, text: &str) -> Result<()> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let tmp = path.with_file_name(format!(".{}.tmp-{}", name.to_string_lossy(), std::process::id()));
    if let Err(e) = std::fs::write(&tmp, text) {
        let _ = std::fs::remove_file(&tmp);
        bail!("writing {}: {e}", tmp.display());
    }
    std::fs::rename(&tmp, path).map_err(|e| {
        let _ = std::fs::remove_file(&tmp);
        anyhow!("renaming {} to {}: {e}", tmp.display(), path.display())
    })
}

/// Write the netlist file that the decks of a cell include: the cell and its driver.
pub fn write_netlist(dir: &Path, name: &str, texts: &[&str]) -> Result<PathBuf> {
    std::fs::create_dir_all(dir)?;
    let p = dir.join(format!("{name}.sp"));
    let mut s = format!("* ledger-farad: rewritten kit netlist for {name}\n");
    for t in texts {
        s.push_str(t);
        s.push('\n');
    }
    write_file(&p, &s)?;
    Ok(p)
}
