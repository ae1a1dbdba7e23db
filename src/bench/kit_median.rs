use super::env::{env_var, lib_dir, merged_lib};
use super::library::{same_cells, written_pins};
use crate::project::{merged_cells, merged_flavours};
use crate::kit::Kit;
use crate::liberty::{header, reader};
use crate::tolerance::{error_pct, median};
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The kit bench: median over written input pins of abs(capacitance - shipped) / shipped, %,
/// with the per-edge errors beside it (they gate nothing). Returns the figures and the lines to
/// print on stderr.
pub fn run(root: &Path) -> Result<(Vec<(String, f64)>, Vec<String>)> {
    let corner = env_var("SIGNOFF_CORNER")?;
    let dir = lib_dir(root, &corner)?;
    let kit = Kit::from_env()?;
    let mut errors = Vec::new();
    let mut lines = Vec::new();
    for fl in merged_flavours(root)? {
        let lib = reader::read_file(merged_lib(&dir, &corner, fl)?)?;
        same_cells(&lib, &merged_cells(root, fl)?)?;
        let pins = written_pins(&lib)?;
        let mut shipped_cells: BTreeMap<String, Vec<header::ShippedPin>> = BTreeMap::new();
        for p in &pins {
            if !shipped_cells.contains_key(&p.cell) {
                let f = header::find_cell_lib(&kit, fl, &corner, &p.cell)?;
                let g = reader::read_file(&f)?;
                shipped_cells.insert(p.cell.clone(), header::shipped_pins(&g, &p.cell)?);
            }
            let s = shipped_cells[&p.cell]
                .iter()
                .find(|s| s.pin == p.pin)
                .ok_or_else(|| anyhow!("the shipped {} has no pin {}", p.cell, p.pin))?;
            let e = error_pct(p.capacitance, s.capacitance)?;
            errors.push(e.abs());
            let mut line = format!("{}.{} capacitance {:.4} fF, shipped {:.4} fF: {e:+.1} %", p.cell, p.pin, p.capacitance, s.capacitance);
            for (name, mine, theirs) in [("rise", p.rise, s.rise_capacitance), ("fall", p.fall, s.fall_capacitance)] {
                let t = theirs.ok_or_else(|| anyhow!("the shipped {}.{} has no {name}_capacitance", p.cell, p.pin))?;
                line.push_str(&format!("; {name} {mine:.4} against {t:.4}: {:+.1} %", error_pct(mine, t)?));
            }
            lines.push(line);
        }
    }
    Ok((vec![("kit_median".to_string(), median(&errors)?), ("kit_pins".to_string(), errors.len() as f64)], lines))
}
