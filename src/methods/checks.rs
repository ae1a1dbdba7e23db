use super::ac::{self, AcJob};
use super::charge::ChargeJob;
use super::pins::PinMethods;
use super::findings::Finding;
use super::{Mode, PinCircuit};
use crate::cells::{self, CellDef, Edge, EDGES};
use crate::pool::Pool;
use crate::sim::{Setup, StepTable};
use anyhow::{anyhow, bail, Result};
use std::path::Path;

/// Method 1's three curves of a pin state, free and held before each edge: each resolved, or a
/// miss named with its last two swing averages.
pub fn curves_resolved(cell: &str, m: &PinMethods) -> Vec<Finding> {
    [("free", &m.ac_free), ("held rise", &m.ac_held_rise), ("held fall", &m.ac_held_fall)]
        .into_iter()
        .map(|(mode, s)| {
            let before = match s.previous_average_ff {
                Some(x) => format!("{x:.4} fF the round before"),
                None => "no round before".to_string(),
            };
            Finding {
                check: format!("cv resolved {cell} {} {} {mode}", m.pin, m.state),
                detail: format!("{} points, swing average {:.4} fF, {before}", s.points, s.average_ff),
                pass: s.resolved,
            }
        })
        .collect()
}

/// A record's methods must hold each sensitizing state of every input pin once, and no other.
pub fn methods_cover(cell: &CellDef, full: &str, methods: &[PinMethods]) -> Result<()> {
    let mut want = Vec::new();
    for pin in &cell.inputs {
        for state in cells::side_states(cell, pin) {
            if cells::is_sensitizing(cell, pin, &state)? {
                want.push((pin.clone(), cells::state_label(&state)));
            }
        }
    }
    let mut have: Vec<(String, String)> = methods.iter().map(|m| (m.pin.clone(), m.state.clone())).collect();
    for (k, h) in have.iter().enumerate() {
        if have[..k].contains(h) {
            bail!("{full}: the record holds methods 1 and 2 of pin {} side {} twice", h.0, h.1);
        }
    }
    if let Some((pin, state)) = want.iter().find(|w| !have.contains(w)) {
        bail!("{full}: the record holds no methods 1 and 2 of pin {pin} side {state}: run make lib");
    }
    have.retain(|h| !want.contains(h));
    if let Some((pin, state)) = have.first() {
        bail!("{full}: the record holds methods 1 and 2 of pin {pin} side {state}, which is not a sensitizing state");
    }
    Ok(())
}

/// Method 2 at the slowest slew against method 1's swing average with the outputs free.
pub const QUASI_STATIC_PCT: f64 = 2.0;

/// Method 1 of the 1 fF capacitor fixture, at every bias.
pub const CAPACITOR_PCT: f64 = 0.5;

/// The value furthest from `expected`, as its index and its distance in % of `expected`.
pub fn furthest(values: &[f64], expected: f64) -> Result<(usize, f64)> {
    if values.is_empty() || !(expected.is_finite() && expected != 0.0) {
        bail!("no values, or an expected value of {expected}");
    }
    let mut best = (0, -1.0);
    for (k, v) in values.iter().enumerate() {
        if !v.is_finite() {
            bail!("value {k} is not finite");
        }
        let off = ((v - expected) / expected).abs() * 100.0;
        if off > best.1 {
            best = (k, off);
        }
    }
    Ok(best)
}

/// Method 1 of tests/cases/methods/capacitor.sp (1 fF from A to VSS) at every bias point.
pub fn ac_capacitor(pool: &Pool, setup: &Setup, root: &Path) -> Result<Finding> {
    let circuit = super::fixtures::fixture(root, "methods/capacitor.sp", "CAPACITOR_1F")?;
    let job = AcJob { circuit, mode: Mode::Switching, frequency_hz: ac::FREQUENCY_HZ };
    let curve = ac::curves(pool, setup, &[job])?.remove(0);
    let (k, off) = furthest(&curve.cap_ff, 1.0)?;
    Ok(Finding {
        check: "method 1 on a 1 fF capacitor".into(),
        detail: format!(
            "{} bias points, furthest {:.5} fF at {:.3} V, off {:.3} % (limit {CAPACITOR_PCT} %)",
            curve.cap_ff.len(),
            curve.cap_ff[k],
            curve.bias_v[k],
            off
        ),
        pass: off <= CAPACITOR_PCT,
    })
}

