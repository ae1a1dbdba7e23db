use crate::cells::Edge;
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::methods::{Mode, PinCircuit};
use crate::pool::Pool;
use crate::sim::{Setup, StepTable, TD_PS};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Settling band of the pin and every output around its final value, as a fraction of VDD.
pub const SETTLE_BAND: f64 = 1e-3;

/// How many times a slew that does not settle is run again with twice the room.
pub const EXTENSIONS: usize = 3;

/// Room after the ramp besides `settle_ps`, as a share of the ramp: the quiet tail must last a
/// quarter of the window, ramp included.
pub const RAMP_ROOM: f64 = 0.5;

/// The time step is at most the ramp over STEPS_PER_RAMP. ngspice takes its first step after the
/// ramp's start at a tenth of the step, backward Euler, and saves the current before the corner at
/// the corner itself, so the trapezoid loses half that first step's charge.
pub const STEPS_PER_RAMP: f64 = 50.0;

/// A saved transient: time, the pin, the current into the pin, and each output in order.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub time_s: Vec<f64>,
    pub pin_v: Vec<f64>,
    pub current_a: Vec<f64>,
    pub outputs_v: Vec<Vec<f64>>,
}

/// Read a `wrdata` file of ngspice-45 written with `wr_singlescale` and `wr_vecnames`: a header
/// `time v(n_<pin>) i(vin) v(n_<out>)..`, then one line a time point.
pub fn parse_wave(text: &str, outputs: usize) -> Result<Wave> {
    let columns = 3 + outputs;
    let mut lines = text.lines().enumerate();

    // header
    let Some((_, header)) = lines.next() else { bail!("wave is empty") };
    let names: Vec<&str> = header.split_whitespace().collect();
    if names.len() != columns || names[0] != "time" || names[2] != "i(vin)" {
        bail!("wave line 1: header '{}' is not time, the pin, i(vin) and {outputs} outputs", header.trim());
    }

    // samples
    let mut wave = Wave { time_s: Vec::new(), pin_v: Vec::new(), current_a: Vec::new(), outputs_v: vec![Vec::new(); outputs] };
    for (n, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != columns {
            bail!("wave line {}: {} columns, {columns} expected", n + 1, fields.len());
        }
        let mut values = Vec::with_capacity(columns);
        for f in fields {
            let v: f64 = f.parse().map_err(|_| anyhow::anyhow!("wave line {}: '{f}' is not a number", n + 1))?;
            if !v.is_finite() {
                bail!("wave line {}: '{f}' is not finite", n + 1);
            }
            values.push(v);
        }
        if let Some(last) = wave.time_s.last() {
            if values[0] <= *last {
                bail!("wave line {}: time {:e} s does not follow {last:e} s", n + 1, values[0]);
            }
        }
        wave.time_s.push(values[0]);
        wave.pin_v.push(values[1]);
        // ngspice's i(vin) flows from the + node through the source, so the current into the
        // pin is its negative.
        wave.current_a.push(-values[2]);
        for (o, v) in wave.outputs_v.iter_mut().zip(&values[3..]) {
            o.push(*v);
        }
    }
    if wave.time_s.len() < 3 {
        bail!("wave holds {} samples, at least 3 expected", wave.time_s.len());
    }
    Ok(wave)
}

/// Settling band of the pin current around its final value, as a share of the current's
/// largest distance from it after the ramp's start.
pub const CURRENT_SHARE: f64 = 1e-3;

/// The charge into the pin from the ramp's start until everything settled, when that was, and
/// the final DC current that was taken off.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Integral {
    pub charge_c: f64,
    pub settled_s: f64,
    pub final_current_a: f64,
}

