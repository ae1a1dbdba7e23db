use super::findings::Finding;
use super::{Mode, PinCircuit, NODE_TOLERANCE_V};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::pool::Pool;
use crate::sim::Setup;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Uniform bias points of the first round, 0 and VDD included.
pub const BIAS_POINTS: usize = 15;
/// An interval is split while its trapezoid and midpoint estimates of the integral of C dV
/// differ by more than this share of the swing average times VDD.
pub const SPLIT_SHARE: f64 = 5e-4;
/// Least spacing of two bias points.
pub const LEAST_SPACING_V: f64 = 10e-6;
/// Count limit of a curve's bias points.
pub const MAX_POINTS: usize = 400;
/// 1 MHz, not 100 MHz: a stack node held by a device in subthreshold (NAND2xp33 A with B = 1)
/// and an inverter's output near its switching point follow the pin only slowly, and at
/// 100 MHz they lag it, which leaves their share out of C (the frequency check measures it).
pub const FREQUENCY_HZ: f64 = 1e6;
pub const AC_VOLTS: f64 = 1e-3;
/// Frequencies of the frequency check: a decade below `FREQUENCY_HZ`, `FREQUENCY_HZ`, and 10 MHz,
/// 100 MHz and 1 GHz.
pub const CHECK_FREQUENCIES_HZ: [f64; 5] = [100e3, 1e6, 10e6, 100e6, 1e9];
pub const FREQUENCY_LIMIT: f64 = 0.01;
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
    /// Every interval's trapezoid and midpoint estimates agree within `SPLIT_SHARE`.
    pub resolved: bool,
    /// The swing average before the last round, fF.
    pub previous_average_ff: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Summary {
    /// (1 / VDD) times the trapezoid integral of C dV over 0..VDD.
    pub average_ff: f64,
    /// The swing average before the last round of refinement.
    pub previous_average_ff: Option<f64>,
    pub min_ff: f64,
    pub max_ff: f64,
    /// The lowest bias among equal maxima.
    pub bias_at_max_v: f64,
    pub points: usize,
    pub resolved: bool,
}

/// A bias to simulate, and the bias whose operating point starts its confirming solve.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub bias_v: f64,
    pub neighbour_v: f64,
}

/// An interval waiting for its midpoint, and how far its parent's two estimates differed, in V
/// times fF over VDD (infinite for the intervals of the uniform round).
#[derive(Debug, Clone, Copy, PartialEq)]
struct Interval {
    low: f64,
    high: f64,
    error: f64,
}

/// The refinement of one C(V) curve by its integral. The uniform points come first. Then every
/// open interval gets its midpoint, and an interval whose trapezoid and midpoint estimates of
/// the integral differ by more than `share` of the swing average times VDD opens its two
/// halves, as long as their midpoints stay `least_v` from their ends. A round that does not fit
/// under the count limit takes the intervals of the largest differences, and the lower bias
/// among equal ones.
#[derive(Debug, Clone)]
pub struct Refiner {
    vdd: f64,
    share: f64,
    least_v: f64,
    limit: usize,
    bias_v: Vec<f64>,
    cap_ff: Vec<f64>,
    open: Vec<Interval>,
    asked: Option<Vec<Interval>>,
    first: bool,
    /// Intervals that still differ with halves at the least spacing.
    stuck: usize,
    averages: Vec<f64>,
}

impl Refiner {
    pub fn new(vdd: f64, share: f64, least_v: f64, limit: usize) -> Result<Refiner> {
        if !(vdd > 0.0 && vdd.is_finite() && share > 0.0 && share.is_finite() && least_v > 0.0 && least_v.is_finite()) {
            bail!("refinement of VDD {vdd} V, share {share}, least spacing {least_v} V");
        }
        if limit < BIAS_POINTS {
            bail!("a count limit of {limit} points is below the {BIAS_POINTS} uniform points");
        }
        Ok(Refiner { vdd, share, least_v, limit, bias_v: vec![], cap_ff: vec![], open: vec![], asked: None, first: true, stuck: 0, averages: vec![] })
    }

    pub fn standard(vdd: f64) -> Result<Refiner> {
        Refiner::new(vdd, SPLIT_SHARE, LEAST_SPACING_V, MAX_POINTS)
    }

    /// The biases of the next round, each with the neighbour its confirming solve starts from;
    /// empty once the curve is resolved or the count limit is reached.
    pub fn next(&mut self) -> Vec<Point> {
        if self.asked.is_some() {
            return vec![];
        }
        if self.first {
            let biases = uniform_biases(self.vdd);
            let points = (0..biases.len())
                .map(|k| Point { bias_v: biases[k], neighbour_v: biases[if k == 0 { 1 } else { k - 1 }] })
                .collect();
            self.asked = Some(vec![]);
            return points;
        }

        // largest differences first, within the count limit
        let room = self.limit.saturating_sub(self.bias_v.len());
        self.open.sort_by(|a, b| b.error.total_cmp(&a.error).then(a.low.total_cmp(&b.low)));
        let keep = self.open.split_off(room.min(self.open.len()));
        let mut asked = std::mem::replace(&mut self.open, keep);
        if asked.is_empty() {
            return vec![];
        }
        asked.sort_by(|a, b| a.low.total_cmp(&b.low));
        let points = asked.iter().map(|i| Point { bias_v: 0.5 * (i.low + i.high), neighbour_v: i.low }).collect();
        self.asked = Some(asked);
        points
    }

