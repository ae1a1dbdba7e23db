use crate::cells::Edge;
use crate::deck::{fill, num, read_template, spiceinit, Deck, Expect};
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Thresholds in percent of the supply, as the Liberty header gives them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

impl Thresholds {
    /// The same delay threshold on every edge, and the same slew thresholds on both edges.
    pub fn symmetric(delay_pct: f64, lower_pct: f64, upper_pct: f64) -> Thresholds {
        Thresholds {
            input_rise: delay_pct,
            input_fall: delay_pct,
            output_rise: delay_pct,
            output_fall: delay_pct,
            slew_lower_rise: lower_pct,
            slew_upper_rise: upper_pct,
            slew_lower_fall: lower_pct,
            slew_upper_fall: upper_pct,
        }
    }
    pub fn input(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }
    pub fn output(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }
    /// (from, to) of a transition measurement on an edge, in percent.
    pub fn slew(&self, e: Edge) -> (f64, f64) {
        match e {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_upper_fall, self.slew_lower_fall),
        }
    }
    /// Share of the swing that the slew spans; the full ramp is slew / span.
    pub fn span(&self) -> Result<f64> {
        let r = (self.slew_upper_rise - self.slew_lower_rise) / 100.0;
        let f = (self.slew_upper_fall - self.slew_lower_fall) / 100.0;
        if (r - f).abs() > 1e-12 || !(r > 0.0 && r <= 1.0) {
            bail!("slew thresholds differ between rise and fall or are not increasing: {self:?}");
        }
        Ok(r)
    }
}

/// The corner: set-up lines that include the model and set the temperature and `vdd`.
#[derive(Debug, Clone)]
pub struct Setup {
    pub text: String,
    pub files: Vec<PathBuf>,
    pub vdd: f64,
    pub th: Thresholds,
    pub spiceinit: String,
    pub osdi: PathBuf,
}

impl Setup {
    /// The project's own set-up: the kit model card of the process corner.
    pub fn project(model: &Path, osdi: &Path, temp: f64, vdd: f64, th: Thresholds) -> Setup {
        Setup {
            text: format!(".include {}\n.temp {}\n.param vdd={}", model.display(), temp, vdd),
            files: vec![model.to_path_buf(), osdi.to_path_buf()],
            vdd,
            th,
            spiceinit: spiceinit(osdi),
            osdi: osdi.to_path_buf(),
        }
    }
    /// Under signoff: $SIGNOFF_HEADER holds the models, temperature and `vdd`.
    pub fn signoff_header(header: &Path, osdi: &Path, vdd: f64, th: Thresholds) -> Setup {
        Setup {
            text: format!(".include {}", header.display()),
            files: vec![header.to_path_buf(), osdi.to_path_buf()],
            vdd,
            th,
            spiceinit: spiceinit(osdi),
            osdi: osdi.to_path_buf(),
        }
    }
    fn volts(&self, pct: f64) -> String {
        num(self.vdd * pct / 100.0)
    }
}

/// Time steps per slew of one template, from decks/steps.toml, which `ledger-farad calibrate`
/// writes.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepTable {
    pub slew_ps: Vec<f64>,
    pub step_ps: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Steps {
    pub arc: StepTable,
    #[serde(rename = "match")]
    pub match_: StepTable,
}

impl StepTable {
    /// The step of the largest calibrated slew at or below `slew_ps`; below the first, the first.
    pub fn step(&self, slew_ps: f64) -> Result<f64> {
        if self.slew_ps.is_empty() || self.slew_ps.len() != self.step_ps.len() {
            bail!("step table is empty or its columns differ in length");
        }
        let mut s = self.step_ps[0];
        for (sl, st) in self.slew_ps.iter().zip(&self.step_ps) {
            if *sl <= slew_ps * (1.0 + 1e-9) {
                s = *st;
            }
        }
        Ok(s)
    }
}

/// Read the time steps. A missing table, lists of unequal length and a step that is not a
/// positive number are errors.
pub fn read_steps(path: &Path) -> Result<Steps> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let steps: Steps = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
    for table in [&steps.arc, &steps.match_] {
        if table.slew_ps.len() != table.step_ps.len() || table.slew_ps.is_empty() {
            bail!("{}: slew_ps and step_ps differ in length", path.display());
        }
        if table.step_ps.iter().any(|x| !(*x > 0.0)) {
            bail!("{}: a step is not positive", path.display());
        }
        if !table.slew_ps.windows(2).all(|w| w[1] > w[0]) {
            bail!("{}: slew_ps is not increasing", path.display());
        }
    }
    Ok(steps)
}

