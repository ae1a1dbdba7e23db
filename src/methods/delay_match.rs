use crate::cells::{CellDef, Edge};
use crate::deck::{Deck, Expect};
use crate::measure::Results;
use crate::pool::Pool;
use crate::sim::{match_deck, MatchLoad, MatchPoint, Setup, StepTable};
use crate::tables::FIRST_LOAD_FF;
use anyhow::{anyhow, bail, Context, Result};
use std::cell::Cell;
use std::collections::BTreeMap;
use std::fmt;
use std::path::PathBuf;

/// Method 3's grid: driver input slews, and loads as multiples of the unit load.
pub const M3_SLEWS_PS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];
pub const M3_LOAD_UNITS: [f64; 3] = [0.5, 2.0, 8.0];

/// Method 3's loads (fF): the table's first load, the unit loads, and the table's last load.
/// The ends are there because the written value must hold over every load the tables offer,
/// and a pin's delay-matched value keeps moving below half a unit load.
pub fn m3_loads(cell: &CellDef) -> Vec<f64> {
    let mut v = vec![FIRST_LOAD_FF];
    v.extend(M3_LOAD_UNITS.iter().map(|u| u * cell.unit_load_ff));
    v.push(cell.load_max_ff);
    v.sort_by(f64::total_cmp);
    v.dedup();
    v
}

/// The grid, slew by slew, each over `m3_loads`; its slews are the first and last of the
/// tables' slew axis and two between.
pub fn m3_grid(cell: &CellDef) -> Vec<(f64, f64)> {
    let loads = m3_loads(cell);
    let mut v = Vec::new();
    for s in M3_SLEWS_PS {
        for l in &loads {
            v.push((s, *l));
        }
    }
    v
}

pub const BRACKET_FF: f64 = 8.0;
pub const HALVINGS: usize = 15;
pub const SHARED_LEVELS: usize = 5;
/// Most analyses in one deck of the later levels, the confirmations or the secant steps.
pub const MAX_POINTS_PER_DECK: usize = 48;
/// A capacitor is settled once the secant's next step would move it by less than this (fF);
/// that step is taken without a run. 0.2 aF keeps the answer as close to the match as the
/// bisection's final bracket of 0.244 aF.
pub const SETTLE_FF: f64 = 0.0002;
/// Most secant steps after the confirmation before a match is refused.
pub const SECANT_STEPS: usize = 3;

pub struct MatchContext<'a> {
    pub setup: &'a Setup,
    pub steps: &'a StepTable,
    pub pool: &'a Pool,
    /// Netlist file holding the driver and the cells under test.
    pub netlist: PathBuf,
    /// Netlist file holding the driver, included by the capacitor decks so that every cell of
    /// the flavour shares them.
    pub driver_netlist: PathBuf,
    /// Full name of the driver, INVx1_ASAP7_75t_<flavour>.
    pub driver: String,
    /// Analyses run since the last `take`.
    pub counts: Cell<Counts>,
}

/// Transient analyses of one kind: simulated, or taken from the cache.
#[derive(Debug, Default, Clone, Copy, PartialEq, Eq)]
pub struct Tally {
    pub simulated: usize,
    pub cached: usize,
}

impl Tally {
    pub fn total(&self) -> usize {
        self.simulated + self.cached
    }
}

/// What method 3 ran: the values it returned and its analyses by kind.
#[derive(Debug, Default, Clone, Copy, PartialEq, Eq)]
pub struct Counts {
    pub values: usize,
    pub pins: Tally,
    pub curve: Tally,
    pub confirmations: Tally,
    pub secants: Tally,
    pub ladder: Tally,
    pub levels: Tally,
}

impl fmt::Display for Counts {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let mut kinds = vec![("pin", self.pins)];
        if self.curve.total() + self.confirmations.total() + self.secants.total() > 0 {
            kinds.extend([("curve", self.curve), ("confirmation", self.confirmations), ("secant", self.secants)]);
        }
        if self.ladder.total() + self.levels.total() > 0 {
            kinds.extend([("ladder", self.ladder), ("level", self.levels)]);
        }
        let each: Vec<String> = kinds.iter().map(|(n, t)| format!("{n} {} ({})", t.simulated, t.cached)).collect();
        write!(f, "method 3: {} values; analyses simulated (cached): {}", self.values, each.join(", "))?;
        if self.values > 0 {
            let all: usize = kinds.iter().map(|(_, t)| t.total()).sum();
            write!(f, "; {:.2} per value", all as f64 / self.values as f64)?;
        }
        Ok(())
    }
}

fn analyses(deck: &Deck) -> usize {
    deck.expect.iter().filter(|e| matches!(e, Expect::LastTime { .. })).count()
}

/// Run decks through the pool and add their analyses to one kind of the context's counts.
fn run_counted(context: &MatchContext, decks: &[Deck], kind: fn(&mut Counts) -> &mut Tally) -> Result<Vec<Results>> {
    let (results, cached) = context.pool.run_marked(decks)?;
    let mut c = context.counts.get();
    for (d, hit) in decks.iter().zip(cached) {
        let t = kind(&mut c);
        if hit {
            t.cached += analyses(d);
        } else {
            t.simulated += analyses(d);
        }
    }
    context.counts.set(c);
    Ok(results)
}

