//! Characterise one cell: NLDM tables with refinement (section 5.10) and method 3's written
//! capacitances and ranges (sections 5.8-5.9), into a CellModel and a short record.

use crate::cells::{self, side_states, CellDef, Edge, State, EDGES};
use crate::methods::delay_match::{method3, MatchCtx, PinCase};
use crate::model::{CellModel, InputPin, OutputPin, Table, Timing};
use crate::pool::Pool;
use crate::sim::{arc_deck, ArcPoint, Setup, Steps};
use crate::tables::{self, bilinear, centres, insert_sorted, misses, MAX_AXIS_POINTS};
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Method 3's grid (section 5.9): driver input slews, and loads as multiples of the unit load.
pub const M3_SLEWS_PS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];
pub const M3_LOAD_UNITS: [f64; 3] = [0.5, 2.0, 8.0];

pub fn m3_grid(cell: &CellDef) -> Vec<(f64, f64)> {
    let mut v = Vec::new();
    for s in M3_SLEWS_PS {
        for u in M3_LOAD_UNITS {
            v.push((s, u * cell.unit_load_ff));
        }
    }
    v
}

/// Most analyses in one arc deck.
pub const ARC_POINTS_PER_DECK: usize = 48;

pub struct Ctx<'a> {
    pub pool: &'a Pool,
    pub setup: &'a Setup,
    pub steps: &'a Steps,
    /// Netlist file with the cell under test and the flavour's INVx1 driver.
    pub netlist: PathBuf,
    pub driver: String,
}