/// Delay before the ramp starts, so the operating point settles on the start level.
pub const TD_PS: f64 = 10.0;

/// Stop time of a transient: the ramp, then room for the output to settle. A measure that
/// does not complete in it fails the run; nothing is extrapolated.
pub fn stop_ps(slew_ps: f64, span: f64, load_ff: f64, settle_ps_per_ff: f64) -> f64 {
    TD_PS + slew_ps / span + 100.0 + settle_ps_per_ff * load_ff
}

/// One analysis of an arc deck: the input slew and the output load.
#[derive(Debug, Clone)]
pub struct ArcPoint {
    pub slew_ps: f64,
    pub load_ff: f64,
}

/// An arc deck: ideal ramp at `pin`, side inputs at `state`, every output loaded by cl. It
/// measures, at each point, delay and transition of each output in `outputs` (name, edge).
/// Result keys: d_<i>_<out>, t_<i>_<out>.
#[allow(clippy::too_many_arguments)]
pub fn arc_deck(
    setup: &Setup,
    steps: &StepTable,
    netlist: &Path,
    cell: &str,
    ports: &[String],
    pin: &str,
    state: &BTreeMap<String, bool>,
    edge: Edge,
    outputs: &[(String, Edge)],
    all_outputs: &[String],
    points: &[ArcPoint],
    settle_ps_per_ff: f64,
) -> Result<Deck> {
    let span = setup.th.span()?;
    let (v_start, v_end) = if edge == Edge::Rise { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };

    // side inputs, ports and loads
    let mut side = String::new();
    for (p, v) in state {
        side.push_str(&format!("vside_{p} n_{p} 0 {}\n", if *v { "'vdd'" } else { "0" }));
    }
    let mut port_nets = Vec::new();
    for p in ports {
        port_nets.push(match p.as_str() {
            "VDD" => "n_vdd".to_string(),
            "VSS" => "n_vss".to_string(),
            _ => format!("n_{p}"),
        });
    }
    let mut loads = String::new();
    for o in all_outputs {
        loads.push_str(&format!("cl_{o} n_{o} 0 'cl'\n"));
    }

    // one analysis per point
    let point_template = read_template("arc-point.sp")?;
    let mut analyses = String::new();
    let mut expect = Vec::new();
    let first_out = all_outputs.first().ok_or_else(|| anyhow!("{cell} has no output"))?;
    for (i, point) in points.iter().enumerate() {
        let stop = stop_ps(point.slew_ps, span, point.load_ff, settle_ps_per_ff);
        let mut measures = String::new();
        for (o, out_edge) in outputs {
            let (from, to) = setup.th.slew(*out_edge);
            measures.push_str(&format!(
                "meas tran d_{i}_{o} trig v(n_{pin}) val={} {}=1 targ v(n_{o}) val={} {}=1\n",
                setup.volts(setup.th.input(edge)),
                edge.name(),
                setup.volts(setup.th.output(*out_edge)),
                out_edge.name()
            ));
            measures.push_str(&format!(
                "meas tran t_{i}_{o} trig v(n_{o}) val={} {}=1 targ v(n_{o}) val={} {}=1\n",
                setup.volts(from),
                out_edge.name(),
                setup.volts(to),
                out_edge.name()
            ));
            measures.push_str(&format!("echo \"d_{i}_{o} = $&d_{i}_{o}\" >> results.txt\n"));
            measures.push_str(&format!("echo \"t_{i}_{o} = $&t_{i}_{o}\" >> results.txt"));
            if outputs.last().map(|x| &x.0) != Some(o) {
                measures.push('\n');
            }
            expect.push(Expect::Key(format!("d_{i}_{o}")));
            expect.push(Expect::Key(format!("t_{i}_{o}")));
        }
        let mut v = BTreeMap::new();
        v.insert("i", i.to_string());
        v.insert("slew", num(point.slew_ps * 1e-12));
        v.insert("cl", num(point.load_ff * 1e-15));
        v.insert("tstep", num(steps.step(point.slew_ps)? * 1e-12));
        v.insert("tstop", num(stop * 1e-12));
        v.insert("measures", measures);
        v.insert("cap", format!("cl_{first_out}"));
        analyses.push_str(&fill(&point_template, &v)?);
        expect.push(Expect::Echo { key: format!("ramp_{i}"), value: point.slew_ps * 1e-12 / span });
        expect.push(Expect::Echo { key: format!("cl_{i}"), value: point.load_ff * 1e-15 });
        expect.push(Expect::LastTime { key: format!("tlast_{i}"), stop: stop * 1e-12 });
    }

    // the deck
    let mut v = BTreeMap::new();
    v.insert("title", format!("{cell} pin {pin} {} side {}", edge.name(), crate::cells::state_label(state)));
    v.insert("setup", setup.text.clone());
    v.insert("netlist", netlist.display().to_string());
    v.insert("pin", pin.to_string());
    v.insert("v_start", num(v_start));
    v.insert("v_end", num(v_end));
    v.insert("td", num(TD_PS * 1e-12));
    v.insert("span", format!("{span}"));
    v.insert("side_sources", side);
    v.insert("ports", port_nets.join(" "));
    v.insert("cell", cell.to_string());
    v.insert("loads", loads);
    v.insert("analyses", analyses);
    let text = fill(&read_template("arc.sp")?, &v)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck {
        name: format!("arc {cell} {pin} {} {}", edge.name(), crate::cells::state_label(state)),
        text,
        spiceinit: setup.spiceinit.clone(),
        files,
        expect,
        waves: vec![],
    })
}

