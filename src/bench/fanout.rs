use super::stage::{node_edges, pct, result, spice_instance, stage_def, Stage};
use super::sta::{check_path, parse_fanout_sta, run_script, PathDelay, StaPoint};
use super::worst;
use crate::cells::{self, CellDef, Edge};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::kit::{self, Flavour};
use crate::measure::Results;
use crate::sim::{Setup, Thresholds, TD_PS};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The fan-out: one driver whose output net feeds [`FANOUT_COUNT`] receivers' input pins, each
/// receiver's output loaded by [`FANOUT_LOAD_FF`]. The written pin capacitance matches a driver's
/// delay to the 50 % point (method 3); a fin's gate takes more charge over the full swing, so a
/// net of many pins shows whether OpenSTA, which looks the driver's output transition up at the
/// sum of the written pin capacitances, times that transition and the receivers after it as
/// SPICE does. Its figures gate nothing.
pub const FANOUT_DRIVER: Stage<'static> = Stage { kind: "INVx1", input: "A", output: "Y", side: &[] };
pub const FANOUT_RECEIVER: Stage<'static> = Stage { kind: "INVx1", input: "A", output: "Y", side: &[] };
/// Receivers on the driver's net.
pub const FANOUT_COUNT: usize = 16;
/// Load on each receiver's output (fF).
pub const FANOUT_LOAD_FF: f64 = 1.0;
/// Input transition of the driver, 10-90 % (ps).
pub const FANOUT_SLEW_PS: f64 = 20.0;
/// Room after the ramp for the driver and the receivers to switch (ps); a measure that does not
/// complete in it fails the run.
pub const FANOUT_SETTLE_PS: f64 = 300.0;
/// Module and driver input port of the Verilog fan-out; receiver k drives port y<k>.
pub const FANOUT_TOP: &str = "fanout";
pub const FANOUT_IN: &str = "a";
/// The receiver whose path OpenSTA reports and SPICE measures.
pub const FANOUT_PROBE: usize = 0;
/// The quantities of the fan-out that have figures.
pub const FANOUT_FIGURES: [&str; 3] = ["transition", "delay", "receiver"];

/// The fan-out's timing at one input edge, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FanoutTiming {
    /// The driver's output transition at the receivers' pins (the header's slew thresholds).
    pub transition_ps: f64,
    /// The driver's delay: its input to the fan-out net.
    pub delay_ps: f64,
    /// The probed receiver's delay: its input pin to its output.
    pub receiver_ps: f64,
    /// The probed receiver's output transition (printed, no figure).
    pub receiver_transition_ps: f64,
}

impl FanoutTiming {
    fn checked(self, who: &str, input: Edge) -> Result<FanoutTiming> {
        for (what, x) in [
            ("transition", self.transition_ps),
            ("driver delay", self.delay_ps),
            ("receiver delay", self.receiver_ps),
            ("receiver transition", self.receiver_transition_ps),
        ] {
            if !(x.is_finite() && x > 0.0) {
                bail!("{who} fan-out {what} for a {} input is {x} ps", input.name());
            }
        }
        Ok(self)
    }
}

/// The driver and receiver stages, checked: the fan-out takes cells with no side input.
fn fanout_stages(cells: &[CellDef]) -> Result<[Stage<'static>; 2]> {
    for st in [&FANOUT_DRIVER, &FANOUT_RECEIVER] {
        stage_def(cells, st)?;
        if !st.side.is_empty() {
            bail!("fan-out: {} has side inputs; the fan-out takes one-input cells", st.kind);
        }
    }
    Ok([FANOUT_DRIVER, FANOUT_RECEIVER])
}