/// The inverter pair against the lone inverter, and the pair held at Y alone against it switching.
pub const PAIR_PCT: f64 = 1.0;

/// Slew of the inverter pair's runs, ps.
pub const PAIR_SLEW_PS: f64 = 20.0;

/// Method 2 of an INV -> INV pair against the answers worked out from the lone inverter. Its
/// first stage is the inverter, whose output swings rail to rail whatever loads it, so switching
/// the pair draws what the inverter draws, and with the inner node M and Y clamped it draws what
/// the inverter draws held. Clamping Y alone leaves the first stage switching, so the pair held
/// at Y alone should draw what it draws switching: the second finding.
pub fn inverter_pair(pool: &Pool, setup: &Setup, steps: &StepTable, pair: &PinCircuit, inverter: &PinMethods) -> Result<[Finding; 2]> {
    let levels = super::held::levels(pool, setup, std::slice::from_ref(pair))?.remove(0);
    let mut only_y = pair.clone();
    only_y.held = vec!["Y".to_string()];
    let only_y_levels = super::held::levels(pool, setup, std::slice::from_ref(&only_y))?.remove(0);

    let mut jobs = Vec::new();
    for edge in EDGES {
        for (circuit, mode) in [(pair, Mode::Switching), (pair, levels.held(edge)), (&only_y, only_y_levels.held(edge))] {
            jobs.push(ChargeJob { circuit: circuit.clone(), mode, edge, slews_ps: vec![PAIR_SLEW_PS], settle_ps: 200.0 });
        }
    }
    let answers = super::charge::charges(pool, setup, steps, &jobs)?;
    let measured: Vec<[f64; 3]> = (0..EDGES.len()).map(|e| [answers[e * 3][0].cap_ff, answers[e * 3 + 1][0].cap_ff, answers[e * 3 + 2][0].cap_ff]).collect();
    pair_findings(&measured, inverter)
}

/// The two findings of the inverter pair from its switching, held and held-at-Y-alone values in
/// fF, one triple an edge in the order of EDGES.
pub fn pair_findings(measured: &[[f64; 3]], inverter: &PinMethods) -> Result<[Finding; 2]> {
    if measured.len() != EDGES.len() {
        bail!("inverter pair: {} edges measured", measured.len());
    }
    let mut worst = [0.0f64; 2];
    let mut parts: [Vec<String>; 2] = [Vec::new(), Vec::new()];
    for (edge, [switching, held, held_y]) in EDGES.iter().zip(measured) {
        let row = inverter
            .charge
            .iter()
            .find(|r| r.edge == *edge && r.slew_ps == PAIR_SLEW_PS)
            .ok_or_else(|| anyhow!("the inverter has no {} row at {PAIR_SLEW_PS} ps", edge.name()))?;
        for (k, label, got, want) in [(0, "switching", *switching, row.switching_ff), (0, "held", *held, row.held_ff), (1, "held at Y alone", *held_y, *switching)] {
            let off = ((got - want) / want).abs() * 100.0;
            if !off.is_finite() {
                bail!("inverter pair {} {label}: {got} fF against {want} fF", edge.name());
            }
            worst[k] = worst[k].max(off);
            parts[k].push(format!("{} {label} {got:.4} fF, expected {want:.4} fF, off {off:.2} %", edge.name()));
        }
    }
    let finding = |k: usize, check: String| Finding {
        check,
        detail: format!("{} at {PAIR_SLEW_PS} ps (limit {PAIR_PCT} %)", parts[k].join("; ")),
        pass: worst[k] <= PAIR_PCT,
    };
    Ok([finding(0, format!("inverter pair {}", inverter.pin)), finding(1, format!("inverter pair held at Y alone {}", inverter.pin))])
}

/// The row of `edge` at the slowest slew.
fn slowest_row(m: &PinMethods, edge: Edge) -> Result<&super::pins::ChargeRow> {
    let mut best: Option<&super::pins::ChargeRow> = None;
    for row in m.charge.iter().filter(|r| r.edge == edge) {
        if best.is_none_or(|b| row.slew_ps > b.slew_ps) {
            best = Some(row);
        }
    }
    best.ok_or_else(|| anyhow!("pin {} state {}: no {} charge row", m.pin, m.state, edge.name()))
}

