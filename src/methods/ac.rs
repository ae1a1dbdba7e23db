use super::checks::Finding;
use super::{Mode, PinCircuit};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::pool::Pool;
use crate::sim::Setup;
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Uniform bias points of the first round, 0 and VDD included.
pub const BIAS_POINTS: usize = 15;
pub const MAX_POINTS: usize = 64;
/// Relative change of C between neighbours, against the larger magnitude, that asks for a
/// midpoint.
pub const STEP_CHANGE: f64 = 0.10;
/// 1 MHz, not 100 MHz: a stack node held by a device in subthreshold (NAND2xp33 A with B = 1)
/// and an inverter's output near its switching point follow the pin only slowly, and at
/// 100 MHz they lag it, which leaves their share out of C (the frequency check measures it).
pub const FREQUENCY_HZ: f64 = 1e6;
pub const AC_VOLTS: f64 = 1e-3;
/// Frequencies of the frequency check: a decade below `FREQUENCY_HZ`, `FREQUENCY_HZ`, and 10 MHz,
/// 100 MHz and 1 GHz.
pub const CHECK_FREQUENCIES_HZ: [f64; 5] = [100e3, 1e6, 10e6, 100e6, 1e9];
pub const FREQUENCY_LIMIT: f64 = 0.01;
/// An interval narrower than this is not split. The deck writes a bias with ten significant
/// digits, so a step in C(V) halved forty times would give midpoints ngspice cannot tell apart.
pub const MIN_INTERVAL_V: f64 = 1e-6;
/// Slack on the curve's ends against 0 and VDD.
const END_SLACK_V: f64 = 1e-9;

/// One C(V) sweep: a pin, its circuit state and the AC frequency.
#[derive(Debug, Clone)]
pub struct AcJob {
    pub circuit: PinCircuit,
    pub mode: Mode,
    pub frequency_hz: f64,
}

/// C(V) of a pin, bias ascending.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub bias_v: Vec<f64>,
    pub cap_ff: Vec<f64>,
    /// No interval is left whose change exceeds `STEP_CHANGE`.
    pub refined_fully: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    /// (1 / VDD) times the trapezoid integral of C dV over 0..VDD.
    pub average_ff: f64,
    pub min_ff: f64,
    pub max_ff: f64,
    /// The lowest bias among equal maxima.
    pub bias_at_max_v: f64,
    pub points: usize,
    pub refined_fully: bool,
}

/// The midpoints a refinement round adds, ascending.
#[derive(Debug, Clone, PartialEq)]
pub struct Refinement {
    pub biases: Vec<f64>,
    /// No interval qualifies, split or not.
    pub settled: bool,
}

/// The biases of the first round.
pub fn uniform_biases(vdd: f64) -> Vec<f64> {
    let last = (BIAS_POINTS - 1) as f64;
    let mut out: Vec<f64> = (0..BIAS_POINTS).map(|k| vdd * k as f64 / last).collect();
    out[BIAS_POINTS - 1] = vdd;
    out
}

/// Relative change of C across one interval, against the larger magnitude of its ends.
pub fn step_change(a: f64, b: f64) -> f64 {
    let scale = a.abs().max(b.abs());
    if scale == 0.0 {
        return 0.0;
    }
    (b - a).abs() / scale
}

/// The midpoint of every interval whose change exceeds `STEP_CHANGE`, largest changes first when
/// `room` does not hold them all; ties go to the lower bias. Where the slopes on either side of an
/// interval have opposite signs, the change is also the larger of them times the interval's width.
pub fn refine(bias_v: &[f64], cap_ff: &[f64], room: usize) -> Refinement {
    let n = bias_v.len().min(cap_ff.len());
    let slope = |k: usize| (cap_ff[k] - cap_ff[k - 1]) / (bias_v[k] - bias_v[k - 1]);
    let mut wanted: Vec<(f64, usize)> = Vec::new();
    for k in 1..n {
        // A peak or dip between two samples of about equal C shows only in the slopes on either
        // side, which then have opposite signs: the change they predict across the interval
        // counts as well.
        let width = bias_v[k] - bias_v[k - 1];
        let scale = cap_ff[k - 1].abs().max(cap_ff[k].abs());
        let mut change = step_change(cap_ff[k - 1], cap_ff[k]);
        if k >= 2 && k + 1 < n && scale > 0.0 {
            let (left, right) = (slope(k - 1), slope(k + 1));
            if left * right < 0.0 {
                change = change.max(left.abs().max(right.abs()) * width / scale);
            }
        }
        if change > STEP_CHANGE {
            wanted.push((change, k));
        }
    }
    let settled = wanted.is_empty();

    // largest changes first
    wanted.retain(|(_, k)| bias_v[*k] - bias_v[*k - 1] >= MIN_INTERVAL_V);
    wanted.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1.cmp(&b.1)));
    wanted.truncate(room);

    let mut biases: Vec<f64> = wanted.iter().map(|(_, k)| 0.5 * (bias_v[*k - 1] + bias_v[*k])).collect();
    biases.sort_by(f64::total_cmp);
    Refinement { biases, settled }
}