/// The fan-out as a Verilog module: driver `d` from port a to net nfo, receivers r0.. from nfo
/// to ports y0...
pub fn fanout_verilog(cells: &[CellDef], fl: Flavour) -> Result<String> {
    let [driver, receiver] = fanout_stages(cells)?;
    let out_pins = |st: &Stage, net: &str| -> Result<Vec<String>> {
        let def = stage_def(cells, st)?;
        Ok(def
            .outputs
            .iter()
            .map(|o| if o.pin == st.output { format!(".{}({net})", o.pin) } else { format!(".{}()", o.pin) })
            .collect())
    };
    let mut s = format!(
        "// ledger-farad fan-out bench, flavour {}: one {} drives {FANOUT_COUNT} {} input pins; written by `ledger-farad bench chain`.\n",
        fl.suffix(),
        driver.kind,
        receiver.kind
    );
    let outs: Vec<String> = (0..FANOUT_COUNT).map(|k| format!("y{k}")).collect();
    s.push_str(&format!("module {FANOUT_TOP} ({FANOUT_IN}, {});\n", outs.join(", ")));
    s.push_str(&format!("  input {FANOUT_IN};\n"));
    for o in &outs {
        s.push_str(&format!("  output {o};\n"));
    }
    s.push_str("  wire nfo;\n");
    let mut c = vec![format!(".{}({FANOUT_IN})", driver.input)];
    c.extend(out_pins(&driver, "nfo")?);
    s.push_str(&format!("  {} d ({});\n", kit::cell_name(driver.kind, fl), c.join(", ")));
    for (k, o) in outs.iter().enumerate() {
        let mut c = vec![format!(".{}(nfo)", receiver.input)];
        c.extend(out_pins(&receiver, o)?);
        s.push_str(&format!("  {} r{k} ({});\n", kit::cell_name(receiver.kind, fl), c.join(", ")));
    }
    s.push_str("endmodule\n");
    Ok(s)
}

/// Check the OpenSTA path from the driver's input to the probed receiver's output and take the
/// fan-out's timing from it.
pub fn fanout_sta(cells: &[CellDef], input: Edge, points: &[StaPoint]) -> Result<FanoutTiming> {
    let st = fanout_stages(cells)?;
    let r = format!("r{FANOUT_PROBE}");
    let pins: Vec<(String, usize)> = vec![
        (FANOUT_IN.to_string(), 0),
        (format!("d/{}", st[0].input), 0),
        (format!("d/{}", st[0].output), 1),
        (format!("{r}/{}", st[1].input), 1),
        (format!("{r}/{}", st[1].output), 2),
        (format!("y{FANOUT_PROBE}"), 2),
    ];
    let edges = node_edges(cells, &st, 0, input)?;
    check_path(points, &pins, &edges, input, "fan-out")?;
    FanoutTiming {
        transition_ps: points[3].slew_ps,
        delay_ps: points[3].arrival_ps - points[0].arrival_ps,
        receiver_ps: points[4].arrival_ps - points[3].arrival_ps,
        receiver_transition_ps: points[4].slew_ps,
    }
    .checked("OpenSTA", input)
}

/// Run sta/fanout.tcl on a library and a fan-out netlist; returns what it printed.
pub fn run_fanout_sta(root: &Path, lib: &Path, verilog: &Path) -> Result<String> {
    run_script(
        root,
        "fanout.tcl",
        lib,
        &[
            ("LF_VERILOG", verilog.display().to_string()),
            ("LF_TOP", FANOUT_TOP.to_string()),
            ("LF_INPUT", FANOUT_IN.to_string()),
            ("LF_OUTPUT", format!("y{FANOUT_PROBE}")),
            ("LF_SLEW_PS", format!("{FANOUT_SLEW_PS}")),
            ("LF_LOAD_FF", format!("{FANOUT_LOAD_FF}")),
        ],
    )
}

/// One flavour's fan-out by OpenSTA, per input edge: writes its Verilog in `work`.
pub fn sta_timing(root: &Path, cells: &[CellDef], lib: &Path, work: &Path, fl: Flavour) -> Result<BTreeMap<Edge, FanoutTiming>> {
    let f = fl.suffix();
    let verilog = work.join(format!("fanout_{f}.v"));
    std::fs::write(&verilog, fanout_verilog(cells, fl)?).with_context(|| format!("writing {}", verilog.display()))?;
    let out = run_fanout_sta(root, lib, &verilog)?;
    let points = parse_fanout_sta(&out).with_context(|| format!("sta/fanout.tcl on {}", lib.display()))?;
    let mut timing = BTreeMap::new();
    for e in cells::EDGES {
        timing.insert(e, fanout_sta(cells, e, &points[&(PathDelay::Max, e)]).with_context(|| format!("flavour {f}"))?);
    }
    Ok(timing)
}