/// Per edge: abs(method 2 switching at the slowest slew - method 1 free average) / method 1, in %.
pub fn quasi_static(cell: &str, m: &PinMethods) -> Result<Vec<Finding>> {
    let ac = m.ac_free.average_ff;
    if !(ac > 0.0 && ac.is_finite()) {
        bail!("{cell} pin {} state {}: method 1 average {ac} fF", m.pin, m.state);
    }
    let mut out = Vec::new();
    for edge in EDGES {
        let row = slowest_row(m, edge)?;
        let off = (row.switching_ff - ac).abs() / ac * 100.0;
        out.push(Finding {
            check: format!("quasi-static {cell} {} {} {}", m.pin, m.state, edge.name()),
            detail: format!(
                "method 2 at {} ps {:.4} fF, method 1 swing average {:.4} fF, off {:.2} % (limit {QUASI_STATIC_PCT} %)",
                row.slew_ps, row.switching_ff, ac, off
            ),
            pass: off <= QUASI_STATIC_PCT,
        });
    }
    Ok(out)
}

/// The least Miller part over the edges and slews, which must be above zero.
pub fn miller_above_zero(cell: &str, m: &PinMethods) -> Result<Finding> {
    let least = m
        .charge
        .iter()
        .min_by(|a, b| a.miller_ff.total_cmp(&b.miller_ff))
        .ok_or_else(|| anyhow!("{cell} pin {}: no charge row", m.pin))?;
    if !least.miller_ff.is_finite() {
        bail!("{cell} pin {}: Miller part not finite", m.pin);
    }
    Ok(Finding {
        check: format!("miller above zero {cell} {} {}", m.pin, m.state),
        detail: format!(
            "least Miller part {:.4} fF ({} at {} ps: switching {:.4}, held {:.4} fF)",
            least.miller_ff,
            least.edge.name(),
            least.slew_ps,
            least.switching_ff,
            least.held_ff
        ),
        pass: least.miller_ff > 0.0,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::methods::findings::pending_key;
    use crate::methods::ac::Summary;
    use crate::methods::pins::ChargeRow;

    fn summary(average: f64) -> Summary {
        Summary { average_ff: average, previous_average_ff: Some(average), min_ff: average, max_ff: average, bias_at_max_v: 0.0, points: 29, resolved: true }
    }

    fn row(edge: Edge, slew: f64, switching: f64, held: f64) -> ChargeRow {
        ChargeRow { edge, slew_ps: slew, switching_ff: switching, held_ff: held, miller_ff: switching - held }
    }

    fn methods(rows: Vec<ChargeRow>, average: f64) -> PinMethods {
        PinMethods {
            pin: "A".into(),
            state: "B=1".into(),
            held_nodes: vec!["Y".into()],
            ac_free: summary(average),
            ac_held_rise: summary(average),
            ac_held_fall: summary(average),
            charge: rows,
        }
    }

    #[test]
    fn inverter_pair_limits_in_either_edge() {
        let inverter = methods(vec![row(Edge::Rise, 20.0, 0.6, 0.45), row(Edge::Fall, 20.0, 0.6, 0.44)], 0.6);
        let [pair, only_y] = pair_findings(&[[0.6059, 0.4456, 0.6], [0.5941, 0.4357, 0.6]], &inverter).unwrap();
        assert!(pair.pass && only_y.pass, "{pair:?} {only_y:?}");
        let [pair, _] = pair_findings(&[[0.6061, 0.45, 0.6], [0.6, 0.44, 0.6]], &inverter).unwrap();
        assert!(!pair.pass);
        let [pair, _] = pair_findings(&[[0.6, 0.45, 0.6], [0.6, 0.4355, 0.6]], &inverter).unwrap();
        assert!(!pair.pass);
        let [pair, only_y] = pair_findings(&[[0.6, 0.45, 0.6], [0.6, 0.44, 0.5939]], &inverter).unwrap();
        assert!(pair.pass && !only_y.pass);
        assert!(only_y.detail.contains("fall held at Y alone 0.5939 fF, expected 0.6000 fF"), "{}", only_y.detail);

        // one edge measured, no 20 ps row, a zero expectation
        assert!(pair_findings(&[[0.6, 0.45, 0.6]], &inverter).is_err());
        let other = methods(vec![row(Edge::Rise, 5.0, 0.6, 0.45), row(Edge::Fall, 20.0, 0.6, 0.44)], 0.6);
        assert!(pair_findings(&[[0.6, 0.45, 0.6], [0.6, 0.44, 0.6]], &other).is_err());
        assert!(pair_findings(&[[0.0, 0.45, 0.6], [0.6, 0.44, 0.6]], &inverter).is_err());
    }

    #[test]
    fn pair_findings_pick_the_worst_edge_in_either_order() {
        let inverter = methods(vec![row(Edge::Fall, 20.0, 0.5, 0.4), row(Edge::Rise, 20.0, 0.6, 0.45)], 0.55);
        let passes = |measured: [[f64; 3]; 2]| {
            let [pair, only_y] = pair_findings(&measured, &inverter).unwrap();
            [pair.pass, only_y.pass]
        };
        assert_eq!(passes([[0.6059, 0.4456, 0.6059], [0.4951, 0.4039, 0.4951]]), [true, true]);
        assert_eq!(passes([[0.5941, 0.4544, 0.5941], [0.5049, 0.3961, 0.5049]]), [true, true]);

        // the pair against the inverter
        assert_eq!(passes([[0.6061, 0.45, 0.6061], [0.4975, 0.4, 0.4975]]), [false, true]);
        assert_eq!(passes([[0.597, 0.45, 0.597], [0.5051, 0.4, 0.5051]]), [false, true]);
        assert_eq!(passes([[0.6, 0.4546, 0.6], [0.5, 0.398, 0.5]]), [false, true]);
        assert_eq!(passes([[0.6, 0.4478, 0.6], [0.5, 0.3959, 0.5]]), [false, true]);

        // held at Y alone against the pair switching, not the inverter
        assert_eq!(passes([[0.6, 0.45, 0.5939], [0.5, 0.4, 0.4975]]), [true, false]);
        assert_eq!(passes([[0.6, 0.45, 0.597], [0.5, 0.4, 0.5051]]), [true, false]);
        assert_eq!(passes([[0.6054, 0.45, 0.597], [0.5, 0.4, 0.5]]), [true, false]);

        // no edge, or one too many
        assert!(pair_findings(&[], &inverter).is_err());
        assert!(pair_findings(&[[0.6, 0.45, 0.6], [0.5, 0.4, 0.5], [0.6, 0.45, 0.6]], &inverter).is_err());
    }

    #[test]
    fn unresolved_curves_are_named_with_their_last_two_averages() {
        let mut m = methods(vec![], 0.8);
        m.ac_free.resolved = false;
        m.ac_free.previous_average_ff = Some(0.8305);
        let f = curves_resolved("XNOR2xp5_ASAP7_75t_R", &m);
        assert_eq!(f.iter().map(|x| x.pass).collect::<Vec<_>>(), [false, true, true]);
        assert_eq!(pending_key(&f[0].check), "methods:cv/resolved/XNOR2xp5_ASAP7_75t_R/A/B=1/free");
        assert_eq!(pending_key(&f[2].check), "methods:cv/resolved/XNOR2xp5_ASAP7_75t_R/A/B=1/held/fall");
        assert!(f[0].detail.contains("swing average 0.8000 fF, 0.8305 fF the round before"), "{}", f[0].detail);
        m.ac_free.previous_average_ff = None;
        assert!(curves_resolved("X", &m)[0].detail.contains("no round before"));
    }

    #[test]
    fn methods_cover_every_sensitizing_state_once() {
        let cell = cells::parse_cells(
            "[[cell]]\nkind = \"NAND\"\ninputs = [\"A\", \"B\"]\noutputs = [{ pin = \"Y\", function = \"!(A * B)\" }]\nload_max_ff = 32.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n",
        )
        .unwrap()
        .remove(0);
        let at = |pin: &str, state: &str| PinMethods { pin: pin.into(), state: state.into(), ..methods(vec![], 0.3) };
        assert!(methods_cover(&cell, "NAND", &[at("A", "B=1"), at("B", "A=1")]).is_ok());
        assert!(methods_cover(&cell, "NAND", &[at("B", "A=1"), at("A", "B=1")]).is_ok());
        let e = methods_cover(&cell, "NAND", &[at("A", "B=1")]).unwrap_err().to_string();
        assert!(e.contains("no methods 1 and 2 of pin B side A=1"), "{e}");
        let e = methods_cover(&cell, "NAND", &[at("A", "B=1"), at("B", "A=1"), at("A", "B=0")]).unwrap_err().to_string();
        assert!(e.contains("pin A side B=0, which is not"), "{e}");
        let e = methods_cover(&cell, "NAND", &[at("A", "B=1"), at("B", "A=1"), at("A", "B=1")]).unwrap_err().to_string();
        assert!(e.contains("twice"), "{e}");
        assert!(methods_cover(&cell, "NAND", &[]).is_err());
    }

    #[test]
    fn furthest_in_either_order_and_bad_input() {
        assert_eq!(furthest(&[1.001, 0.997], 1.0).unwrap().0, 1);
        assert_eq!(furthest(&[0.997, 1.001], 1.0).unwrap().0, 0);
        assert!((furthest(&[0.997, 1.001], 1.0).unwrap().1 - 0.3).abs() < 1e-9);
        assert!(furthest(&[], 1.0).is_err());
        assert!(furthest(&[1.0, f64::NAN], 1.0).is_err());
        assert!(furthest(&[1.0], 0.0).is_err());
    }

    #[test]
    fn quasi_static_takes_the_slowest_slew_in_either_order() {
        for rows in [
            vec![row(Edge::Rise, 5.0, 0.9, 0.5), row(Edge::Rise, 320.0, 1.0, 0.5), row(Edge::Fall, 320.0, 1.0, 0.5)],
            vec![row(Edge::Rise, 320.0, 1.0, 0.5), row(Edge::Rise, 5.0, 0.9, 0.5), row(Edge::Fall, 320.0, 1.0, 0.5)],
        ] {
            let f = quasi_static("X", &methods(rows, 1.0)).unwrap();
            assert_eq!(f.len(), 2);
            assert!(f.iter().all(|x| x.pass), "{f:?}");
        }
    }

    #[test]
    fn quasi_static_limit_is_two_percent() {
        let inside = methods(vec![row(Edge::Rise, 320.0, 1.0199, 0.5), row(Edge::Fall, 320.0, 0.9801, 0.5)], 1.0);
        assert!(quasi_static("X", &inside).unwrap().iter().all(|f| f.pass));
        let rise_out = methods(vec![row(Edge::Rise, 320.0, 1.0201, 0.5), row(Edge::Fall, 320.0, 1.0, 0.5)], 1.0);
        let f = quasi_static("X", &rise_out).unwrap();
        assert!(!f[0].pass && f[1].pass);
        let fall_out = methods(vec![row(Edge::Rise, 320.0, 1.0, 0.5), row(Edge::Fall, 320.0, 0.9799, 0.5)], 1.0);
        let f = quasi_static("X", &fall_out).unwrap();
        assert!(f[0].pass && !f[1].pass);
    }

    #[test]
    fn quasi_static_missing_edge_or_bad_average_fails() {
        assert!(quasi_static("X", &methods(vec![row(Edge::Rise, 320.0, 1.0, 0.5)], 1.0)).is_err());
        assert!(quasi_static("X", &methods(vec![row(Edge::Rise, 320.0, 1.0, 0.5), row(Edge::Fall, 320.0, 1.0, 0.5)], 0.0)).is_err());
        assert!(quasi_static("X", &methods(vec![row(Edge::Rise, 320.0, 1.0, 0.5), row(Edge::Fall, 320.0, 1.0, 0.5)], f64::NAN)).is_err());
    }

    #[test]
    fn miller_takes_the_least_in_either_order() {
        let a = row(Edge::Rise, 5.0, 1.0, 0.9);
        let b = row(Edge::Fall, 20.0, 1.0, 1.0000001);
        for rows in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let f = miller_above_zero("BUF", &methods(rows, 1.0)).unwrap();
            assert!(!f.pass, "{f:?}");
            assert!(f.detail.contains("fall at 20 ps"), "{}", f.detail);
        }
        let c = row(Edge::Fall, 20.0, 1.0, 0.9999999);
        assert!(miller_above_zero("BUF", &methods(vec![a, c], 1.0)).unwrap().pass);
        assert!(miller_above_zero("BUF", &methods(vec![], 1.0)).is_err());
    }
}
