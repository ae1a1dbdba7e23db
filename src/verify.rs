//! Figures for signoff's spec rows (architecture, section 6): unseen points of method 3
//! (unseen_delay, unseen_cap, unseen_range), the two-sided range ends, and the kit median.
//! The benches read only the merged libraries in build/lib/$SIGNOFF_CORNER/ and simulate the
//! cells of $SIGNOFF_NETLIST with the models of $SIGNOFF_HEADER, never the project's rewriter.

use crate::app::{thresholds, DRIVER_KIND};
use crate::build::m3_grid;
use crate::cells::{self, CellDef, Edge, EDGES};
use crate::kit::{cell_name, kind_of, Flavour, Kit};
use crate::liberty::{header, reader};
use crate::methods::delay_match::{invert, pin_delays, MatchCtx, PinCase, Target};
use crate::pool::Pool;
use crate::sim::{Setup, Steps};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Unseen points (s ps, load as a multiple of the unit load): off the grid in both axes, two
/// inside the grid's span and one in its last interval (slew 80-320 ps, load 2-8 units).
pub const UNSEEN: [(f64, f64); 3] = [(10.0, 1.0), (40.0, 3.0), (200.0, 5.0)];

/// Tolerances of the rows (architecture, section 6).
pub const CAP_PCT: f64 = 5.0;
pub const CAP_FF: f64 = 0.05;
pub const DELAY_PCT: f64 = 5.0;
pub const DELAY_PS: f64 = 2.0;

/// The written capacitances of one input pin, in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenPin {
    pub cell: String,
    pub pin: String,
    pub capacitance: f64,
    pub rise: f64,
    pub fall: f64,
    pub rise_range: (f64, f64),
    pub fall_range: (f64, f64),
}

impl WrittenPin {
    pub fn value(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
    pub fn range(&self, e: Edge) -> (f64, f64) {
        match e {
            Edge::Rise => self.rise_range,
            Edge::Fall => self.fall_range,
        }
    }
}

fn pair(g: &reader::Group, name: &str) -> Result<(f64, f64)> {
    let v = g.complex(name).ok_or_else(|| anyhow!("{}: no {name}", g.title()))?;
    let n: Vec<f64> = v.iter().map(|x| x.as_num().ok_or_else(|| anyhow!("{}: {name} is not numeric", g.title()))).collect::<Result<_>>()?;
    match n.as_slice() {
        [a, b] => Ok((*a, *b)),
        _ => bail!("{}: {name} does not hold two numbers", g.title()),
    }
}

/// The input pins of a written library, capacitances converted to fF.
pub fn written_pins(lib: &reader::Group) -> Result<Vec<WrittenPin>> {
    let h = header::header_of(lib)?;
    let k = h.cap_unit_ff()?;
    let mut out = Vec::new();
    for c in lib.groups_of("cell") {
        let cell = c.args.first().ok_or_else(|| anyhow!("a cell group has no name"))?.clone();
        for p in c.groups_of("pin") {
            if p.str("direction")? != "input" {
                continue;
            }
            let (rl, rh) = pair(p, "rise_capacitance_range")?;
            let (fl, fh) = pair(p, "fall_capacitance_range")?;
            out.push(WrittenPin {
                cell: cell.clone(),
                pin: p.args.first().ok_or_else(|| anyhow!("{cell}: a pin has no name"))?.clone(),
                capacitance: k * p.num("capacitance")?,
                rise: k * p.num("rise_capacitance")?,
                fall: k * p.num("fall_capacitance")?,
                rise_range: (k * rl, k * rh),
                fall_range: (k * fl, k * fh),
            });
        }
    }
    if out.is_empty() {
        bail!("library {} holds no input pin", h.library);
    }
    Ok(out)
}

/// The folder of the corner's merged libraries; missing is an error (DR-5).
pub fn corner_dir(root: &Path) -> Result<(String, PathBuf)> {
    let corner = std::env::var("SIGNOFF_CORNER").map_err(|_| anyhow!("$SIGNOFF_CORNER is not set"))?;
    let d = root.join("build/lib").join(&corner);
    if !d.is_dir() {
        bail!("{} is missing: no library is built for corner {corner}", d.display());
    }
    Ok((corner, d))
}

pub fn merged_lib(dir: &Path, corner: &str, fl: Flavour) -> Result<PathBuf> {
    crate::kit::need_file(&dir.join(format!("ledger_farad_{}_{corner}.lib", fl.suffix())))
}

/// The merged library holds exactly the cells it should (cells.toml: built, not left out).
pub fn same_cells(lib: &reader::Group, want: &[String]) -> Result<()> {
    let have: Vec<String> = lib.groups_of("cell").filter_map(|c| c.args.first().cloned()).collect();
    for w in want {
        if !have.contains(w) {
            bail!("{} lacks {w}", lib.title());
        }
    }
    for h in &have {
        if !want.contains(h) {
            bail!("{} holds {h}, which cells.toml leaves out or does not build", lib.title());
        }
    }
    Ok(())
}

/// abs(a - b) over max(pct % of the reference, floor).
pub fn ratio(a: f64, b: f64, reference: f64, pct: f64, floor: f64) -> f64 {
    (a - b).abs() / (pct / 100.0 * reference.abs()).max(floor)
}

/// Excess of x outside [lo, hi], 0 inside.
pub fn excess(x: f64, lo: f64, hi: f64) -> f64 {
    if x < lo {
        lo - x
    } else if x > hi {
        x - hi
    } else {
        0.0
    }
}

/// The worst of a list with its label; errors on an empty list or a non-finite value.
pub fn worst(v: &[(String, f64)]) -> Result<(String, f64)> {
    let vals: Vec<f64> = v.iter().map(|x| x.1).collect();
    let i = cells::argmax(&vals)?;
    Ok(v[i].clone())
}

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

/// Port order of each subckt in a netlist file.
pub fn subckt_ports(text: &str) -> BTreeMap<String, Vec<String>> {
    let mut m = BTreeMap::new();
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() > 2 && t[0].eq_ignore_ascii_case(".subckt") {
            m.insert(t[1].to_string(), t[2..].iter().map(|s| s.to_string()).collect());
        }
    }
    m
}