    /// C at the biases of the last `next`, in its order.
    pub fn add(&mut self, cap_ff: &[f64]) -> Result<()> {
        let Some(asked) = self.asked.take() else { bail!("C(V) refinement: results with no round asked") };
        if let Some(c) = cap_ff.iter().find(|c| !c.is_finite()) {
            bail!("C(V) refinement: C of {c} fF");
        }

        // the uniform round opens every interval
        if self.first {
            let biases = uniform_biases(self.vdd);
            if cap_ff.len() != biases.len() {
                bail!("C(V) refinement: {} values for {} uniform biases", cap_ff.len(), biases.len());
            }
            self.first = false;
            self.bias_v = biases;
            self.cap_ff = cap_ff.to_vec();
            self.open = self.bias_v.windows(2).map(|w| Interval { low: w[0], high: w[1], error: f64::INFINITY }).collect();
            self.averages.push(self.average());
            return Ok(());
        }
        if cap_ff.len() != asked.len() {
            bail!("C(V) refinement: {} values for {} midpoints", cap_ff.len(), asked.len());
        }

        // merge the midpoints
        let ends: Vec<(f64, f64)> = asked.iter().map(|i| Ok((self.at(i.low)?, self.at(i.high)?))).collect::<Result<_>>()?;
        for (i, c) in asked.iter().zip(cap_ff) {
            let mid = 0.5 * (i.low + i.high);
            let k = self.bias_v.partition_point(|v| *v < mid);
            self.bias_v.insert(k, mid);
            self.cap_ff.insert(k, *c);
        }
        let average = self.average();
        self.averages.push(average);

        // trapezoid against midpoint
        let bound = self.share * average.abs();
        for (i, ((c_low, c_high), c_mid)) in asked.iter().zip(ends.iter().zip(cap_ff)) {
            let width = i.high - i.low;
            let trapezoid = 0.5 * width * (c_low + c_high);
            let midpoint = width * c_mid;
            let error = (trapezoid - midpoint).abs() / self.vdd;
            if error <= bound {
                continue;
            }
            let mid = 0.5 * (i.low + i.high);
            if 0.25 * width >= self.least_v {
                self.open.push(Interval { low: i.low, high: mid, error });
                self.open.push(Interval { low: mid, high: i.high, error });
            } else {
                self.stuck += 1;
            }
        }
        Ok(())
    }

    fn at(&self, v: f64) -> Result<f64> {
        match self.bias_v.binary_search_by(|x| x.total_cmp(&v)) {
            Ok(k) => Ok(self.cap_ff[k]),
            Err(_) => bail!("C(V) refinement: no point at {v} V"),
        }
    }

    fn average(&self) -> f64 {
        let (v, c) = (&self.bias_v, &self.cap_ff);
        (1..v.len()).map(|k| 0.5 * (c[k] + c[k - 1]) * (v[k] - v[k - 1])).sum::<f64>() / self.vdd
    }

    pub fn resolved(&self) -> bool {
        !self.first && self.open.is_empty() && self.stuck == 0
    }

    pub fn curve(&self) -> Curve {
        let previous_average_ff = if self.averages.len() >= 2 { Some(self.averages[self.averages.len() - 2]) } else { None };
        Curve { bias_v: self.bias_v.clone(), cap_ff: self.cap_ff.clone(), resolved: self.resolved(), previous_average_ff }
    }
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

/// The file in which a cv deck writes the operating point of each AC analysis, and a confirm deck
/// each of its solves.
pub const OPERATING_POINTS: &str = "ops.txt";

/// The node voltages of one operating point, as ngspice names them.
pub type Nodes = Vec<(String, f64)>;

/// One deck: the pin biased at each of `biases` in turn, one AC point at the job's frequency, and
/// the operating point of each written out.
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
        v.insert("operating_points", OPERATING_POINTS.to_string());
        points.push_str(&fill(&point_template, &v)?);
        expect.push(Expect::Key(format!("c_{i}")));
        expect.push(Expect::Echo { key: format!("vb_{i}"), value: *bias });
        expect.push(Expect::Echo { key: format!("f_{i}"), value: job.frequency_hz });
        expect.push(Expect::Echo { key: format!("vac_{i}"), value: AC_VOLTS });
    }

    // the deck
    let label = format!("{} pin {} {} side {} {}", c.cell, c.pin, job.mode.name(), c.state_label(), frequency_label(job.frequency_hz));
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
    Ok(Deck { name: format!("cv {label}"), text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![OPERATING_POINTS.to_string()] })
}