/// Integrate the current into the pin, less its final DC value (gate tunnelling), from `start_s`
/// until the pin and every output stay within SETTLE_BAND of VDD of their last samples and the
/// current stays within CURRENT_SHARE of its peak of its last sample. None when the quiet tail
/// after that is shorter than a quarter of the window from `start_s` to the last sample.
pub fn integrate(wave: &Wave, start_s: f64, vdd: f64) -> Result<Option<Integral>> {
    let t = &wave.time_s;
    let n = t.len();
    if n < 3 || wave.pin_v.len() != n || wave.current_a.len() != n || wave.outputs_v.iter().any(|o| o.len() != n) {
        bail!("wave of {n} time points with signals of other lengths, or fewer than 3 points");
    }
    if !t.windows(2).all(|w| w[1] > w[0]) {
        bail!("wave time is not increasing");
    }
    if !(vdd > 0.0 && vdd.is_finite()) {
        bail!("VDD {vdd} V is not a positive number");
    }
    if !(start_s >= t[0] && start_s < t[n - 1]) {
        bail!("start {start_s:e} s is outside the wave, {:e} s to {:e} s", t[0], t[n - 1]);
    }
    let first = t.iter().position(|x| *x > start_s).expect("start lies before the last sample");

    // settling time of the voltages
    let band = SETTLE_BAND * vdd;
    let mut settled = 0;
    for signal in std::iter::once(&wave.pin_v).chain(&wave.outputs_v) {
        let last = signal[n - 1];
        if let Some(k) = signal.iter().rposition(|v| (v - last).abs() > band) {
            settled = settled.max(k + 1);
        }
    }

    // settling time of the current
    let final_current = wave.current_a[n - 1];
    let off: Vec<f64> = wave.current_a[first - 1..].iter().map(|i| (i - final_current).abs()).collect();
    let peak = off.iter().copied().fold(0.0, f64::max);
    if let Some(k) = off.iter().rposition(|x| *x > CURRENT_SHARE * peak) {
        settled = settled.max(first - 1 + k + 1);
    }

    let settled_s = t[settled.min(n - 1)].max(start_s);
    if t[n - 1] - settled_s < 0.25 * (t[n - 1] - start_s) {
        return Ok(None);
    }

    // trapezoid from the start, the final current taken off
    let (t0, t1) = (t[first - 1], t[first]);
    let (i0, i1) = (wave.current_a[first - 1], wave.current_a[first]);
    let mut time = start_s;
    let mut current = i0 + (i1 - i0) * (start_s - t0) / (t1 - t0) - final_current;
    let mut charge = 0.0;
    for k in first..n {
        if t[k] > settled_s {
            break;
        }
        let next = wave.current_a[k] - final_current;
        charge += 0.5 * (current + next) * (t[k] - time);
        time = t[k];
        current = next;
    }
    Ok(Some(Integral { charge_c: charge, settled_s, final_current_a: final_current }))
}

/// A pin, its circuit and mode, and the edge and slews to run.
#[derive(Debug, Clone)]
pub struct ChargeJob {
    pub circuit: PinCircuit,
    pub mode: Mode,
    pub edge: Edge,
    pub slews_ps: Vec<f64>,
    /// Room after the ramp in the first window, ps.
    pub settle_ps: f64,
}

/// Method 2 at one slew. The charge is signed (into the pin); `settled_ps` and `window_ps` run
/// from the ramp's start.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Charge {
    pub slew_ps: f64,
    pub edge: Edge,
    pub charge_fc: f64,
    pub cap_ff: f64,
    pub settled_ps: f64,
    pub window_ps: f64,
    pub extensions: usize,
}

impl ChargeJob {
    fn label(&self) -> String {
        let c = &self.circuit;
        format!("{} pin {} side {} {} {}", c.cell, c.pin, c.state_label(), self.mode.name(), self.edge.name())
    }
}

