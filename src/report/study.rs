use crate::build::{model_of, Record, Written};
use crate::cells::{self, CellDef, Edge, EDGES};
use crate::kit::Flavour;
use crate::liberty::header::ShippedPin;
use crate::methods::ac::Summary;
use crate::methods::pins::{ChargeRow, PinMethods, CHARGE_SLEWS_PS};
use crate::tolerance::{error_pct, ratio, CAP_FF, CAP_PCT};
use anyhow::{anyhow, bail, Context, Result};
use std::path::PathBuf;

/// One characterised cell of a flavour: its committed record and the shipped pins.
#[derive(Debug, Clone)]
pub struct CellStudy {
    pub flavour: Flavour,
    pub def: CellDef,
    pub cell: String,
    /// In the merged library; a left-out cell is characterised but not written.
    pub written: bool,
    pub record: Record,
    /// blake3 of the record file, its first 16 hex digits.
    pub record_hash: String,
    /// The shipped Liberty file that holds the cell, and its input pins.
    pub shipped_lib: PathBuf,
    pub shipped: Vec<ShippedPin>,
}

/// Methods 1, 2 and 3 and the shipped value of one pin-edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PinEdge {
    pub flavour: Flavour,
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub written: bool,
    /// The state of methods 1 and 2: the greatest method 2 switching value at the slowest slew.
    pub state: String,
    pub m1_free: f64,
    pub m1_held: f64,
    /// Least and greatest over method 2's slews.
    pub m2_switching: (f64, f64),
    pub m2_held: (f64, f64),
    /// Method 2 at the slowest slew: switching, held, and the Miller part.
    pub m2_slow: f64,
    pub m2_slow_held: f64,
    pub miller_ff: f64,
    pub m3_value: f64,
    pub m3_range: (f64, f64),
    /// Least and greatest of E(p), method 3 of the heaviest state, over the grid.
    pub m3_spread: (f64, f64),
    pub shipped: f64,
}

/// Method 2's slowest slew, the nearest to quasi-static.
pub fn slowest_slew() -> f64 {
    CHARGE_SLEWS_PS.iter().cloned().fold(f64::NEG_INFINITY, f64::max)
}

/// The share of the switching value that is the Miller part, %.
pub fn miller_share(miller_ff: f64, switching_ff: f64) -> Result<f64> {
    if !(switching_ff > 0.0 && miller_ff.is_finite()) {
        bail!("a Miller part of {miller_ff} fF against a switching value of {switching_ff} fF has no share");
    }
    Ok(100.0 * miller_ff / switching_ff)
}

impl PinEdge {
    pub fn miller_share(&self) -> Result<f64> {
        miller_share(self.miller_ff, self.m2_slow)
    }

    pub fn label(&self) -> String {
        format!("{} {} {}", self.cell, self.pin, self.edge.name())
    }

    /// Method 1's, 2's and 3's values as compared: the free swing average, the switching value at
    /// the slowest slew, and the written value.
    pub fn method_value(&self, method: usize) -> f64 {
        match method {
            1 => self.m1_free,
            2 => self.m2_slow,
            _ => self.m3_value,
        }
    }

    /// Signed error of a method against the shipped value, %.
    pub fn against_shipped(&self, method: usize) -> Result<f64> {
        error_pct(self.method_value(method), self.shipped).with_context(|| self.label())
    }

    /// Signed error of method 1 or 2 against method 3's written value, %.
    pub fn against_method3(&self, method: usize) -> Result<f64> {
        error_pct(self.method_value(method), self.m3_value).with_context(|| self.label())
    }

    /// Whether method 1 or 2 lies within max(5 %, 0.05 fF) of method 3's written value.
    pub fn near_method3(&self, method: usize) -> bool {
        ratio(self.method_value(method), self.m3_value, self.m3_value, CAP_PCT, CAP_FF) <= 1.0
    }
}

pub fn charge_row(m: &PinMethods, edge: Edge, slew_ps: f64) -> Result<&ChargeRow> {
    let rows: Vec<&ChargeRow> = m.charge.iter().filter(|c| c.edge == edge && c.slew_ps == slew_ps).collect();
    match rows.as_slice() {
        [r] => Ok(r),
        [] => bail!("pin {} ({}) has no method 2 row at {} ps, {}", m.pin, m.state, slew_ps, edge.name()),
        _ => bail!("pin {} ({}) has {} method 2 rows at {} ps, {}", m.pin, m.state, rows.len(), slew_ps, edge.name()),
    }
}

