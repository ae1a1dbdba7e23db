use super::study::{charge_row, shipped_of, written_of, CellStudy};
use crate::cells::{self, Edge, EDGES};
use crate::files::write_netlist;
use crate::kit::Flavour;
use crate::methods::delay_match::{cap_delays, curve_of, delay_curves, m3_grid, pin_delays, Counts, MatchContext, PinCase, M3_LOAD_UNITS};
use crate::methods::pins::PinMethods;
use crate::netlist::extract;
use crate::pool::Pool;
use crate::project::{header_of_file, project_setup, FlavourKit, Project};
use crate::sim::MatchPoint;
use crate::tolerance::{error_pct, ratio, DELAY_PCT, DELAY_PS};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

/// The driver's input slews of part 3, ps, and the load on the pin's outputs in unit loads.
pub const SLEWS_PS: [f64; 2] = [20.0, 80.0];
pub const LOAD_UNITS: f64 = 2.0;

/// The capacitances whose delays are compared with the pin's, in the report's order.
pub const KINDS: [&str; 4] = ["method 1", "method 2", "shipped", "written"];

/// One pin-edge at one slew: the capacitances asked, in the order of `KINDS`.
#[derive(Debug, Clone, PartialEq)]
pub struct Ask {
    pub pin: String,
    pub edge: Edge,
    pub slew_ps: f64,
    pub state: String,
    pub caps_ff: [f64; 4],
}

/// The driver's delay into the pin and into each capacitance of an ask.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayRow {
    pub flavour: Flavour,
    pub cell: String,
    pub written: bool,
    pub ask: Ask,
    pub load_ff: f64,
    pub pin_ps: f64,
    /// The delay curve's answer and the confirming run's, ps.
    pub curve_ps: [f64; 4],
    pub run_ps: [f64; 4],
}

impl DelayRow {
    pub fn label(&self) -> String {
        format!("{} {} {} at {} ps", self.cell, self.ask.pin, self.ask.edge.name(), self.ask.slew_ps)
    }

    /// Signed error of a capacitance's delay against the delay into the pin, %.
    pub fn error_pct(&self, kind: usize) -> Result<f64> {
        error_pct(self.run_ps[kind], self.pin_ps).with_context(|| self.label())
    }

    /// abs(delay - delay into the pin) over max(5 %, 2 ps).
    pub fn ratio(&self, kind: usize) -> f64 {
        ratio(self.run_ps[kind], self.pin_ps, self.pin_ps, DELAY_PCT, DELAY_PS)
    }
}

fn methods_of<'a>(c: &'a CellStudy, pin: &str, state: &str) -> Result<&'a PinMethods> {
    c.record
        .methods
        .iter()
        .find(|m| m.pin == pin && m.state == state)
        .ok_or_else(|| anyhow!("the record holds no methods 1 and 2 of pin {pin} in state {state}"))
}

/// The grid index of a part 3 point of a cell.
pub fn point_index(c: &CellStudy, slew_ps: f64) -> Result<usize> {
    let load = LOAD_UNITS * c.def.unit_load_ff;
    if !M3_LOAD_UNITS.contains(&LOAD_UNITS) {
        bail!("{LOAD_UNITS} unit loads is not a load of method 3's grid");
    }
    if c.record.m3_grid != m3_grid(&c.def) {
        bail!("{}: the record's method 3 grid is not cells.toml's", c.cell);
    }
    c.record
        .m3_grid
        .iter()
        .position(|(s, l)| *s == slew_ps && *l == load)
        .ok_or_else(|| anyhow!("{}: method 3's grid has no point at {slew_ps} ps, {load} fF", c.cell))
}

/// Every pin-edge of a cell at each slew of part 3, in the pin's heaviest state there: method 1's
/// free average and method 2's switching value at that slew in that state, the shipped value and
/// the written value.
pub fn asks(c: &CellStudy) -> Result<Vec<Ask>> {
    let run = || -> Result<Vec<Ask>> {
        let mut out = Vec::new();
        for pin in &c.def.inputs {
            for edge in EDGES {
                let w = written_of(&c.record, pin, edge)?;
                let shipped = shipped_of(&c.shipped, pin, edge)?;
                for slew in SLEWS_PS {
                    let i = point_index(c, slew)?;
                    let state = w.heaviest_states.get(i).ok_or_else(|| anyhow!("{pin} {} has no heaviest state at point {i}", edge.name()))?;
                    let m = methods_of(c, pin, state)?;
                    let caps_ff = [m.ac_free.average_ff, charge_row(m, edge, slew)?.switching_ff, shipped, w.value_ff];
                    out.push(Ask { pin: pin.clone(), edge, slew_ps: slew, state: state.clone(), caps_ff });
                }
            }
        }
        Ok(out)
    };
    run().with_context(|| c.cell.clone())
}

