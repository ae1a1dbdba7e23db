use super::env::{env_var, lib_dir, merged_lib};
use super::library::{same_cells, written_pins};
use crate::project::{merged_cells, merged_flavours};
use crate::kit::Kit;
use crate::liberty::{header, reader};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Signed error of a written value against the shipped one, in % of the shipped one.
pub fn error_pct(written: f64, shipped: f64) -> Result<f64> {
    if !(shipped > 0.0 && written.is_finite()) {
        bail!("cannot compare {written} against a shipped value of {shipped}");
    }
    Ok(100.0 * (written - shipped) / shipped)
}

/// Median of a list (mean of the two middle values for an even count); errors when empty.
pub fn median(v: &[f64]) -> Result<f64> {
    if v.is_empty() {
        bail!("median of an empty list");
    }
    if v.iter().any(|x| !x.is_finite()) {
        bail!("median: a value is not finite");
    }
    let mut s = v.to_vec();
    s.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    let n = s.len();
    Ok(if n % 2 == 1 { s[n / 2] } else { 0.5 * (s[n / 2 - 1] + s[n / 2]) })
}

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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_error_by_hand() {
        // INVx1_R A as probed: 0.463 fF written against 0.620 fF shipped is -25.3 %
        assert!((error_pct(0.463, 0.620).unwrap() + 25.3226).abs() < 1e-3);
        // the sense: a written value above the shipped one is positive
        assert!(error_pct(0.7, 0.5).unwrap() > 0.0);
        assert!(error_pct(0.5, 0.0).is_err());
        assert!(error_pct(f64::NAN, 0.5).is_err());
    }

    #[test]
    fn median_in_any_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert_eq!(median(&[1.0, 4.0, 3.0, 2.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }
}