/// Method 3 of one pin-edge in one state, over the grid.
#[derive(Debug, Clone, Serialize)]
pub struct M3Row {
    pub pin: String,
    pub edge: Edge,
    pub state: String,
    pub sensitizing: bool,
    /// fF, in the order of `grid`.
    pub caps_ff: Vec<f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Written {
    pub pin: String,
    pub edge: Edge,
    pub heaviest_state: String,
    pub value_ff: f64,
    pub range_ff: (f64, f64),
}

#[derive(Debug, Clone, Serialize)]
pub struct Slowest {
    pub pin: String,
    pub output: String,
    pub output_edge: Edge,
    pub state: String,
}

#[derive(Debug, Clone, Serialize)]
pub struct Refinement {
    pub pin: String,
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub added_slews: usize,
    pub added_loads: usize,
    pub rounds: usize,
    /// Worst remaining miss at a centre after refinement: |interp - sim| (ps) and in %.
    pub worst_centre_ps: f64,
    pub worst_centre_pct: f64,
    /// Where the worst miss (by its ratio to the refinement limit) lies: table, slew ps, load fF.
    pub worst_centre_at: String,
}

/// The short record of a characterisation, committed beside the Liberty.
#[derive(Debug, Clone, Serialize)]
pub struct Record {
    pub cell: String,
    pub m3_grid: Vec<(f64, f64)>,
    pub m3: Vec<M3Row>,
    pub written: Vec<Written>,
    pub slowest: Vec<Slowest>,
    pub refinement: Vec<Refinement>,
}

/// Values of one arc-deck run at one point: per output, (delay ps, transition ps).
type PointVals = BTreeMap<String, (f64, f64)>;

#[derive(Clone)]
struct Case {
    state: State,
    edge: Edge,
    /// Outputs that move, with their edge.
    outs: Vec<(String, Edge)>,
}

fn pt_key(s: f64, c: f64) -> (u64, u64) {
    (s.to_bits(), c.to_bits())
}

/// Simulate the arc cases at every point not yet known.
fn fill_points(
    ctx: &Ctx,
    cell: &CellDef,
    full: &str,
    ports: &[String],
    pin: &str,
    cases: &[Case],
    points: &[(f64, f64)],
    known: &mut Vec<BTreeMap<(u64, u64), PointVals>>,
) -> Result<()> {
    let all_outputs: Vec<String> = cell.outputs.iter().map(|o| o.pin.clone()).collect();
    let mut decks = Vec::new();
    let mut members = Vec::new();
    for (ci, c) in cases.iter().enumerate() {
        let need: Vec<(f64, f64)> = points.iter().copied().filter(|(s, l)| !known[ci].contains_key(&pt_key(*s, *l))).collect();
        for chunk in need.chunks(ARC_POINTS_PER_DECK) {
            let pts: Vec<ArcPoint> = chunk.iter().map(|(s, l)| ArcPoint { slew_ps: *s, load_ff: *l }).collect();
            decks.push(arc_deck(
                ctx.setup,
                &ctx.steps.arc,
                &ctx.netlist,
                full,
                ports,
                pin,
                &c.state,
                c.edge,
                &c.outs,
                &all_outputs,
                &pts,
                cell.settle_ps_per_ff,
            )?);
            members.push((ci, chunk.to_vec()));
        }
    }
    let (res, _) = ctx.pool.run(&decks)?;
    for (r, (ci, chunk)) in res.iter().zip(members) {
        for (i, (s, l)) in chunk.iter().enumerate() {
            let mut pv = PointVals::new();
            for (o, _) in &cases[ci].outs {
                let d = r[&format!("d_{i}_{o}")] * 1e12;
                let t = r[&format!("t_{i}_{o}")] * 1e12;
                if !(t > 0.0) {
                    bail!("{full} {pin}: transition of {o} at ({s} ps, {l} fF) is not positive");
                }
                pv.insert(o.clone(), (d, t));
            }
            known[ci].insert(pt_key(*s, *l), pv);
        }
    }
    Ok(())
}

/// Slowest over the cases that move `out` with `oe`, at a point: (delay, transition, case).
fn slowest_at(cases: &[Case], known: &[BTreeMap<(u64, u64), PointVals>], out: &str, oe: Edge, s: f64, l: f64) -> Result<(f64, f64, usize)> {
    let mut best: Option<(f64, f64, usize)> = None;
    let mut worst_t: Option<f64> = None;
    for (ci, c) in cases.iter().enumerate() {
        if !c.outs.iter().any(|(o, e)| o == out && *e == oe) {
            continue;
        }
        let (d, t) = known[ci]
            .get(&pt_key(s, l))
            .and_then(|m| m.get(out))
            .copied()
            .ok_or_else(|| anyhow!("no value of {out} at ({s}, {l})"))?;
        if best.is_none_or(|b| d > b.0) {
            best = Some((d, t, ci));
        }
        if worst_t.is_none_or(|w| t > w) {
            worst_t = Some(t);
        }
    }
    let (d, _, ci) = best.ok_or_else(|| anyhow!("no case moves {out} {}", oe.name()))?;
    Ok((d, worst_t.expect("set with best"), ci))
}

/// Tables of one pin, refined (section 5.10). Returns per (output, output edge) the delay and
/// transition tables on the final axes, the slowest states, and the refinement record.
#[allow(clippy::type_complexity)]
fn pin_tables(
    ctx: &Ctx,
    cell: &CellDef,
    full: &str,
    ports: &[String],
    pin: &str,
) -> Result<(Vec<(String, Edge, Table, Table)>, Vec<Slowest>, Refinement)> {
    let mut cases = Vec::new();
    for st in side_states(cell, pin) {
        if !cells::is_sensitizing(cell, pin, &st)? {
            continue;
        }
        for e in EDGES {
            let outs: Vec<(String, Edge)> = cells::responses(cell, pin, &st, e)?
                .into_iter()
                .filter_map(|r| r.edge.map(|oe| (r.output, oe)))
                .collect();
            cases.push(Case { state: st.clone(), edge: e, outs });
        }
    }
    if cases.is_empty() {
        bail!("{full}: pin {pin} moves no output in any state");
    }
    let mut arcs: Vec<(String, Edge)> = Vec::new();
    for c in &cases {
        for (o, oe) in &c.outs {
            if !arcs.contains(&(o.clone(), *oe)) {
                arcs.push((o.clone(), *oe));
            }
        }
    }
    arcs.sort();
    let mut ax1 = tables::slew_axis();
    let mut ax2 = tables::load_axis(cell.load_max_ff)?;
    let (n1, n2) = (ax1.len(), ax2.len());
    let mut known: Vec<BTreeMap<(u64, u64), PointVals>> = vec![BTreeMap::new(); cases.len()];
    let mut rounds = 0;
    let (mut worst_ps, mut worst_pct);
    let mut worst_at = String::new();
    loop {
        rounds += 1;
        let mut pts: Vec<(f64, f64)> = Vec::new();
        for s in &ax1 {
            for l in &ax2 {
                pts.push((*s, *l));
            }
        }
        let cs = centres(&ax1, &ax2);
        pts.extend(cs.iter().map(|(_, _, x, y)| (*x, *y)));
        fill_points(ctx, cell, full, ports, pin, &cases, &pts, &mut known)?;
        let mut add1: Vec<f64> = Vec::new();
        let mut add2: Vec<f64> = Vec::new();
        worst_ps = 0.0f64;
        worst_pct = 0.0f64;
        let mut worst_ratio = 0.0f64;
        for (o, oe) in &arcs {
            let mut dvals = vec![vec![0.0; ax2.len()]; ax1.len()];
            let mut tvals = dvals.clone();
            for (i, s) in ax1.iter().enumerate() {
                for (j, l) in ax2.iter().enumerate() {
                    let (d, t, _) = slowest_at(&cases, &known, o, *oe, *s, *l)?;
                    dvals[i][j] = d;
                    tvals[i][j] = t;
                }
            }
            for (i, j, x, y) in &cs {
                let (d, t, _) = slowest_at(&cases, &known, o, *oe, *x, *y)?;
                let di = bilinear(&ax1, &ax2, &dvals, *x, *y)?;
                let ti = bilinear(&ax1, &ax2, &tvals, *x, *y)?;
                for (what, interp, sim) in [("delay", di, d), ("transition", ti, t)] {
                    let e = (interp - sim).abs();
                    worst_ps = worst_ps.max(e);
                    worst_pct = worst_pct.max(100.0 * e / sim.abs());
                    let r = e / tables::REFINE_PS.max(tables::REFINE_PCT / 100.0 * sim.abs());
                    if r > worst_ratio {
                        worst_ratio = r;
                        worst_at = format!("{o} {} {what} at {x} ps, {y} fF: {interp:.3} ps interpolated, {sim:.3} ps simulated", oe.name());
                    }
                    if misses(interp, sim) {
                        add1.push(0.5 * (ax1[*i] + ax1[i + 1]));
                        add2.push(0.5 * (ax2[*j] + ax2[j + 1]));
                    }
                }
            }
        }
        let before = (ax1.len(), ax2.len());
        for x in add1 {
            if ax1.len() < MAX_AXIS_POINTS {
                insert_sorted(&mut ax1, x);
            }
        }
        for y in add2 {
            if ax2.len() < MAX_AXIS_POINTS {
                insert_sorted(&mut ax2, y);
            }
        }
        if (ax1.len(), ax2.len()) == before {
            break;
        }
    }
    // Final tables and slowest states.
    let mut out = Vec::new();
    let mut slowest = Vec::new();
    for (o, oe) in &arcs {
        let mut dvals = vec![vec![0.0; ax2.len()]; ax1.len()];
        let mut tvals = dvals.clone();
        let mut sum_by_case: BTreeMap<usize, f64> = BTreeMap::new();
        for (i, s) in ax1.iter().enumerate() {
            for (j, l) in ax2.iter().enumerate() {
                let (d, t, _) = slowest_at(&cases, &known, o, *oe, *s, *l)?;
                dvals[i][j] = d;
                tvals[i][j] = t;
                for (ci, c) in cases.iter().enumerate() {
                    if c.outs.iter().any(|(oo, ee)| oo == o && ee == oe) {
                        *sum_by_case.entry(ci).or_insert(0.0) += known[ci][&pt_key(*s, *l)][o].0;
                    }
                }
            }
        }
        let ids: Vec<usize> = sum_by_case.keys().copied().collect();
        let sums: Vec<f64> = sum_by_case.values().copied().collect();
        let ci = ids[cells::argmax(&sums)?];
        slowest.push(Slowest {
            pin: pin.to_string(),
            output: o.clone(),
            output_edge: *oe,
            state: cells::state_label(&cases[ci].state),
        });
        out.push((
            o.clone(),
            *oe,
            Table { index_1: ax1.clone(), index_2: ax2.clone(), values: dvals },
            Table { index_1: ax1.clone(), index_2: ax2.clone(), values: tvals },
        ));
    }
    let refinement = Refinement {
        pin: pin.to_string(),
        added_slews: ax1.len() - n1,
        added_loads: ax2.len() - n2,
        slews_ps: ax1,
        loads_ff: ax2,
        rounds,
        worst_centre_ps: worst_ps,
        worst_centre_pct: worst_pct,
        worst_centre_at: worst_at,
    };
    Ok((out, slowest, refinement))
}

/// Method 3 rows over every pin, edge and state (sections 5.8, 5.9).
pub fn m3_rows(ctx: &Ctx, cell: &CellDef, full: &str, ports: &[String], grid: &[(f64, f64)]) -> Result<Vec<M3Row>> {
    let mctx = MatchCtx {
        setup: ctx.setup,
        steps: &ctx.steps.match_,
        pool: ctx.pool,
        netlist: ctx.netlist.clone(),
        driver: ctx.driver.clone(),
    };
    let outputs: Vec<String> = cell.outputs.iter().map(|o| o.pin.clone()).collect();
    let mut cases = Vec::new();
    let mut meta = Vec::new();
    for pin in &cell.inputs {
        for e in EDGES {
            for st in side_states(cell, pin) {
                meta.push((pin.clone(), e, cells::state_label(&st), cells::is_sensitizing(cell, pin, &st)?));
                cases.push(PinCase {
                    cell: full.to_string(),
                    ports: ports.to_vec(),
                    pin: pin.clone(),
                    state: st,
                    outputs: outputs.clone(),
                    edge: e,
                });
            }
        }
    }
    let caps = method3(&mctx, &cases, grid)?;
    Ok(meta
        .into_iter()
        .zip(caps)
        .map(|((pin, edge, state, sensitizing), caps_ff)| M3Row { pin, edge, state, sensitizing, caps_ff })
        .collect())
}

/// Written capacitance of a pin-edge (section 5.9; DR-3): the heaviest sensitizing state's
/// largest value over the grid; the range spans every state over the grid.
pub fn written(rows: &[M3Row], pin: &str, edge: Edge) -> Result<Written> {
    let mine: Vec<&M3Row> = rows.iter().filter(|r| r.pin == pin && r.edge == edge).collect();
    if mine.is_empty() {
        bail!("no method 3 rows for {pin} {}", edge.name());
    }
    let sens: Vec<&&M3Row> = mine.iter().filter(|r| r.sensitizing).collect();
    if sens.is_empty() {
        bail!("pin {pin} has no sensitizing state");
    }
    let maxes: Vec<f64> = sens.iter().map(|r| r.caps_ff.iter().cloned().fold(f64::NEG_INFINITY, f64::max)).collect();
    let h = cells::argmax(&maxes)?;
    let all: Vec<f64> = mine.iter().flat_map(|r| r.caps_ff.iter().copied()).collect();
    let lo = all[cells::argmin(&all)?];
    let hi = all[cells::argmax(&all)?];
    Ok(Written { pin: pin.to_string(), edge, heaviest_state: sens[h].state.clone(), value_ff: maxes[h], range_ff: (lo, hi) })
}

/// Method 3 over the grid and the written pin capacitances (section 5.9).
#[allow(clippy::type_complexity)]
pub fn pin_caps(ctx: &Ctx, cell: &CellDef, full: &str, ports: &[String]) -> Result<(Vec<InputPin>, Vec<(f64, f64)>, Vec<M3Row>, Vec<Written>)> {
    let grid = m3_grid(cell);
    let rows = m3_rows(ctx, cell, full, ports, &grid)?;
    let mut inputs = Vec::new();
    let mut wr = Vec::new();
    for pin in &cell.inputs {
        let r = written(&rows, pin, Edge::Rise)?;
        let f = written(&rows, pin, Edge::Fall)?;
        inputs.push(InputPin {
            name: pin.clone(),
            capacitance_ff: r.value_ff.max(f.value_ff),
            rise_capacitance_ff: r.value_ff,
            fall_capacitance_ff: f.value_ff,
            rise_capacitance_range_ff: r.range_ff,
            fall_capacitance_range_ff: f.range_ff,
        });
        wr.push(r);
        wr.push(f);
    }
    Ok((inputs, grid, rows, wr))
}

/// Characterise a cell: tables, method 3, the CellModel and its record.
pub fn characterise(ctx: &Ctx, cell: &CellDef, full: &str, ports: &[String], area_um2: f64, run_note: &str) -> Result<(CellModel, Record)> {
    let mut timings: BTreeMap<String, Vec<Timing>> = BTreeMap::new();
    let mut slowest = Vec::new();
    let mut refinement = Vec::new();
    for pin in &cell.inputs {
        let (tabs, sl, rf) = pin_tables(ctx, cell, full, ports, pin).with_context(|| format!("{full} pin {pin} tables"))?;
        slowest.extend(sl);
        refinement.push(rf);
        for o in &cell.outputs {
            let Some(sense) = cells::sense(cell, pin, &o.pin)? else { continue };
            let get = |oe: Edge| -> Result<(Table, Table)> {
                tabs.iter()
                    .find(|(oo, ee, _, _)| *oo == o.pin && *ee == oe)
                    .map(|(_, _, d, t)| (d.clone(), t.clone()))
                    .ok_or_else(|| anyhow!("{full}: no {} table for {pin} -> {}", oe.name(), o.pin))
            };
            let (cr, rt) = get(Edge::Rise)?;
            let (cf, ft) = get(Edge::Fall)?;
            timings.entry(o.pin.clone()).or_default().push(Timing {
                related_pin: pin.clone(),
                timing_sense: sense,
                cell_rise: cr,
                cell_fall: cf,
                rise_transition: rt,
                fall_transition: ft,
            });
        }
    }
    let (inputs, grid, rows, wr) = pin_caps(ctx, cell, full, ports)?;
    let mut outputs = Vec::new();
    for o in &cell.outputs {
        let t = timings.remove(&o.pin).ok_or_else(|| anyhow!("{full}: output {} has no timing arc", o.pin))?;
        outputs.push(OutputPin { name: o.pin.clone(), function: o.function.clone(), timings: t });
    }
    let model = CellModel {
        name: full.to_string(),
        area_um2,
        inputs,
        outputs,
        comments: vec![run_note.to_string()],
    };
    let record = Record { cell: full.to_string(), m3_grid: grid, m3: rows, written: wr, slowest, refinement };
    Ok((model, record))
}

/// Write the netlist file that the decks of a cell include: the cell and its driver.
pub fn write_netlist(dir: &Path, name: &str, texts: &[&str]) -> Result<PathBuf> {
    std::fs::create_dir_all(dir)?;
    let p = dir.join(format!("{name}.sp"));
    let mut s = format!("* ledger-farad: rewritten kit netlist for {name} (architecture, section 5.1)\n");
    for t in texts {
        s.push_str(t);
        s.push('\n');
    }
    std::fs::write(&p, s).with_context(|| format!("writing {}", p.display()))?;
    Ok(p)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(pin: &str, edge: Edge, state: &str, sens: bool, caps: &[f64]) -> M3Row {
        M3Row { pin: pin.into(), edge, state: state.into(), sensitizing: sens, caps_ff: caps.to_vec() }
    }

    #[test]
    fn heaviest_state_both_orders_and_range_over_all_states() {
        let a = row("A", Edge::Rise, "B=1", true, &[0.25, 0.26]);
        let b = row("A", Edge::Rise, "C=1", true, &[0.30, 0.28]);
        let n = row("A", Edge::Rise, "B=0", false, &[0.20, 0.40]);
        for rows in [vec![a.clone(), b.clone(), n.clone()], vec![b.clone(), a.clone(), n.clone()]] {
            let w = written(&rows, "A", Edge::Rise).unwrap();
            assert_eq!(w.heaviest_state, "C=1");
            assert_eq!(w.value_ff, 0.30);
            // a non-sensitizing state widens the range but never sets the written value
            assert_eq!(w.range_ff, (0.20, 0.40));
        }
        assert!(written(&[n.clone()], "A", Edge::Rise).is_err());
        assert!(written(&[a], "A", Edge::Fall).is_err());
    }

    #[test]
    fn slowest_state_both_orders() {
        // two sensitizing states moving Y fall; the slower one wins the delay, and the worse
        // transition is taken on its own
        let st = |b: bool| -> State { [("B".to_string(), b)].into_iter().collect() };
        let case = |b: bool| Case { state: st(b), edge: Edge::Rise, outs: vec![("Y".to_string(), Edge::Fall)] };
        let vals = |d: f64, t: f64| -> BTreeMap<(u64, u64), PointVals> {
            let mut pv = PointVals::new();
            pv.insert("Y".to_string(), (d, t));
            [(pt_key(5.0, 1.0), pv)].into_iter().collect()
        };
        let a = (case(false), vals(10.0, 30.0));
        let b = (case(true), vals(12.0, 20.0));
        for order in [vec![a.clone_pair(), b.clone_pair()], vec![b.clone_pair(), a.clone_pair()]] {
            let cases: Vec<Case> = order.iter().map(|x| x.0.clone()).collect();
            let known: Vec<_> = order.iter().map(|x| x.1.clone()).collect();
            let (d, t, ci) = slowest_at(&cases, &known, "Y", Edge::Fall, 5.0, 1.0).unwrap();
            assert_eq!(d, 12.0);
            assert_eq!(t, 30.0);
            assert_eq!(cases[ci].state, st(true));
        }
        // no case moves Y rise: an error, not a zero
        let cases = vec![a.0.clone()];
        assert!(slowest_at(&cases, &[a.1.clone()], "Y", Edge::Rise, 5.0, 1.0).is_err());
        // a point never simulated: an error
        assert!(slowest_at(&cases, &[a.1.clone()], "Y", Edge::Fall, 10.0, 1.0).is_err());
    }

    trait ClonePair {
        fn clone_pair(&self) -> Self;
    }
    impl ClonePair for (Case, BTreeMap<(u64, u64), PointVals>) {
        fn clone_pair(&self) -> Self {
            (self.0.clone(), self.1.clone())
        }
    }

    #[test]
    fn m3_grid_shape() {
        let c = crate::cells::parse_cells(
            "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{pin='Y',function='!A'}]\nload_max_ff=32.0\nunit_load_ff=2.0\nsettle_ps_per_ff=60.0\nbuilt=true\n",
        )
        .unwrap()
        .remove(0);
        let g = m3_grid(&c);
        assert_eq!(g.len(), 12);
        assert_eq!(g[0], (5.0, 1.0));
        assert_eq!(g[11], (320.0, 16.0));
    }
}