/// A delay to match: driver input slew, the edge at the pin, the delay in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Target {
    pub slew_ps: f64,
    pub edge: Edge,
    pub delay_s: f64,
}

fn key(slew_ps: f64, edge: Edge) -> (u64, Edge) {
    (slew_ps.to_bits(), edge)
}

/// Midpoints of the first `levels` levels on [0, hi], in ladder order.
pub fn ladder(hi: f64, levels: usize) -> Vec<f64> {
    let mut v = Vec::new();
    for k in 1..=levels {
        let n = 1usize << (k - 1);
        for j in 0..n {
            v.push(hi * (2 * j + 1) as f64 / (1usize << k) as f64);
        }
    }
    v
}

/// One bisection step: the capacitor's delay below the target raises the lower end.
pub fn step(lo: f64, hi: f64, mid_delay: f64, target: f64) -> (f64, f64) {
    let mid = 0.5 * (lo + hi);
    if mid_delay < target {
        (mid, hi)
    } else {
        (lo, mid)
    }
}

/// The driver's delay into the largest capacitor must exceed the target's.
fn below_top(t: &Target, top: f64) -> Result<()> {
    if top <= t.delay_s {
        bail!(
            "method 3: {BRACKET_FF} fF gives {top:e} s, not above the pin's {:e} s (slew {} ps, {})",
            t.delay_s,
            t.slew_ps,
            t.edge.name()
        );
    }
    Ok(())
}

/// The bracket (fF) left by `levels` halvings of `bracket` toward the capacitor whose delay is
/// `target`, asking `delay` for the delay (s) at each midpoint. The delay must rise with the
/// capacitor; a midpoint whose delay equals the target keeps the lower half.
pub fn walk(bracket: (f64, f64), levels: usize, target: f64, mut delay: impl FnMut(f64) -> Result<f64>) -> Result<(f64, f64)> {
    let (mut lo, mut hi) = bracket;
    for _ in 0..levels {
        let mid = 0.5 * (lo + hi);
        (lo, hi) = step(lo, hi, delay(mid)?, target);
    }
    Ok((lo, hi))
}

/// The capacitance (fF) whose driver delay equals each target's, by `HALVINGS` halvings of
/// [0, `BRACKET_FF`].
pub fn bisect(context: &MatchContext, targets: &[Target]) -> Result<Vec<f64>> {
    for t in targets {
        // A fast driver into a light pin can cross 50 % before its input does: a negative delay
        // is a measurement, and the bisection handles it; only a non-number is refused.
        if !t.delay_s.is_finite() {
            bail!("method 3: target delay {} s is not a number", t.delay_s);
        }
    }

    // shared ladder: the upper end and the first levels' midpoints
    let mut groups: BTreeMap<(u64, Edge), f64> = BTreeMap::new();
    for t in targets {
        groups.insert(key(t.slew_ps, t.edge), t.slew_ps);
    }
    let mut shared = vec![BRACKET_FF];
    shared.extend(ladder(BRACKET_FF, SHARED_LEVELS));
    let mut decks = Vec::new();
    let mut order = Vec::new();
    for (k, slew) in &groups {
        let points: Vec<MatchPoint> = shared.iter().map(|c| MatchPoint { slew_ps: *slew, value_ff: *c }).collect();
        decks.push(match_deck(context.setup, context.steps, &context.netlist, &context.driver, &MatchLoad::Cap, k.1, &points)?);
        order.push(*k);
    }
    let results = run_counted(context, &decks, |c| &mut c.ladder)?;
    let mut ladder_delays: BTreeMap<(u64, Edge), BTreeMap<u64, f64>> = BTreeMap::new();
    for (k, r) in order.iter().zip(&results) {
        let delays = ladder_delays.entry(*k).or_default();
        for (i, c) in shared.iter().enumerate() {
            delays.insert(c.to_bits(), r[&format!("d_{i}")]);
        }
    }

    // shared levels
    let mut brackets = Vec::with_capacity(targets.len());
    for t in targets {
        let delays = &ladder_delays[&key(t.slew_ps, t.edge)];
        below_top(t, delays[&BRACKET_FF.to_bits()])?;
        let bracket = walk((0.0, BRACKET_FF), SHARED_LEVELS, t.delay_s, |c| {
            delays.get(&c.to_bits()).copied().ok_or_else(|| anyhow!("method 3: the shared ladder has no {c} fF"))
        })?;
        brackets.push(bracket);
    }

    // later levels, every target's midpoint in decks per edge
    for _ in SHARED_LEVELS..HALVINGS {
        let mut by_edge: BTreeMap<Edge, Vec<usize>> = BTreeMap::new();
        for (i, t) in targets.iter().enumerate() {
            by_edge.entry(t.edge).or_default().push(i);
        }

        let mut decks = Vec::new();
        let mut members: Vec<Vec<(usize, f64)>> = Vec::new();
        for (edge, indices) in &by_edge {
            let per = indices.len().div_ceil(context.pool.jobs).clamp(1, MAX_POINTS_PER_DECK);
            for chunk in indices.chunks(per) {
                let asked: Vec<(usize, f64)> = chunk.iter().map(|i| (*i, 0.5 * (brackets[*i].0 + brackets[*i].1))).collect();
                let points: Vec<MatchPoint> =
                    asked.iter().map(|(i, c)| MatchPoint { slew_ps: targets[*i].slew_ps, value_ff: *c }).collect();
                decks.push(match_deck(context.setup, context.steps, &context.netlist, &context.driver, &MatchLoad::Cap, *edge, &points)?);
                members.push(asked);
            }
        }
        let results = run_counted(context, &decks, |c| &mut c.levels)?;

        for (r, asked) in results.iter().zip(&members) {
            for (j, (i, run_ff)) in asked.iter().enumerate() {
                let ran = r[&format!("d_{j}")];
                brackets[*i] = walk(brackets[*i], 1, targets[*i].delay_s, |c| {
                    if c.to_bits() != run_ff.to_bits() {
                        bail!("method 3: the level ran {run_ff} fF, the bisection asks {c} fF");
                    }
                    Ok(ran)
                })?;
            }
        }
    }

    for (t, (lo, _)) in targets.iter().zip(&brackets) {
        if *lo == 0.0 {
            bail!(
                "method 3: no capacitor above 0 fF is as fast as the pin's {:e} s (slew {} ps, {}); the bracket's lower end holds it",
                t.delay_s,
                t.slew_ps,
                t.edge.name()
            );
        }
    }
    let mut c = context.counts.get();
    c.values += targets.len();
    context.counts.set(c);
    Ok(brackets.iter().map(|(lo, hi)| 0.5 * (lo + hi)).collect())
}