/// The fan-out deck: both input edges, by alterparam + reset. Result keys per analysis i:
/// d_<i> (driver), t_<i> (transition on the fan-out net), r_<i> (probed receiver), tr_<i> (its
/// output transition), and the echoes.
pub fn fanout_deck(
    setup: &Setup,
    netlist: &Path,
    netlist_text: &str,
    cells: &[CellDef],
    fl: Flavour,
    edges: &[Edge],
    step_ps: f64,
) -> Result<Deck> {
    let st = fanout_stages(cells)?;
    let th: &Thresholds = &setup.th;
    let span = th.span()?;
    let v = |pct: f64| num(setup.vdd * pct / 100.0);

    // driver, receivers and their loads
    let (driver, mut side) = spice_instance(netlist, netlist_text, cells, &st[0], fl, "d", "n_in", "n_fo")?;
    let mut receivers = String::new();
    let mut loads = String::new();
    for k in 0..FANOUT_COUNT {
        let (instance, source) = spice_instance(netlist, netlist_text, cells, &st[1], fl, &format!("r{k}"), "n_fo", &format!("n_y{k}"))?;
        receivers.push_str(&instance);
        side.push_str(&source);
        loads.push_str(&format!("cl{k} n_y{k} 0 {}\n", num(FANOUT_LOAD_FF * 1e-15)));
    }
    if edges.is_empty() {
        bail!("fan-out deck: no analysis");
    }

    // analyses
    let y = format!("n_y{FANOUT_PROBE}");
    let last = FANOUT_COUNT - 1;
    let mut analyses = String::new();
    let mut expect = Vec::new();
    for (i, edge) in edges.iter().enumerate() {
        let e = node_edges(cells, &st, 0, *edge)?;
        let stop = TD_PS + FANOUT_SLEW_PS / span + FANOUT_SETTLE_PS;
        let (v0, v1) = if *edge == Edge::Rise { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
        let mut s = format!("* analysis {i}: {} ramp of {FANOUT_SLEW_PS} ps at n_in\n", edge.name());
        s.push_str(&format!("alterparam slew = {}\n", num(FANOUT_SLEW_PS * 1e-12)));
        s.push_str(&format!("alterparam vstart = {}\n", num(v0)));
        s.push_str(&format!("alterparam vend = {}\n", num(v1)));
        s.push_str("reset\n");
        s.push_str(&format!("tran {} {} 0 {}\n", num(step_ps * 1e-12), num(stop * 1e-12), num(step_ps * 1e-12)));

        let delay = |key: String, a: &str, ea: Edge, b: &str, eb: Edge| {
            format!(
                "meas tran {key} trig v({a}) val={} {}=1 targ v({b}) val={} {}=1\n",
                v(th.input(ea)),
                ea.name(),
                v(th.output(eb)),
                eb.name()
            )
        };
        let slew = |key: String, a: &str, ea: Edge| {
            let (p0, p1) = th.slew(ea);
            format!("meas tran {key} trig v({a}) val={} {}=1 targ v({a}) val={} {}=1\n", v(p0), ea.name(), v(p1), ea.name())
        };
        s.push_str(&delay(format!("d_{i}"), "n_in", e[0], "n_fo", e[1]));
        s.push_str(&slew(format!("t_{i}"), "n_fo", e[1]));
        s.push_str(&delay(format!("r_{i}"), "n_fo", e[1], &y, e[2]));
        s.push_str(&slew(format!("tr_{i}"), &y, e[2]));
        for k in ["d", "t", "r", "tr"] {
            s.push_str(&format!("echo \"{k}_{i} = $&{k}_{i}\" >> results.txt\n"));
            expect.push(Expect::Key(format!("{k}_{i}")));
        }

        // echoes of what was simulated
        s.push_str(&format!("let pv_{i} = @vin[pulse]\n"));
        s.push_str(&format!("let vstart_{i} = pv_{i}[0]\n"));
        s.push_str(&format!("let vend_{i} = pv_{i}[1]\n"));
        s.push_str(&format!("let ramp_{i} = pv_{i}[3]\n"));
        s.push_str(&format!("let cl_{i} = @cl{FANOUT_PROBE}[capacitance]\n"));
        s.push_str(&format!("let cllast_{i} = @cl{last}[capacitance]\n"));
        s.push_str(&format!("let tl_{i} = time[length(time)-1]\n"));
        for k in ["vstart", "vend", "ramp", "cl", "cllast"] {
            s.push_str(&format!("echo \"{k}_{i} = $&{k}_{i}\" >> results.txt\n"));
        }
        s.push_str(&format!("echo \"tlast_{i} = $&tl_{i}\" >> results.txt\n"));
        expect.push(Expect::Echo { key: format!("vstart_{i}"), value: v0 });
        expect.push(Expect::Echo { key: format!("vend_{i}"), value: v1 });
        expect.push(Expect::Echo { key: format!("ramp_{i}"), value: FANOUT_SLEW_PS * 1e-12 / span });
        expect.push(Expect::Echo { key: format!("cl_{i}"), value: FANOUT_LOAD_FF * 1e-15 });
        expect.push(Expect::Echo { key: format!("cllast_{i}"), value: FANOUT_LOAD_FF * 1e-15 });
        expect.push(Expect::LastTime { key: format!("tlast_{i}"), stop: stop * 1e-12 });
        analyses.push_str(&s);
    }

    // the template
    let label: Vec<&str> = edges.iter().map(|e| e.name()).collect();
    let title = format!(
        "{} {} driving {FANOUT_COUNT} {}, {FANOUT_SLEW_PS} ps {} input",
        fl.suffix(),
        st[0].kind,
        st[1].kind,
        label.join(" and ")
    );
    let mut values = BTreeMap::new();
    values.insert("title", title.clone());
    values.insert("setup", setup.text.clone());
    values.insert("netlist", netlist.display().to_string());
    values.insert("span", format!("{span}"));
    values.insert("td", num(TD_PS * 1e-12));
    values.insert("side_sources", side.trim_end().to_string());
    values.insert("driver", driver.trim_end().to_string());
    values.insert("receivers", receivers.trim_end().to_string());
    values.insert("loads", loads.trim_end().to_string());
    values.insert("analyses", analyses.trim_end().to_string());
    let text = fill(&read_template("fanout.sp")?, &values)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck { name: format!("fanout {title}"), text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![] })
}