/// One deck: the pin biased at each of `biases` in turn, one AC point at the job's frequency.
pub fn cv_deck(setup: &Setup, job: &AcJob, biases: &[f64]) -> Result<Deck> {
    let c = &job.circuit;
    if !(job.frequency_hz > 0.0 && job.frequency_hz.is_finite()) {
        bail!("{} pin {}: AC frequency {} Hz", c.cell, c.pin, job.frequency_hz);
    }
    if biases.is_empty() {
        bail!("{} pin {}: a cv deck with no bias point", c.cell, c.pin);
    }
    let circuit = c.lines(&job.mode)?;

    // one ac point per bias
    let point_template = read_template("cv-point.sp")?;
    let mut points = String::new();
    let mut expect = Vec::new();
    for (i, bias) in biases.iter().enumerate() {
        if !bias.is_finite() {
            bail!("{} pin {}: bias {bias} V", c.cell, c.pin);
        }
        let mut v = BTreeMap::new();
        v.insert("i", i.to_string());
        v.insert("bias", num(*bias));
        v.insert("frequency", num(job.frequency_hz));
        points.push_str(&fill(&point_template, &v)?);
        expect.push(Expect::Key(format!("c_{i}")));
        expect.push(Expect::Echo { key: format!("vb_{i}"), value: *bias });
        expect.push(Expect::Echo { key: format!("f_{i}"), value: job.frequency_hz });
        expect.push(Expect::Echo { key: format!("vac_{i}"), value: AC_VOLTS });
    }

    // the deck
    let label = format!(
        "{} pin {} {} side {} {}",
        c.cell,
        c.pin,
        job.mode.name(),
        c.state_label(),
        frequency_label(job.frequency_hz)
    );
    let mut v = BTreeMap::new();
    v.insert("title", label.clone());
    v.insert("setup", setup.text.clone());
    v.insert("netlist", c.netlist.display().to_string());
    v.insert("pin", c.pin.clone());
    v.insert("vac", num(AC_VOLTS));
    v.insert("circuit", circuit.trim_end().to_string());
    v.insert("points", points.trim_end().to_string());
    let text = fill(&read_template("cv.sp")?, &v)?;
    let mut files = setup.files.clone();
    files.push(c.netlist.clone());
    Ok(Deck { name: format!("cv {label}"), text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![] })
}

fn frequency_label(hz: f64) -> String {
    if hz >= 1e9 {
        format!("{} GHz", hz / 1e9)
    } else if hz >= 1e6 {
        format!("{} MHz", hz / 1e6)
    } else if hz >= 1e3 {
        format!("{} kHz", hz / 1e3)
    } else {
        format!("{hz} Hz")
    }
}

