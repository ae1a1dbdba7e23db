use super::charge::{charges, Charge, ChargeJob};
use super::findings::Finding;
use super::junction::k_eq_closed;
use super::{Mode, PinCircuit};
use crate::cells::{Edge, EDGES};
use crate::pool::Pool;
use crate::sim::{Setup, StepTable};
use anyhow::{bail, Result};
use std::path::Path;

/// Slews of the capacitor and junction checks, ps.
pub const SLEWS_PS: [f64; 2] = [5.0, 320.0];
/// Slew of the edge and Miller checks, ps.
pub const SLEW_PS: f64 = 20.0;
/// Limits, in % of the expected value.
pub const CAPACITOR_PCT: f64 = 0.5;
pub const LEAKY_PCT: f64 = 0.5;
pub const JUNCTION_PCT: f64 = 0.5;
pub const EDGES_PCT: f64 = 2.0;
pub const MILLER_PCT: f64 = 2.0;

/// Load on the fixtures' output Y while it is free, fF.
const LOAD_FF: f64 = 1.0;
/// Room after the ramp in the first window, ps.
const SETTLE_PS: f64 = 200.0;
/// The leaky capacitor's second window, ten times the first.
const LONG_SETTLE_PS: f64 = 2000.0;

/// The fixtures' elements, as tests/cases/methods and tests/cases/method3/edges.sp hold them.
const CAPACITOR_FF: f64 = 1.0;
const JUNCTION_CJ0_F: f64 = 1e-15;
const JUNCTION_PHI0_V: f64 = 0.8;
const JUNCTION_M: f64 = 0.5;
const EDGE_C1_FF: f64 = 0.3;
const EDGE_C2_FF: f64 = 0.2;
const MILLER_FF: f64 = 0.5;

/// Pin A of a fixture subcircuit with ports VSS VDD A Y, no side inputs, Y the output.
pub fn fixture(root: &Path, file: &str, subckt: &str) -> Result<PinCircuit> {
    let netlist = root.join("tests/cases").join(file);
    if !netlist.is_file() {
        bail!("fixture {} is missing", netlist.display());
    }
    Ok(PinCircuit {
        cell: subckt.to_string(),
        netlist,
        subckt: subckt.to_string(),
        ports: ["VSS", "VDD", "A", "Y"].iter().map(|s| s.to_string()).collect(),
        pin: "A".to_string(),
        state: Default::default(),
        outputs: vec!["Y".to_string()],
        load_ff: LOAD_FF,
        held: vec!["Y".to_string()],
    })
}

fn job(circuit: &PinCircuit, mode: Mode, edge: Edge, slews_ps: &[f64]) -> ChargeJob {
    ChargeJob { circuit: circuit.clone(), mode, edge, slews_ps: slews_ps.to_vec(), settle_ps: SETTLE_PS }
}

/// A value with 4 significant digits.
fn significant(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return format!("{x}");
    }
    let decimals = (3 - x.abs().log10().floor() as i32).max(0) as usize;
    format!("{x:.decimals$}")
}

/// One compared value: its label, measured and expected capacitance in fF, and whether the
/// charge has the sign of its edge.
struct Row {
    label: String,
    got_ff: f64,
    want_ff: f64,
    sign_ok: bool,
}

fn row(label: String, c: &Charge, want_ff: f64) -> Row {
    let sign_ok = match c.edge {
        Edge::Rise => c.charge_fc > 0.0,
        Edge::Fall => c.charge_fc < 0.0,
    };
    Row { label, got_ff: c.cap_ff, want_ff, sign_ok }
}

fn finding(check: &str, limit_pct: f64, rows: &[Row]) -> Result<Finding> {
    if rows.is_empty() {
        bail!("{check}: nothing was measured");
    }
    let mut pass = true;
    let mut parts = Vec::new();
    for r in rows {
        if !r.got_ff.is_finite() {
            bail!("{check}: {} is not finite", r.label);
        }
        let off = ((r.got_ff - r.want_ff) / r.want_ff * 100.0).abs();
        pass &= off <= limit_pct && r.sign_ok;
        let sign = if r.sign_ok { "" } else { ", charge of the wrong sign" };
        parts.push(format!(
            "{} {} fF, expected {} fF, off {off:.2} %{sign}",
            r.label,
            significant(r.got_ff),
            significant(r.want_ff)
        ));
    }
    Ok(Finding { check: check.to_string(), detail: format!("{} (limit {limit_pct} %)", parts.join("; ")), pass })
}