/// Method 1 held at the levels before the edge.
pub fn held(m: &PinMethods, edge: Edge) -> &Summary {
    match edge {
        Edge::Rise => &m.ac_held_rise,
        Edge::Fall => &m.ac_held_fall,
    }
}

pub fn written_of<'a>(rec: &'a Record, pin: &str, edge: Edge) -> Result<&'a Written> {
    rec.written
        .iter()
        .find(|w| w.pin == pin && w.edge == edge)
        .ok_or_else(|| anyhow!("the record has no written value of {pin} {}", edge.name()))
}

/// The shipped capacitance of a pin-edge: rise_capacitance or fall_capacitance.
pub fn shipped_of(shipped: &[ShippedPin], pin: &str, edge: Edge) -> Result<f64> {
    let s = shipped.iter().find(|s| s.pin == pin).ok_or_else(|| anyhow!("the shipped cell has no pin {pin}"))?;
    let v = match edge {
        Edge::Rise => s.rise_capacitance,
        Edge::Fall => s.fall_capacitance,
    };
    v.ok_or_else(|| anyhow!("the shipped pin {pin} has no {}_capacitance", edge.name()))
}

/// Every pin-edge of a cell, in cells.toml's pin order, rise first. The record passes the
/// merge's own reading first (grid, rule, written values), so a record the merge refuses is
/// refused here by the same words.
pub fn pin_edges(c: &CellStudy) -> Result<Vec<PinEdge>> {
    let run = || -> Result<Vec<PinEdge>> {
        model_of(&c.record, &c.def)?;
        let slow = slowest_slew();
        let mut out = Vec::new();
        for pin in &c.def.inputs {
            let states: Vec<&PinMethods> = c.record.methods.iter().filter(|m| &m.pin == pin).collect();
            if states.is_empty() {
                bail!("the record holds no methods 1 and 2 of pin {pin}");
            }
            for edge in EDGES {
                let slow_switching: Vec<f64> =
                    states.iter().map(|m| charge_row(m, edge, slow).map(|r| r.switching_ff)).collect::<Result<_>>()?;
                let m = states[cells::argmax(&slow_switching)?];
                let rows: Vec<&ChargeRow> = CHARGE_SLEWS_PS.iter().map(|s| charge_row(m, edge, *s)).collect::<Result<_>>()?;
                let switching: Vec<f64> = rows.iter().map(|r| r.switching_ff).collect();
                let held_values: Vec<f64> = rows.iter().map(|r| r.held_ff).collect();
                let slow_row = charge_row(m, edge, slow)?;
                let w = written_of(&c.record, pin, edge)?;
                out.push(PinEdge {
                    flavour: c.flavour,
                    cell: c.cell.clone(),
                    pin: pin.clone(),
                    edge,
                    written: c.written,
                    state: m.state.clone(),
                    m1_free: m.ac_free.average_ff,
                    m1_held: held(m, edge).average_ff,
                    m2_switching: cells::least_and_greatest(&switching)?,
                    m2_held: cells::least_and_greatest(&held_values)?,
                    m2_slow: slow_row.switching_ff,
                    m2_slow_held: slow_row.held_ff,
                    miller_ff: slow_row.switching_ff - slow_row.held_ff,
                    m3_value: w.value_ff,
                    m3_range: w.range_ff,
                    m3_spread: cells::least_and_greatest(&w.heaviest_ff)?,
                    shipped: shipped_of(&c.shipped, pin, edge)?,
                });
            }
        }
        Ok(out)
    };
    run().with_context(|| c.cell.clone())
}

/// The median of the absolute values and the worst signed value with its label, largest
/// magnitude first found on a tie.
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub count: usize,
    pub median_abs: f64,
    pub worst: f64,
    pub worst_at: String,
    pub worst_index: usize,
}

pub fn spread(values: &[(String, f64)]) -> Result<Spread> {
    if values.is_empty() {
        bail!("no values to summarise");
    }
    let abs: Vec<f64> = values.iter().map(|(_, v)| v.abs()).collect();
    let median_abs = crate::tolerance::median(&abs)?;
    let i = cells::argmax(&abs)?;
    Ok(Spread { count: values.len(), median_abs, worst: values[i].1, worst_at: values[i].0.clone(), worst_index: i })
}