/// The C(V) curve of every job: the uniform points, then midpoints round by round until no
/// interval changes by more than `STEP_CHANGE` or the curve holds `MAX_POINTS`. Each round is
/// one batch of the pool.
pub fn curves(pool: &Pool, setup: &Setup, jobs: &[AcJob]) -> Result<Vec<Curve>> {
    let mut curves: Vec<Curve> = jobs
        .iter()
        .map(|_| Curve { bias_v: Vec::new(), cap_ff: Vec::new(), refined_fully: false })
        .collect();
    let mut open: Vec<bool> = vec![true; jobs.len()];
    let mut round: Vec<(usize, Vec<f64>)> = (0..jobs.len()).map(|j| (j, uniform_biases(setup.vdd))).collect();

    while !round.is_empty() {
        // run the round
        let decks = round
            .iter()
            .map(|(j, biases)| cv_deck(setup, &jobs[*j], biases))
            .collect::<Result<Vec<_>>>()?;
        let (results, _) = pool.run(&decks)?;

        // merge in bias order
        for (((j, biases), r), deck) in round.iter().zip(&results).zip(&decks) {
            let curve = &mut curves[*j];
            for (i, bias) in biases.iter().enumerate() {
                let c = r.get(&format!("c_{i}")).ok_or_else(|| anyhow!("{}: no c_{i}", deck.name))?;
                curve.bias_v.push(*bias);
                curve.cap_ff.push(c * 1e15);
            }
            let mut order: Vec<usize> = (0..curve.bias_v.len()).collect();
            order.sort_by(|a, b| curve.bias_v[*a].total_cmp(&curve.bias_v[*b]));
            curve.bias_v = order.iter().map(|k| curve.bias_v[*k]).collect();
            curve.cap_ff = order.iter().map(|k| curve.cap_ff[*k]).collect();
        }

        // choose the next round
        round.clear();
        for (j, curve) in curves.iter_mut().enumerate() {
            if !open[j] {
                continue;
            }
            let room = MAX_POINTS.saturating_sub(curve.bias_v.len());
            let next = refine(&curve.bias_v, &curve.cap_ff, room);
            curve.refined_fully = next.settled;
            if next.biases.is_empty() {
                open[j] = false;
            } else {
                round.push((j, next.biases));
            }
        }
    }
    Ok(curves)
}

/// Swing average, extremes and the bias at the maximum of a curve that runs from 0 to `vdd`.
pub fn summary(curve: &Curve, vdd: f64) -> Result<Summary> {
    let (v, c) = (&curve.bias_v, &curve.cap_ff);
    if !(vdd > 0.0 && vdd.is_finite()) {
        bail!("VDD {vdd} V");
    }
    if v.is_empty() || v.len() != c.len() {
        bail!("a C(V) curve of {} biases and {} capacitances", v.len(), c.len());
    }
    if let Some(x) = v.iter().chain(c).find(|x| !x.is_finite()) {
        bail!("C(V) curve holds {x}");
    }
    if v.windows(2).any(|w| w[1] <= w[0]) {
        bail!("C(V) curve biases are not strictly ascending");
    }
    if v[0].abs() > END_SLACK_V || (v[v.len() - 1] - vdd).abs() > END_SLACK_V {
        bail!("C(V) curve runs from {} V to {} V, not from 0 to VDD {vdd} V", v[0], v[v.len() - 1]);
    }

    // swing average
    let area: f64 = (1..v.len()).map(|k| 0.5 * (c[k] + c[k - 1]) * (v[k] - v[k - 1])).sum();

    // extremes
    let mut at_max = 0;
    for k in 1..c.len() {
        if c[k] > c[at_max] {
            at_max = k;
        }
    }
    let min_ff = c.iter().copied().fold(f64::INFINITY, f64::min);
    Ok(Summary {
        average_ff: area / vdd,
        min_ff,
        max_ff: c[at_max],
        bias_at_max_v: v[at_max],
        points: v.len(),
        refined_fully: curve.refined_fully,
    })
}

/// The curve as `bias_v,cap_ff` lines.
pub fn write_csv(path: &Path, curve: &Curve) -> Result<()> {
    if curve.bias_v.len() != curve.cap_ff.len() {
        bail!("{}: {} biases and {} capacitances", path.display(), curve.bias_v.len(), curve.cap_ff.len());
    }
    let mut s = String::from("bias_v,cap_ff\n");
    for (v, c) in curve.bias_v.iter().zip(&curve.cap_ff) {
        s.push_str(&format!("{v},{c}\n"));
    }
    crate::app::write_file(path, &s)
}

/// Largest relative difference of C at the biases both curves hold, and their count.
fn curve_difference(a: &Curve, b: &Curve) -> Result<(f64, usize)> {
    let mut worst = 0.0f64;
    let mut common = 0;
    for (v, ca) in a.bias_v.iter().zip(&a.cap_ff) {
        if let Some(k) = b.bias_v.iter().position(|x| x == v) {
            worst = worst.max(step_change(*ca, b.cap_ff[k]));
            common += 1;
        }
    }
    if common == 0 {
        bail!("two C(V) curves with no bias in common");
    }
    Ok((worst, common))
}