/// Capacitors (fF) at which the driver's delay curve is sampled, increasing. The smallest is the
/// bisection's final bracket width rather than 0, so that a pin faster than it fails at the lower
/// end as before. Steps of 0.125 fF up to 2.5 fF, where every pin lies, put the first guess within
/// a few aF of the match; the rungs above only bound the odd heavy pin.
pub fn rungs() -> Vec<f64> {
    let mut v = vec![BRACKET_FF / (1u64 << HALVINGS) as f64, 0.0625];
    v.extend((1..=20).map(|k| 0.125 * k as f64));
    v.extend([3.0, 4.0, 5.0, 6.0, BRACKET_FF]);
    v
}

/// Monotone piecewise cubic through samples whose delay rises strictly with the capacitor
/// (Fritsch and Carlson): three-point slopes, limited so that no piece overshoots.
#[derive(Debug, Clone)]
pub struct Curve {
    caps: Vec<f64>,
    delays: Vec<f64>,
    slopes: Vec<f64>,
}

impl Curve {
    pub fn new(caps: &[f64], delays: &[f64]) -> Result<Curve> {
        if caps.len() != delays.len() || caps.len() < 2 {
            bail!("a delay curve needs at least two samples, one delay per capacitor");
        }
        for k in 0..caps.len() - 1 {
            if !(caps[k + 1] > caps[k]) {
                bail!("capacitors {} fF and {} fF are not increasing", caps[k], caps[k + 1]);
            }
            if !(delays[k + 1] > delays[k]) {
                bail!(
                    "the delay does not rise from {} fF ({:e} s) to {} fF ({:e} s)",
                    caps[k],
                    delays[k],
                    caps[k + 1],
                    delays[k + 1]
                );
            }
        }

        // three-point slopes, none negative at the ends
        let n = caps.len();
        let h: Vec<f64> = caps.windows(2).map(|w| w[1] - w[0]).collect();
        let secant: Vec<f64> = (0..n - 1).map(|k| (delays[k + 1] - delays[k]) / h[k]).collect();
        let mut m = vec![0.0; n];
        if n == 2 {
            m = vec![secant[0]; 2];
        } else {
            for k in 1..n - 1 {
                m[k] = (h[k] * secant[k - 1] + h[k - 1] * secant[k]) / (h[k - 1] + h[k]);
            }
            m[0] = ((2.0 * h[0] + h[1]) * secant[0] - h[0] * secant[1]) / (h[0] + h[1]);
            m[n - 1] = ((2.0 * h[n - 2] + h[n - 3]) * secant[n - 2] - h[n - 2] * secant[n - 3]) / (h[n - 2] + h[n - 3]);
            m[0] = m[0].max(0.0);
            m[n - 1] = m[n - 1].max(0.0);
        }

        // scale each piece's end slopes into the circle of radius 3, where it cannot overshoot
        for k in 0..n - 1 {
            let (a, b) = (m[k] / secant[k], m[k + 1] / secant[k]);
            let r = a * a + b * b;
            if r > 9.0 {
                let t = 3.0 / r.sqrt();
                m[k] = t * a * secant[k];
                m[k + 1] = t * b * secant[k];
            }
        }
        Ok(Curve { caps: caps.to_vec(), delays: delays.to_vec(), slopes: m })
    }

    fn piece(&self, k: usize, s: f64) -> f64 {
        let h = self.caps[k + 1] - self.caps[k];
        let (s2, s3) = (s * s, s * s * s);
        (2.0 * s3 - 3.0 * s2 + 1.0) * self.delays[k]
            + (s3 - 2.0 * s2 + s) * h * self.slopes[k]
            + (-2.0 * s3 + 3.0 * s2) * self.delays[k + 1]
            + (s3 - s2) * h * self.slopes[k + 1]
    }