/// Method 1 and method 2 of one pin, state and edge that measure one quantity, beyond
/// max(5 %, 0.05 fF) of method 2's value.
#[derive(Debug, Clone, PartialEq)]
pub struct Disagreement {
    pub label: String,
    pub what: &'static str,
    pub method1: f64,
    pub method2: f64,
    pub ratio: f64,
}

/// Method 1 unloaded against method 2 switching at the slowest slew, and method 1 held against
/// method 2 held there, over every pin, state and edge of a record. Returns the pairs compared
/// and those beyond the band.
pub fn disagreements(c: &CellStudy) -> Result<(usize, Vec<Disagreement>)> {
    let slow = slowest_slew();
    let mut compared = 0;
    let mut out = Vec::new();
    for m in &c.record.methods {
        for edge in EDGES {
            let row = charge_row(m, edge, slow).with_context(|| c.cell.clone())?;
            let label = format!("{} {} {} ({})", c.cell, m.pin, edge.name(), m.state);
            for (what, m1, m2) in [("free against switching", m.ac_free.average_ff, row.switching_ff), ("held against held", held(m, edge).average_ff, row.held_ff)] {
                compared += 1;
                let r = ratio(m1, m2, m2, CAP_PCT, CAP_FF);
                if !r.is_finite() {
                    bail!("{label}: method 1 {m1} fF against method 2 {m2} fF gives no ratio");
                }
                if r > 1.0 {
                    out.push(Disagreement { label: label.clone(), what, method1: m1, method2: m2, ratio: r });
                }
            }
        }
    }
    Ok((compared, out))
}

/// One method 2 Miller share: pin, state, edge and slew of a record.
#[derive(Debug, Clone, PartialEq)]
pub struct MillerPoint {
    pub flavour: Flavour,
    pub cell: String,
    pub pin: String,
    pub state: String,
    pub edge: Edge,
    pub slew_ps: f64,
    pub share: f64,
}

pub fn miller_points(c: &CellStudy) -> Result<Vec<MillerPoint>> {
    let mut out = Vec::new();
    for m in &c.record.methods {
        for r in &m.charge {
            out.push(MillerPoint {
                flavour: c.flavour,
                cell: c.cell.clone(),
                pin: m.pin.clone(),
                state: m.state.clone(),
                edge: r.edge,
                slew_ps: r.slew_ps,
                share: miller_share(r.miller_ff, r.switching_ff).with_context(|| format!("{} {} ({})", c.cell, m.pin, m.state))?,
            });
        }
    }
    Ok(out)
}

/// The outputs of a cell that move in the pin's own direction in a state: the outputs whose
/// held run keeps them still while the pin moves with them.
pub fn following_outputs(def: &CellDef, pin: &str, state: &str, edge: Edge) -> Result<Vec<String>> {
    let st = cells::side_states(def, pin)
        .into_iter()
        .find(|s| cells::state_label(s) == state)
        .ok_or_else(|| anyhow!("{}: pin {pin} has no side state {state}", def.kind))?;
    Ok(cells::responses(def, pin, &st, edge)?.into_iter().filter(|r| r.edge == Some(edge)).map(|r| r.output).collect())
}

/// The least and the greatest Miller share among points, the first on a tie.
pub fn least_share<'a>(points: &[&'a MillerPoint]) -> Result<&'a MillerPoint> {
    let shares: Vec<f64> = points.iter().map(|m| m.share).collect();
    Ok(points[cells::argmin(&shares)?])
}