/// The nodes a confirming solve starts from: every node but those a source of the deck drives
/// and the internal nodes of the OSDI devices (named with '#'), which `.nodeset` cannot name.
pub fn start_nodes(job: &AcJob, nodes: &Nodes) -> Vec<String> {
    let c = &job.circuit;
    let mut driven: Vec<String> = vec![c.pin.clone(), "vdd".into(), "vss".into()];
    driven.extend(c.state.keys().cloned());
    if let Mode::Held(_) = job.mode {
        driven.extend(c.held.iter().cloned());
    }
    let driven: Vec<String> = driven.iter().map(|p| format!("n_{p}").to_lowercase()).collect();
    nodes.iter().map(|(n, _)| n.clone()).filter(|n| !n.contains('#') && !driven.contains(n)).collect()
}

/// SPICE lines of `head` and items, eight items a line.
fn wrapped(head: &str, items: &[String]) -> String {
    let mut out = String::new();
    for (k, chunk) in items.chunks(8).enumerate() {
        out.push_str(if k == 0 { head } else { "+" });
        for item in chunk {
            out.push(' ');
            out.push_str(item);
        }
        out.push('\n');
    }
    out
}

/// The confirming solves of a round: at each point, an operating point whose iteration starts
/// from `.nodeset` values of the named nodes at the neighbour's operating point.
pub fn confirm_deck(setup: &Setup, job: &AcJob, points: &[(f64, &Nodes)], names: &[String]) -> Result<Deck> {
    let c = &job.circuit;
    if points.is_empty() || names.is_empty() {
        bail!("{} pin {}: a confirm deck of {} points and {} nodes", c.cell, c.pin, points.len(), names.len());
    }
    let circuit = c.lines(&job.mode)?;
    let params: Vec<String> = (0..names.len()).map(|k| format!("ns_{k}=0")).collect();
    let nodeset: Vec<String> = names.iter().enumerate().map(|(k, n)| format!("v({n})='ns_{k}'")).collect();

    // one operating point per bias
    let point_template = read_template("confirm-point.sp")?;
    let mut text = String::new();
    let mut expect = Vec::new();
    for (i, (bias, start)) in points.iter().enumerate() {
        let mut lines = String::new();
        for (k, name) in names.iter().enumerate() {
            let Some((_, x)) = start.iter().find(|(n, _)| n == name) else {
                bail!("{} pin {}: the neighbour of {bias} V has no node {name}", c.cell, c.pin)
            };
            lines.push_str(&format!("alterparam ns_{k} = {}\n", num(*x)));
        }
        let mut v = BTreeMap::new();
        v.insert("i", i.to_string());
        v.insert("bias", num(*bias));
        v.insert("start", lines.trim_end().to_string());
        v.insert("operating_points", OPERATING_POINTS.to_string());
        text.push_str(&fill(&point_template, &v)?);
        expect.push(Expect::Echo { key: format!("vb_{i}"), value: *bias });
    }

    // the deck
    let label = format!("{} pin {} {} side {}", c.cell, c.pin, job.mode.name(), c.state_label());
    let mut v = BTreeMap::new();
    v.insert("title", label.clone());
    v.insert("setup", setup.text.clone());
    v.insert("netlist", c.netlist.display().to_string());
    v.insert("pin", c.pin.clone());
    v.insert("starts", wrapped(".param", &params).trim_end().to_string());
    v.insert("circuit", circuit.trim_end().to_string());
    v.insert("nodeset", wrapped(".nodeset", &nodeset).trim_end().to_string());
    v.insert("points", text.trim_end().to_string());
    let text = fill(&read_template("confirm.sp")?, &v)?;
    let mut files = setup.files.clone();
    files.push(c.netlist.clone());
    Ok(Deck { name: format!("confirm {label}"), text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![OPERATING_POINTS.to_string()] })
}

/// One block of `wrdata` output: its column names and rows.
struct Block {
    names: Vec<String>,
    rows: Vec<Vec<f64>>,
}

/// The blocks of a `wrdata` file written with `wr_vecnames` and `appendwrite`: each starts with a
/// line of names, and every other line is a row of numbers.
fn blocks(text: &str) -> Result<Vec<Block>> {
    let mut out: Vec<Block> = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            bail!("line {}: empty", n + 1);
        }
        if fields[0].parse::<f64>().is_err() {
            out.push(Block { names: fields.iter().map(|s| s.to_string()).collect(), rows: vec![] });
            continue;
        }
        let Some(block) = out.last_mut() else { bail!("line {}: numbers before any names", n + 1) };
        if fields.len() != block.names.len() {
            bail!("line {}: {} numbers under {} names", n + 1, fields.len(), block.names.len());
        }
        let mut row = Vec::with_capacity(fields.len());
        for f in fields {
            let x: f64 = f.parse().map_err(|_| anyhow!("line {}: '{f}' is not a number", n + 1))?;
            if !x.is_finite() {
                bail!("line {}: '{f}' is not finite", n + 1);
            }
            row.push(x);
        }
        block.rows.push(row);
    }
    Ok(out)
}