/// One deck of a job: a ramp at the pin and one transient a slew, each ending `settle_ps` and
/// half a ramp after its ramp. Wave files: wave_<i>.txt. Result keys: ramp_<i>, tlast_<i>.
pub fn charge_deck(setup: &Setup, steps: &StepTable, job: &ChargeJob, slews_ps: &[f64], settle_ps: f64) -> Result<Deck> {
    let c = &job.circuit;
    if slews_ps.is_empty() {
        bail!("{}: no slews", job.label());
    }
    if let Some(s) = slews_ps.iter().find(|s| !(**s > 0.0 && s.is_finite())) {
        bail!("{}: slew {s} ps is not a positive number", job.label());
    }
    if !(settle_ps > 0.0 && settle_ps.is_finite()) {
        bail!("{}: settling room {settle_ps} ps is not a positive number", job.label());
    }
    let span = setup.th.span()?;
    let (v_start, v_end) = if job.edge == Edge::Rise { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
    let circuit = c.lines(&job.mode)?;

    // saved vectors
    let mut vectors = format!("v(n_{}) i(vin)", c.pin);
    for o in &c.outputs {
        vectors.push_str(&format!(" v(n_{o})"));
    }

    // one analysis per slew
    let point_template = read_template("charge-point.sp")?;
    let mut analyses = String::new();
    let mut expect = Vec::new();
    let mut waves = Vec::new();
    for (i, slew) in slews_ps.iter().enumerate() {
        let ramp = slew / span;
        let stop = TD_PS + ramp + settle_ps + RAMP_ROOM * ramp;
        let step = steps.step(*slew)?.min(ramp / STEPS_PER_RAMP);
        let mut v = BTreeMap::new();
        v.insert("i", i.to_string());
        v.insert("slew", num(slew * 1e-12));
        v.insert("tstep", num(step * 1e-12));
        v.insert("tstop", num(stop * 1e-12));
        v.insert("vectors", vectors.clone());
        analyses.push_str(&fill(&point_template, &v)?);
        expect.push(Expect::Echo { key: format!("ramp_{i}"), value: slew * 1e-12 / span });
        expect.push(Expect::LastTime { key: format!("tlast_{i}"), stop: stop * 1e-12 });
        waves.push(format!("wave_{i}.txt"));
    }

    // the deck
    let mut v = BTreeMap::new();
    v.insert("title", job.label());
    v.insert("setup", setup.text.clone());
    v.insert("netlist", c.netlist.display().to_string());
    v.insert("pin", c.pin.clone());
    v.insert("v_start", num(v_start));
    v.insert("v_end", num(v_end));
    v.insert("td", num(TD_PS * 1e-12));
    v.insert("span", format!("{span}"));
    v.insert("circuit", circuit);
    v.insert("analyses", analyses);
    let text = fill(&read_template("charge.sp")?, &v)?;
    let mut files = setup.files.clone();
    files.push(c.netlist.clone());
    Ok(Deck {
        name: format!("charge {} {} {} {} {}", c.cell, c.pin, c.state_label(), job.mode.name(), job.edge.name()),
        text,
        spiceinit: setup.spiceinit.clone(),
        files,
        expect,
        waves,
    })
}

/// A deck of a round and what each of its analyses answers.
struct Planned {
    deck: Deck,
    job: usize,
    /// Index into the job's slews, per analysis.
    slews: Vec<usize>,
    settle_ps: f64,
    extensions: usize,
}

/// Method 2 on every job, in the order of the jobs and of their slews. Each round runs in one
/// `pool.run`; a slew that does not settle runs again alone with twice the room, up to EXTENSIONS
/// times.
pub fn charges(pool: &Pool, setup: &Setup, steps: &StepTable, jobs: &[ChargeJob]) -> Result<Vec<Vec<Charge>>> {
    let start_s = TD_PS * 1e-12;
    let mut out: Vec<Vec<Option<Charge>>> = jobs.iter().map(|j| vec![None; j.slews_ps.len()]).collect();

    // first round: one deck a job
    let mut round = Vec::new();
    for (j, job) in jobs.iter().enumerate() {
        let deck = charge_deck(setup, steps, job, &job.slews_ps, job.settle_ps)?;
        round.push(Planned { deck, job: j, slews: (0..job.slews_ps.len()).collect(), settle_ps: job.settle_ps, extensions: 0 });
    }

    while !round.is_empty() {
        let decks: Vec<Deck> = round.iter().map(|p| p.deck.clone()).collect();
        pool.run(&decks)?;
        let mut next = Vec::new();
        for p in &round {
            let job = &jobs[p.job];
            for (i, s) in p.slews.iter().enumerate() {
                let slew = job.slews_ps[*s];
                let name = format!("wave_{i}.txt");
                let text = pool.wave(&p.deck, &name)?;
                let wave = parse_wave(&text, job.circuit.outputs.len()).with_context(|| format!("{name} of deck {}", p.deck.name))?;
                let integral = integrate(&wave, start_s, setup.vdd).with_context(|| format!("{name} of deck {}", p.deck.name))?;
                match integral {
                    Some(x) => {
                        out[p.job][*s] = Some(Charge {
                            slew_ps: slew,
                            edge: job.edge,
                            charge_fc: x.charge_c * 1e15,
                            cap_ff: x.charge_c.abs() / setup.vdd * 1e15,
                            settled_ps: (x.settled_s - start_s) * 1e12,
                            window_ps: (wave.time_s[wave.time_s.len() - 1] - start_s) * 1e12,
                            extensions: p.extensions,
                        });
                    }
                    None if p.extensions < EXTENSIONS => {
                        let settle_ps = 2.0 * p.settle_ps;
                        let deck = charge_deck(setup, steps, job, &[slew], settle_ps)?;
                        next.push(Planned { deck, job: p.job, slews: vec![*s], settle_ps, extensions: p.extensions + 1 });
                    }
                    None => bail!(
                        "{} slew {slew} ps: not settled within {} ps after the ramp, {EXTENSIONS} extensions",
                        job.label(),
                        p.settle_ps + RAMP_ROOM * slew / setup.th.span()?
                    ),
                }
            }
        }
        round = next;
    }
    Ok(out.into_iter().map(|row| row.into_iter().map(|c| c.expect("every slew answered")).collect()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = " time            v(n_A)          i(vin)          v(n_Y)         \n";

    fn line(values: &[f64]) -> String {
        let mut s: String = values.iter().map(|v| format!(" {v:.8e} ")).collect();
        s.push('\n');
        s
    }

    fn job(mode: Mode, edge: Edge) -> ChargeJob {
        let circuit = PinCircuit {
            cell: "MILLER".into(),
            netlist: std::path::PathBuf::from("/cases/miller.sp"),
            subckt: "MILLER".into(),
            ports: ["VSS", "VDD", "A", "Y"].iter().map(|s| s.to_string()).collect(),
            pin: "A".into(),
            state: Default::default(),
            outputs: vec!["Y".into()],
            load_ff: 1.0,
            held: vec!["Y".into()],
        };
        ChargeJob { circuit, mode, edge, slews_ps: vec![5.0, 320.0], settle_ps: 200.0 }
    }

    fn setup() -> Setup {
        let th = crate::sim::Thresholds::symmetric(50.0, 10.0, 90.0);
        Setup::project(std::path::Path::new("/models/tt.pm"), std::path::Path::new("/models/bsimcmg.osdi"), 25.0, 0.7, th)
    }

    #[test]
    fn deck_saves_a_wave_per_slew() {
        let steps = StepTable { slew_ps: vec![5.0, 20.0], step_ps: vec![1.0, 2.0] };
        let j = job(Mode::Held(vec![0.7]), Edge::Rise);
        let deck = charge_deck(&setup(), &steps, &j, &j.slews_ps, j.settle_ps).unwrap();
        assert_eq!(deck.name, "charge MILLER A - held rise");
        assert_eq!(deck.waves, vec!["wave_0.txt", "wave_1.txt"]);
        assert!(deck.files.iter().any(|f| f.ends_with("miller.sp")));
        let t = &deck.text;
        assert!(t.contains("vin n_A 0 pulse(0.000000000e0 7.000000000e-1 1.000000000e-11 'slew/0.8' 'slew/0.8' 1 2)\n"), "{t}");
        assert!(t.contains("vhold_0 n_Y 0 7.000000000e-1\n") && !t.contains("cl_Y"), "{t}");
        assert!(t.contains("wrdata wave_1.txt v(n_A) i(vin) v(n_Y)\n"), "{t}");
        assert!(t.contains(".options noopiter rshunt=1e12\n"), "{t}");

        // the 6.25 ps ramp caps the step, the 400 ps ramp keeps the table's; each window ends
        // 200 ps and half a ramp after its ramp
        assert!(t.contains("tran 1.250000000e-13 2.193750000e-10 0 1.250000000e-13\n"), "{t}");
        assert!(t.contains("tran 2.000000000e-12 8.100000000e-10 0 2.000000000e-12\n"), "{t}");
        let ramp = deck.expect.iter().find_map(|e| match e {
            Expect::Echo { key, value } if key == "ramp_1" => Some(*value),
            _ => None,
        });
        let stop = deck.expect.iter().find_map(|e| match e {
            Expect::LastTime { key, stop } if key == "tlast_0" => Some(*stop),
            _ => None,
        });
        assert!((ramp.unwrap() - 400e-12).abs() < 1e-24, "{ramp:?}");
        assert!((stop.unwrap() - 219.375e-12).abs() < 1e-24, "{stop:?}");
    }

    #[test]
    fn deck_refuses_bad_requests() {
        let steps = StepTable { slew_ps: vec![5.0], step_ps: vec![1.0] };
        let j = job(Mode::Switching, Edge::Fall);
        assert!(charge_deck(&setup(), &steps, &j, &[], 200.0).is_err());
        assert!(charge_deck(&setup(), &steps, &j, &[5.0, 0.0], 200.0).is_err());
        assert!(charge_deck(&setup(), &steps, &j, &[5.0], 0.0).is_err());
        assert!(charge_deck(&setup(), &steps, &j, &[5.0], f64::NAN).is_err());
        assert!(charge_deck(&setup(), &steps, &job(Mode::Held(vec![]), Edge::Fall), &[5.0], 200.0).is_err());
        let fall = charge_deck(&setup(), &steps, &j, &[5.0], 200.0).unwrap();
        assert!(fall.text.contains("vin n_A 0 pulse(7.000000000e-1 0.000000000e0 "), "{}", fall.text);
        assert!(fall.text.contains("cl_Y n_Y 0 1.000000000e-15\n"), "{}", fall.text);
    }

    #[test]
    fn parse_wave_reads_ngspice_columns() {
        let text = format!("{HEADER}{}{}{}", line(&[0.0, 0.0, 0.0, 0.7]), line(&[1e-12, 0.35, -2e-4, 0.7]), line(&[2e-12, 0.7, 0.0, 0.0]));
        let w = parse_wave(&text, 1).unwrap();
        assert_eq!(w.time_s, vec![0.0, 1e-12, 2e-12]);
        assert_eq!(w.pin_v, vec![0.0, 0.35, 0.7]);
        assert_eq!(w.current_a[1], 2e-4);
        assert_eq!(w.outputs_v, vec![vec![0.7, 0.7, 0.0]]);
    }

    #[test]
    fn parse_wave_refuses_bad_text() {
        let good = [line(&[0.0, 0.0, 0.0, 0.0]), line(&[1e-12, 0.1, 0.0, 0.0]), line(&[2e-12, 0.2, 0.0, 0.0])];
        let with = |k: usize, bad: &str| {
            let mut rows = good.clone();
            rows[k] = bad.to_string();
            format!("{HEADER}{}", rows.concat())
        };
        let cases = [
            ("garbled", with(1, " 1.0e-12 0.1 x0.0 0.0\n"), "line 3"),
            ("short", with(1, " 1.0e-12 0.1 0.0\n"), "line 3"),
            ("long", with(2, " 2.0e-12 0.2 0.0 0.0 0.0\n"), "line 4"),
            ("time back", with(2, &line(&[0.5e-12, 0.2, 0.0, 0.0])), "line 4"),
            ("time same", with(2, &line(&[1e-12, 0.2, 0.0, 0.0])), "line 4"),
            ("nan", with(1, " 1.0e-12 nan 0.0 0.0\n"), "line 3"),
            ("inf", with(2, " 2.0e-12 0.2 inf 0.0\n"), "line 4"),
            ("empty line", with(1, "\n"), "line 3"),
            ("two samples", format!("{HEADER}{}{}", good[0], good[1]), "2 samples"),
            ("no header", good.concat(), "line 1"),
            ("header of two outputs", format!(" time v(n_A) i(vin) v(n_Y) v(n_Z)\n{}", good.concat()), "line 1"),
            ("empty", String::new(), "empty"),
        ];
        for (name, text, says) in cases {
            let e = parse_wave(&text, 1).map(|_| ()).unwrap_err().to_string();
            assert!(e.contains(says), "{name}: {e}");
        }
        assert!(parse_wave(&format!("{HEADER}{}", good.concat()), 2).is_err(), "two outputs expected, one given");
    }

    // the pin ramps from 0 to vdd over samples k0 to k1 into c, sampled every dt up to sample n;
    // the current flows at samples k0 + 1 to k1, so that the trapezoid from k0 to k1 + 1 gives c vdd
    fn ramp(c: f64, vdd: f64, k0: usize, k1: usize, dt: f64, n: usize) -> Wave {
        let mut w = Wave { time_s: vec![], pin_v: vec![], current_a: vec![], outputs_v: vec![vec![]] };
        let current = c * vdd / ((k1 - k0) as f64 * dt);
        for k in 0..=n {
            let (v, i) = match k {
                k if k <= k0 => (0.0, 0.0),
                k if k <= k1 => (vdd * (k - k0) as f64 / (k1 - k0) as f64, current),
                _ => (vdd, 0.0),
            };
            w.time_s.push(k as f64 * dt);
            w.pin_v.push(v);
            w.current_a.push(i);
            w.outputs_v[0].push(0.0);
        }
        w
    }

    fn near(got: f64, want: f64) -> bool {
        (got - want).abs() <= 1e-12 * want.abs()
    }

    #[test]
    fn constant_capacitor_gives_c_times_v() {
        let w = ramp(1e-15, 0.7, 10, 30, 1e-12, 100);
        let x = integrate(&w, 10e-12, 0.7).unwrap().unwrap();
        assert!(near(x.charge_c, 0.7e-15), "{}", x.charge_c);
        assert!(near(x.settled_s, 31e-12), "{}", x.settled_s);
        assert_eq!(x.final_current_a, 0.0);

        // a start between samples takes the current interpolated there
        let x = integrate(&w, 20.5e-12, 0.7).unwrap().unwrap();
        assert!(near(x.charge_c, 0.7e-15 * 10.0 / 20.0), "{}", x.charge_c);
    }

    #[test]
    fn late_output_sets_the_settling_time() {
        // the output falls from sample 40 to 60, after the pin settled, drawing 1 uA through the pin
        let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 200);
        for k in 0..w.time_s.len() {
            w.outputs_v[0][k] = match k {
                k if k <= 40 => 0.7,
                k if k < 60 => 0.7 * (60 - k) as f64 / 20.0,
                _ => 0.0,
            };
            if k > 40 && k < 60 {
                w.current_a[k] = 1e-6;
            }
        }
        let x = integrate(&w, 10e-12, 0.7).unwrap().unwrap();
        assert!(near(x.settled_s, 60e-12), "{}", x.settled_s);
        assert!(near(x.charge_c, 0.7e-15 + 1e-6 * 19e-12), "{}", x.charge_c);

        // the pin's current settles last when the output moves first
        let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 200);
        for k in 0..w.time_s.len() {
            w.outputs_v[0][k] = if k < 15 { 0.7 } else { 0.0 };
        }
        let x = integrate(&w, 10e-12, 0.7).unwrap().unwrap();
        assert!(near(x.settled_s, 31e-12), "{}", x.settled_s);
    }

    #[test]
    fn the_final_dc_current_is_taken_off_the_whole_window() {
        // 27.9 pA of gate tunnelling at every sample, over a window of 1 us at 1 ps
        let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 1_000_000);
        for i in w.current_a.iter_mut() {
            *i += 27.9e-12;
        }
        let x = integrate(&w, 10e-12, 0.7).unwrap().unwrap();
        assert!((x.charge_c - 0.7e-15).abs() < 1e-9 * 0.7e-15, "{}", x.charge_c);
        assert!(near(x.settled_s, 31e-12), "{}", x.settled_s);
        assert_eq!(x.final_current_a, 27.9e-12);
    }

    // a 1 fF capacitor in parallel with r to ground, the pin ramped over 400 ps, sampled every
    // 0.5 ps for `window` after the ramp's start
    fn leaky(r: f64, window: f64) -> Wave {
        let (c, vdd, ramp_s, dt) = (1e-15, 0.7, 400e-12, 0.5e-12);
        let mut w = Wave { time_s: vec![], pin_v: vec![], current_a: vec![], outputs_v: vec![] };
        let n = (window / dt).round() as usize;
        for k in 0..=n {
            let t = k as f64 * dt;
            let (v, slope) = if t < ramp_s { (vdd * t / ramp_s, vdd / ramp_s) } else { (vdd, 0.0) };
            w.time_s.push(t);
            w.pin_v.push(v);
            w.current_a.push(c * slope + v / r);
        }
        w
    }

    #[test]
    fn a_leaky_capacitor_gives_its_c_at_two_windows() {
        // the resistor's current over the ramp, half of VDD / r for 400 ps, is all that remains
        for window in [2e-9, 200e-9] {
            let x = integrate(&leaky(1e9, window), 0.0, 0.7).unwrap().unwrap();
            let c_ff = x.charge_c.abs() / 0.7 * 1e15;
            assert!((c_ff - 1.0).abs() < 0.005, "{window}: {c_ff}");
            assert!((x.settled_s - 400e-12).abs() < 1e-12, "{window}: {}", x.settled_s);
        }
    }

    #[test]
    fn the_current_share_is_exclusive() {
        // one late sample of current at the share of the peak, and just past it
        let peak = 0.7e-15 / 20e-12;
        for (scale, settled_ps) in [(0.999, 31e-12), (1.001, 51e-12)] {
            let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 200);
            w.current_a[50] = scale * CURRENT_SHARE * peak;
            let x = integrate(&w, 10e-12, 0.7).unwrap().unwrap();
            assert!(near(x.settled_s, settled_ps), "{scale}: {}", x.settled_s);
            w.current_a[50] = -scale * CURRENT_SHARE * peak;
            assert!(near(integrate(&w, 10e-12, 0.7).unwrap().unwrap().settled_s, settled_ps), "{scale}, negative");
        }
    }

    #[test]
    fn a_tail_of_the_pin_wiring_is_integrated() {
        // after a 2 ps ramp the current decays with 5 ps through the pin's wiring: the voltages
        // settle at the ramp's end, 3 ps, the current some 23 ps later, and all but a share of the
        // tail's charge is taken
        let (dt, tau) = (0.1e-12, 5e-12);
        let mut w = ramp(1e-15, 0.7, 10, 30, dt, 4000);
        let peak = 0.7e-15 / 2e-12;
        for k in 31..w.time_s.len() {
            w.current_a[k] = 0.1 * peak * (-((k - 30) as f64 * dt) / tau).exp();
        }
        let whole: f64 = (11..w.time_s.len()).map(|k| 0.5 * (w.current_a[k] + w.current_a[k - 1]) * dt).sum();
        let x = integrate(&w, 1e-12, 0.7).unwrap().unwrap();
        assert!(((x.charge_c - whole) / whole).abs() < 2e-3, "{} against {whole}", x.charge_c);
        assert!(whole > 1.2 * 0.7e-15, "the tail is a fifth of the charge: {whole}");
        assert!(x.settled_s > 20e-12, "{}", x.settled_s);
    }

    #[test]
    fn unsettled_wave_returns_none() {
        let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 100);
        let n = w.time_s.len();
        w.pin_v[n - 2] = 0.69;
        assert_eq!(integrate(&w, 10e-12, 0.7).unwrap(), None);
        let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 100);
        w.outputs_v[0][n - 2] = 0.01;
        assert_eq!(integrate(&w, 10e-12, 0.7).unwrap(), None);
        let mut w = ramp(1e-15, 0.7, 10, 30, 1e-12, 100);
        w.current_a[n - 2] = 1e-6;
        assert_eq!(integrate(&w, 10e-12, 0.7).unwrap(), None);
    }

    #[test]
    fn quiet_tail_of_a_quarter() {
        // settled at sample 61 of a window from 0: a quarter of the window at sample 81.33
        let under = ramp(1e-15, 0.7, 0, 60, 0.5e-12, 81);
        assert_eq!(integrate(&under, 0.0, 0.7).unwrap(), None);
        let over = ramp(1e-15, 0.7, 0, 60, 0.5e-12, 82);
        let x = integrate(&over, 0.0, 0.7).unwrap().unwrap();
        assert!(near(x.settled_s, 30.5e-12), "{}", x.settled_s);
    }

    #[test]
    fn start_outside_the_wave_fails() {
        let w = ramp(1e-15, 0.7, 10, 30, 1e-12, 100);
        assert!(integrate(&w, -1e-12, 0.7).is_err());
        assert!(integrate(&w, 100e-12, 0.7).is_err());
        assert!(integrate(&w, 101e-12, 0.7).is_err());
        assert!(integrate(&w, 0.0, 0.7).unwrap().is_some());
        assert!(integrate(&w, 10e-12, 0.0).is_err());
        let mut short = w.clone();
        short.current_a.pop();
        assert!(integrate(&short, 10e-12, 0.7).is_err());
    }
}