fn env_path(var: &str) -> Result<PathBuf> {
    let p = PathBuf::from(std::env::var_os(var).ok_or_else(|| anyhow!("${var} is not set"))?);
    crate::kit::need_file(&p)
}

/// The unseen-point bench. Returns the figures to print.
pub fn unseen(root: &Path, cells_def: &[CellDef], steps: &Steps, jobs: usize) -> Result<Vec<(String, f64)>> {
    let (corner, dir) = corner_dir(root)?;
    let header_file = env_path("SIGNOFF_HEADER")?;
    let netlist = env_path("SIGNOFF_NETLIST")?;
    let vdd: f64 = std::env::var("SIGNOFF_VDD").map_err(|_| anyhow!("$SIGNOFF_VDD is not set"))?.parse().context("$SIGNOFF_VDD")?;
    if std::env::var_os("SIGNOFF_DIR").is_none() {
        bail!("$SIGNOFF_DIR is not set");
    }
    let kit = Kit::from_env()?;
    // The project's cache, keyed by content: a fault copy of the project simulates only the
    // decks its patch changes.
    let pool = Pool::new(&root.join("build"), jobs)?;
    let header_files = crate::chain::included_files(&header_file)?;
    let ports = subckt_ports(&std::fs::read_to_string(&netlist)?);
    let mut f_delay = Vec::new();
    let mut f_cap = Vec::new();
    let mut f_range = Vec::new();
    let mut f_ends = Vec::new();
    for fl in crate::app::merged_flavours(root)? {
        let libp = merged_lib(&dir, &corner, fl)?;
        let lib = reader::read_file(&libp)?;
        same_cells(&lib, &crate::app::merged_cells(root, fl)?)?;
        let h = header::header_of(&lib)?;
        if (h.voltage_of("VDD")? - vdd).abs() > 1e-9 {
            bail!("{}: VDD {} differs from $SIGNOFF_VDD {vdd}", libp.display(), h.voltage_of("VDD")?);
        }
        let mut setup = Setup::signoff_header(&header_file, &kit.osdi()?, vdd, thresholds(&h));
        setup.files.extend(header_files.iter().cloned());
        let driver = cell_name(DRIVER_KIND, fl);
        if !ports.contains_key(&driver) {
            bail!("$SIGNOFF_NETLIST lacks the driver {driver}");
        }
        // $SIGNOFF_NETLIST is one file for every cell, so capacitor decks that include it are shared
        let ctx = MatchCtx {
            setup: &setup,
            steps: &steps.match_,
            pool: &pool,
            netlist: netlist.clone(),
            driver_netlist: netlist.clone(),
            driver: driver.clone(),
            counts: Default::default(),
        };
        let pins = written_pins(&lib)?;
        let mut cells_seen: Vec<String> = pins.iter().map(|p| p.cell.clone()).collect();
        cells_seen.dedup();
        for cell in cells_seen {
            let def = cells::find(cells_def, kind_of(&cell)?)?;
            let cp = ports.get(&cell).ok_or_else(|| anyhow!("$SIGNOFF_NETLIST lacks {cell}"))?;
            let outputs: Vec<String> = def.outputs.iter().map(|o| o.pin.clone()).collect();
            let unseen_pts: Vec<(f64, f64)> = UNSEEN.iter().map(|(s, u)| (*s, u * def.unit_load_ff)).collect();
            let grid = m3_grid(def);
            let mut pts = grid.clone();
            pts.extend(&unseen_pts);
            let mut cases = Vec::new();
            for p in pins.iter().filter(|p| p.cell == cell) {
                for e in EDGES {
                    for st in cells::side_states(def, &p.pin) {
                        let sens = cells::is_sensitizing(def, &p.pin, &st)?;
                        cases.push((p.clone(), e, cells::state_label(&st), sens, PinCase {
                            cell: cell.clone(),
                            ports: cp.clone(),
                            pin: p.pin.clone(),
                            state: st,
                            outputs: outputs.clone(),
                            edge: e,
                        }));
                    }
                }
            }
            let pc: Vec<PinCase> = cases.iter().map(|c| c.4.clone()).collect();
            let d = pin_delays(&ctx, &pc, &pts)?;
            let mut targets = Vec::new();
            for (c, row) in pc.iter().zip(&d) {
                for ((s, _), (dl, _)) in pts.iter().zip(row) {
                    targets.push(Target { slew_ps: *s, edge: c.edge, delay_s: *dl });
                }
            }
            // The driver with each written value, at the unseen points.
            let mut wtargets = Vec::new();
            for p in pins.iter().filter(|p| p.cell == cell) {
                for e in EDGES {
                    for (s, _) in &unseen_pts {
                        wtargets.push((p.pin.clone(), e, *s, p.value(e)));
                    }
                }
            }
            let caps = invert(&ctx, &targets)?;
            eprintln!("{cell}: {}", ctx.counts.take());
            let caps: Vec<&[f64]> = caps.chunks(pts.len()).collect();
            let wdel = written_delays(&ctx, &wtargets)?;
            let ng = grid.len();
            for p in pins.iter().filter(|p| p.cell == cell) {
                for e in EDGES {
                    let mine: Vec<usize> = (0..cases.len()).filter(|i| cases[*i].0.pin == p.pin && cases[*i].1 == e).collect();
                    let label = format!("{cell}.{}.{}", p.pin, e.name());
                    // two-sided range over the written grid and every state
                    let all: Vec<f64> = mine.iter().flat_map(|i| caps[*i][..ng].iter().copied()).collect();
                    let lo = all[cells::argmin(&all)?];
                    let hi = all[cells::argmax(&all)?];
                    let (wl, wh) = p.range(e);
                    f_ends.push((format!("{label} low"), ratio(wl, lo, lo, CAP_PCT, CAP_FF)));
                    f_ends.push((format!("{label} high"), ratio(wh, hi, hi, CAP_PCT, CAP_FF)));
                    for (k, (s, l)) in unseen_pts.iter().enumerate() {
                        let col = ng + k;
                        let sens: Vec<usize> = mine.iter().copied().filter(|i| cases[*i].3).collect();
                        let sv: Vec<f64> = sens.iter().map(|i| caps[*i][col]).collect();
                        let h = sens[cells::argmax(&sv)?];
                        let m3 = caps[h][col];
                        f_cap.push((
                            format!("{label} @{s}ps/{l}fF (written {:.4} fF, method 3 {m3:.4} fF)", p.value(e)),
                            ratio(p.value(e), m3, m3, CAP_PCT, CAP_FF),
                        ));
                        for i in &mine {
                            let x = caps[*i][col];
                            let ex = excess(x, wl, wh);
                            f_range.push((format!("{label} {} @{s}ps/{l}fF", cases[*i].2), ex / (CAP_PCT / 100.0 * x).max(CAP_FF)));
                        }
                        let dp = d[h][col].0 * 1e12;
                        let dw = wdel[&(p.pin.clone(), e, s.to_bits())] * 1e12;
                        f_delay.push((format!("{label} @{s}ps/{l}fF"), ratio(dw, dp, dp, DELAY_PCT, DELAY_PS)));
                    }
                }
            }
        }
    }
    let mut out = Vec::new();
    for (name, v) in [("unseen_delay", &f_delay), ("unseen_cap", &f_cap), ("unseen_range", &f_range), ("range_ends", &f_ends)] {
        let (w, x) = worst(v)?;
        eprintln!("{name}: worst {x:.4} at {w}");
        // the worst of each cell beside it, for the pending list; these gate nothing
        let mut cells_in: Vec<&str> = v.iter().map(|(l, _)| l.split('.').next().unwrap_or("")).collect();
        cells_in.dedup();
        for c in cells_in {
            let mine: Vec<(String, f64)> = v.iter().filter(|(l, _)| l.starts_with(&format!("{c}."))).cloned().collect();
            let (w, x) = worst(&mine)?;
            eprintln!("  {name} {c}: {x:.4} at {w}");
        }
        out.push((name.to_string(), x));
    }
    Ok(out)
}