/// The operating points of a deck's `OPERATING_POINTS` file, one block of one row a bias: every
/// node voltage, branch currents left out, each name once (wrdata repeats the first as a scale).
fn read_points(text: &str, biases: &[f64], deck: &str) -> Result<Vec<Nodes>> {
    let blocks = blocks(text).with_context(|| format!("{OPERATING_POINTS} of deck {deck}"))?;
    if blocks.len() != biases.len() {
        bail!("{OPERATING_POINTS} of deck {deck}: {} operating points for {} biases", blocks.len(), biases.len());
    }
    let mut out = Vec::new();
    for (b, bias) in blocks.iter().zip(biases) {
        if b.rows.len() != 1 {
            bail!("deck {deck}, bias {bias} V: {} rows of an operating point", b.rows.len());
        }
        let mut nodes: Nodes = Vec::new();
        for (name, x) in b.names.iter().zip(&b.rows[0]) {
            if !name.contains("#branch") && !nodes.iter().any(|(n, _)| n == name) {
                nodes.push((name.clone(), *x));
            }
        }
        if nodes.is_empty() {
            bail!("deck {deck}, bias {bias} V: the operating point holds no node");
        }
        out.push(nodes);
    }
    Ok(out)
}

/// The operating point of every bias of a cv deck, each node within the rails, else the point
/// fails by name.
pub fn operating_points(text: &str, biases: &[f64], vdd: f64, deck: &str) -> Result<Vec<Nodes>> {
    let points = read_points(text, biases, deck)?;
    for (nodes, bias) in points.iter().zip(biases) {
        for (name, x) in nodes {
            if *x < -NODE_TOLERANCE_V || *x > vdd + NODE_TOLERANCE_V {
                bail!("deck {deck}, bias {bias} V: node {name} at {x:e} V lies outside the rails 0 and {vdd} V");
            }
        }
    }
    Ok(points)
}