/// The frequency check from the pin's curves at `CHECK_FREQUENCIES_HZ`: C at the frequency in use
/// must be within 1 % of C a decade below, at every common bias and in the swing average. How far
/// C moves between 10 MHz and 1 GHz, and between the frequency in use and 100 MHz, is reported.
pub fn frequency_finding(circuit: &PinCircuit, vdd: f64, curves: &[Curve]) -> Result<Finding> {
    let [below, in_use, ten_mega, hundred_mega, giga] = curves else {
        bail!("{} pin {}: {} curves for {} frequencies", circuit.cell, circuit.pin, curves.len(), CHECK_FREQUENCIES_HZ.len())
    };
    let compare = |a: &Curve, b: &Curve| -> Result<(f64, usize, f64)> {
        let (c, common) = curve_difference(a, b)?;
        let average = step_change(summary(a, vdd)?.average_ff, summary(b, vdd)?.average_ff);
        Ok((c, common, average))
    };
    let text = |na: &str, nb: &str, (c, common, average): (f64, usize, f64)| {
        format!("{na} against {nb} differs by {:.3} % in C at {common} common biases and {:.3} % in the swing average", 100.0 * c, 100.0 * average)
    };

    let gate = compare(below, in_use)?;
    let figure = gate.0.max(gate.2);
    let band = compare(ten_mega, giga)?;
    let hundred = compare(in_use, hundred_mega)?;
    let in_use_name = frequency_label(FREQUENCY_HZ);
    Ok(Finding {
        check: "cv frequency".into(),
        detail: format!(
            "{} pin {} {} side {}, in use at {in_use_name}: {}, worst {:.3} % against a limit of {} %. Reported: {}; {}.",
            circuit.cell,
            circuit.pin,
            Mode::Switching.name(),
            circuit.state_label(),
            text(&frequency_label(CHECK_FREQUENCIES_HZ[0]), &in_use_name, gate),
            100.0 * figure,
            100.0 * FREQUENCY_LIMIT,
            text("10 MHz", "1 GHz", band),
            text(&in_use_name, "100 MHz", hundred),
        ),
        pass: figure <= FREQUENCY_LIMIT,
    })
}