/// Driver delays (s) into the written capacitances: keyed by (pin, edge, slew bits).
fn written_delays(ctx: &MatchCtx, w: &[(String, Edge, f64, f64)]) -> Result<BTreeMap<(String, Edge, u64), f64>> {
    use crate::sim::{match_deck, MatchLoad, MatchPoint};
    let mut decks = Vec::new();
    let mut keys = Vec::new();
    for e in EDGES {
        let mine: Vec<&(String, Edge, f64, f64)> = w.iter().filter(|x| x.1 == e).collect();
        if mine.is_empty() {
            continue;
        }
        let pts: Vec<MatchPoint> = mine.iter().map(|x| MatchPoint { slew_ps: x.2, value_ff: x.3 }).collect();
        decks.push(match_deck(ctx.setup, ctx.steps, &ctx.netlist, &ctx.driver, &MatchLoad::Cap, e, &pts)?);
        keys.push(mine.iter().map(|x| (x.0.clone(), x.1, x.2.to_bits())).collect::<Vec<_>>());
    }
    let (res, _) = ctx.pool.run(&decks)?;
    let mut m = BTreeMap::new();
    for (r, ks) in res.iter().zip(keys) {
        for (i, k) in ks.into_iter().enumerate() {
            m.insert(k, r[&format!("d_{i}")]);
        }
    }
    Ok(m)
}