/// Each confirming solve against the first, node by node within `NODE_TOLERANCE_V`, else the
/// point fails by name.
pub fn check_confirmations(text: &str, points: &[Point], first: &[&Nodes], deck: &str) -> Result<()> {
    let biases: Vec<f64> = points.iter().map(|p| p.bias_v).collect();
    if first.len() != points.len() {
        bail!("deck {deck}: {} first solves for {} points", first.len(), points.len());
    }
    let again = read_points(text, &biases, deck)?;
    for ((p, before), after) in points.iter().zip(first).zip(&again) {
        for (name, x) in before.iter() {
            let Some((_, y)) = after.iter().find(|(n, _)| n == name) else {
                bail!("deck {deck}, bias {} V: the confirming solve has no node {name}", p.bias_v)
            };
            if (y - x).abs() > NODE_TOLERANCE_V {
                bail!(
                    "deck {deck}, bias {} V: node {name} at {x:e} V, but {y:e} V solved from the operating point at {} V",
                    p.bias_v,
                    p.neighbour_v
                );
            }
        }
    }
    Ok(())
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

/// The C(V) curve of every job, refined by its integral (`Refiner::standard`). Each round is two
/// batches of the pool: the AC analyses, whose operating points must lie within the rails, and
/// the confirming solves of those operating points.
pub fn curves(pool: &Pool, setup: &Setup, jobs: &[AcJob]) -> Result<Vec<Curve>> {
    let mut refiners = jobs.iter().map(|_| Refiner::standard(setup.vdd)).collect::<Result<Vec<_>>>()?;
    let mut solved: Vec<BTreeMap<u64, Nodes>> = vec![BTreeMap::new(); jobs.len()];
    loop {
        // the round
        let mut round: Vec<(usize, Vec<Point>)> = Vec::new();
        for (j, r) in refiners.iter_mut().enumerate() {
            let points = r.next();
            if !points.is_empty() {
                round.push((j, points));
            }
        }
        if round.is_empty() {
            break;
        }

        // the AC analyses
        let biases: Vec<Vec<f64>> = round.iter().map(|(_, points)| points.iter().map(|p| p.bias_v).collect()).collect();
        let decks = round.iter().zip(&biases).map(|((j, _), b)| cv_deck(setup, &jobs[*j], b)).collect::<Result<Vec<_>>>()?;
        let (results, _) = pool.run(&decks)?;
        let mut caps = Vec::new();
        for (((j, _), (r, deck)), b) in round.iter().zip(results.iter().zip(&decks)).zip(&biases) {
            for (bias, nodes) in b.iter().zip(operating_points(&pool.wave(deck, OPERATING_POINTS)?, b, setup.vdd, &deck.name)?) {
                solved[*j].insert(bias.to_bits(), nodes);
            }
            let c = (0..b.len())
                .map(|i| r.get(&format!("c_{i}")).map(|c| c * 1e15).ok_or_else(|| anyhow!("{}: no c_{i}", deck.name)))
                .collect::<Result<Vec<_>>>()?;
            caps.push(c);
        }

        // the confirming solves, each from its neighbour's operating point
        let mut confirms = Vec::new();
        for (j, points) in &round {
            let known = &solved[*j];
            let find = |v: f64| known.get(&v.to_bits()).ok_or_else(|| anyhow!("{}: no operating point at {v} V", jobs[*j].circuit.cell));
            let starts = points.iter().map(|p| Ok((p.bias_v, find(p.neighbour_v)?))).collect::<Result<Vec<_>>>()?;
            let names = start_nodes(&jobs[*j], find(points[0].bias_v)?);
            confirms.push(confirm_deck(setup, &jobs[*j], &starts, &names)?);
        }
        pool.run(&confirms)?;
        for ((j, points), deck) in round.iter().zip(&confirms) {
            let first = points.iter().map(|p| solved[*j].get(&p.bias_v.to_bits()).expect("solved above")).collect::<Vec<_>>();
            check_confirmations(&pool.wave(deck, OPERATING_POINTS)?, points, &first, &deck.name)?;
        }

        // merge
        for ((j, _), c) in round.iter().zip(caps) {
            refiners[*j].add(&c).with_context(|| format!("{} pin {}", jobs[*j].circuit.cell, jobs[*j].circuit.pin))?;
        }
    }
    Ok(refiners.iter().map(Refiner::curve).collect())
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
        previous_average_ff: curve.previous_average_ff,
        min_ff,
        max_ff: c[at_max],
        bias_at_max_v: v[at_max],
        points: v.len(),
        resolved: curve.resolved,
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
    crate::files::write_file(path, &s)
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
        Curve { bias_v: bias_v.to_vec(), cap_ff: cap_ff.to_vec(), resolved: true, previous_average_ff: None }
    }

    #[test]
    fn uniform_points_span_the_swing() {
        let b = uniform_biases(0.7);
        assert_eq!(b.len(), BIAS_POINTS);
        assert_eq!(b[0], 0.0);
        assert_eq!(b[BIAS_POINTS - 1], 0.7);
        assert!((b[1] - 0.05).abs() < 1e-15);
    }

    // the refinement driven by a function in place of ngspice
    fn drive(mut r: Refiner, f: &dyn Fn(f64) -> f64) -> (Refiner, usize) {
        let mut rounds = 0;
        loop {
            let points = r.next();
            if points.is_empty() {
                return (r, rounds);
            }
            let caps: Vec<f64> = points.iter().map(|p| f(p.bias_v)).collect();
            r.add(&caps).unwrap();
            rounds += 1;
        }
    }

    // a broad peak at v0 of 2 fF and width 5 mV, and a lobe of `depth` fF and half-width w at the
    // same place, on 0.8 fF: Lorentzians, whose integral from 0 to VDD is known
    fn lobed(v0: f64, depth: f64, w: f64) -> (impl Fn(f64) -> f64, f64) {
        let lorentz = move |v: f64, height: f64, width: f64| height * width * width / ((v - v0) * (v - v0) + width * width);
        let area = move |height: f64, width: f64| height * width * (((0.7 - v0) / width).atan() + (v0 / width).atan());
        let f = move |v: f64| 0.8 + lorentz(v, 2.0, 5e-3) + lorentz(v, depth, w);
        (f, (0.8 * 0.7 + area(2.0, 5e-3) + area(depth, w)) / 0.7)
    }

    #[test]
    fn a_flat_curve_takes_one_midpoint_an_interval() {
        let (r, rounds) = drive(Refiner::standard(0.7).unwrap(), &|_| 0.6);
        let c = r.curve();
        assert_eq!((c.bias_v.len(), rounds), (2 * BIAS_POINTS - 1, 2));
        assert!(c.resolved);
        assert!((summary(&c, 0.7).unwrap().average_ff - 0.6).abs() < 1e-12);
        assert_eq!(c.previous_average_ff, Some(0.6));
    }

    #[test]
    fn a_narrow_lobe_of_known_area_integrates_within_a_tenth_of_a_percent() {
        // about the XNOR2xp5_R B lobe: -143 fF at its least, about 1 mV wide
        let (f, want) = lobed(0.34213, -143.0, 0.3e-3);
        let (r, _) = drive(Refiner::standard(0.7).unwrap(), &f);
        let c = r.curve();
        let s = summary(&c, 0.7).unwrap();
        assert!(c.resolved, "{s:?}");
        assert!(((s.average_ff - want) / want).abs() < 1e-3, "{} against {want}", s.average_ff);
        assert!(s.min_ff < -140.0 && s.points <= MAX_POINTS, "{s:?}");
        assert!(c.bias_v.windows(2).all(|w| w[1] - w[0] >= LEAST_SPACING_V), "spacing");
    }

    #[test]
    fn a_lobe_narrower_than_the_least_spacing_ends_unresolved() {
        // centred on a uniform point, so that the first round sees it
        let (f, _) = lobed(0.35, -143.0, 2e-6);
        let (r, _) = drive(Refiner::standard(0.7).unwrap(), &f);
        let c = r.curve();
        assert!(!c.resolved);
        assert!(!summary(&c, 0.7).unwrap().resolved);
        assert!(c.bias_v.len() < MAX_POINTS, "ended at the least spacing, not the count");
        assert!(c.previous_average_ff.is_some());
    }

    #[test]
    fn a_case_just_past_the_count_limit() {
        let (f, _) = lobed(0.34213, -143.0, 0.3e-3);
        let (r, _) = drive(Refiner::standard(0.7).unwrap(), &f);
        let needed = r.curve().bias_v.len();
        let (r, _) = drive(Refiner::new(0.7, SPLIT_SHARE, LEAST_SPACING_V, needed).unwrap(), &f);
        assert!(r.curve().resolved);
        let (r, _) = drive(Refiner::new(0.7, SPLIT_SHARE, LEAST_SPACING_V, needed - 1).unwrap(), &f);
        let c = r.curve();
        assert!(!c.resolved);
        assert_eq!(c.bias_v.len(), needed - 1);
        assert!(Refiner::new(0.7, SPLIT_SHARE, LEAST_SPACING_V, BIAS_POINTS - 1).is_err());
    }

    #[test]
    fn the_split_share_is_exclusive() {
        // flat 1 fF but at the midpoint of the second interval, 0.075 V, where it is 1 + d: the
        // interval's two estimates differ by 0.05 d / 0.7 against 5e-4 of the average,
        // 1 + 0.025 d / 0.7
        let critical = SPLIT_SHARE * 0.7 / (0.05 - SPLIT_SHARE * 0.025);
        for (d, splits) in [(1.001 * critical, true), (0.999 * critical, false), (-1.001 * critical, true), (-0.999 * critical, false)] {
            let f = move |v: f64| if (v - 0.075).abs() < 1e-12 { 1.0 + d } else { 1.0 };
            let (r, _) = drive(Refiner::standard(0.7).unwrap(), &f);
            let c = r.curve();
            assert_eq!(c.bias_v.len() > 2 * BIAS_POINTS - 1, splits, "d = {d}");
            assert!(c.resolved);
        }
    }

    #[test]
    fn the_room_goes_to_the_largest_difference_in_either_order() {
        // bumps at the midpoints of the second and the last interval; room for one more point
        // after the first midpoint round goes to the larger bump
        for (left, right, want) in [(0.2, 0.1, 0.0625), (0.1, 0.2, 0.6625)] {
            let f = move |v: f64| {
                if (v - 0.075).abs() < 1e-12 {
                    1.0 + left
                } else if (v - 0.675).abs() < 1e-12 {
                    1.0 + right
                } else {
                    1.0
                }
            };
            let (r, _) = drive(Refiner::new(0.7, SPLIT_SHARE, LEAST_SPACING_V, 2 * BIAS_POINTS).unwrap(), &f);
            let c = r.curve();
            assert!(!c.resolved);
            let added: Vec<f64> = c.bias_v.iter().copied().filter(|v| (v / 0.025 - (v / 0.025).round()).abs() > 1e-9).collect();
            assert_eq!(added.len(), 1);
            assert!((added[0] - want).abs() < 1e-12, "{added:?}");
        }
    }

    #[test]
    fn the_least_spacing_is_inclusive() {
        // a step inside the first interval never settles; the halves are split down to the
        // least spacing and no further
        let f = |v: f64| if v < 0.0371 { 1.0 } else { 2.0 };
        let spacing = |least: f64| {
            let (r, _) = drive(Refiner::new(0.7, SPLIT_SHARE, least, MAX_POINTS).unwrap(), &f);
            let c = r.curve();
            assert!(!c.resolved);
            c.bias_v.windows(2).map(|w| w[1] - w[0]).fold(f64::INFINITY, f64::min)
        };
        let least = uniform_biases(0.7)[1] / 8.0;
        assert!((spacing(least) - least).abs() < 1e-15);
        assert!((spacing(least * (1.0 + 1e-9)) - 2.0 * least).abs() < 1e-15);
    }

    #[test]
    fn neighbours_of_the_confirming_solves() {
        let mut r = Refiner::standard(0.7).unwrap();
        let first = r.next();
        let b = uniform_biases(0.7);
        assert_eq!(first.len(), BIAS_POINTS);
        assert_eq!(first[0], Point { bias_v: 0.0, neighbour_v: b[1] });
        assert_eq!(first[2], Point { bias_v: b[2], neighbour_v: b[1] });
        assert!(r.next().is_empty(), "a round is asked once");
        r.add(&[1.0; BIAS_POINTS]).unwrap();
        let second = r.next();
        assert_eq!(second.len(), BIAS_POINTS - 1);
        assert_eq!(second[1], Point { bias_v: 0.5 * (b[1] + b[2]), neighbour_v: b[1] });
    }

    #[test]
    fn garbled_results_fail() {
        let mut r = Refiner::standard(0.7).unwrap();
        assert!(r.add(&[1.0]).is_err(), "results with no round asked");
        r.next();
        assert!(r.add(&[1.0; BIAS_POINTS - 1]).is_err());
        let mut r = Refiner::standard(0.7).unwrap();
        r.next();
        let mut caps = [1.0; BIAS_POINTS];
        caps[3] = f64::NAN;
        assert!(r.add(&caps).is_err());
        assert!(Refiner::new(0.0, SPLIT_SHARE, LEAST_SPACING_V, MAX_POINTS).is_err());
        assert!(Refiner::new(0.7, 0.0, LEAST_SPACING_V, MAX_POINTS).is_err());
        assert!(Refiner::new(0.7, SPLIT_SHARE, f64::NAN, MAX_POINTS).is_err());
    }

    // operating points in the form wrdata writes them: the first column again as a scale, then
    // every vector
    fn op_text(points: &[(f64, f64)]) -> String {
        let mut s = String::new();
        for (bias, y) in points {
            s.push_str(" n_a             n_a             n_y             vdd#branch      n.xdut.nm0#di   \n");
            s.push_str(&format!(" {bias:.8e}  {bias:.8e}  {y:.8e} -1.88647000e-06  {y:.8e} \n"));
        }
        s
    }

    #[test]
    fn operating_points_within_the_rails() {
        let good = op_text(&[(0.3, 0.61), (0.0, 0.7)]);
        let nodes = operating_points(&good, &[0.3, 0.0], 0.7, "d").unwrap();
        assert_eq!(nodes[0], vec![("n_a".to_string(), 0.3), ("n_y".to_string(), 0.61), ("n.xdut.nm0#di".to_string(), 0.61)]);

        // a node just past the rails, above and below
        for (y, ok) in [(0.7009, true), (0.7011, false), (-0.0009, true), (-0.0011, false)] {
            let r = operating_points(&op_text(&[(0.3, y), (0.0, 0.7)]), &[0.3, 0.0], 0.7, "d");
            assert_eq!(r.is_ok(), ok, "{y}: {r:?}");
            if let Err(e) = r {
                assert!(e.to_string().contains("deck d, bias 0.3 V: node n_y at"), "{e}");
            }
        }
    }

    #[test]
    fn confirming_solves_agree_within_a_millivolt() {
        let first = operating_points(&op_text(&[(0.3, 0.61), (0.0, 0.7)]), &[0.3, 0.0], 0.7, "d").unwrap();
        let first: Vec<&Nodes> = first.iter().collect();
        let points = [Point { bias_v: 0.3, neighbour_v: 0.25 }, Point { bias_v: 0.0, neighbour_v: 0.05 }];
        for (again, ok) in [(0.6109, true), (0.6111, false), (0.6091, true), (0.6089, false)] {
            let r = check_confirmations(&op_text(&[(0.3, again), (0.0, 0.7)]), &points, &first, "c");
            assert_eq!(r.is_ok(), ok, "{again}: {r:?}");
            if let Err(e) = r {
                assert!(e.to_string().contains("bias 0.3 V: node n_y at 6.1e-1 V, but"), "{e}");
                assert!(e.to_string().contains("solved from the operating point at 0.25 V"), "{e}");
            }
        }
        let missing = op_text(&[(0.3, 0.61), (0.0, 0.7)]).replace("n_y ", "n_z ");
        assert!(check_confirmations(&missing, &points, &first, "c").unwrap_err().to_string().contains("no node n_y"));
        assert!(check_confirmations(&op_text(&[(0.3, 0.61)]), &points, &first, "c").is_err());
        assert!(check_confirmations(&op_text(&[(0.3, 0.61), (0.0, 0.7)]), &points, &first[..1], "c").is_err());
    }

    #[test]
    fn nand2_at_0_321875_v_fails_by_name() {
        // the operating point of ngspice 45's AC analysis of NAND2xp33_ASAP7_75t_R A (B = 1) with
        // a 0 F capacitor on Y, written by this version's cv deck with the solver options of the
        // first methods (noopiter rshunt=1e12, dynamic gmin stepping)
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/methods/nand2-op-0.321875.txt")).unwrap();
        let e = operating_points(&text, &[0.321875], 0.7, "cv NAND2_ZERO_LOAD").unwrap_err().to_string();
        assert!(e.contains("bias 0.321875 V: node") && e.contains("outside the rails"), "{e}");
    }

    #[test]
    fn garbled_operating_points_fail() {
        let good = op_text(&[(0.3, 0.61)]);
        assert!(operating_points(&good, &[0.3], 0.7, "d").is_ok());
        let cases = [
            ("empty", String::new()),
            ("no row", good.lines().next().unwrap().to_string() + "\n"),
            ("two rows", good.clone() + &good.lines().nth(1).unwrap().to_string() + "\n"),
            ("numbers first", good.lines().nth(1).unwrap().to_string() + "\n"),
            ("a word", good.replacen("6.10000000e-1", "6.1000x000e-1", 1)),
            ("a short row", good.replacen(" -1.88647000e-06", "", 1)),
            ("nan", good.replacen("6.10000000e-1", "nan", 1)),
            ("blank line", good.replacen("\n", "\n\n", 1)),
            ("only branches", " vdd#branch\n -1.0e-06\n".to_string()),
        ];
        for (name, text) in cases {
            assert!(operating_points(&text, &[0.3], 0.7, "d").is_err(), "{name}");
        }
        assert!(operating_points(&good, &[0.3, 0.4], 0.7, "d").is_err(), "two biases, one written");
    }

    #[test]
    fn confirm_decks_start_from_the_neighbour() {
        let setup = setup();
        let job = AcJob { circuit: circuit(), mode: Mode::Held(vec![0.7]), frequency_hz: FREQUENCY_HZ };
        let nodes: Nodes = vec![("n_a".into(), 0.25), ("n_y".into(), 0.61), ("xdut.n_m".into(), 0.3), ("n.xdut.nm0#di".into(), 0.3), ("n_vdd".into(), 0.7)];
        let names = start_nodes(&job, &nodes);
        assert_eq!(names, ["xdut.n_m"], "the pin, the clamp, the supplies and the OSDI nodes are driven or unnamed");
        let free = AcJob { mode: Mode::Switching, ..job.clone() };
        assert_eq!(start_nodes(&free, &nodes), ["n_y", "xdut.n_m"]);

        let d = confirm_deck(&setup, &free, &[(0.3, &nodes), (0.35, &nodes)], &start_nodes(&free, &nodes)).unwrap();
        assert!(d.text.starts_with("* ledger-farad confirm deck: CAPACITOR_1F pin A switching side -\n"), "{}", d.text);
        assert!(d.text.contains(".options rshunt=1e12 reltol=1e-4\n"), "{}", d.text);
        assert!(d.text.contains(".param ns_0=0 ns_1=0\n"), "{}", d.text);
        assert!(d.text.contains(".nodeset v(n_y)='ns_0' v(xdut.n_m)='ns_1'\n"), "{}", d.text);
        assert!(d.text.contains("alterparam vb = 3.500000000e-1\nalterparam ns_0 = 6.100000000e-1\nalterparam ns_1 = 3.000000000e-1\nreset\nop\n"), "{}", d.text);
        assert!(d.expect.contains(&Expect::Echo { key: "vb_1".into(), value: 0.35 }));
        assert_eq!(d.waves, vec![OPERATING_POINTS.to_string()]);

        // nine nodes take two lines
        let many: Vec<String> = (0..9).map(|k| format!("n{k}")).collect();
        let wide: Nodes = many.iter().map(|n| (n.clone(), 0.1)).collect();
        let d = confirm_deck(&setup, &free, &[(0.3, &wide)], &many).unwrap();
        assert!(d.text.contains("'ns_7'\n+ v(n8)='ns_8'\n"), "{}", d.text);
        assert!(confirm_deck(&setup, &free, &[(0.3, &nodes)], &["n_q".to_string()]).unwrap_err().to_string().contains("no node n_q"));
        assert!(confirm_deck(&setup, &free, &[], &names).is_err());
    }

    #[test]
    fn trapezoid_by_hand() {
        let s = summary(&curve(&[0.0, 0.2, 0.7], &[1.0, 2.0, 0.5]), 0.7).unwrap();
        // (0.2 * 1.5 + 0.5 * 1.25) / 0.7
        assert!((s.average_ff - 0.925 / 0.7).abs() < 1e-12);
        assert_eq!((s.min_ff, s.max_ff, s.bias_at_max_v, s.points), (0.5, 2.0, 0.2, 3));
        assert!(s.resolved);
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

    fn setup() -> Setup {
        Setup {
            text: ".param vdd=0.7".into(),
            files: vec![],
            vdd: 0.7,
            th: crate::sim::Thresholds::symmetric(50.0, 10.0, 90.0),
            spiceinit: String::new(),
            osdi: "x.osdi".into(),
        }
    }

    #[test]
    fn decks_echo_every_bias() {
        let setup = setup();
        let job = AcJob { circuit: circuit(), mode: Mode::Switching, frequency_hz: FREQUENCY_HZ };
        let d = cv_deck(&setup, &job, &[0.0, 0.35]).unwrap();
        assert!(d.text.starts_with("* ledger-farad cv deck: CAPACITOR_1F pin A switching side - 1 MHz\n"));
        assert!(d.text.contains("vin n_A 0 dc 'vb' ac 1.000000000e-3\n"));
        assert!(d.text.contains("alterparam vb = 3.500000000e-1\n"));
        assert!(d.text.contains("cl_Y n_Y 0 1.000000000e-15\n"));
        assert!(d.text.contains(".options noopiter gminsteps=0 rshunt=1e12\n"));
        assert!(d.text.contains(".options keepopinfo\n"));
        assert_eq!(d.text.matches("setplot previous\nwrdata ops.txt all\n").count(), 2);
        assert_eq!(d.waves, vec![OPERATING_POINTS.to_string()]);
        assert!(d.expect.contains(&Expect::Echo { key: "vb_1".into(), value: 0.35 }));
        assert_eq!(d.expect.len(), 8);
        assert!(cv_deck(&setup, &job, &[]).is_err());
        assert!(cv_deck(&setup, &job, &[f64::NAN]).is_err());
        let unloaded = AcJob { circuit: PinCircuit { load_ff: 0.0, ..circuit() }, ..job.clone() };
        assert!(!cv_deck(&setup, &unloaded, &[0.0]).unwrap().text.contains("cl_Y"));
        let bad = AcJob { frequency_hz: 0.0, ..job };
        assert!(cv_deck(&setup, &bad, &[0.0]).is_err());
    }

    #[test]
    fn frequency_labels_change_unit_at_each_thousand() {
        let labels: Vec<String> = [2.5e9, 1e9, 999e6, 1e6, 999e3, 1e3, 999.0].into_iter().map(frequency_label).collect();
        assert_eq!(labels, ["2.5 GHz", "1 GHz", "999 MHz", "1 MHz", "999 kHz", "1 kHz", "999 Hz"]);
    }
}