/// What node drv carries in a match deck.
#[derive(Debug, Clone)]
pub enum MatchLoad {
    /// The pin of a cell in a side state; every output loaded by cl.
    Pin { cell: String, ports: Vec<String>, pin: String, state: BTreeMap<String, bool>, outputs: Vec<String> },
    /// A plain capacitor cx.
    Cap,
}

/// One analysis of a match deck: driver input slew, and cl (pin loads) or cx (capacitor).
#[derive(Debug, Clone, Copy)]
pub struct MatchPoint {
    pub slew_ps: f64,
    pub value_ff: f64,
}

/// Settling room of a match transient per fF of load on drv; the pin's own outputs do not need
/// to settle, only drv's crossing.
pub const MATCH_SETTLE_PS_PER_FF: f64 = 20.0;

/// A match deck. `pin_edge` is the edge at drv, the pin; the driver's input moves the other way.
/// Result keys: d_<i> (driver input to drv), t_<i> (drv transition).
pub fn match_deck(
    setup: &Setup,
    steps: &StepTable,
    netlist: &Path,
    driver: &str,
    load: &MatchLoad,
    pin_edge: Edge,
    points: &[MatchPoint],
) -> Result<Deck> {
    let span = setup.th.span()?;
    let in_edge = pin_edge.other();
    let (v_start, v_end) = if in_edge == Edge::Rise { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };

    // the load on drv
    let (load_lines, param, cap, label) = match load {
        MatchLoad::Cap => ("cx drv 0 'cx'\n".to_string(), "cx", "cx".to_string(), "cx".to_string()),
        MatchLoad::Pin { cell, ports, pin, state, outputs } => {
            let mut s = String::new();
            for (p, v) in state {
                s.push_str(&format!("vside_{p} n_{p} 0 {}\n", if *v { "'vdd'" } else { "0" }));
            }
            let nets: Vec<String> = ports
                .iter()
                .map(|p| match p.as_str() {
                    "VDD" => "n_vdd".to_string(),
                    "VSS" => "n_vss".to_string(),
                    x if x == pin => "drv".to_string(),
                    x => format!("n_{x}"),
                })
                .collect();
            s.push_str(&format!("xdut {} {cell}\n", nets.join(" ")));
            for o in outputs {
                s.push_str(&format!("cl_{o} n_{o} 0 'cl'\n"));
            }
            let first = outputs.first().ok_or_else(|| anyhow!("{cell} has no output"))?;
            (s, "cl", format!("cl_{first}"), format!("{cell} {pin} {}", crate::cells::state_label(state)))
        }
    };

    // one analysis per point
    let point_template = read_template("match-point.sp")?;
    let (from, to) = setup.th.slew(pin_edge);
    let mut analyses = String::new();
    let mut expect = Vec::new();
    for (i, point) in points.iter().enumerate() {
        let load_for_stop = match load {
            MatchLoad::Cap => point.value_ff,
            MatchLoad::Pin { .. } => 2.0,
        };
        let stop = stop_ps(point.slew_ps, span, load_for_stop, MATCH_SETTLE_PS_PER_FF);
        let mut v = BTreeMap::new();
        v.insert("i", i.to_string());
        v.insert("slew", num(point.slew_ps * 1e-12));
        v.insert("param", param.to_string());
        v.insert("value", num(point.value_ff * 1e-15));
        v.insert("tstep", num(steps.step(point.slew_ps)? * 1e-12));
        v.insert("tstop", num(stop * 1e-12));
        v.insert("v_in_mid", setup.volts(setup.th.input(in_edge)));
        v.insert("v_out_mid", setup.volts(setup.th.output(pin_edge)));
        v.insert("in_edge", in_edge.name().to_string());
        v.insert("out_edge", pin_edge.name().to_string());
        v.insert("v_t_from", setup.volts(from));
        v.insert("v_t_to", setup.volts(to));
        v.insert("cap", cap.clone());
        analyses.push_str(&fill(&point_template, &v)?);
        expect.push(Expect::Key(format!("d_{i}")));
        expect.push(Expect::Key(format!("t_{i}")));
        expect.push(Expect::Echo { key: format!("ramp_{i}"), value: point.slew_ps * 1e-12 / span });
        expect.push(Expect::Echo { key: format!("c_{i}"), value: point.value_ff * 1e-15 });
        expect.push(Expect::LastTime { key: format!("tlast_{i}"), stop: stop * 1e-12 });
    }

    // the deck
    let mut v = BTreeMap::new();
    v.insert("title", format!("driver {driver}, pin edge {}, load {label}", pin_edge.name()));
    v.insert("setup", setup.text.clone());
    v.insert("netlist", netlist.display().to_string());
    v.insert("v_start", num(v_start));
    v.insert("v_end", num(v_end));
    v.insert("td", num(TD_PS * 1e-12));
    v.insert("span", format!("{span}"));
    v.insert("driver", driver.to_string());
    v.insert("load_lines", load_lines);
    v.insert("analyses", analyses);
    let text = fill(&read_template("match.sp")?, &v)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck { name: format!("match {driver} {} {label}", pin_edge.name()), text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![] })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_lookup_and_limits() {
        let t = StepTable { slew_ps: vec![5.0, 20.0, 80.0], step_ps: vec![0.5, 1.0, 2.0] };
        assert_eq!(t.step(5.0).unwrap(), 0.5);
        assert_eq!(t.step(19.99).unwrap(), 0.5);
        assert_eq!(t.step(20.0).unwrap(), 1.0);
        assert_eq!(t.step(320.0).unwrap(), 2.0);
        assert_eq!(t.step(1.0).unwrap(), 0.5);
        let bad = StepTable { slew_ps: vec![5.0], step_ps: vec![] };
        assert!(bad.step(5.0).is_err());
    }

    #[test]
    fn thresholds_span() {
        let th = Thresholds::symmetric(50.0, 10.0, 90.0);
        assert!((th.span().unwrap() - 0.8).abs() < 1e-12);
        assert_eq!(th.slew(Edge::Fall), (90.0, 10.0));
        let mut odd = th;
        odd.slew_upper_fall = 80.0;
        assert!(odd.span().is_err());
    }

    #[test]
    fn stop_time_adds_ramp_tail_and_load_settling() {
        assert!((stop_ps(20.0, 0.8, 2.0, 60.0) - 255.0).abs() < 1e-9);
        assert!((stop_ps(20.0, 0.8, 0.0, 60.0) - 135.0).abs() < 1e-9);
        assert!((stop_ps(40.0, 0.5, 4.0, 30.0) - 310.0).abs() < 1e-9);
    }

    const GOOD: &str = "[arc]\nslew_ps = [5, 20]\nstep_ps = [1, 2]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n";

    // the steps file `text` in a folder of its own, read back
    fn read_text(name: &str, text: &str) -> Result<Steps> {
        let dir = std::env::temp_dir().join(format!("ledger-farad-steps-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("steps.toml");
        std::fs::write(&path, text).unwrap();
        let steps = read_steps(&path);
        std::fs::remove_dir_all(&dir).unwrap();
        steps
    }

    #[test]
    fn read_steps_reads_both_tables() {
        let steps = read_text("good", GOOD).unwrap();
        assert_eq!(steps.arc.step_ps, vec![1.0, 2.0]);
        assert_eq!(steps.match_.slew_ps, vec![5.0]);
        assert_eq!(steps.match_.step(320.0).unwrap(), 0.2);
    }

    #[test]
    fn read_steps_refuses_missing_and_garbled_files() {
        let missing = std::env::temp_dir().join(format!("ledger-farad-steps-{}-none/steps.toml", std::process::id()));
        let msg = format!("{:#}", read_steps(&missing).unwrap_err());
        assert!(msg.contains("reading") && msg.contains("steps.toml"), "{msg}");

        let garbled = [
            ("no-match", "[arc]\nslew_ps = [5]\nstep_ps = [1]\n"),
            ("no-arc", "[match]\nslew_ps = [5]\nstep_ps = [1]\n"),
            ("empty", ""),
            ("unequal", "[arc]\nslew_ps = [5, 20]\nstep_ps = [1]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
            ("unequal-match", "[arc]\nslew_ps = [5]\nstep_ps = [1]\n[match]\nslew_ps = [5]\nstep_ps = [0.2, 0.5]\n"),
            ("no-points", "[arc]\nslew_ps = []\nstep_ps = []\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
            ("word", "[arc]\nslew_ps = [5, 20]\nstep_ps = [1, two]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
            ("string", "[arc]\nslew_ps = [5, \"20\"]\nstep_ps = [1, 2]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
            ("zero", "[arc]\nslew_ps = [5]\nstep_ps = [0]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
            ("nan", "[arc]\nslew_ps = [5]\nstep_ps = [nan]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
            ("unknown", "[arc]\nslew_ps = [5]\nstep_ps = [1]\nstep = 2\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n"),
        ];
        for (name, text) in garbled {
            assert!(read_text(name, text).is_err(), "{name} was read");
        }
    }

    #[test]
    fn read_steps_refuses_slews_out_of_order() {
        let text = "[arc]\nslew_ps = [20, 5]\nstep_ps = [2, 1]\n[match]\nslew_ps = [5]\nstep_ps = [0.2]\n";
        assert!(read_text("order", text).is_err());
    }

    // thresholds that differ per edge, so that a threshold taken from the wrong edge shows
    fn setup() -> Setup {
        let mut th = Thresholds::symmetric(50.0, 20.0, 80.0);
        th.input_rise = 40.0;
        th.input_fall = 60.0;
        th.output_rise = 45.0;
        th.output_fall = 55.0;
        Setup::project(Path::new("/models/tt.pm"), Path::new("/models/bsimcmg.osdi"), 25.0, 1.0, th)
    }

    fn line<'a>(text: &'a str, start: &str) -> &'a str {
        text.lines().find(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no line starts with '{start}'"))
    }

    #[test]
    fn match_deck_drives_the_pin_edge_from_the_other_input_edge() {
        let steps = StepTable { slew_ps: vec![5.0], step_ps: vec![0.5] };
        let point = [MatchPoint { slew_ps: 20.0, value_ff: 0.5 }];
        let deck = |edge| match_deck(&setup(), &steps, Path::new("/netlists/x.sp"), "INVx1", &MatchLoad::Cap, edge, &point).unwrap();

        // the pin rises: the driver's input falls from VDD
        let rise = deck(Edge::Rise);
        assert_eq!(rise.name, "match INVx1 rise cx");
        assert!(line(&rise.text, "vin ").starts_with("vin n_in 0 pulse(1.000000000e0 0.000000000e0 "), "{}", rise.text);
        assert_eq!(
            line(&rise.text, "meas tran d_0 "),
            "meas tran d_0 trig v(n_in) val=6.000000000e-1 fall=1 targ v(drv) val=4.500000000e-1 rise=1"
        );
        assert_eq!(
            line(&rise.text, "meas tran t_0 "),
            "meas tran t_0 trig v(drv) val=2.000000000e-1 rise=1 targ v(drv) val=8.000000000e-1 rise=1"
        );

        // the pin falls: the driver's input rises from 0
        let fall = deck(Edge::Fall);
        assert_eq!(fall.name, "match INVx1 fall cx");
        assert!(line(&fall.text, "vin ").starts_with("vin n_in 0 pulse(0.000000000e0 1.000000000e0 "), "{}", fall.text);
        assert_eq!(
            line(&fall.text, "meas tran d_0 "),
            "meas tran d_0 trig v(n_in) val=4.000000000e-1 rise=1 targ v(drv) val=5.500000000e-1 fall=1"
        );
        assert_eq!(
            line(&fall.text, "meas tran t_0 "),
            "meas tran t_0 trig v(drv) val=8.000000000e-1 fall=1 targ v(drv) val=2.000000000e-1 fall=1"
        );
    }
}