/// The kit bench: median over written input pins of abs(capacitance - shipped) / shipped, %,
/// with the per-edge errors beside it (they gate nothing).
pub fn kit_median(root: &Path) -> Result<(Vec<(String, f64)>, Vec<String>)> {
    let (corner, dir) = corner_dir(root)?;
    let kit = Kit::from_env()?;
    let mut errs = Vec::new();
    let mut lines = Vec::new();
    for fl in crate::app::merged_flavours(root)? {
        let lib = reader::read_file(merged_lib(&dir, &corner, fl)?)?;
        same_cells(&lib, &crate::app::merged_cells(root, fl)?)?;
        let pins = written_pins(&lib)?;
        let mut shipped_cache: BTreeMap<String, Vec<header::ShippedPin>> = BTreeMap::new();
        for p in &pins {
            if !shipped_cache.contains_key(&p.cell) {
                let f = header::find_cell_lib(&kit, fl, &corner, &p.cell)?;
                let g = reader::read_file(&f)?;
                shipped_cache.insert(p.cell.clone(), header::shipped_pins(&g, &p.cell)?);
            }
            let s = shipped_cache[&p.cell]
                .iter()
                .find(|s| s.pin == p.pin)
                .ok_or_else(|| anyhow!("the shipped {} has no pin {}", p.cell, p.pin))?;
            let e = error_pct(p.capacitance, s.capacitance)?;
            errs.push(e.abs());
            let mut line = format!("{}.{} capacitance {:.4} fF, shipped {:.4} fF: {e:+.1} %", p.cell, p.pin, p.capacitance, s.capacitance);
            for (name, mine, theirs) in [("rise", p.rise, s.rise_capacitance), ("fall", p.fall, s.fall_capacitance)] {
                let t = theirs.ok_or_else(|| anyhow!("the shipped {}.{} has no {name}_capacitance", p.cell, p.pin))?;
                line.push_str(&format!("; {name} {mine:.4} against {t:.4}: {:+.1} %", error_pct(mine, t)?));
            }
            lines.push(line);
        }
    }
    Ok((vec![("kit_median".to_string(), median(&errs)?), ("kit_pins".to_string(), errs.len() as f64)], lines))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limits_just_past() {
        // 1 fF: 5 % is 0.05 fF, the floor is 0.05 fF: 0.0501 fF off is just past
        assert!(ratio(1.0501, 1.0, 1.0, CAP_PCT, CAP_FF) > 1.0);
        assert!(ratio(1.0499, 1.0, 1.0, CAP_PCT, CAP_FF) < 1.0);
        // 0.3 fF: the floor 0.05 fF governs
        assert!(ratio(0.3501, 0.3, 0.3, CAP_PCT, CAP_FF) > 1.0);
        assert!(ratio(0.3499, 0.3, 0.3, CAP_PCT, CAP_FF) < 1.0);
        // 20 ps: 2 ps governs; 100 ps: 5 ps governs
        assert!(ratio(22.01, 20.0, 20.0, DELAY_PCT, DELAY_PS) > 1.0);
        assert!(ratio(104.99, 100.0, 100.0, DELAY_PCT, DELAY_PS) < 1.0);
        assert!(ratio(105.01, 100.0, 100.0, DELAY_PCT, DELAY_PS) > 1.0);
    }

    #[test]
    fn excess_both_sides() {
        assert!((excess(0.5, 0.2, 0.4) - 0.1).abs() < 1e-12);
        assert!((excess(0.1, 0.2, 0.4) - 0.1).abs() < 1e-12);
        assert_eq!(excess(0.3, 0.2, 0.4), 0.0);
    }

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
    fn pickers_both_orders() {
        let a = vec![("a".to_string(), 1.0), ("b".to_string(), 2.0)];
        let b = vec![("b".to_string(), 2.0), ("a".to_string(), 1.0)];
        assert_eq!(worst(&a).unwrap().0, "b");
        assert_eq!(worst(&b).unwrap().0, "b");
        assert!(worst(&[]).is_err());
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn written_pins_read_and_garble_fails() {
        let ok = include_str!("../tests/cases/verify/two_pins.lib");
        let g = reader::parse(ok).unwrap();
        let p = written_pins(&g).unwrap();
        assert_eq!(p.len(), 1);
        assert_eq!(p[0].rise_range, (0.2, 0.25));
        let bad = ok.replace("rise_capacitance_range (0.2, 0.25);", "rise_capacitance_range (0.2);");
        assert!(written_pins(&reader::parse(&bad).unwrap()).is_err());
        let missing = ok.replace("fall_capacitance : 0.28;", "");
        assert!(written_pins(&reader::parse(&missing).unwrap()).is_err());
    }

    #[test]
    fn ports_of_subckts() {
        let m = subckt_ports(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n.SUBCKT X a b\n");
        assert_eq!(m["INVx1_ASAP7_75t_R"], vec!["VSS", "VDD", "A", "Y"]);
        assert_eq!(m["X"], vec!["a", "b"]);
    }
}