pub fn greatest_share<'a>(points: &[&'a MillerPoint]) -> Result<&'a MillerPoint> {
    let shares: Vec<f64> = points.iter().map(|m| m.share).collect();
    Ok(points[cells::argmax(&shares)?])
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::build::read_record;
    use crate::cells::read_cells;
    use std::path::Path;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    /// A committed record of flavour R with shipped values set to `shipped` fF on every pin-edge.
    pub(crate) fn study(kind: &str, shipped: f64) -> CellStudy {
        let cell = format!("{kind}_ASAP7_75t_R");
        let def = read_cells(&root().join("cells.toml")).unwrap().into_iter().find(|c| c.kind == kind).unwrap();
        let record = read_record(&root().join(format!("lib/tt/cells/{cell}.json"))).unwrap();
        let pins = def
            .inputs
            .iter()
            .map(|p| ShippedPin { pin: p.clone(), capacitance: shipped, rise_capacitance: Some(shipped), fall_capacitance: Some(shipped) })
            .collect();
        CellStudy { flavour: Flavour::R, def, cell, written: true, record, record_hash: String::new(), shipped_lib: PathBuf::new(), shipped: pins }
    }

    #[test]
    fn the_miller_part_and_its_share_by_hand() {
        // INVx1_R A rise at 320 ps: 0.61499 fF switching less 0.44967 fF held is 0.16532 fF, 26.88 %
        let c = study("INVx1", 0.62);
        let e = &pin_edges(&c).unwrap()[0];
        assert_eq!((e.pin.as_str(), e.edge), ("A", Edge::Rise));
        assert!((e.miller_ff - 0.16532).abs() < 1e-5, "{}", e.miller_ff);
        assert!((e.miller_share().unwrap() - 26.882).abs() < 1e-2, "{}", e.miller_share().unwrap());
        assert!((miller_share(0.0744, 0.3322).unwrap() - 22.396).abs() < 1e-3);
        assert!(miller_share(-0.0095, 0.7908).unwrap() < 0.0);
        assert!(miller_share(0.1, 0.0).is_err());
        assert!(miller_share(f64::NAN, 0.5).is_err());

        // least and greatest over the slews: held 0.44967 at 320 ps up to 0.44996 at 80 ps
        assert!((e.m2_held.0 - 0.449667).abs() < 1e-6 && (e.m2_held.1 - 0.449959).abs() < 1e-6);
        assert!((e.m2_switching.0 - 0.614888).abs() < 1e-6 && (e.m2_switching.1 - 0.615512).abs() < 1e-6);
    }

    #[test]
    fn errors_against_the_shipped_value_and_method_3_by_hand() {
        // method 1 0.61535 fF and the written 0.44161 fF against 0.62 fF shipped
        let c = study("INVx1", 0.62);
        let e = &pin_edges(&c).unwrap()[0];
        assert!((e.against_shipped(1).unwrap() + 0.750).abs() < 1e-3, "{}", e.against_shipped(1).unwrap());
        assert!((e.against_shipped(3).unwrap() + 28.773).abs() < 1e-3, "{}", e.against_shipped(3).unwrap());
        // method 1 against the written value: 0.61535 / 0.44161 - 1
        assert!((e.against_method3(1).unwrap() - 39.34).abs() < 1e-2, "{}", e.against_method3(1).unwrap());
        assert!(!e.near_method3(1));
    }

    #[test]
    fn the_state_of_methods_1_and_2_is_the_greatest_switching_in_either_order() {
        // XNOR2xp5_R B fall: 0.82881 fF with A = 0 against 0.78913 fF with A = 1, at 320 ps
        let mut c = study("XNOR2xp5", 0.8);
        let pick = |c: &CellStudy| pin_edges(c).unwrap().into_iter().find(|e| e.pin == "B" && e.edge == Edge::Fall).unwrap().state;
        assert_eq!(pick(&c), "A=0");
        c.record.methods.reverse();
        assert_eq!(pick(&c), "A=0");

        // raise A = 1 above A = 0, in both orders
        for m in c.record.methods.iter_mut().filter(|m| m.pin == "B" && m.state == "A=1") {
            for r in m.charge.iter_mut() {
                r.switching_ff += 0.05;
            }
        }
        assert_eq!(pick(&c), "A=1");
        c.record.methods.reverse();
        assert_eq!(pick(&c), "A=1");
    }

    #[test]
    fn median_and_worst_in_both_orders() {
        let v = |x: &[(&str, f64)]| x.iter().map(|(l, v)| (l.to_string(), *v)).collect::<Vec<_>>();
        let a = spread(&v(&[("a", 1.0), ("b", -3.0), ("c", 2.0)])).unwrap();
        let b = spread(&v(&[("c", 2.0), ("b", -3.0), ("a", 1.0)])).unwrap();
        for s in [&a, &b] {
            assert_eq!((s.count, s.median_abs, s.worst, s.worst_at.as_str(), s.worst_index), (3, 2.0, -3.0, "b", 1));
        }
        let even = spread(&v(&[("a", 4.0), ("b", -1.0), ("c", 2.0), ("d", -3.0)])).unwrap();
        assert_eq!((even.median_abs, even.worst_at.as_str()), (2.5, "a"));
        assert!(spread(&[]).is_err());
        assert!(spread(&v(&[("a", f64::NAN)])).is_err());
    }

    #[test]
    fn least_and_greatest_share_in_both_orders() {
        let point = |share: f64, pin: &str| MillerPoint {
            flavour: Flavour::R,
            cell: "X".into(),
            pin: pin.into(),
            state: "-".into(),
            edge: Edge::Rise,
            slew_ps: 20.0,
            share,
        };
        let (a, b) = (point(-1.2, "a"), point(29.1, "b"));
        assert_eq!(least_share(&[&a, &b]).unwrap().pin, "a");
        assert_eq!(least_share(&[&b, &a]).unwrap().pin, "a");
        assert_eq!(greatest_share(&[&a, &b]).unwrap().pin, "b");
        assert_eq!(greatest_share(&[&b, &a]).unwrap().pin, "b");
        assert!(least_share(&[]).is_err());
    }

    #[test]
    fn a_disagreement_just_past_the_band_on_either_side() {
        // INVx1_R A rise at 320 ps switches 0.61499 fF; 5 % of it is 0.0307 fF, so the 0.05 fF
        // floor sets the band
        let base = study("INVx1", 0.62);
        assert_eq!(disagreements(&base).unwrap(), (4, vec![]));
        let switching = charge_row(&base.record.methods[0], Edge::Rise, 320.0).unwrap().switching_ff;
        for (offset, found) in [(0.0501, 1), (0.0499, 0), (-0.0501, 1), (-0.0499, 0)] {
            let mut c = base.clone();
            c.record.methods[0].ac_free.average_ff = switching + offset;
            let (_, d) = disagreements(&c).unwrap();
            let rise: Vec<&Disagreement> = d.iter().filter(|d| d.label.contains(" rise ")).collect();
            assert_eq!(rise.len(), found, "offset {offset}: {d:?}");
        }

        // held against held
        let mut c = base.clone();
        let held = charge_row(&c.record.methods[0], Edge::Fall, 320.0).unwrap().held_ff;
        c.record.methods[0].ac_held_fall.average_ff = held - 0.0501;
        let (_, d) = disagreements(&c).unwrap();
        assert_eq!(d.len(), 1);
        assert_eq!(d[0].what, "held against held");
        assert!(d[0].label.contains(" fall "));
    }

    #[test]
    fn a_record_without_methods_or_a_pin_fails_naming_the_cell() {
        let mut c = study("NAND2xp33", 0.35);
        c.record.methods.clear();
        let message = format!("{:#}", pin_edges(&c).unwrap_err());
        assert!(message.contains("NAND2xp33_ASAP7_75t_R") && message.contains("no methods 1 and 2 of pin A"), "{message}");

        let mut c = study("NAND2xp33", 0.35);
        c.shipped.retain(|s| s.pin != "B");
        let message = format!("{:#}", pin_edges(&c).unwrap_err());
        assert!(message.contains("NAND2xp33_ASAP7_75t_R") && message.contains("no pin B"), "{message}");

        let mut c = study("NAND2xp33", 0.35);
        c.shipped[0].fall_capacitance = None;
        let message = format!("{:#}", pin_edges(&c).unwrap_err());
        assert!(message.contains("NAND2xp33_ASAP7_75t_R") && message.contains("no fall_capacitance"), "{message}");

        let mut c = study("NAND2xp33", 0.35);
        c.record.methods[0].charge.retain(|r| r.slew_ps != 320.0);
        let message = format!("{:#}", pin_edges(&c).unwrap_err());
        assert!(message.contains("NAND2xp33_ASAP7_75t_R") && message.contains("no method 2 row at 320 ps"), "{message}");
    }

    #[test]
    fn an_output_follows_the_pin_only_where_the_function_says() {
        let cells = read_cells(&root().join("cells.toml")).unwrap();
        let xnor = cells.iter().find(|c| c.kind == "XNOR2xp5").unwrap();
        assert_eq!(following_outputs(xnor, "B", "A=1", Edge::Fall).unwrap(), ["Y"]);
        assert!(following_outputs(xnor, "B", "A=0", Edge::Fall).unwrap().is_empty());
        let nand = cells.iter().find(|c| c.kind == "NAND2xp33").unwrap();
        assert!(following_outputs(nand, "A", "B=1", Edge::Rise).unwrap().is_empty());
        assert!(following_outputs(nand, "A", "B=2", Edge::Rise).is_err());
    }
}