/// Method 2 on a pin switching at every slew of `slews_ps`, both edges, against `want_ff`.
fn both_edges(pool: &Pool, setup: &Setup, steps: &StepTable, circuit: &PinCircuit, check: &str, limit_pct: f64, want_ff: f64) -> Result<Finding> {
    let jobs: Vec<ChargeJob> = EDGES.iter().map(|e| job(circuit, Mode::Switching, *e, &SLEWS_PS)).collect();
    let answers = charges(pool, setup, steps, &jobs)?;
    let mut rows = Vec::new();
    for (j, row_of_job) in jobs.iter().zip(&answers) {
        for c in row_of_job {
            rows.push(row(format!("{} {} ps", j.edge.name(), c.slew_ps), c, want_ff));
        }
    }
    finding(check, limit_pct, &rows)
}

/// CAPACITOR_1F (1 fF from A to VSS), both edges at 5 and 320 ps.
pub fn capacitor(pool: &Pool, setup: &Setup, steps: &StepTable, root: &Path) -> Result<Finding> {
    let circuit = fixture(root, "methods/capacitor.sp", "CAPACITOR_1F")?;
    both_edges(pool, setup, steps, &circuit, "method 2 capacitor", CAPACITOR_PCT, CAPACITOR_FF)
}

/// LEAKY_1F (1 fF in parallel with 1 Gohm from A to VSS), both edges at 5 and 320 ps, each in a
/// window of 200 ps and of 2 ns after the ramp: the pin current settles on the resistor's current,
/// not on zero. Its charge over the ramp alone is 0.02 % of C at 320 ps, so this fixture does not
/// tell whether that current is taken off the integral; the integrator's unit tests do.
pub fn leaky(pool: &Pool, setup: &Setup, steps: &StepTable, root: &Path) -> Result<Finding> {
    let circuit = fixture(root, "methods/leaky.sp", "LEAKY_1F")?;
    let mut jobs = Vec::new();
    for settle_ps in [SETTLE_PS, LONG_SETTLE_PS] {
        for e in EDGES {
            jobs.push(ChargeJob { settle_ps, ..job(&circuit, Mode::Switching, e, &SLEWS_PS) });
        }
    }
    let answers = charges(pool, setup, steps, &jobs)?;
    let mut rows = Vec::new();
    for (j, row_of_job) in jobs.iter().zip(&answers) {
        for c in row_of_job {
            rows.push(row(format!("{} {} ps, {} ps after the ramp", j.edge.name(), c.slew_ps, j.settle_ps), c, CAPACITOR_FF));
        }
    }
    finding("method 2 leaky capacitor", LEAKY_PCT, &rows)
}

/// JUNCTION (a reverse-biased diode on A), both edges at 5 and 320 ps, against the closed form
/// of its charge over the swing divided by VDD. The diode's voltage runs from 0 to -VDD.
pub fn junction(pool: &Pool, setup: &Setup, steps: &StepTable, root: &Path) -> Result<Finding> {
    let circuit = fixture(root, "methods/junction.sp", "JUNCTION")?;
    let want_ff = k_eq_closed(JUNCTION_CJ0_F, JUNCTION_PHI0_V, JUNCTION_M, -setup.vdd, 0.0)? * 1e15;
    both_edges(pool, setup, steps, &circuit, "method 2 junction", JUNCTION_PCT, want_ff)
}

/// EDGECELL_RISE on the rising edge draws C1 + 2 C2, EDGECELL_FALL on the falling edge C1 + C2.
pub fn edges(pool: &Pool, setup: &Setup, steps: &StepTable, root: &Path) -> Result<Finding> {
    let rise = fixture(root, "method3/edges.sp", "EDGECELL_RISE")?;
    let fall = fixture(root, "method3/edges.sp", "EDGECELL_FALL")?;
    let jobs = [job(&rise, Mode::Switching, Edge::Rise, &[SLEW_PS]), job(&fall, Mode::Switching, Edge::Fall, &[SLEW_PS])];
    let wants = [EDGE_C1_FF + 2.0 * EDGE_C2_FF, EDGE_C1_FF + EDGE_C2_FF];
    let answers = charges(pool, setup, steps, &jobs)?;
    let mut rows = Vec::new();
    for ((j, a), want) in jobs.iter().zip(&answers).zip(wants) {
        rows.push(row(format!("{} {} {} ps", j.circuit.cell, j.edge.name(), SLEW_PS), &a[0], want));
    }
    finding("method 2 edges", EDGES_PCT, &rows)
}