    /// The interpolated delay (s) at a capacitor (fF) inside the samples.
    pub fn delay(&self, cap: f64) -> Result<f64> {
        let n = self.caps.len();
        if !(cap >= self.caps[0] && cap <= self.caps[n - 1]) {
            bail!("{cap} fF lies outside the curve's {} to {} fF", self.caps[0], self.caps[n - 1]);
        }
        let k = self.caps.partition_point(|c| *c <= cap).clamp(1, n - 1) - 1;
        Ok(self.piece(k, (cap - self.caps[k]) / (self.caps[k + 1] - self.caps[k])))
    }

    /// The capacitor (fF) whose interpolated delay is `delay`, and the index of the sample that
    /// starts its piece.
    pub fn invert(&self, delay: f64) -> Result<(f64, usize)> {
        let n = self.caps.len();
        if !(delay >= self.delays[0] && delay <= self.delays[n - 1]) {
            bail!("{delay:e} s lies outside the curve's {:e} to {:e} s", self.delays[0], self.delays[n - 1]);
        }
        if let Some(k) = self.delays.iter().position(|d| *d == delay) {
            return Ok((self.caps[k], k.min(n - 2)));
        }
        let k = self.delays.partition_point(|d| *d < delay) - 1;
        // bisection on the piece, which is monotone
        let (mut lo, mut hi) = (0.0, 1.0);
        for _ in 0..60 {
            let mid = 0.5 * (lo + hi);
            if self.piece(k, mid) < delay {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        let s = 0.5 * (lo + hi);
        Ok((self.caps[k] + s * (self.caps[k + 1] - self.caps[k]), k))
    }

    pub fn caps(&self) -> &[f64] {
        &self.caps
    }

    pub fn delays(&self) -> &[f64] {
        &self.delays
    }
}

/// The secant's next capacitor (fF) toward `target` through two (capacitor fF, delay s) pairs.
pub fn secant(a: (f64, f64), b: (f64, f64), target: f64) -> Result<f64> {
    if a.1 == b.1 {
        bail!("{} fF and {} fF give the same delay, {:e} s: no secant through them", a.0, b.0, a.1);
    }
    let c = b.0 + (target - b.1) * (b.0 - a.0) / (b.1 - a.1);
    if !c.is_finite() {
        bail!("the secant through {} fF and {} fF gives no number", a.0, b.0);
    }
    Ok(c)
}

/// Whether a capacitor is settled: the secant's next step from it is below `SETTLE_FF`.
pub fn settled(step_ff: f64) -> bool {
    step_ff.abs() < SETTLE_FF
}

/// The driver's delay curve into a capacitor for each (slew ps, edge at the pin), over the rungs,
/// keyed by the slew's bits and the edge. Shared by every pin, cell and bench of a flavour.
pub fn delay_curves(context: &MatchContext, pairs: &[(f64, Edge)]) -> Result<BTreeMap<(u64, Edge), Curve>> {
    let ladder = rungs();
    let mut groups: BTreeMap<(u64, Edge), f64> = BTreeMap::new();
    for (slew, edge) in pairs {
        groups.insert(key(*slew, *edge), *slew);
    }
    let mut decks = Vec::new();
    for (k, slew) in &groups {
        let points: Vec<MatchPoint> = ladder.iter().map(|c| MatchPoint { slew_ps: *slew, value_ff: *c }).collect();
        decks.push(match_deck(context.setup, context.steps, &context.driver_netlist, &context.driver, &MatchLoad::Cap, k.1, &points)?);
    }
    let results = run_counted(context, &decks, |c| &mut c.curve)?;
    let mut curves = BTreeMap::new();
    for ((k, slew), r) in groups.iter().zip(&results) {
        let delays: Vec<f64> = (0..ladder.len()).map(|i| r[&format!("d_{i}")]).collect();
        let curve = Curve::new(&ladder, &delays)
            .with_context(|| format!("method 3: {} into a capacitor at slew {slew} ps, {}", context.driver, k.1.name()))?;
        curves.insert(*k, curve);
    }
    Ok(curves)
}

/// The curve of a (slew ps, edge) pair among `delay_curves`' answer.
pub fn curve_of(curves: &BTreeMap<(u64, Edge), Curve>, slew_ps: f64, edge: Edge) -> Result<&Curve> {
    curves.get(&key(slew_ps, edge)).ok_or_else(|| anyhow!("no delay curve at slew {slew_ps} ps, {}", edge.name()))
}

/// The driver's delay (s) into each capacitor asked, (edge at the pin, slew and capacitor), in the
/// order asked: decks per edge, each edge's points split among `parts` decks of at most
/// `MAX_POINTS_PER_DECK`, counted as `kind`.
pub fn cap_delays(context: &MatchContext, asked: &[(Edge, MatchPoint)], parts: usize, kind: fn(&mut Counts) -> &mut Tally) -> Result<Vec<f64>> {
    let mut by_edge: BTreeMap<Edge, Vec<usize>> = BTreeMap::new();
    for (i, (edge, _)) in asked.iter().enumerate() {
        by_edge.entry(*edge).or_default().push(i);
    }

    let mut decks = Vec::new();
    let mut members: Vec<Vec<usize>> = Vec::new();
    for (edge, indices) in &by_edge {
        let per = indices.len().div_ceil(parts.max(1)).clamp(1, MAX_POINTS_PER_DECK);
        for chunk in indices.chunks(per) {
            let points: Vec<MatchPoint> = chunk.iter().map(|i| asked[*i].1).collect();
            decks.push(match_deck(context.setup, context.steps, &context.driver_netlist, &context.driver, &MatchLoad::Cap, *edge, &points)?);
            members.push(chunk.to_vec());
        }
    }
    let results = run_counted(context, &decks, kind)?;

    let mut out = vec![f64::NAN; asked.len()];
    for (r, indices) in results.iter().zip(&members) {
        for (j, i) in indices.iter().enumerate() {
            out[*i] = r[&format!("d_{j}")];
        }
    }
    Ok(out)
}

/// The capacitance (fF) whose driver delay equals each target's: the driver's delay curve per
/// (slew, edge) inverted, each answer confirmed by a run and mended by secant steps.
pub fn invert(context: &MatchContext, targets: &[Target]) -> Result<Vec<f64>> {
    for t in targets {
        // a fast driver into a light pin can cross 50 % before its input does: only a
        // non-number is refused
        if !t.delay_s.is_finite() {
            bail!("method 3: target delay {} s is not a number", t.delay_s);
        }
    }

    let slew_edges: Vec<(f64, Edge)> = targets.iter().map(|t| (t.slew_ps, t.edge)).collect();
    let curves = delay_curves(context, &slew_edges)?;

    // first guesses
    let mut pairs: Vec<Vec<(f64, f64)>> = Vec::with_capacity(targets.len());
    let mut next = Vec::with_capacity(targets.len());
    for t in targets {
        let curve = &curves[&key(t.slew_ps, t.edge)];
        let (caps, delays) = (curve.caps(), curve.delays());
        let top = delays[delays.len() - 1];
        below_top(t, top)?;
        if t.delay_s < delays[0] {
            bail!(
                "method 3: the pin's {:e} s is faster than the smallest rung, {} fF at {:e} s (slew {} ps, {}); the ladder's lower end holds it",
                t.delay_s,
                caps[0],
                delays[0],
                t.slew_ps,
                t.edge.name()
            );
        }
        let (c, k) = curve.invert(t.delay_s)?;
        // the secant's first pair: the nearer rung of the guess's piece, unless it is the guess
        let near = if c - caps[k] <= caps[k + 1] - c { k } else { k + 1 };
        let other = if near == k { k + 1 } else { k };
        let rung = if caps[near] == c { other } else { near };
        pairs.push(vec![(caps[rung], delays[rung])]);
        next.push(c);
    }

    // confirmations, then secant steps
    let mut answer = vec![f64::NAN; targets.len()];
    let mut open: Vec<usize> = (0..targets.len()).collect();
    let mut round = 0;
    while !open.is_empty() {
        let asked: Vec<(Edge, MatchPoint)> =
            open.iter().map(|i| (targets[*i].edge, MatchPoint { slew_ps: targets[*i].slew_ps, value_ff: next[*i] })).collect();
        let ran = if round == 0 {
            cap_delays(context, &asked, context.pool.jobs, |c| &mut c.confirmations)?
        } else {
            cap_delays(context, &asked, context.pool.jobs, |c| &mut c.secants)?
        };

        let mut still = Vec::new();
        for (&i, delay) in open.iter().zip(ran) {
            let t = &targets[i];
            let got = (next[i], delay);
            pairs[i].push(got);
            if got.1 == t.delay_s {
                answer[i] = got.0;
                continue;
            }
            let tried = &pairs[i];
            let c = secant(tried[tried.len() - 2], got, t.delay_s).with_context(|| {
                format!("method 3: matching the pin's {:e} s (slew {} ps, {})", t.delay_s, t.slew_ps, t.edge.name())
            })?;
            if settled(c - got.0) {
                answer[i] = c;
                continue;
            }
            if round == SECANT_STEPS {
                bail!(
                    "method 3: no capacitor settles on the pin's {:e} s after {SECANT_STEPS} secant steps (slew {} ps, {}): the last, {} fF, gives {:e} s",
                    t.delay_s,
                    t.slew_ps,
                    t.edge.name(),
                    got.0,
                    got.1
                );
            }
            if !(c > 0.0 && c <= BRACKET_FF) {
                bail!(
                    "method 3: a secant step toward the pin's {:e} s leaves the bracket at {c} fF (slew {} ps, {}): the last, {} fF, gives {:e} s",
                    t.delay_s,
                    t.slew_ps,
                    t.edge.name(),
                    got.0,
                    got.1
                );
            }
            next[i] = c;
            still.push(i);
        }
        open = still;
        round += 1;
    }

    if let Some(i) = answer.iter().position(|a| !a.is_finite()) {
        return Err(anyhow!("method 3: target {i} was left without an answer"));
    }
    let mut c = context.counts.get();
    c.values += targets.len();
    context.counts.set(c);
    Ok(answer)
}

/// A pin of a cell in a side state, driven by the driver.
#[derive(Debug, Clone)]
pub struct PinCase {
    pub cell: String,
    pub ports: Vec<String>,
    pub pin: String,
    pub state: BTreeMap<String, bool>,
    pub outputs: Vec<String>,
    pub edge: Edge,
}

/// Driver delays into the pin, one deck per case over its points (slew ps, cl fF).
/// Answer: per case, per point, (delay s, transition at the pin s).
pub fn pin_delays(context: &MatchContext, cases: &[PinCase], points: &[(f64, f64)]) -> Result<Vec<Vec<(f64, f64)>>> {
    let match_points: Vec<MatchPoint> = points.iter().map(|(s, c)| MatchPoint { slew_ps: *s, value_ff: *c }).collect();
    let mut decks = Vec::new();
    for c in cases {
        let load = MatchLoad::Pin {
            cell: c.cell.clone(),
            ports: c.ports.clone(),
            pin: c.pin.clone(),
            state: c.state.clone(),
            outputs: c.outputs.clone(),
        };
        decks.push(match_deck(context.setup, context.steps, &context.netlist, &context.driver, &load, c.edge, &match_points)?);
    }
    let results = run_counted(context, &decks, |c| &mut c.pins)?;
    Ok(results
        .iter()
        .map(|r| (0..match_points.len()).map(|i| (r[&format!("d_{i}")], r[&format!("t_{i}")])).collect())
        .collect())
}

/// Method 3 for cases over points: the matched capacitance (fF) per case and point.
pub fn method3(context: &MatchContext, cases: &[PinCase], points: &[(f64, f64)]) -> Result<Vec<Vec<f64>>> {
    let delays = pin_delays(context, cases, points)?;
    let mut targets = Vec::new();
    for (c, row) in cases.iter().zip(&delays) {
        for ((s, _), (delay, _)) in points.iter().zip(row) {
            targets.push(Target { slew_ps: *s, edge: c.edge, delay_s: *delay });
        }
    }
    let caps = invert(context, &targets)?;
    Ok(caps.chunks(points.len()).map(|c| c.to_vec()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn m3_grid_shape() {
        let c = crate::cells::parse_cells(
            "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{pin='Y',function='!A'}]\nload_max_ff=32.0\nunit_load_ff=2.0\nsettle_ps_per_ff=60.0\nbuilt=true\n",
        )
        .unwrap()
        .remove(0);
        let g = m3_grid(&c);
        assert_eq!(g.len(), 20);
        assert_eq!(g[..5], [(5.0, 0.25), (5.0, 1.0), (5.0, 4.0), (5.0, 16.0), (5.0, 32.0)]);
        assert_eq!(g[19], (320.0, 32.0));
    }

    #[test]
    fn m3_loads_span_the_table_axis_and_drop_a_repeat() {
        let cell = |unit: f64, max: f64| {
            crate::cells::parse_cells(&format!(
                "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{{pin='Y',function='!A'}}]\nload_max_ff={max}\nunit_load_ff={unit}\nsettle_ps_per_ff=60.0\nbuilt=true\n"
            ))
            .unwrap()
            .remove(0)
        };
        assert_eq!(m3_loads(&cell(1.0, 64.0)), vec![0.25, 0.5, 2.0, 8.0, 64.0]);
        assert_eq!(m3_loads(&cell(8.0, 512.0)), vec![0.25, 4.0, 16.0, 64.0, 512.0]);
        // half a unit load on the table's first load, and the largest unit load on its last
        assert_eq!(m3_loads(&cell(0.5, 4.0)), vec![0.25, 1.0, 4.0]);
        let tables = crate::tables::load_axis(64.0).unwrap();
        let loads = m3_loads(&cell(1.0, 64.0));
        assert_eq!((loads[0], loads[loads.len() - 1]), (tables[0], tables[tables.len() - 1]));
        let slews = crate::tables::slew_axis();
        assert_eq!((M3_SLEWS_PS[0], M3_SLEWS_PS[3]), (slews[0], slews[slews.len() - 1]));
    }

    #[test]
    fn ladder_levels() {
        let l = ladder(8.0, 3);
        assert_eq!(l, vec![4.0, 2.0, 6.0, 1.0, 3.0, 5.0, 7.0]);
        assert_eq!(ladder(8.0, SHARED_LEVELS).len(), 31);
    }

    #[test]
    fn step_moves_the_right_end() {
        // delay below the target: the capacitor is too small, raise the lower end
        assert_eq!(step(0.0, 8.0, 1.0, 2.0), (4.0, 8.0));
        assert_eq!(step(0.0, 8.0, 3.0, 2.0), (0.0, 4.0));
    }

    /// Delays (s) of a driver-like curve: steep at no load, flattening, with a knee at 2 fF that
    /// an unlimited cubic would overshoot.
    fn sample() -> (Vec<f64>, Vec<f64>) {
        let caps = rungs();
        let delays = caps.iter().map(|c| 3e-12 + 4e-12 * c + 2e-12 * c.sqrt() + if *c > 2.0 { 20e-12 * (c - 2.0) } else { 0.0 }).collect();
        (caps, delays)
    }

    #[test]
    fn rungs_span_the_bracket() {
        let r = rungs();
        assert_eq!(r[0], BRACKET_FF / (1u64 << HALVINGS) as f64);
        assert_eq!(*r.last().unwrap(), BRACKET_FF);
        assert!(r.windows(2).all(|w| w[1] > w[0]));
        // every piece below 2.5 fF is at most 0.125 fF wide
        assert!(r.windows(2).filter(|w| w[0] < 2.5).all(|w| w[1] - w[0] <= 0.125));
    }

    #[test]
    fn curve_is_exact_at_the_rungs() {
        let (c, d) = sample();
        let curve = Curve::new(&c, &d).unwrap();
        for (ci, di) in c.iter().zip(&d) {
            assert_eq!(curve.delay(*ci).unwrap(), *di);
            assert_eq!(curve.invert(*di).unwrap().0, *ci);
        }
    }

    #[test]
    fn curve_stays_between_neighbours() {
        let (c, d) = sample();
        let curve = Curve::new(&c, &d).unwrap();
        for k in 0..c.len() - 1 {
            for j in 1..100 {
                let x = c[k] + (c[k + 1] - c[k]) * j as f64 / 100.0;
                let y = curve.delay(x).unwrap();
                assert!(y >= d[k] && y <= d[k + 1], "{x} fF: {y:e} s outside {:e} to {:e} s", d[k], d[k + 1]);
                let back = curve.invert(y).unwrap();
                assert_eq!(back.1, k);
                assert!((back.0 - x).abs() < 1e-9, "{x} fF comes back as {} fF", back.0);
            }
        }
        // a linear curve is returned exactly by the cubic
        let linear = Curve::new(&[0.0, 1.0, 2.0, 4.0], &[1.0, 2.0, 3.0, 5.0]).unwrap();
        assert!((linear.invert(3.5).unwrap().0 - 2.5).abs() < 1e-12);
        // a flat step between two steep ones: no piece leaves its samples
        let ys = [0.0, 1.0, 1.000001, 2.0];
        let step = Curve::new(&[0.0, 1.0, 2.0, 3.0], &ys).unwrap();
        for j in 0..300 {
            let x = j as f64 / 100.0;
            let y = step.delay(x).unwrap();
            let k = j / 100;
            assert!(y >= ys[k] && y <= ys[k + 1], "{x}: {y}");
        }
    }

    #[test]
    fn curve_worked_values_first_and_last_interval() {
        // samples of x^3: secants 1, 7 and 19; three-point slopes 0 (clipped at the first end),
        // 4, 13 and 25; the first piece's pair (0, 4) lies outside the circle of radius 3 and is
        // scaled to (0, 3). Each piece is then a different cubic, so a wrong piece shows: the
        // middle piece carried on to 2.5 fF would give 16.75
        let curve = Curve::new(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 8.0, 27.0]).unwrap();
        assert!((curve.delay(0.5).unwrap() - 0.125).abs() < 1e-12);
        assert!((curve.delay(1.5).unwrap() - 3.25).abs() < 1e-12);
        assert!((curve.delay(2.5).unwrap() - 16.0).abs() < 1e-12);
        assert!((curve.delay(2.9).unwrap() - 24.56).abs() < 1e-12);
        let (c, k) = curve.invert(16.0).unwrap();
        assert!((c - 2.5).abs() < 1e-9 && k == 2);
    }

    #[test]
    fn curve_refuses_a_sample_that_does_not_rise() {
        let (c, mut d) = sample();
        d[5] = d[4];
        let msg = format!("{:#}", Curve::new(&c, &d).unwrap_err());
        assert!(msg.contains(&format!("from {} fF", c[4])) && msg.contains(&format!("to {} fF", c[5])), "{msg}");
        let (c, mut d) = sample();
        d[5] = d[4] * 0.999;
        let msg = format!("{:#}", Curve::new(&c, &d).unwrap_err());
        assert!(msg.contains(&format!("from {} fF", c[4])), "{msg}");
        assert!(Curve::new(&c[..1], &d[..1]).is_err());
        assert!(Curve::new(&c, &d[..3]).is_err());
        assert!(Curve::new(&[1.0, 1.0], &[1.0, 2.0]).is_err());
        assert!(Curve::new(&[1.0, 2.0], &[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn curve_refuses_targets_past_its_ends() {
        let (c, d) = sample();
        let curve = Curve::new(&c, &d).unwrap();
        let (lo, hi) = (d[0], d[d.len() - 1]);
        assert_eq!(curve.invert(lo).unwrap().0, c[0]);
        assert_eq!(curve.invert(hi).unwrap().0, BRACKET_FF);
        assert!(curve.invert(lo * (1.0 - 1e-12)).is_err());
        assert!(curve.invert(hi * (1.0 + 1e-12)).is_err());
        assert!(curve.invert(f64::NAN).is_err());
        assert!(curve.delay(BRACKET_FF * (1.0 + 1e-12)).is_err());
    }

    #[test]
    fn secant_steps_both_orders() {
        // delay = 2 + 3 c: the root of 8 is 2 from either order of the pair
        let (a, b) = ((1.0, 5.0), (3.0, 11.0));
        assert!((secant(a, b, 8.0).unwrap() - 2.0).abs() < 1e-12);
        assert!((secant(b, a, 8.0).unwrap() - 2.0).abs() < 1e-12);
        // a target outside the pair extrapolates
        assert!((secant(a, b, 14.0).unwrap() - 4.0).abs() < 1e-12);
        // a flat pair: an error, not an infinity
        let msg = format!("{:#}", secant((1.0, 5.0), (3.0, 5.0), 8.0).unwrap_err());
        assert!(msg.contains("same delay"), "{msg}");
        assert!(secant((1.0, 5.0), (1.0, 5.0), 5.0).is_err());
    }

    #[test]
    fn settles_just_inside_the_tolerance() {
        assert!(settled(0.0));
        assert!(settled(SETTLE_FF * (1.0 - 1e-9)));
        assert!(settled(-SETTLE_FF * (1.0 - 1e-9)));
        assert!(!settled(SETTLE_FF));
        assert!(!settled(SETTLE_FF * (1.0 + 1e-9)));
        assert!(!settled(-SETTLE_FF * (1.0 + 1e-9)));
        assert!(!settled(f64::NAN));
    }

    #[test]
    fn counts_line() {
        let mut c = Counts { values: 4, ..Counts::default() };
        c.pins = Tally { simulated: 4, cached: 0 };
        c.curve = Tally { simulated: 27, cached: 27 };
        c.confirmations = Tally { simulated: 4, cached: 0 };
        c.secants = Tally { simulated: 1, cached: 0 };
        assert_eq!(
            c.to_string(),
            "method 3: 4 values; analyses simulated (cached): pin 4 (0), curve 27 (27), confirmation 4 (0), secant 1 (0); 15.75 per value"
        );
        let bisection = Counts { values: 2, pins: Tally { simulated: 2, cached: 0 }, ladder: Tally { simulated: 32, cached: 0 }, levels: Tally { simulated: 20, cached: 0 }, ..Counts::default() };
        assert_eq!(bisection.to_string(), "method 3: 2 values; analyses simulated (cached): pin 2 (0), ladder 32 (0), level 20 (0); 27.00 per value");
        assert_eq!(Counts::default().to_string(), "method 3: 0 values; analyses simulated (cached): pin 0 (0)");
    }

    // a driver-like delay (s) that rises with the capacitor (fF), steep at no load
    fn driver_delay(c: f64) -> f64 {
        3e-12 + 4e-12 * c + 2e-12 * c.sqrt()
    }

    fn full_walk(target: f64) -> ((f64, f64), Vec<f64>) {
        let mut asked = Vec::new();
        let bracket = walk((0.0, BRACKET_FF), HALVINGS, target, |c| {
            asked.push(c);
            Ok(driver_delay(c))
        })
        .unwrap();
        (bracket, asked)
    }

    #[test]
    fn walk_converges_to_the_resolution_in_halvings_steps() {
        // 8 fF / 2^15 = 0.244 aF, exact in binary
        let width = BRACKET_FF / (1u64 << HALVINGS) as f64;
        assert_eq!(width, 0.000244140625);

        // one root in each half, so the first step goes each way
        for (root, second) in [(0.3, 2.0), (7.77, 6.0)] {
            let target = driver_delay(root);
            let ((lo, hi), asked) = full_walk(target);
            assert_eq!(asked.len(), HALVINGS);
            assert_eq!(asked[..2], [4.0, second], "{root} fF");
            assert_eq!(hi - lo, width, "{root} fF");
            assert!(driver_delay(lo) < target && driver_delay(hi) >= target, "{root} fF: [{lo}, {hi}]");
            assert!((0.5 * (lo + hi) - root).abs() <= 0.5 * width, "{root} fF: [{lo}, {hi}]");
        }
    }

    #[test]
    fn walk_keeps_the_lower_half_on_a_tie_and_zero_below_the_bracket() {
        let width = BRACKET_FF / (1u64 << HALVINGS) as f64;

        // the first midpoint matches: the answer sits just below it
        let ((lo, hi), _) = full_walk(driver_delay(4.0));
        assert_eq!((lo, hi), (4.0 - width, 4.0));

        // faster than no capacitor: the lower end never leaves 0, which bisect refuses
        let ((lo, hi), _) = full_walk(driver_delay(0.0) - 1e-15);
        assert_eq!((lo, hi), (0.0, width));

        // slower than the upper end: the upper end never moves
        let ((lo, hi), _) = full_walk(driver_delay(BRACKET_FF) + 1e-15);
        assert_eq!((lo, hi), (BRACKET_FF - width, BRACKET_FF));
    }

    #[test]
    fn walk_in_parts_equals_one_walk() {
        let target = driver_delay(1.234);
        let (whole, _) = full_walk(target);
        let mut bracket = walk((0.0, BRACKET_FF), SHARED_LEVELS, target, |c| Ok(driver_delay(c))).unwrap();
        for _ in SHARED_LEVELS..HALVINGS {
            bracket = walk(bracket, 1, target, |c| Ok(driver_delay(c))).unwrap();
        }
        assert_eq!(bracket, whole);
        assert_eq!(walk((1.0, 2.0), 0, target, |_| bail!("asked")).unwrap(), (1.0, 2.0));
    }

    #[test]
    fn walk_stops_at_a_failed_lookup() {
        let mut asked = 0;
        let r = walk((0.0, BRACKET_FF), HALVINGS, 1.0, |c| {
            asked += 1;
            if c < 2.0 {
                bail!("no delay at {c} fF");
            }
            Ok(2.0)
        });
        assert!(format!("{:#}", r.unwrap_err()).contains("no delay at 1 fF"));
        assert_eq!(asked, 3);
    }
}