/// The fan-out's timing of analysis i of a fan-out deck, in ps.
pub fn spice_fanout(r: &Results, i: usize, input: Edge) -> Result<FanoutTiming> {
    FanoutTiming {
        transition_ps: result(r, &format!("t_{i}"))? * 1e12,
        delay_ps: result(r, &format!("d_{i}"))? * 1e12,
        receiver_ps: result(r, &format!("r_{i}"))? * 1e12,
        receiver_transition_ps: result(r, &format!("tr_{i}"))? * 1e12,
    }
    .checked("SPICE", input)
}

/// Figures of one flavour and input edge: per quantity the OpenSTA and SPICE values (ps) and
/// their difference in percent of SPICE.
pub fn fanout_figures(fl: Flavour, input: Edge, sta: &FanoutTiming, spice: &FanoutTiming) -> Result<Vec<(String, f64)>> {
    let mut out = Vec::new();
    let p = format!("fanout_{}_{}", fl.suffix(), input.name());
    for (q, a, b) in [
        ("transition", sta.transition_ps, spice.transition_ps),
        ("delay", sta.delay_ps, spice.delay_ps),
        ("receiver", sta.receiver_ps, spice.receiver_ps),
    ] {
        out.push((format!("{p}_{q}_sta_ps"), a));
        out.push((format!("{p}_{q}_spice_ps"), b));
        out.push((format!("{p}_{q}_pct"), pct(a, b).with_context(|| format!("{p} {q}"))?));
    }
    Ok(out)
}

/// The worst `fanout_<fl>_<edge>_<quantity>_pct` among the figures; none fails.
pub fn fanout_worst(figures: &[(String, f64)], quantity: &str) -> Result<(String, f64)> {
    let tail = format!("_{quantity}_pct");
    let picked: Vec<(String, f64)> = figures
        .iter()
        .filter(|(n, _)| n.starts_with("fanout_") && !n.starts_with("fanout_worst_") && n.ends_with(&tail))
        .cloned()
        .collect();
    if picked.is_empty() {
        bail!("no fan-out {quantity} figure to take the worst of");
    }
    worst(&picked)
}