/// C(V) of the pin with its outputs free at each of `CHECK_FREQUENCIES_HZ`, compared.
pub fn frequency_check(pool: &Pool, setup: &Setup, circuit: &PinCircuit) -> Result<Finding> {
    let jobs: Vec<AcJob> = CHECK_FREQUENCIES_HZ
        .iter()
        .map(|f| AcJob { circuit: circuit.clone(), mode: Mode::Switching, frequency_hz: *f })
        .collect();
    let curves = curves(pool, setup, &jobs)?;
    frequency_finding(circuit, setup.vdd, &curves)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn curve(bias_v: &[f64], cap_ff: &[f64]) -> Curve {
        Curve { bias_v: bias_v.to_vec(), cap_ff: cap_ff.to_vec(), refined_fully: true }
    }

    #[test]
    fn uniform_points_span_the_swing() {
        let b = uniform_biases(0.7);
        assert_eq!(b.len(), BIAS_POINTS);
        assert_eq!(b[0], 0.0);
        assert_eq!(b[BIAS_POINTS - 1], 0.7);
        assert!((b[1] - 0.05).abs() < 1e-15);
    }

    #[test]
    fn a_jump_gets_a_midpoint() {
        let r = refine(&[0.0, 0.1, 0.2, 0.3], &[1.0, 1.0, 1.5, 1.5], 10);
        assert_eq!(r, Refinement { biases: vec![0.15000000000000002], settled: false });
    }

    #[test]
    fn a_peak_between_equal_samples_is_split() {
        // samples of NAND2xp33_L A with B = 1 about its peak, V and fF
        let v = [0.2984, 0.3, 0.325, 0.3266];
        let c = [0.546, 0.586, 0.640, 0.581];
        assert_eq!(refine(&v, &c, 10).biases, vec![0.3125]);
        let rev: Vec<f64> = c.iter().rev().copied().collect();
        let flipped: Vec<f64> = v.iter().rev().map(|x| 0.6250 - x).collect();
        assert_eq!(refine(&flipped, &rev, 10).biases.len(), 1);

        // slopes of one sign are a monotone stretch: only its own change counts
        assert!(refine(&[0.0, 0.1, 0.2, 0.3], &[1.0, 1.05, 1.1, 1.15], 10).settled);
        // a dip counts as a peak does
        assert_eq!(refine(&v, &[0.646, 0.606, 0.56, 0.6], 10).biases, vec![0.3125]);
    }

    #[test]
    fn the_limit_is_exclusive() {
        assert!(refine(&[0.0, 0.1], &[1.0, 0.9], 10).settled);
        assert_eq!(refine(&[0.0, 0.1], &[1.0, 0.8999], 10).biases.len(), 1);
        assert_eq!(refine(&[0.0, 0.1], &[0.8999, 1.0], 10).biases.len(), 1);
    }

    #[test]
    fn changes_count_against_the_larger_end_in_both_orders() {
        // 1.0 to 1.105 is 9.5 % of the larger end, though 10.5 % of the smaller
        assert!(refine(&[0.0, 0.1], &[1.0, 1.105], 10).settled);
        assert!(refine(&[0.0, 0.1], &[1.105, 1.0], 10).settled);
        assert!(refine(&[0.0, 0.1], &[-1.0, -1.2], 10).biases.len() == 1);
        assert!(refine(&[0.0, 0.1], &[0.0, 0.0], 10).settled);
    }

    #[test]
    fn the_room_goes_to_the_largest_changes() {
        let v = [0.0, 0.1, 0.2, 0.3, 0.4];
        let c = [1.0, 1.2, 1.2, 2.0, 2.5];
        let r = refine(&v, &c, 2);
        assert_eq!(r.biases, vec![0.25, 0.35]);
        assert!(!r.settled);
        let rev: Vec<f64> = c.iter().rev().copied().collect();
        assert_eq!(refine(&v, &rev, 2).biases, vec![0.05, 0.15000000000000002]);
        assert_eq!(refine(&v, &c, 0), Refinement { biases: vec![], settled: false });
    }

    #[test]
    fn equal_changes_keep_the_lower_bias() {
        let r = refine(&[0.0, 0.1, 0.2], &[1.0, 2.0, 1.0], 1);
        assert_eq!(r.biases, vec![0.05]);
    }

    #[test]
    fn a_flat_curve_adds_nothing() {
        let r = refine(&[0.0, 0.35, 0.7], &[0.6, 0.6, 0.6], 49);
        assert_eq!(r, Refinement { biases: vec![], settled: true });
    }

    #[test]
    fn a_narrow_interval_is_not_split() {
        let r = refine(&[0.0, 0.5e-6], &[1.0, 2.0], 10);
        assert_eq!(r, Refinement { biases: vec![], settled: false });
    }

    #[test]
    fn trapezoid_by_hand() {
        let s = summary(&curve(&[0.0, 0.2, 0.7], &[1.0, 2.0, 0.5]), 0.7).unwrap();
        // (0.2 * 1.5 + 0.5 * 1.25) / 0.7
        assert!((s.average_ff - 0.925 / 0.7).abs() < 1e-12);
        assert_eq!((s.min_ff, s.max_ff, s.bias_at_max_v, s.points), (0.5, 2.0, 0.2, 3));
        assert!(s.refined_fully);
    }

    #[test]
    fn extremes_in_both_orders() {
        let s = summary(&curve(&[0.0, 0.3, 0.7], &[0.9, 0.4, 1.1]), 0.7).unwrap();
        assert_eq!((s.min_ff, s.max_ff, s.bias_at_max_v), (0.4, 1.1, 0.7));
        let s = summary(&curve(&[0.0, 0.3, 0.7], &[1.1, 0.4, 0.9]), 0.7).unwrap();
        assert_eq!((s.min_ff, s.max_ff, s.bias_at_max_v), (0.4, 1.1, 0.0));
        let s = summary(&curve(&[0.0, 0.3, 0.7], &[0.5, 1.1, 1.1]), 0.7).unwrap();
        assert_eq!(s.bias_at_max_v, 0.3);
        let s = summary(&curve(&[0.0, 0.3, 0.7], &[1.1, 0.5, 1.1]), 0.7).unwrap();
        assert_eq!(s.bias_at_max_v, 0.0);
    }

    #[test]
    fn a_curve_off_the_swing_fails() {
        assert!(summary(&curve(&[0.01, 0.7], &[1.0, 1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.69], &[1.0, 1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.71], &[1.0, 1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.7], &[1.0, 1.0]), 0.7).is_ok());
    }

    #[test]
    fn garbled_curves_fail() {
        assert!(summary(&curve(&[], &[]), 0.7).is_err());
        assert!(summary(&curve(&[0.0], &[1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.5, 0.3, 0.7], &[1.0; 4]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.3, 0.3, 0.7], &[1.0; 4]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.3, 0.7], &[1.0, f64::NAN, 1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.3, 0.7], &[1.0, f64::INFINITY, 1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.3, 0.7], &[1.0, 1.0]), 0.7).is_err());
        assert!(summary(&curve(&[0.0, 0.7], &[1.0, 1.0]), f64::NAN).is_err());
    }

    #[test]
    fn csv_lines() {
        let dir = std::env::temp_dir().join(format!("ledger-farad-ac-csv-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("INVx1_A.csv");
        write_csv(&p, &curve(&[0.0, 0.35, 0.7], &[0.5, 0.625, 0.5])).unwrap();
        assert_eq!(std::fs::read_to_string(&p).unwrap(), "bias_v,cap_ff\n0,0.5\n0.35,0.625\n0.7,0.5\n");
        assert!(write_csv(&dir.join("bad.csv"), &curve(&[0.0], &[])).is_err());
        assert!(write_csv(&dir.join("missing/x.csv"), &curve(&[0.0], &[1.0])).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    fn circuit() -> PinCircuit {
        PinCircuit {
            cell: "CAPACITOR_1F".into(),
            netlist: "c.sp".into(),
            subckt: "CAPACITOR_1F".into(),
            ports: ["VSS", "VDD", "A", "Y"].iter().map(|s| s.to_string()).collect(),
            pin: "A".into(),
            state: BTreeMap::new(),
            outputs: vec!["Y".into()],
            load_ff: 1.0,
            held: vec!["Y".into()],
        }
    }

    #[test]
    fn frequency_limit_is_one_percent() {
        let v = [0.0, 0.35, 0.7];
        let flat = curve(&v, &[1.0, 1.0, 1.0]);
        let inside = curve(&v, &[1.0, 1.0099, 1.0]);
        let past = curve(&v, &[1.0, 1.0102, 1.0]);
        let c = circuit();
        let five = |a: &Curve, b: &Curve| vec![a.clone(), b.clone(), flat.clone(), flat.clone(), flat.clone()];
        assert!(frequency_finding(&c, 0.7, &five(&flat, &inside)).unwrap().pass);
        assert!(frequency_finding(&c, 0.7, &five(&inside, &flat)).unwrap().pass);
        assert!(!frequency_finding(&c, 0.7, &five(&past, &flat)).unwrap().pass);
        assert!(!frequency_finding(&c, 0.7, &five(&flat, &past)).unwrap().pass);

        // the reported band gates nothing
        let f = frequency_finding(&c, 0.7, &[flat.clone(), flat.clone(), flat.clone(), flat.clone(), past.clone()]).unwrap();
        assert!(f.pass);
        assert!(f.detail.contains("in use at 1 MHz"), "{}", f.detail);
        assert!(f.detail.contains("10 MHz against 1 GHz differs by 1.010 %"), "{}", f.detail);
        assert!(frequency_finding(&c, 0.7, &[flat.clone(), flat.clone()]).is_err());
        let apart = curve(&[0.0, 0.2, 0.7], &[1.0, 1.0, 1.0]);
        assert!(frequency_finding(&c, 0.7, &[flat.clone(), flat.clone(), flat.clone(), flat, apart]).is_ok());
    }

    #[test]
    fn decks_echo_every_bias() {
        let setup = Setup {
            text: ".param vdd=0.7".into(),
            files: vec![],
            vdd: 0.7,
            th: crate::sim::Thresholds::symmetric(50.0, 10.0, 90.0),
            spiceinit: String::new(),
            osdi: "x.osdi".into(),
        };
        let job = AcJob { circuit: circuit(), mode: Mode::Switching, frequency_hz: FREQUENCY_HZ };
        let d = cv_deck(&setup, &job, &[0.0, 0.35]).unwrap();
        assert!(d.text.starts_with("* ledger-farad cv deck: CAPACITOR_1F pin A switching side - 1 MHz\n"));
        assert!(d.text.contains("vin n_A 0 dc 'vb' ac 1.000000000e-3\n"));
        assert!(d.text.contains("alterparam vb = 3.500000000e-1\n"));
        assert!(d.text.contains("cl_Y n_Y 0 1.000000000e-15\n"));
        assert!(d.text.contains(".options noopiter rshunt=1e12\n"));
        assert!(d.expect.contains(&Expect::Echo { key: "vb_1".into(), value: 0.35 }));
        assert_eq!(d.expect.len(), 8);
        assert!(cv_deck(&setup, &job, &[]).is_err());
        assert!(cv_deck(&setup, &job, &[f64::NAN]).is_err());
        let bad = AcJob { frequency_hz: 0.0, ..job };
        assert!(cv_deck(&setup, &bad, &[0.0]).is_err());
    }
}
