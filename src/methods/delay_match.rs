//! Method 3: delay-matched capacitance (architecture, section 5.8; DR-8, DR-10).
//! The flavour's INVx1 drives the pin: delay d_pin from driver input to pin, both at their
//! thresholds. The pin is then replaced by a capacitor C, bisected on [0, 8 fF] until the
//! driver's delay equals d_pin: 15 halvings. The first levels' midpoints depend only on the
//! slew and the edge, so one ladder deck per (slew, edge) holds them all and is cached once;
//! the later levels run only the open bisections, split over the pool's slots.

use crate::cells::Edge;
use crate::pool::Pool;
use crate::sim::{match_deck, MatchLoad, MatchPoint, Setup, StepTable};
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

pub const BRACKET_FF: f64 = 8.0;
pub const HALVINGS: usize = 15;
pub const SHARED_LEVELS: usize = 5;
/// Most analyses in one deck of the later levels.
pub const MAX_POINTS_PER_DECK: usize = 48;

pub struct MatchCtx<'a> {
    pub setup: &'a Setup,
    pub steps: &'a StepTable,
    pub pool: &'a Pool,
    /// Netlist file holding the driver and the cells under test.
    pub netlist: PathBuf,
    /// Full name of the driver, INVx1_ASAP7_75t_<flavour>.
    pub driver: String,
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

/// The capacitance (fF) whose driver delay equals each target's.
pub fn bisect(ctx: &MatchCtx, targets: &[Target]) -> Result<Vec<f64>> {
    for t in targets {
        // A fast driver into a light pin can cross 50 % before its input does: a negative delay
        // is a measurement, and the bisection handles it; only a non-number is refused.
        if !t.delay_s.is_finite() {
            bail!("method 3: target delay {} s is not a number", t.delay_s);
        }
    }
    // Shared ladder: the bracket's upper end and the first levels' midpoints.
    let mut groups: BTreeMap<(u64, Edge), f64> = BTreeMap::new();
    for t in targets {
        groups.insert(key(t.slew_ps, t.edge), t.slew_ps);
    }
    let rungs = {
        let mut r = vec![BRACKET_FF];
        r.extend(ladder(BRACKET_FF, SHARED_LEVELS));
        r
    };
    let mut decks = Vec::new();
    let mut order = Vec::new();
    for (k, slew) in &groups {
        let pts: Vec<MatchPoint> = rungs.iter().map(|c| MatchPoint { slew_ps: *slew, value_ff: *c }).collect();
        decks.push(match_deck(ctx.setup, ctx.steps, &ctx.netlist, &ctx.driver, &MatchLoad::Cap, k.1, &pts)?);
        order.push(*k);
    }
    let (res, _) = ctx.pool.run(&decks)?;
    let mut lad: BTreeMap<(u64, Edge), BTreeMap<u64, f64>> = BTreeMap::new();
    for (k, r) in order.iter().zip(&res) {
        let m = lad.entry(*k).or_default();
        for (i, c) in rungs.iter().enumerate() {
            m.insert(c.to_bits(), r[&format!("d_{i}")]);
        }
    }
    // Walk the shared levels.
    let mut brackets = Vec::with_capacity(targets.len());
    for t in targets {
        let m = &lad[&key(t.slew_ps, t.edge)];
        let top = m[&BRACKET_FF.to_bits()];
        if top <= t.delay_s {
            bail!(
                "method 3: {BRACKET_FF} fF gives {top:e} s, not above the pin's {:e} s (slew {} ps, {})",
                t.delay_s,
                t.slew_ps,
                t.edge.name()
            );
        }
        let (mut lo, mut hi) = (0.0, BRACKET_FF);
        for _ in 0..SHARED_LEVELS {
            let mid = 0.5 * (lo + hi);
            (lo, hi) = step(lo, hi, m[&mid.to_bits()], t.delay_s);
        }
        brackets.push((lo, hi));
    }
    // Later levels: only the open bisections, split over decks per edge.
    for _ in SHARED_LEVELS..HALVINGS {
        let mut by_edge: BTreeMap<Edge, Vec<usize>> = BTreeMap::new();
        for (i, t) in targets.iter().enumerate() {
            by_edge.entry(t.edge).or_default().push(i);
        }
        let mut decks = Vec::new();
        let mut members: Vec<Vec<usize>> = Vec::new();
        for (edge, idx) in &by_edge {
            let per = idx.len().div_ceil(ctx.pool.jobs).clamp(1, MAX_POINTS_PER_DECK);
            for chunk in idx.chunks(per) {
                let pts: Vec<MatchPoint> = chunk
                    .iter()
                    .map(|i| MatchPoint { slew_ps: targets[*i].slew_ps, value_ff: 0.5 * (brackets[*i].0 + brackets[*i].1) })
                    .collect();
                decks.push(match_deck(ctx.setup, ctx.steps, &ctx.netlist, &ctx.driver, &MatchLoad::Cap, *edge, &pts)?);
                members.push(chunk.to_vec());
            }
        }
        let (res, _) = ctx.pool.run(&decks)?;
        for (r, idx) in res.iter().zip(&members) {
            for (j, i) in idx.iter().enumerate() {
                let (lo, hi) = brackets[*i];
                brackets[*i] = step(lo, hi, r[&format!("d_{j}")], targets[*i].delay_s);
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
    Ok(brackets.iter().map(|(lo, hi)| 0.5 * (lo + hi)).collect())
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
pub fn pin_delays(ctx: &MatchCtx, cases: &[PinCase], points: &[(f64, f64)]) -> Result<Vec<Vec<(f64, f64)>>> {
    let pts: Vec<MatchPoint> = points.iter().map(|(s, c)| MatchPoint { slew_ps: *s, value_ff: *c }).collect();
    let mut decks = Vec::new();
    for c in cases {
        let load = MatchLoad::Pin {
            cell: c.cell.clone(),
            ports: c.ports.clone(),
            pin: c.pin.clone(),
            state: c.state.clone(),
            outputs: c.outputs.clone(),
        };
        decks.push(match_deck(ctx.setup, ctx.steps, &ctx.netlist, &ctx.driver, &load, c.edge, &pts)?);
    }
    let (res, _) = ctx.pool.run(&decks)?;
    Ok(res
        .iter()
        .map(|r| (0..pts.len()).map(|i| (r[&format!("d_{i}")], r[&format!("t_{i}")])).collect())
        .collect())
}

/// Method 3 for cases over points: the matched capacitance (fF) per case and point.
pub fn method3(ctx: &MatchCtx, cases: &[PinCase], points: &[(f64, f64)]) -> Result<Vec<Vec<f64>>> {
    let d = pin_delays(ctx, cases, points)?;
    let mut targets = Vec::new();
    for (c, row) in cases.iter().zip(&d) {
        for ((s, _), (dl, _)) in points.iter().zip(row) {
            targets.push(Target { slew_ps: *s, edge: c.edge, delay_s: *dl });
        }
    }
    let caps = bisect(ctx, &targets)?;
    Ok(caps.chunks(points.len()).map(|c| c.to_vec()).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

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

    #[test]
    fn bisection_resolution() {
        // 15 halvings of 8 fF leave a bracket of 8 / 2^15 fF = 0.244 aF
        let w = BRACKET_FF / (1u64 << HALVINGS) as f64;
        assert!(w < 0.25e-3 && w > 0.24e-3);
    }
}