/// The fan-out's figures per flavour and input edge, then the worst of each quantity, with
/// OpenSTA and SPICE side by side on stderr. `results` holds one fan-out deck's results per
/// flavour of `timings`.
pub fn report(timings: &[(Flavour, BTreeMap<Edge, FanoutTiming>)], results: &[Results]) -> Result<Vec<(String, f64)>> {
    let mut figures = Vec::new();
    for ((fl, timing), r) in timings.iter().zip(results) {
        let f = fl.suffix();
        for (i, e) in cells::EDGES.iter().enumerate() {
            let s = &timing[e];
            let p = spice_fanout(r, i, *e)?;
            eprintln!(
                "fanout {f} {} input, {} driving {FANOUT_COUNT} {}: OpenSTA, SPICE (ps), OpenSTA - SPICE in % of SPICE",
                e.name(),
                FANOUT_DRIVER.kind,
                FANOUT_RECEIVER.kind
            );
            for (q, a, b) in [
                ("transition at the pins", s.transition_ps, p.transition_ps),
                ("driver delay", s.delay_ps, p.delay_ps),
                ("receiver delay", s.receiver_ps, p.receiver_ps),
                ("receiver output transition", s.receiver_transition_ps, p.receiver_transition_ps),
            ] {
                eprintln!("  {q:27} {a:8.3} {b:8.3} {:+8.2}", 100.0 * (a - b) / b);
            }
            figures.extend(fanout_figures(*fl, *e, s, &p)?);
        }
    }

    let mut worsts = Vec::new();
    for q in FANOUT_FIGURES {
        let (name, w) = fanout_worst(&figures, q)?;
        eprintln!("fanout: worst {name} = {w:.3} %");
        worsts.push((format!("fanout_worst_{q}_pct"), w));
    }
    figures.extend(worsts);
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::chain::STEP_PS;

    fn cells_toml() -> Vec<CellDef> {
        cells::read_cells(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap()
    }

    fn case(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fanout").join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    fn fake_setup() -> Setup {
        let th = Thresholds::symmetric(50.0, 10.0, 90.0);
        Setup::project(Path::new("/nokit/model.pm"), Path::new("/nokit/bsimcmg.osdi"), 25.0, 0.7, th)
    }

    #[test]
    fn fanout_verilog_names_driver_and_receivers() {
        let v = fanout_verilog(&cells_toml(), Flavour::L).unwrap();
        assert!(v.contains("INVx1_ASAP7_75t_L d (.A(a), .Y(nfo));"));
        assert!(v.contains("INVx1_ASAP7_75t_L r0 (.A(nfo), .Y(y0));"));
        assert!(v.contains("INVx1_ASAP7_75t_L r15 (.A(nfo), .Y(y15));"));
        assert!(!v.contains(" r16 "));
        assert_eq!(v.matches("(.A(nfo)").count(), FANOUT_COUNT);
        assert!(v.contains("module fanout (a, y0, y1,") && v.contains("y15);"));
    }

    #[test]
    fn fanout_sta_report_parses_and_fails_off_the_path() {
        let c = cells_toml();
        let points = parse_fanout_sta(&case("sta-good.txt")).unwrap();
        let r = fanout_sta(&c, Edge::Rise, &points[&(PathDelay::Max, Edge::Rise)]).unwrap();
        assert_eq!((r.transition_ps, r.delay_ps, r.receiver_ps, r.receiver_transition_ps), (53.0, 33.5, 20.0, 21.0));
        let f = fanout_sta(&c, Edge::Fall, &points[&(PathDelay::Max, Edge::Fall)]).unwrap();
        assert_eq!((f.transition_ps, f.delay_ps, f.receiver_ps), (68.0, 38.5, 20.5));
        assert!(fanout_sta(&c, Edge::Fall, &points[&(PathDelay::Max, Edge::Rise)]).is_err());
        for (name, what) in [
            ("sta-other-receiver.txt", "not the fan-out"),
            ("sta-wrong-edge.txt", "functions give"),
            ("sta-zero-transition.txt", "transition"),
        ] {
            let points = parse_fanout_sta(&case(name)).unwrap();
            let e = fanout_sta(&c, Edge::Rise, &points[&(PathDelay::Max, Edge::Rise)]).unwrap_err();
            assert!(e.to_string().contains(what), "{name}: {e:#}");
        }
    }

    #[test]
    fn fanout_deck_fills_the_template() {
        let c = cells_toml();
        let net = Path::new("/nokit/cells.spice");
        let text = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n";
        let d = fanout_deck(&fake_setup(), net, text, &c, Flavour::R, &cells::EDGES, STEP_PS).unwrap();
        let t = &d.text;
        assert!(t.contains("xd n_vss n_vdd n_in n_fo INVx1_ASAP7_75t_R\n"));
        assert!(t.contains("xr15 n_vss n_vdd n_fo n_y15 INVx1_ASAP7_75t_R\n"));
        assert_eq!(t.matches(" n_fo n_y").count(), FANOUT_COUNT);
        assert!(t.contains("cl15 n_y15 0 1.000000000e-15\n"));
        assert!(t.contains(".options rshunt=1e12\n") && t.contains("set num_threads=1\n"));
        assert_eq!(t.matches("\nreset\n").count(), 2);
        assert_eq!(t.matches("alterparam slew = 2.000000000e-11").count(), 2);
        assert!(t.contains("meas tran d_0 trig v(n_in) val=3.500000000e-1 rise=1 targ v(n_fo) val=3.500000000e-1 fall=1\n"));
        assert!(t.contains("meas tran t_0 trig v(n_fo) val=6.300000000e-1 fall=1 targ v(n_fo) val=7.000000000e-2 fall=1\n"));
        assert!(t.contains("meas tran r_1 trig v(n_fo) val=3.500000000e-1 rise=1 targ v(n_y0) val=3.500000000e-1 fall=1\n"));
        assert!(!t.contains('{') && !t.contains('}'));
        let near = |got: f64, want: f64| ((got - want) / want).abs() < 1e-12;
        assert!(d.expect.iter().any(|e| matches!(e, Expect::Echo { key, value } if key == "ramp_1" && near(*value, 25e-12))));
        assert!(d.expect.iter().any(|e| matches!(e, Expect::LastTime { key, stop } if key == "tlast_0" && near(*stop, 335e-12))));
        assert!(d.expect.contains(&Expect::Key("tr_1".to_string())));
        assert!(d.files.contains(&net.to_path_buf()));
        // a netlist without the cell, or no analysis, fails
        assert!(fanout_deck(&fake_setup(), net, ".subckt X A\n.ends\n", &c, Flavour::R, &cells::EDGES, STEP_PS).is_err());
        assert!(fanout_deck(&fake_setup(), net, text, &c, Flavour::R, &[], STEP_PS).is_err());
    }

    #[test]
    fn fanout_spice_results_are_read_and_a_missing_one_fails() {
        let r = crate::measure::parse_results(&case("spice-results.txt")).unwrap();
        let t = spice_fanout(&r, 0, Edge::Rise).unwrap();
        assert!((t.transition_ps - 76.3198).abs() < 1e-9 && (t.delay_ps - 33.7238).abs() < 1e-9);
        assert!((t.receiver_ps - 22.7744).abs() < 1e-9);
        let r = crate::measure::parse_results(&case("spice-no-receiver.txt")).unwrap();
        assert!(spice_fanout(&r, 0, Edge::Rise).is_ok());
        assert!(spice_fanout(&r, 1, Edge::Fall).unwrap_err().to_string().contains("r_1"));
        let mut negative = r.clone();
        negative.insert("t_0".to_string(), -1e-12);
        assert!(spice_fanout(&negative, 0, Edge::Rise).is_err());
    }

    #[test]
    fn fanout_worst_picks_in_both_orders() {
        let t = |x: f64, d: f64, r: f64| FanoutTiming { transition_ps: x, delay_ps: d, receiver_ps: r, receiver_transition_ps: 20.0 };
        let spice = t(100.0, 40.0, 20.0);
        // R: transition 30 % off, delay 1 %; SL: transition 10 %, delay 5 %
        let r = fanout_figures(Flavour::R, Edge::Rise, &t(70.0, 40.4, 22.0), &spice).unwrap();
        let sl = fanout_figures(Flavour::SL, Edge::Fall, &t(110.0, 38.0, 19.0), &spice).unwrap();
        assert_eq!(r.len(), 9);
        assert!(r.contains(&("fanout_R_rise_transition_sta_ps".to_string(), 70.0)));
        assert!(r.contains(&("fanout_R_rise_transition_spice_ps".to_string(), 100.0)));
        for figures in [[r.clone(), sl.clone()].concat(), [sl.clone(), r.clone()].concat()] {
            let (n, w) = fanout_worst(&figures, "transition").unwrap();
            assert_eq!(n, "fanout_R_rise_transition_pct");
            assert!((w - 30.0).abs() < 1e-9);
            let (n, w) = fanout_worst(&figures, "delay").unwrap();
            assert_eq!(n, "fanout_SL_fall_delay_pct");
            assert!((w - 5.0).abs() < 1e-9);
            let (n, _) = fanout_worst(&figures, "receiver").unwrap();
            assert_eq!(n, "fanout_R_rise_receiver_pct");
        }
        // only fan-out figures count, never an earlier worst
        let mut figures = vec![("fanout_worst_transition_pct".to_string(), 99.0), ("chain_R_rise_pct".to_string(), 50.0)];
        assert!(fanout_worst(&figures, "transition").is_err());
        figures.extend(sl);
        assert_eq!(fanout_worst(&figures, "transition").unwrap().0, "fanout_SL_fall_transition_pct");
        assert!(fanout_figures(Flavour::R, Edge::Rise, &t(70.0, 40.0, 20.0), &t(0.0, 40.0, 20.0)).is_err());
    }
}