/// MILLER (C from A to Y, Y = VDD - V(A)): switching draws 2 C, held C, and the Miller part,
/// switching less held, is C, on both edges.
pub fn miller(pool: &Pool, setup: &Setup, steps: &StepTable, root: &Path) -> Result<Finding> {
    let circuit = fixture(root, "methods/miller.sp", "MILLER")?;

    // Y held at VDD - V(A) before the edge
    let mut jobs = Vec::new();
    for e in EDGES {
        let a_before = if e.start_high() { setup.vdd } else { 0.0 };
        jobs.push(job(&circuit, Mode::Switching, e, &[SLEW_PS]));
        jobs.push(job(&circuit, Mode::Held(vec![setup.vdd - a_before]), e, &[SLEW_PS]));
    }
    let answers = charges(pool, setup, steps, &jobs)?;

    let mut rows = Vec::new();
    for (pair, e) in answers.chunks(2).zip(EDGES) {
        let (switching, held) = (&pair[0][0], &pair[1][0]);
        let label = |what: &str| format!("{} {} ps {what}", e.name(), SLEW_PS);
        rows.push(row(label("switching"), switching, 2.0 * MILLER_FF));
        rows.push(row(label("held"), held, MILLER_FF));
        let part = Charge { cap_ff: switching.cap_ff - held.cap_ff, charge_fc: switching.charge_fc - held.charge_fc, ..switching.clone() };
        rows.push(row(label("Miller"), &part, MILLER_FF));
    }
    finding("method 2 Miller", MILLER_PCT, &rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(label: &str, got_ff: f64, want_ff: f64, sign_ok: bool) -> Row {
        Row { label: label.to_string(), got_ff, want_ff, sign_ok }
    }

    #[test]
    fn four_significant_digits() {
        assert_eq!(significant(0.99983), "0.9998");
        assert_eq!(significant(1.0), "1.000");
        assert_eq!(significant(0.84413), "0.8441");
        assert_eq!(significant(12.3456), "12.35");
    }

    #[test]
    fn one_row_past_the_limit_fails_in_either_order() {
        let inside = r("rise 5 ps", 1.0049, 1.0, true);
        let past = r("fall 5 ps", 1.0051, 1.0, true);
        let f = finding("c", 0.5, &[inside, past]).unwrap();
        assert!(!f.pass, "{}", f.detail);
        let f = finding("c", 0.5, &[r("fall 5 ps", 1.0051, 1.0, true), r("rise 5 ps", 1.0049, 1.0, true)]).unwrap();
        assert!(!f.pass, "{}", f.detail);
        let f = finding("c", 0.5, &[r("rise 5 ps", 0.9951, 1.0, true), r("fall 5 ps", 1.0049, 1.0, true)]).unwrap();
        assert!(f.pass, "{}", f.detail);
        assert!(f.detail.starts_with("rise 5 ps 0.9951 fF, expected 1.000 fF, off 0.49 %"), "{}", f.detail);
    }

    #[test]
    fn wrong_sign_nothing_measured_and_non_finite_fail() {
        let f = finding("c", 0.5, &[r("fall 5 ps", 1.0, 1.0, false)]).unwrap();
        assert!(!f.pass && f.detail.contains("wrong sign"), "{}", f.detail);
        assert!(finding("c", 0.5, &[]).is_err());
        assert!(finding("c", 0.5, &[r("rise 5 ps", f64::NAN, 1.0, true)]).is_err());
    }

    #[test]
    fn missing_fixture_fails() {
        let root = std::env::temp_dir().join(format!("ledger-farad-fixtures-{}-none", std::process::id()));
        assert!(fixture(&root, "methods/capacitor.sp", "CAPACITOR_1F").is_err());
    }
}