/// The driver's delay into each pin asked and into each of its capacitances, and the analyses
/// that gave them. The pin runs are
/// method 3's own decks over the whole grid, so a cache filled by `make lib` answers them; every
/// capacitor's delay comes from the shared curve of its (slew, edge) and is confirmed by one run.
pub fn cell_delays(p: &Project, pool: &Pool, fk: &FlavourKit, c: &CellStudy) -> Result<(Vec<DelayRow>, Counts)> {
    let run = || -> Result<(Vec<DelayRow>, Counts)> {
        let asked = asks(c)?;

        // netlists and set-up, as make lib writes them
        let header = header_of_file(&c.shipped_lib)?;
        let setup = project_setup(&p.kit, &header)?;
        let dut = extract(&fk.netlist, &c.cell)?;
        let texts: Vec<&str> = if c.cell == fk.driver { vec![&dut.text] } else { vec![&dut.text, &fk.driver_text] };
        let netlists = p.build().join("netlists");
        let context = MatchContext {
            setup: &setup,
            steps: &p.steps()?.match_,
            pool,
            netlist: write_netlist(&netlists, &c.cell, &texts)?,
            driver_netlist: write_netlist(&netlists, &fk.driver, &[&fk.driver_text])?,
            driver: fk.driver.clone(),
            counts: Default::default(),
        };

        // pin runs, one case per pin, edge and state
        let outputs: Vec<String> = c.def.outputs.iter().map(|o| o.pin.clone()).collect();
        let mut keys: BTreeMap<(String, Edge, String), usize> = BTreeMap::new();
        let mut cases = Vec::new();
        for a in &asked {
            let k = (a.pin.clone(), a.edge, a.state.clone());
            if keys.contains_key(&k) {
                continue;
            }
            let state = cells::side_states(&c.def, &a.pin)
                .into_iter()
                .find(|s| cells::state_label(s) == a.state)
                .ok_or_else(|| anyhow!("pin {} has no side state {}", a.pin, a.state))?;
            keys.insert(k, cases.len());
            cases.push(PinCase { cell: c.cell.clone(), ports: dut.ports.clone(), pin: a.pin.clone(), state, outputs: outputs.clone(), edge: a.edge });
        }
        let grid = m3_grid(&c.def);
        let pin_runs = pin_delays(&context, &cases, &grid)?;

        // curves, then one run per capacitor
        let pairs: Vec<(f64, Edge)> = SLEWS_PS.iter().flat_map(|s| EDGES.map(|e| (*s, e))).collect();
        let curves = delay_curves(&context, &pairs)?;
        let points: Vec<(Edge, MatchPoint)> =
            asked.iter().flat_map(|a| a.caps_ff.map(|c| (a.edge, MatchPoint { slew_ps: a.slew_ps, value_ff: c }))).collect();
        // decks split by count alone, never by the slots, so that the report is the same for any --jobs
        let ran = cap_delays(&context, &points, 1, |c| &mut c.confirmations)?;

        let mut out = Vec::new();
        for (n, a) in asked.iter().enumerate() {
            let i = point_index(c, a.slew_ps)?;
            let pin_s = pin_runs[keys[&(a.pin.clone(), a.edge, a.state.clone())]][i].0;
            let curve = curve_of(&curves, a.slew_ps, a.edge)?;
            let mut curve_ps = [0.0; 4];
            let mut run_ps = [0.0; 4];
            for k in 0..KINDS.len() {
                curve_ps[k] = 1e12 * curve.delay(a.caps_ff[k]).with_context(|| format!("{} {} {} at {} ps, {}", a.pin, a.edge.name(), a.state, a.slew_ps, KINDS[k]))?;
                run_ps[k] = 1e12 * ran[KINDS.len() * n + k];
            }
            if !(pin_s.is_finite() && run_ps.iter().all(|d| d.is_finite())) {
                bail!("{} {} at {} ps: a delay is not a number", a.pin, a.edge.name(), a.slew_ps);
            }
            out.push(DelayRow {
                flavour: c.flavour,
                cell: c.cell.clone(),
                written: c.written,
                ask: a.clone(),
                load_ff: grid[i].1,
                pin_ps: 1e12 * pin_s,
                curve_ps,
                run_ps,
            });
        }
        Ok((out, context.counts.get()))
    };
    run().with_context(|| format!("{}: the delays of part 3", c.cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::report::study::tests::study;

    #[test]
    fn the_capacitances_asked_at_each_point_by_hand() {
        // INVx1_R A rise at 20 ps: method 1 0.61535 fF free, method 2 0.61517 fF switching at
        // 20 ps, shipped 0.62 fF, written 0.44161 fF; at 80 ps method 2 gives 0.61551 fF
        let c = study("INVx1", 0.62);
        let a = asks(&c).unwrap();
        assert_eq!(a.len(), 4);
        assert_eq!((a[0].pin.as_str(), a[0].edge, a[0].slew_ps, a[0].state.as_str()), ("A", Edge::Rise, 20.0, "-"));
        let want = [0.615351, 0.615169, 0.62, 0.441609];
        for (got, want) in a[0].caps_ff.iter().zip(want) {
            assert!((got - want).abs() < 1e-6, "{:?}", a[0].caps_ff);
        }
        assert_eq!((a[1].edge, a[1].slew_ps), (Edge::Rise, 80.0));
        assert!((a[1].caps_ff[1] - 0.615512).abs() < 1e-6);
        assert_eq!((a[2].edge, a[2].slew_ps), (Edge::Fall, 20.0));
    }

    #[test]
    fn the_state_asked_is_the_heaviest_at_the_point() {
        // XNOR2xp5_R A rise is heaviest with B = 1 at 20 and 80 ps and with B = 0 at 320 ps
        let mut c = study("XNOR2xp5", 0.8);
        let state = |c: &CellStudy| asks(c).unwrap().into_iter().find(|a| a.pin == "A" && a.edge == Edge::Rise && a.slew_ps == 20.0).unwrap().state;
        assert_eq!(state(&c), "B=1");
        let i = point_index(&c, 20.0).unwrap();
        let w = c.record.written.iter_mut().find(|w| w.pin == "A" && w.edge == Edge::Rise).unwrap();
        w.heaviest_states[i] = "B=0".into();
        assert_eq!(state(&c), "B=0");
    }

    #[test]
    fn a_grid_without_the_point_fails() {
        let mut c = study("INVx1", 0.62);
        assert_eq!(point_index(&c, 20.0).unwrap(), 7);
        assert_eq!(point_index(&c, 80.0).unwrap(), 12);
        assert!(point_index(&c, 40.0).unwrap_err().to_string().contains("no point at 40 ps"));
        c.record.m3_grid[7].1 = 2.5;
        assert!(point_index(&c, 20.0).unwrap_err().to_string().contains("not cells.toml's"));
    }

    #[test]
    fn a_delay_error_just_past_the_band() {
        let row = |run: f64, pin: f64| DelayRow {
            flavour: Flavour::R,
            cell: "X".into(),
            written: true,
            ask: Ask { pin: "A".into(), edge: Edge::Rise, slew_ps: 20.0, state: "-".into(), caps_ff: [0.5; 4] },
            load_ff: 2.0,
            pin_ps: pin,
            curve_ps: [run; 4],
            run_ps: [run; 4],
        };
        // 20 ps: the 2 ps floor; 100 ps: 5 %
        assert!(row(22.01, 20.0).ratio(3) > 1.0 && row(21.99, 20.0).ratio(3) < 1.0);
        assert!(row(17.99, 20.0).ratio(3) > 1.0);
        assert!(row(105.01, 100.0).ratio(3) > 1.0 && row(104.99, 100.0).ratio(3) < 1.0);
        assert!((row(22.0, 20.0).error_pct(3).unwrap() - 10.0).abs() < 1e-9);
        assert!(row(1.0, 0.0).error_pct(3).is_err());
    }
}
