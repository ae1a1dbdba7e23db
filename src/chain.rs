//! Chain bench (architecture, section 6 "Chain"; DR-9): per flavour, a chain of the built cells
//! driven by an ideal ramp and loaded at its end, timed by OpenSTA (`sta/chain.tcl`, late and
//! early analysis, on the merged library) and by ngspice (`decks/chain.sp`, on `$SIGNOFF_NETLIST`
//! with `$SIGNOFF_HEADER`). Figures: the path delay of a rising and a falling input by both, the
//! difference of each OpenSTA path in percent of SPICE, and the worst difference of the max
//! paths and of the min paths over flavours and edges.
//!
//! OpenSTA loads a net with the upper end of each pin's capacitance range on a max path and
//! with the lower end on a min path. Both are compared with the one SPICE chain, whose side
//! inputs hold the arc's slowest state.
//!
//! The chain is data ([`CHAIN`]): each stage names its cell kind, the pin the path enters, the
//! output it leaves by and the value of every side input, tied by `set_case_analysis` in OpenSTA
//! and by a source in SPICE. Edges at each node follow from the functions in cells.toml.
//!
//! SDF: OpenSTA writes the chain's delays as SDF (`write_sdf`) and a second run reads them back
//! (`read_sdf`, every timing arc annotated, no warning); the arrivals with and without the SDF
//! must agree within [`SDF_TOL_PS`], else the bench fails.
//!
//! Fan-out: per flavour, one INVx1 drives [`FANOUT_COUNT`] INVx1 input pins (`sta/fanout.tcl`,
//! `decks/fanout.sp`); the driver's output transition at the pins, its delay and one receiver's
//! delay by OpenSTA against SPICE. These figures gate nothing.

use crate::app;
use crate::cells::{self, CellDef, Edge};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::kit::{self, Flavour, Kit};
use crate::liberty::{header, reader};
use crate::measure::Results;
use crate::pool::Pool;
use crate::sim::{Setup, Thresholds, TD_PS};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// One stage of the chain.
#[derive(Debug, Clone, Copy)]
pub struct Stage {
    /// Cell kind of cells.toml, e.g. NAND2xp33.
    pub kind: &'static str,
    /// The pin the path enters by.
    pub input: &'static str,
    /// The output the path leaves by.
    pub output: &'static str,
    /// Every other input and its value (true = VDD): the arc-edge's slowest state (DR-9).
    pub side: &'static [(&'static str, bool)],
}

/// INVx1 -> NAND2xp33 (A; B = 1, its only sensitizing state) -> INVx1 -> NAND2xp33 -> INVx1.
pub const CHAIN: [Stage; 5] = [
    Stage { kind: "INVx1", input: "A", output: "Y", side: &[] },
    Stage { kind: "NAND2xp33", input: "A", output: "Y", side: &[("B", true)] },
    Stage { kind: "INVx1", input: "A", output: "Y", side: &[] },
    Stage { kind: "NAND2xp33", input: "A", output: "Y", side: &[("B", true)] },
    Stage { kind: "INVx1", input: "A", output: "Y", side: &[] },
];

/// Input transition of the chain, 10-90 % (ps).
pub const SLEW_PS: f64 = 20.0;
/// Load on the chain's output (fF).
pub const LOAD_FF: f64 = 2.0;
/// Largest time step of the chain transients (ps). Measured on the R chain (20 ps input,
/// rising input): the path delay at 0.2 ps equals a 0.05 ps run within 0.001 ps; 0.4 ps is 0.003 ps off.
pub const STEP_PS: f64 = 0.2;
/// Room after the ramp for each stage to switch (ps), plus a fixed tail; a measure that does
/// not complete in it fails the run.
pub const SETTLE_PS_PER_STAGE: f64 = 40.0;
pub const SETTLE_TAIL_PS: f64 = 60.0;
/// Module, input and output port names of the Verilog chain.
pub const TOP: &str = "chain";
pub const IN_PORT: &str = "a";
pub const OUT_PORT: &str = "y";

// ------------------------------------------------------------------------- signoff environment

/// A variable of the environment, or an error naming it.
pub fn env_var(name: &str) -> Result<String> {
    let v = std::env::var(name).map_err(|_| anyhow!("${name} is not set"))?;
    if v.trim().is_empty() {
        bail!("${name} is empty");
    }
    Ok(v)
}

fn env_num(name: &str) -> Result<f64> {
    let s = env_var(name)?;
    let x: f64 = s.trim().parse().map_err(|_| anyhow!("${name} = '{s}' is not a number"))?;
    if !x.is_finite() {
        bail!("${name} = '{s}' is not finite");
    }
    Ok(x)
}

/// What signoff gives a bench.
#[derive(Debug, Clone)]
pub struct SignoffEnv {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    /// .spice file with the kit model include, `.temp` and `.param vdd`.
    pub header: PathBuf,
    /// .spice file with the listed cells' kit netlists.
    pub netlist: PathBuf,
}

impl SignoffEnv {
    pub fn from_env() -> Result<SignoffEnv> {
        Ok(SignoffEnv {
            corner: env_var("SIGNOFF_CORNER")?,
            vdd: env_num("SIGNOFF_VDD")?,
            temp: env_num("SIGNOFF_TEMP")?,
            header: kit::need_file(Path::new(&env_var("SIGNOFF_HEADER")?))?,
            netlist: kit::need_file(Path::new(&env_var("SIGNOFF_NETLIST")?))?,
        })
    }
}

/// build/lib/<corner>/, which must exist (DR-5).
pub fn lib_dir(root: &Path, corner: &str) -> Result<PathBuf> {
    let d = root.join("build").join("lib").join(corner);
    if !d.is_dir() {
        bail!("missing folder {} (run `make merge` for corner {corner})", d.display());
    }
    Ok(d)
}

/// The merged library of a flavour in build/lib/<corner>/, which must exist.
pub fn merged_lib(dir: &Path, corner: &str, fl: Flavour) -> Result<PathBuf> {
    kit::need_file(&dir.join(format!("ledger_farad_{}_{corner}.lib", fl.suffix())))
}

/// The bench's work folder: $SIGNOFF_DIR when set, else build/<name>/.
pub fn work_dir(root: &Path, name: &str) -> Result<PathBuf> {
    let d = match std::env::var_os("SIGNOFF_DIR") {
        Some(d) => PathBuf::from(d),
        None => root.join("build").join(name),
    };
    std::fs::create_dir_all(&d).with_context(|| format!("creating {}", d.display()))?;
    Ok(d)
}

/// Files named by `.include` lines of a set-up file, so the cache key hashes them too.
pub fn included_files(path: &Path) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut out = Vec::new();
    for (n, l) in text.lines().enumerate() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.first().map(|s| s.eq_ignore_ascii_case(".include") || s.eq_ignore_ascii_case(".inc")) == Some(true) {
            let [_, p] = t.as_slice() else {
                bail!("{} line {}: cannot read '{}'", path.display(), n + 1, l.trim())
            };
            let p = p.trim_matches(|c| c == '"' || c == '\'');
            out.push(kit::need_file(Path::new(p))?);
        }
    }
    Ok(out)
}

// ----------------------------------------------------------------------------- chain as data

fn stage_def<'a>(cells: &'a [CellDef], st: &Stage) -> Result<&'a CellDef> {
    let def = cells::find(cells, st.kind)?;
    if !def.inputs.iter().any(|p| p == st.input) {
        bail!("chain: {} has no input {}", st.kind, st.input);
    }
    if !def.outputs.iter().any(|o| o.pin == st.output) {
        bail!("chain: {} has no output {}", st.kind, st.output);
    }
    let mut want: Vec<&str> = def.inputs.iter().map(|s| s.as_str()).filter(|p| *p != st.input).collect();
    let mut have: Vec<&str> = st.side.iter().map(|(p, _)| *p).collect();
    want.sort();
    have.sort();
    if want != have {
        bail!("chain: {} pin {}: side inputs {have:?} must be exactly {want:?}", st.kind, st.input);
    }
    Ok(def)
}

fn side_state(st: &Stage) -> cells::State {
    st.side.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

/// The edge at each node from..=stages.len() (node k is stage k's input, the last node the
/// chain's output) for an edge `edge` at node `from`. A stage whose output does not follow its
/// input in the given side state is an error.
pub fn node_edges(cells: &[CellDef], stages: &[Stage], from: usize, edge: Edge) -> Result<Vec<Edge>> {
    if from >= stages.len() {
        bail!("chain: no stage {from}");
    }
    let mut out = vec![edge];
    let mut e = edge;
    for (k, st) in stages.iter().enumerate().skip(from) {
        let def = stage_def(cells, st)?;
        let r = cells::responses(def, st.input, &side_state(st), e)?;
        let o = r
            .iter()
            .find(|r| r.output == st.output)
            .ok_or_else(|| anyhow!("chain stage {k}: {} has no output {}", st.kind, st.output))?;
        e = o.edge.ok_or_else(|| {
            anyhow!(
                "chain stage {k}: {}.{} holds when {} moves with {}",
                st.kind,
                st.output,
                st.input,
                cells::state_label(&side_state(st))
            )
        })?;
        out.push(e);
    }
    Ok(out)
}

/// Port order of `.subckt CELL` in a netlist text (continuation lines joined).
pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    let mut found: Option<Vec<String>> = None;
    let mut i = 0;
    while i < lines.len() {
        let mut t = lines[i].split_whitespace();
        let head = t.next().unwrap_or("");
        if head.eq_ignore_ascii_case(".subckt") && t.next() == Some(cell) {
            if found.is_some() {
                bail!(".subckt {cell} is defined twice");
            }
            let mut ports: Vec<String> = t.map(|s| s.to_string()).collect();
            while i + 1 < lines.len() && lines[i + 1].trim_start().starts_with('+') {
                i += 1;
                ports.extend(lines[i].trim_start()[1..].split_whitespace().map(|s| s.to_string()));
            }
            if ports.iter().any(|p| p.contains('=')) {
                bail!(".subckt {cell} has parameters; the chain takes ports only");
            }
            found = Some(ports);
        }
        i += 1;
    }
    found.ok_or_else(|| anyhow!("no .subckt {cell} in the netlist"))
}

/// The chain as a Verilog module and the side input ports with their values.
pub fn chain_verilog(cells: &[CellDef], stages: &[Stage], fl: Flavour) -> Result<(String, Vec<(String, bool)>)> {
    let n = stages.len();
    if n == 0 {
        bail!("chain: no stage");
    }
    let node = |k: usize| -> String {
        if k == 0 {
            IN_PORT.to_string()
        } else if k == n {
            OUT_PORT.to_string()
        } else {
            format!("n{k}")
        }
    };
    let mut case = Vec::new();
    let mut insts = String::new();
    for (k, st) in stages.iter().enumerate() {
        let def = stage_def(cells, st)?;
        let mut conns = Vec::new();
        for p in &def.inputs {
            if p == st.input {
                conns.push(format!(".{p}({})", node(k)));
            } else {
                let port = format!("s{k}_{p}");
                let v = st.side.iter().find(|(s, _)| s == p).map(|(_, v)| *v).expect("checked by stage_def");
                conns.push(format!(".{p}({port})"));
                case.push((port, v));
            }
        }
        for o in &def.outputs {
            if o.pin == st.output {
                conns.push(format!(".{}({})", o.pin, node(k + 1)));
            } else {
                conns.push(format!(".{}()", o.pin));
            }
        }
        insts.push_str(&format!("  {} u{k} ({});\n", kit::cell_name(st.kind, fl), conns.join(", ")));
    }
    let mut ports = vec![IN_PORT.to_string()];
    ports.extend(case.iter().map(|(p, _)| p.clone()));
    ports.push(OUT_PORT.to_string());
    let mut s = format!(
        "// ledger-farad chain bench, flavour {} (architecture, section 6 \"Chain\"); written by `ledger-farad bench chain`.\n",
        fl.suffix()
    );
    s.push_str(&format!("module {TOP} ({});\n", ports.join(", ")));
    s.push_str(&format!("  input {IN_PORT};\n"));
    for (p, _) in &case {
        s.push_str(&format!("  input {p};\n"));
    }
    s.push_str(&format!("  output {OUT_PORT};\n"));
    for k in 1..n {
        s.push_str(&format!("  wire {};\n", node(k)));
    }
    s.push_str(&insts);
    s.push_str("endmodule\n");
    Ok((s, case))
}

/// The pins of the chain path as OpenSTA names them, with the node each one sits on.
fn sta_pins(cells: &[CellDef], stages: &[Stage]) -> Result<Vec<(String, usize)>> {
    let mut v = vec![(IN_PORT.to_string(), 0)];
    for (k, st) in stages.iter().enumerate() {
        stage_def(cells, st)?;
        v.push((format!("u{k}/{}", st.input), k));
        v.push((format!("u{k}/{}", st.output), k + 1));
    }
    v.push((OUT_PORT.to_string(), stages.len()));
    Ok(v)
}

// ----------------------------------------------------------------------------------- OpenSTA

/// One point of an OpenSTA path.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPoint {
    pub pin: String,
    pub edge: Edge,
    pub arrival_ps: f64,
    pub slew_ps: f64,
}

fn edge_of(s: &str) -> Result<Edge> {
    match s {
        "rise" | "^" => Ok(Edge::Rise),
        "fall" | "v" => Ok(Edge::Fall),
        _ => bail!("'{s}' is not an edge"),
    }
}

fn finite(s: &str, what: &str) -> Result<f64> {
    let x: f64 = s.parse().map_err(|_| anyhow!("{what} '{s}' is not a number"))?;
    if !x.is_finite() {
        bail!("{what} '{s}' is not finite");
    }
    Ok(x)
}

/// The SDF summary of a run in read mode: timing arcs, annotated, not annotated.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Annotation {
    pub arcs: usize,
    pub annotated: usize,
    pub missing: usize,
}

/// OpenSTA's path delay (`-path_delay`): the late (max) or the early (min) analysis.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum PathDelay {
    Max,
    Min,
}

impl PathDelay {
    pub fn name(self) -> &'static str {
        match self {
            PathDelay::Max => "max",
            PathDelay::Min => "min",
        }
    }
}

/// What sta/chain.tcl prints; sta/fanout.tcl prints the max paths only.
pub const CHAIN_DELAYS: [PathDelay; 2] = [PathDelay::Max, PathDelay::Min];
pub const FANOUT_DELAYS: [PathDelay; 1] = [PathDelay::Max];

fn delay_of(s: &str) -> Result<PathDelay> {
    match s {
        "max" => Ok(PathDelay::Max),
        "min" => Ok(PathDelay::Min),
        _ => bail!("'{s}' is not a path delay (max or min)"),
    }
}

/// The points of one path per path delay and input edge.
pub type Paths = BTreeMap<(PathDelay, Edge), Vec<StaPoint>>;

/// What one run of sta/chain.tcl or sta/fanout.tcl printed: per path delay and input edge one
/// path and its points, and the SDF summary when the run read an SDF.
#[derive(Debug, Clone, PartialEq)]
pub struct StaReport {
    pub paths: Paths,
    pub annotation: Option<Annotation>,
}

/// Parse what the bench's scripts print, which must hold a path of each of `delays` for each
/// input edge and no other. Any line that is not one of the scripts' own (a warning, a
/// message) fails, as does a point away from its path's `lf_paths` line or a missing `lf_done`.
pub fn parse_sta_report(text: &str, delays: &[PathDelay]) -> Result<StaReport> {
    let mut out: Paths = BTreeMap::new();
    let mut current: Option<(PathDelay, Edge)> = None;
    let mut annotation = None;
    let mut done = false;
    for (n, line) in text.lines().enumerate() {
        let l = line.trim();
        let at = || format!("OpenSTA line {}: '{l}'", n + 1);
        if l.to_ascii_lowercase().contains("warning") {
            bail!("{}: OpenSTA warned", at());
        }
        if done {
            bail!("{}: text after lf_done", at());
        }
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["lf_paths", delay, rf, count] => {
                let d = delay_of(delay).with_context(at)?;
                let e = edge_of(rf).with_context(at)?;
                if !delays.contains(&d) {
                    bail!("{}: a {} path from a script that prints no {} path", at(), d.name(), d.name());
                }
                let c: usize = count.parse().map_err(|_| anyhow!("{}: path count is not a number", at()))?;
                if c != 1 {
                    bail!("{}: {c} {} paths for a {} input, one expected", at(), d.name(), e.name());
                }
                if out.insert((d, e), Vec::new()).is_some() {
                    bail!("{}: {} paths of a {} input reported twice", at(), d.name(), e.name());
                }
                current = Some((d, e));
            }
            ["lf_point", delay, rf, pin, edge, arrival, slew] => {
                let key = (delay_of(delay).with_context(at)?, edge_of(rf).with_context(at)?);
                if current != Some(key) {
                    bail!("{}: point away from its lf_paths line", at());
                }
                let pts = out.get_mut(&key).expect("inserted at its lf_paths line");
                pts.push(StaPoint {
                    pin: pin.to_string(),
                    edge: edge_of(edge).with_context(at)?,
                    arrival_ps: finite(arrival, "arrival").with_context(at)?,
                    slew_ps: finite(slew, "slew").with_context(at)?,
                });
            }
            ["lf_annotated", arcs, annotated, missing] => {
                let count = |s: &str| -> Result<usize> { s.parse().map_err(|_| anyhow!("{}: '{s}' is not a count", at())) };
                if annotation.is_some() {
                    bail!("{}: SDF summary twice", at());
                }
                annotation = Some(Annotation { arcs: count(arcs)?, annotated: count(annotated)?, missing: count(missing)? });
            }
            ["lf_done"] => done = true,
            _ => bail!("{}: not a line of the bench's OpenSTA scripts", at()),
        }
    }
    if !done {
        bail!("OpenSTA output ends before lf_done");
    }
    for d in delays {
        for e in cells::EDGES {
            if !out.contains_key(&(*d, e)) {
                bail!("OpenSTA reported no {} path for a {} input", d.name(), e.name());
            }
        }
    }
    Ok(StaReport { paths: out, annotation })
}

fn parse_no_sdf(text: &str, delays: &[PathDelay]) -> Result<Paths> {
    let r = parse_sta_report(text, delays)?;
    if r.annotation.is_some() {
        bail!("OpenSTA printed an SDF summary in a run that reads no SDF");
    }
    Ok(r.paths)
}

/// The max and min paths of a run of sta/chain.tcl that read no SDF: an SDF summary in it
/// fails.
pub fn parse_chain_sta(text: &str) -> Result<Paths> {
    parse_no_sdf(text, &CHAIN_DELAYS)
}

/// The max paths of a run of sta/fanout.tcl.
pub fn parse_fanout_sta(text: &str) -> Result<Paths> {
    parse_no_sdf(text, &FANOUT_DELAYS)
}

/// The max and min paths of a run that read the chain's SDF: every timing arc of the design
/// must be annotated (a run that ignored the SDF would time the same paths from the Liberty).
pub fn parse_chain_sta_sdf(text: &str) -> Result<Paths> {
    let r = parse_sta_report(text, &CHAIN_DELAYS)?;
    let a = r.annotation.ok_or_else(|| anyhow!("OpenSTA printed no SDF summary in a run that reads the SDF"))?;
    if a.arcs == 0 || a.annotated != a.arcs || a.missing != 0 {
        bail!("SDF annotates {} of {} timing arcs ({} not annotated); all expected", a.annotated, a.arcs, a.missing);
    }
    Ok(r.paths)
}

/// Largest difference in arrival between two reports of the same paths (ps): every path
/// delay, edge, pin and pin edge must be the same in both.
pub fn sdf_diff(without: &Paths, with: &Paths) -> Result<f64> {
    let ka: Vec<&(PathDelay, Edge)> = without.keys().collect();
    let kb: Vec<&(PathDelay, Edge)> = with.keys().collect();
    if ka != kb || ka.is_empty() {
        bail!("the runs with and without SDF report different paths: {ka:?}, {kb:?}");
    }
    let mut d: f64 = 0.0;
    for (key, a) in without {
        let b = &with[key];
        let pa: Vec<(&str, Edge)> = a.iter().map(|p| (p.pin.as_str(), p.edge)).collect();
        let pb: Vec<(&str, Edge)> = b.iter().map(|p| (p.pin.as_str(), p.edge)).collect();
        if pa != pb || pa.is_empty() {
            bail!("for a {} input the {} path with SDF runs through {pb:?}, without {pa:?}", key.1.name(), key.0.name());
        }
        for (x, y) in a.iter().zip(b) {
            d = d.max((x.arrival_ps - y.arrival_ps).abs());
        }
    }
    Ok(d)
}

/// Bound on the chain's arrival with its own SDF against without (ps): the SDF holds the same
/// delays, written with six decimals of a ps.
pub const SDF_TOL_PS: f64 = 0.01;

/// A difference in arrival with and without SDF, which must lie below [`SDF_TOL_PS`].
pub fn sdf_check(diff_ps: f64) -> Result<f64> {
    if !(diff_ps.is_finite() && diff_ps < SDF_TOL_PS) {
        bail!("arrival with the chain's SDF differs from without by {diff_ps} ps, not below {SDF_TOL_PS} ps");
    }
    Ok(diff_ps)
}

/// Delays of one edge of the chain, in ps: the whole path and each stage.
#[derive(Debug, Clone, PartialEq)]
pub struct ChainDelays {
    pub path_ps: f64,
    pub stage_ps: Vec<f64>,
    /// Transition at each node 0..=n (ps).
    pub slew_ps: Vec<f64>,
}

/// Check an OpenSTA path against the pins it must run through (in order, each with the node it
/// sits on) and the edge at each node.
fn check_path(pts: &[StaPoint], pins: &[(String, usize)], edges: &[Edge], input: Edge, what: &str) -> Result<()> {
    let names: Vec<&str> = pts.iter().map(|p| p.pin.as_str()).collect();
    let want: Vec<&str> = pins.iter().map(|(p, _)| p.as_str()).collect();
    if names != want {
        bail!("OpenSTA path for a {} input runs through {names:?}, not the {what} {want:?}", input.name());
    }
    for (p, (_, node)) in pts.iter().zip(pins) {
        if p.edge != edges[*node] {
            bail!(
                "OpenSTA has a {} edge at {} for a {} input; the {what}'s functions give {}",
                p.edge.name(),
                p.pin,
                input.name(),
                edges[*node].name()
            );
        }
    }
    Ok(())
}

/// Check an OpenSTA path against the chain (pins in order, the edge at each node) and take
/// its delays.
pub fn sta_delays(cells: &[CellDef], stages: &[Stage], input: Edge, pts: &[StaPoint]) -> Result<ChainDelays> {
    let pins = sta_pins(cells, stages)?;
    let edges = node_edges(cells, stages, 0, input)?;
    check_path(pts, &pins, &edges, input, "chain")?;
    let mut slew = vec![f64::NAN; stages.len() + 1];
    for (p, (_, node)) in pts.iter().zip(&pins) {
        slew[*node] = p.slew_ps;
    }
    let stage_ps: Vec<f64> = (0..stages.len()).map(|k| pts[2 * k + 2].arrival_ps - pts[2 * k + 1].arrival_ps).collect();
    let path_ps = pts[pts.len() - 1].arrival_ps - pts[0].arrival_ps;
    if !(path_ps > 0.0) {
        bail!("OpenSTA path delay for a {} input is {path_ps} ps", input.name());
    }
    Ok(ChainDelays { path_ps, stage_ps, slew_ps: slew })
}

/// Run one of the bench's scripts in sta/ with the given environment; returns what it printed.
/// A non-zero exit or anything on stderr fails.
fn run_script(root: &Path, script: &str, lib: &Path, vars: &[(&str, String)]) -> Result<String> {
    kit::need_tool("sta")?;
    let script = kit::need_file(&root.join("sta").join(script))?;
    let mut cmd = Command::new("sta");
    cmd.args(["-no_init", "-no_splash", "-exit"]).arg(&script).env("LF_LIBERTY", lib);
    for (k, v) in vars {
        cmd.env(k, v);
    }
    let out = cmd.stdin(std::process::Stdio::null()).output().context("starting sta")?;
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    if !out.status.success() {
        bail!("sta {} on {} exited with {}:\n{stdout}{stderr}", script.display(), lib.display(), out.status);
    }
    if !stderr.trim().is_empty() {
        bail!("sta {} on {} wrote to stderr:\n{stderr}", script.display(), lib.display());
    }
    Ok(stdout)
}

/// What a run of sta/chain.tcl does with the SDF.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SdfMode {
    /// Time the chain from the Liberty, then write its delays as SDF.
    Write,
    /// Read the SDF, then time the chain.
    Read,
}

/// Run sta/chain.tcl on a library and a chain netlist; returns what it printed.
pub fn run_sta(root: &Path, lib: &Path, verilog: &Path, case: &[(String, bool)], mode: SdfMode, sdf: &Path) -> Result<String> {
    let case_list: Vec<String> = case.iter().map(|(p, v)| format!("{p} {}", *v as u8)).collect();
    let mode = match mode {
        SdfMode::Write => "write",
        SdfMode::Read => "read",
    };
    run_script(
        root,
        "chain.tcl",
        lib,
        &[
            ("LF_VERILOG", verilog.display().to_string()),
            ("LF_TOP", TOP.to_string()),
            ("LF_INPUT", IN_PORT.to_string()),
            ("LF_OUTPUT", OUT_PORT.to_string()),
            ("LF_SLEW_PS", format!("{SLEW_PS}")),
            ("LF_LOAD_FF", format!("{LOAD_FF}")),
            ("LF_CASE", case_list.join(" ")),
            ("LF_SDF_MODE", mode.to_string()),
            ("LF_SDF", sdf.display().to_string()),
        ],
    )
}

// ------------------------------------------------------------------------------------ SPICE

/// One analysis of a chain deck: the edge and 10-90 % transition of the ramp at node `from`.
#[derive(Debug, Clone, Copy)]
pub struct Analysis {
    pub edge: Edge,
    pub slew_ps: f64,
}

fn stop_ps(slew_ps: f64, span: f64, stages: usize) -> f64 {
    TD_PS + slew_ps / span + SETTLE_PS_PER_STAGE * stages as f64 + SETTLE_TAIL_PS
}

/// One cell of a bench deck: instance `x<tag>` with the path's input pin on `in_net` and its
/// output on `out_net`, each side input on a source of its own (`vs<tag>_<pin>` on
/// `ns<tag>_<pin>`), every other output free (`no<tag>_<pin>`), in the port order of the cell's
/// `.subckt` line. Returns the instance line and the side sources.
#[allow(clippy::too_many_arguments)]
fn spice_instance(
    netlist: &Path,
    netlist_text: &str,
    cells: &[CellDef],
    st: &Stage,
    fl: Flavour,
    tag: &str,
    in_net: &str,
    out_net: &str,
) -> Result<(String, String)> {
    let def = stage_def(cells, st)?;
    let cell = kit::cell_name(st.kind, fl);
    let ports = subckt_ports(netlist_text, &cell).with_context(|| format!("in {}", netlist.display()))?;
    let mut side = String::new();
    let mut nets = Vec::new();
    for p in &ports {
        let net = if p == "VDD" {
            "n_vdd".to_string()
        } else if p == "VSS" {
            "n_vss".to_string()
        } else if p == st.input {
            in_net.to_string()
        } else if p == st.output {
            out_net.to_string()
        } else if let Some((_, val)) = st.side.iter().find(|(s, _)| s == p) {
            let net = format!("ns{tag}_{p}");
            side.push_str(&format!("vs{tag}_{p} {net} 0 {}\n", if *val { "'vdd'" } else { "0" }));
            net
        } else if def.outputs.iter().any(|o| &o.pin == p) {
            format!("no{tag}_{p}")
        } else {
            bail!("{cell}: port {p} of the .subckt line is neither a supply nor a pin of cells.toml");
        };
        nets.push(net);
    }
    for p in def.inputs.iter().chain(def.outputs.iter().map(|o| &o.pin)) {
        if !ports.contains(p) {
            bail!("{cell}: pin {p} is not a port of its .subckt line");
        }
    }
    Ok((format!("x{tag} {} {cell}\n", nets.join(" ")), side))
}

/// A chain deck from node `from` (stages from.. of the chain; the earlier ones are left out and
/// the ramp drives node `from`). Result keys per analysis i: d_<i> (node from to the output),
/// d_<i>_<k> (stage k), t_<i>_<k> (transition at node k), and the echoes.
#[allow(clippy::too_many_arguments)]
pub fn chain_deck(
    setup: &Setup,
    netlist: &Path,
    netlist_text: &str,
    cells: &[CellDef],
    stages: &[Stage],
    fl: Flavour,
    from: usize,
    analyses: &[Analysis],
    step_ps: f64,
) -> Result<Deck> {
    let n = stages.len();
    let th: &Thresholds = &setup.th;
    let span = th.span()?;
    let v = |pct: f64| num(setup.vdd * pct / 100.0);
    let mut side = String::new();
    let mut insts = String::new();
    for (k, st) in stages.iter().enumerate().skip(from) {
        let (inst, src) =
            spice_instance(netlist, netlist_text, cells, st, fl, &k.to_string(), &format!("n{k}"), &format!("n{}", k + 1))?;
        insts.push_str(&inst);
        side.push_str(&src);
    }
    let mut analyses_text = String::new();
    let mut expect = Vec::new();
    for (i, a) in analyses.iter().enumerate() {
        let edges = node_edges(cells, stages, from, a.edge)?;
        let e = |k: usize| edges[k - from];
        let stop = stop_ps(a.slew_ps, span, n - from);
        let (v0, v1) = if a.edge == Edge::Rise { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
        let mut s = format!("* analysis {i}: {} ramp of {} ps at n{from}\n", a.edge.name(), a.slew_ps);
        s.push_str(&format!("alterparam slew = {}\n", num(a.slew_ps * 1e-12)));
        s.push_str(&format!("alterparam vstart = {}\n", num(v0)));
        s.push_str(&format!("alterparam vend = {}\n", num(v1)));
        s.push_str("reset\n");
        s.push_str(&format!("tran {} {} 0 {}\n", num(step_ps * 1e-12), num(stop * 1e-12), num(step_ps * 1e-12)));
        let mut keys = Vec::new();
        s.push_str(&format!(
            "meas tran d_{i} trig v(n{from}) val={} {}=1 targ v(n{n}) val={} {}=1\n",
            v(th.input(e(from))),
            e(from).name(),
            v(th.output(e(n))),
            e(n).name()
        ));
        keys.push(format!("d_{i}"));
        for k in from..n {
            s.push_str(&format!(
                "meas tran d_{i}_{k} trig v(n{k}) val={} {}=1 targ v(n{}) val={} {}=1\n",
                v(th.input(e(k))),
                e(k).name(),
                k + 1,
                v(th.output(e(k + 1))),
                e(k + 1).name()
            ));
            keys.push(format!("d_{i}_{k}"));
        }
        for k in from..=n {
            let (a0, a1) = th.slew(e(k));
            s.push_str(&format!(
                "meas tran t_{i}_{k} trig v(n{k}) val={} {}=1 targ v(n{k}) val={} {}=1\n",
                v(a0),
                e(k).name(),
                v(a1),
                e(k).name()
            ));
            keys.push(format!("t_{i}_{k}"));
        }
        for k in &keys {
            s.push_str(&format!("echo \"{k} = $&{k}\" >> results.txt\n"));
            expect.push(Expect::Key(k.clone()));
        }
        s.push_str(&format!("let pv_{i} = @vin[pulse]\n"));
        s.push_str(&format!("let vstart_{i} = pv_{i}[0]\n"));
        s.push_str(&format!("let vend_{i} = pv_{i}[1]\n"));
        s.push_str(&format!("let ramp_{i} = pv_{i}[3]\n"));
        s.push_str(&format!("let cl_{i} = @cl[capacitance]\n"));
        s.push_str(&format!("let tl_{i} = time[length(time)-1]\n"));
        for k in ["vstart", "vend", "ramp", "cl"] {
            s.push_str(&format!("echo \"{k}_{i} = $&{k}_{i}\" >> results.txt\n"));
        }
        s.push_str(&format!("echo \"tlast_{i} = $&tl_{i}\" >> results.txt\n"));
        expect.push(Expect::Echo { key: format!("vstart_{i}"), value: v0 });
        expect.push(Expect::Echo { key: format!("vend_{i}"), value: v1 });
        expect.push(Expect::Echo { key: format!("ramp_{i}"), value: a.slew_ps * 1e-12 / span });
        expect.push(Expect::Echo { key: format!("cl_{i}"), value: LOAD_FF * 1e-15 });
        expect.push(Expect::LastTime { key: format!("tlast_{i}"), stop: stop * 1e-12 });
        analyses_text.push_str(&s);
    }
    let label: Vec<String> = analyses.iter().map(|a| format!("{} {} ps", a.edge.name(), a.slew_ps)).collect();
    let title = format!("{} stages {from} to {}, {}", fl.suffix(), n - 1, label.join(", "));
    let mut vals = BTreeMap::new();
    vals.insert("title", title.clone());
    vals.insert("setup", setup.text.clone());
    vals.insert("netlist", netlist.display().to_string());
    vals.insert("first", from.to_string());
    vals.insert("last", n.to_string());
    vals.insert("span", format!("{span}"));
    vals.insert("td", num(TD_PS * 1e-12));
    vals.insert("side_sources", side.trim_end().to_string());
    vals.insert("stages", insts.trim_end().to_string());
    vals.insert("cl", num(LOAD_FF * 1e-15));
    vals.insert("analyses", analyses_text.trim_end().to_string());
    let text = fill(&read_template("chain.sp")?, &vals)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck { name: format!("chain {title}"), text, spiceinit: setup.spiceinit.clone(), files, expect })
}

fn get(r: &Results, k: &str) -> Result<f64> {
    r.get(k).copied().ok_or_else(|| anyhow!("chain results lack {k}"))
}

/// Delays of analysis i of a chain deck from node `from`, in ps. stage_ps and slew_ps hold the
/// stages and nodes from `from` on.
pub fn spice_delays(r: &Results, i: usize, from: usize, n: usize) -> Result<ChainDelays> {
    let path_ps = get(r, &format!("d_{i}"))? * 1e12;
    let mut stage_ps = Vec::new();
    for k in from..n {
        stage_ps.push(get(r, &format!("d_{i}_{k}"))? * 1e12);
    }
    let mut slew_ps = Vec::new();
    for k in from..=n {
        slew_ps.push(get(r, &format!("t_{i}_{k}"))? * 1e12);
    }
    if !(path_ps > 0.0) {
        bail!("SPICE path delay of analysis {i} is {path_ps} ps");
    }
    Ok(ChainDelays { path_ps, stage_ps, slew_ps })
}

// ----------------------------------------------------------------------------------- figures

/// 100 * |sta - spice| / spice.
pub fn pct(sta: f64, spice: f64) -> Result<f64> {
    if !(sta.is_finite() && spice.is_finite() && spice > 0.0) {
        bail!("cannot compare OpenSTA {sta} ps with SPICE {spice} ps");
    }
    Ok(100.0 * (sta - spice).abs() / spice)
}

/// The largest figure and its name; the first on a tie. Empty or non-finite fails.
pub fn worst(figs: &[(String, f64)]) -> Result<(String, f64)> {
    let v: Vec<f64> = figs.iter().map(|(_, x)| *x).collect();
    let i = cells::argmax(&v)?;
    Ok(figs[i].clone())
}

/// Path delays of one flavour and input edge, in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ChainPaths {
    /// OpenSTA's max path.
    pub max_ps: f64,
    /// OpenSTA's min path.
    pub min_ps: f64,
    /// OpenSTA's max path with the chain's SDF read back.
    pub sdf_ps: f64,
    pub spice_ps: f64,
}

/// Figures of one flavour and input edge: the paths in ps and each OpenSTA path's difference
/// in percent of SPICE, `chain_<fl>_<edge>_pct` for the max path and `chain_<fl>_<edge>_min_pct`
/// for the min path.
pub fn chain_figures(fl: Flavour, input: Edge, p: &ChainPaths) -> Result<Vec<(String, f64)>> {
    let n = format!("chain_{}_{}", fl.suffix(), input.name());
    Ok(vec![
        (format!("{n}_sta_ps"), p.max_ps),
        (format!("{n}_spice_ps"), p.spice_ps),
        (format!("{n}_pct"), pct(p.max_ps, p.spice_ps).with_context(|| format!("{n} max path"))?),
        (format!("{n}_sdf_ps"), p.sdf_ps),
        (format!("{n}_min_sta_ps"), p.min_ps),
        (format!("{n}_min_pct"), pct(p.min_ps, p.spice_ps).with_context(|| format!("{n} min path"))?),
    ])
}

/// The worst difference of one path delay among the figures of [`chain_figures`]; none fails.
pub fn chain_worst(figs: &[(String, f64)], delay: PathDelay) -> Result<(String, f64)> {
    let picked: Vec<(String, f64)> = figs
        .iter()
        .filter(|(n, _)| {
            let t: Vec<&str> = n.split('_').collect();
            let edge = match (delay, t.as_slice()) {
                (PathDelay::Max, ["chain", _, e, "pct"]) | (PathDelay::Min, ["chain", _, e, "min", "pct"]) => e,
                _ => return false,
            };
            cells::EDGES.iter().any(|x| x.name() == *edge)
        })
        .cloned()
        .collect();
    if picked.is_empty() {
        bail!("no chain {} path figure to take the worst of", delay.name());
    }
    worst(&picked)
}

/// Relative difference in % between the sum of stage delays and a path delay, which must lie
/// within `tol_pct`.
pub fn sum_check(stage_sum_ps: f64, path_ps: f64, tol_pct: f64) -> Result<f64> {
    let d = pct(stage_sum_ps, path_ps)?;
    if d > tol_pct {
        bail!("sum of stage delays {stage_sum_ps:.3} ps differs from the path {path_ps:.3} ps by {d:.2} %, beyond {tol_pct} %");
    }
    Ok(d)
}

// ----------------------------------------------------------------------------------- fan-out

/// The fan-out: one driver whose output net feeds [`FANOUT_COUNT`] receivers' input pins, each
/// receiver's output loaded by [`FANOUT_LOAD_FF`]. The written pin capacitance matches a driver's
/// delay to the 50 % point (method 3); a fin's gate takes more charge over the full swing, so a
/// net of many pins shows whether OpenSTA, which looks the driver's output transition up at the
/// sum of the written pin capacitances, times that transition and the receivers after it as
/// SPICE does. Its figures gate nothing.
pub const FANOUT_DRIVER: Stage = Stage { kind: "INVx1", input: "A", output: "Y", side: &[] };
pub const FANOUT_RECEIVER: Stage = Stage { kind: "INVx1", input: "A", output: "Y", side: &[] };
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
fn fanout_stages(cells: &[CellDef]) -> Result<[Stage; 2]> {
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
    let [drv, rcv] = fanout_stages(cells)?;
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
        drv.kind,
        rcv.kind
    );
    let outs: Vec<String> = (0..FANOUT_COUNT).map(|k| format!("y{k}")).collect();
    s.push_str(&format!("module {FANOUT_TOP} ({FANOUT_IN}, {});\n", outs.join(", ")));
    s.push_str(&format!("  input {FANOUT_IN};\n"));
    for o in &outs {
        s.push_str(&format!("  output {o};\n"));
    }
    s.push_str("  wire nfo;\n");
    let mut c = vec![format!(".{}({FANOUT_IN})", drv.input)];
    c.extend(out_pins(&drv, "nfo")?);
    s.push_str(&format!("  {} d ({});\n", kit::cell_name(drv.kind, fl), c.join(", ")));
    for (k, o) in outs.iter().enumerate() {
        let mut c = vec![format!(".{}(nfo)", rcv.input)];
        c.extend(out_pins(&rcv, o)?);
        s.push_str(&format!("  {} r{k} ({});\n", kit::cell_name(rcv.kind, fl), c.join(", ")));
    }
    s.push_str("endmodule\n");
    Ok(s)
}

/// Check the OpenSTA path from the driver's input to the probed receiver's output and take the
/// fan-out's timing from it.
pub fn fanout_sta(cells: &[CellDef], input: Edge, pts: &[StaPoint]) -> Result<FanoutTiming> {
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
    check_path(pts, &pins, &edges, input, "fan-out")?;
    FanoutTiming {
        transition_ps: pts[3].slew_ps,
        delay_ps: pts[3].arrival_ps - pts[0].arrival_ps,
        receiver_ps: pts[4].arrival_ps - pts[3].arrival_ps,
        receiver_transition_ps: pts[4].slew_ps,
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
    let (driver, mut side) = spice_instance(netlist, netlist_text, cells, &st[0], fl, "d", "n_in", "n_fo")?;
    let mut receivers = String::new();
    let mut loads = String::new();
    for k in 0..FANOUT_COUNT {
        let (inst, src) = spice_instance(netlist, netlist_text, cells, &st[1], fl, &format!("r{k}"), "n_fo", &format!("n_y{k}"))?;
        receivers.push_str(&inst);
        side.push_str(&src);
        loads.push_str(&format!("cl{k} n_y{k} 0 {}\n", num(FANOUT_LOAD_FF * 1e-15)));
    }
    if edges.is_empty() {
        bail!("fan-out deck: no analysis");
    }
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
    let label: Vec<&str> = edges.iter().map(|e| e.name()).collect();
    let title = format!(
        "{} {} driving {FANOUT_COUNT} {}, {FANOUT_SLEW_PS} ps {} input",
        fl.suffix(),
        st[0].kind,
        st[1].kind,
        label.join(" and ")
    );
    let mut vals = BTreeMap::new();
    vals.insert("title", title.clone());
    vals.insert("setup", setup.text.clone());
    vals.insert("netlist", netlist.display().to_string());
    vals.insert("span", format!("{span}"));
    vals.insert("count", FANOUT_COUNT.to_string());
    vals.insert("td", num(TD_PS * 1e-12));
    vals.insert("side_sources", side.trim_end().to_string());
    vals.insert("driver", driver.trim_end().to_string());
    vals.insert("receivers", receivers.trim_end().to_string());
    vals.insert("loads", loads.trim_end().to_string());
    vals.insert("analyses", analyses.trim_end().to_string());
    let text = fill(&read_template("fanout.sp")?, &vals)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck { name: format!("fanout {title}"), text, spiceinit: setup.spiceinit.clone(), files, expect })
}

/// The fan-out's timing of analysis i of a fan-out deck, in ps.
pub fn spice_fanout(r: &Results, i: usize, input: Edge) -> Result<FanoutTiming> {
    FanoutTiming {
        transition_ps: get(r, &format!("t_{i}"))? * 1e12,
        delay_ps: get(r, &format!("d_{i}"))? * 1e12,
        receiver_ps: get(r, &format!("r_{i}"))? * 1e12,
        receiver_transition_ps: get(r, &format!("tr_{i}"))? * 1e12,
    }
    .checked("SPICE", input)
}

/// The quantities of the fan-out that have figures.
pub const FANOUT_FIGURES: [&str; 3] = ["transition", "delay", "receiver"];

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
pub fn fanout_worst(figs: &[(String, f64)], quantity: &str) -> Result<(String, f64)> {
    let tail = format!("_{quantity}_pct");
    let picked: Vec<(String, f64)> = figs
        .iter()
        .filter(|(n, _)| n.starts_with("fanout_") && !n.starts_with("fanout_worst_") && n.ends_with(&tail))
        .cloned()
        .collect();
    if picked.is_empty() {
        bail!("no fan-out {quantity} figure to take the worst of");
    }
    worst(&picked)
}

// -------------------------------------------------------------------------------------- bench

/// The signoff set-up of a flavour's library: thresholds from its header, which must name the
/// corner's voltage and temperature.
fn lib_thresholds(lib: &Path, env: &SignoffEnv) -> Result<Thresholds> {
    let g = reader::read_file(lib)?;
    let h = header::header_of(&g).with_context(|| format!("header of {}", lib.display()))?;
    h.check_supported().with_context(|| format!("header of {}", lib.display()))?;
    if (h.nom_voltage - env.vdd).abs() > 1e-9 * env.vdd.abs().max(1.0) {
        bail!("{}: nom_voltage {} differs from $SIGNOFF_VDD {}", lib.display(), h.nom_voltage, env.vdd);
    }
    if (h.nom_temperature - env.temp).abs() > 1e-9 {
        bail!("{}: nom_temperature {} differs from $SIGNOFF_TEMP {}", lib.display(), h.nom_temperature, env.temp);
    }
    Ok(app::thresholds(&h))
}

/// The chain bench, with the fan-out beside it. Returns the figures to print, `name = number`.
/// The flavours whose merged library holds every cell of the chain and the fan-out. Any other
/// merged flavour is named on stderr with the cells it lacks (they are left out, and stand on
/// signoff/pending); none at all is an error.
pub fn timed_flavours(root: &Path) -> Result<Vec<Flavour>> {
    let mut kinds: Vec<&str> = CHAIN.iter().map(|s| s.kind).collect();
    kinds.push(FANOUT_DRIVER.kind);
    kinds.push(FANOUT_RECEIVER.kind);
    let mut out = Vec::new();
    for fl in crate::app::merged_flavours(root)? {
        let merged = crate::app::merged_cells(root, fl)?;
        let lacks: Vec<String> =
            kinds.iter().map(|k| kit::cell_name(k, fl)).filter(|c| !merged.contains(c)).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
        if lacks.is_empty() {
            out.push(fl);
        } else {
            eprintln!("chain and fanout: flavour {} not timed, its library lacks {}", fl.suffix(), lacks.join(", "));
        }
    }
    if out.is_empty() {
        bail!("chain and fanout: no merged library holds every cell of the chain");
    }
    Ok(out)
}

pub fn run(root: &Path, jobs: usize) -> Result<Vec<(String, f64)>> {
    let env = SignoffEnv::from_env()?;
    let libs = lib_dir(root, &env.corner)?;
    let work = work_dir(root, "chain")?;
    let kit = Kit::from_env()?;
    let osdi = kit.osdi()?;
    kit::need_tool("sta")?;
    let cells = cells::read_cells(&root.join("cells.toml"))?;
    let net_text = std::fs::read_to_string(&env.netlist).with_context(|| format!("reading {}", env.netlist.display()))?;
    let header_files = included_files(&env.header)?;
    let pool = Pool::new(&root.join("build"), jobs)?;
    let t0 = std::time::Instant::now();

    struct Flav {
        fl: Flavour,
        chain: BTreeMap<(PathDelay, Edge), ChainDelays>,
        sdf: BTreeMap<(PathDelay, Edge), ChainDelays>,
        sdf_diff_ps: f64,
        fanout: BTreeMap<Edge, FanoutTiming>,
    }
    let mut flavs: Vec<Flav> = Vec::new();
    let mut decks = Vec::new();
    let mut fanout_decks = Vec::new();
    for fl in timed_flavours(root)? {
        let f = fl.suffix();
        let lib = merged_lib(&libs, &env.corner, fl)?;
        let th = lib_thresholds(&lib, &env)?;
        let (v, case) = chain_verilog(&cells, &CHAIN, fl)?;
        let vpath = work.join(format!("chain_{f}.v"));
        std::fs::write(&vpath, v).with_context(|| format!("writing {}", vpath.display()))?;
        // the chain from the Liberty, writing its SDF; then again from the SDF
        let sdf = work.join(format!("chain_{f}.sdf"));
        if sdf.exists() {
            std::fs::remove_file(&sdf).with_context(|| format!("removing {}", sdf.display()))?;
        }
        let out = run_sta(root, &lib, &vpath, &case, SdfMode::Write, &sdf)?;
        let pts = parse_chain_sta(&out).with_context(|| format!("sta/chain.tcl on {}", lib.display()))?;
        kit::need_file(&sdf).context("sta/chain.tcl in write mode wrote no SDF")?;
        let out = run_sta(root, &lib, &vpath, &case, SdfMode::Read, &sdf)?;
        let pts_sdf = parse_chain_sta_sdf(&out).with_context(|| format!("sta/chain.tcl with {}", sdf.display()))?;
        let sdf_diff_ps = sdf_check(sdf_diff(&pts, &pts_sdf)?).with_context(|| format!("flavour {f}"))?;
        let mut chain = BTreeMap::new();
        let mut chain_sdf = BTreeMap::new();
        for d in CHAIN_DELAYS {
            for e in cells::EDGES {
                let k = (d, e);
                chain.insert(k, sta_delays(&cells, &CHAIN, e, &pts[&k]).with_context(|| format!("flavour {f}, {} path", d.name()))?);
                chain_sdf.insert(
                    k,
                    sta_delays(&cells, &CHAIN, e, &pts_sdf[&k]).with_context(|| format!("flavour {f}, {} path with SDF", d.name()))?,
                );
            }
        }
        // the fan-out
        let fv = work.join(format!("fanout_{f}.v"));
        std::fs::write(&fv, fanout_verilog(&cells, fl)?).with_context(|| format!("writing {}", fv.display()))?;
        let out = run_fanout_sta(root, &lib, &fv)?;
        let fpts = parse_fanout_sta(&out).with_context(|| format!("sta/fanout.tcl on {}", lib.display()))?;
        let mut fanout = BTreeMap::new();
        for e in cells::EDGES {
            fanout.insert(e, fanout_sta(&cells, e, &fpts[&(PathDelay::Max, e)]).with_context(|| format!("flavour {f}"))?);
        }
        flavs.push(Flav { fl, chain, sdf: chain_sdf, sdf_diff_ps, fanout });

        let mut setup = Setup::signoff_header(&env.header, &osdi, env.vdd, th);
        setup.files.extend(header_files.iter().cloned());
        let analyses: Vec<Analysis> = cells::EDGES.iter().map(|e| Analysis { edge: *e, slew_ps: SLEW_PS }).collect();
        decks.push(chain_deck(&setup, &env.netlist, &net_text, &cells, &CHAIN, fl, 0, &analyses, STEP_PS)?);
        fanout_decks.push(fanout_deck(&setup, &env.netlist, &net_text, &cells, fl, &cells::EDGES, STEP_PS)?);
    }
    let n_chain = decks.len();
    decks.extend(fanout_decks);
    let (res, counts) = pool.run(&decks)?;
    if res.len() != 2 * n_chain || flavs.len() != n_chain {
        bail!("the pool returned {} results for {} decks", res.len(), 2 * n_chain);
    }

    let mut figs = Vec::new();
    for (fv, r) in flavs.iter().zip(&res[..n_chain]) {
        let f = fv.fl.suffix();
        for (i, e) in cells::EDGES.iter().enumerate() {
            let (s, m) = (&fv.chain[&(PathDelay::Max, *e)], &fv.chain[&(PathDelay::Min, *e)]);
            let (s_sdf, m_sdf) = (&fv.sdf[&(PathDelay::Max, *e)], &fv.sdf[&(PathDelay::Min, *e)]);
            let p = spice_delays(r, i, 0, CHAIN.len())?;
            let paths = ChainPaths { max_ps: s.path_ps, min_ps: m.path_ps, sdf_ps: s_sdf.path_ps, spice_ps: p.path_ps };
            figs.extend(chain_figures(fv.fl, *e, &paths)?);
            eprintln!(
                "chain {f} {} input: stage, delay by OpenSTA max, min and SPICE (ps); output transition by OpenSTA max, min and SPICE (ps)",
                e.name()
            );
            for (k, st) in CHAIN.iter().enumerate() {
                eprintln!(
                    "  {k} {:10} {:8.3} {:8.3} {:8.3}   {:8.3} {:8.3} {:8.3}",
                    st.kind,
                    s.stage_ps[k],
                    m.stage_ps[k],
                    p.stage_ps[k],
                    s.slew_ps[k + 1],
                    m.slew_ps[k + 1],
                    p.slew_ps[k + 1]
                );
            }
            eprintln!(
                "  path with the SDF read back: max {:.6} ps, min {:.6} ps; without: max {:.6} ps, min {:.6} ps",
                s_sdf.path_ps, m_sdf.path_ps, s.path_ps, m.path_ps
            );
        }
        figs.push((format!("chain_{f}_sdf_diff_ps"), fv.sdf_diff_ps));
    }
    let (name, w) = chain_worst(&figs, PathDelay::Max)?;
    let (min_name, min_w) = chain_worst(&figs, PathDelay::Min)?;
    figs.push(("chain_worst_pct".to_string(), w));
    figs.push(("chain_min_worst_pct".to_string(), min_w));
    eprintln!("chain: worst {name} = {w:.3} %");
    eprintln!("chain: worst {min_name} = {min_w:.3} %");

    let mut ffigs = Vec::new();
    for (fv, r) in flavs.iter().zip(&res[n_chain..]) {
        let f = fv.fl.suffix();
        for (i, e) in cells::EDGES.iter().enumerate() {
            let s = &fv.fanout[e];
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
            ffigs.extend(fanout_figures(fv.fl, *e, s, &p)?);
        }
    }
    let mut worsts = Vec::new();
    for q in FANOUT_FIGURES {
        let (name, w) = fanout_worst(&ffigs, q)?;
        eprintln!("fanout: worst {name} = {w:.3} %");
        worsts.push((format!("fanout_worst_{q}_pct"), w));
    }
    figs.extend(ffigs);
    figs.extend(worsts);
    eprintln!(
        "chain and fanout: {} decks run, {} cached, {:.1} s",
        counts.run,
        counts.cached,
        t0.elapsed().as_secs_f64()
    );
    Ok(figs)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{extract, KitNetlist};

    fn cells_toml() -> Vec<CellDef> {
        cells::read_cells(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap()
    }

    fn case(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chain").join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    fn fcase(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fanout").join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    #[test]
    fn sdf_summary_is_required_when_read_and_refused_otherwise() {
        let good = case("sta-good.txt");
        let read = format!("lf_annotated 15 15 0\n{good}");
        assert!(parse_chain_sta_sdf(&read).is_ok());
        assert!(parse_chain_sta(&read).unwrap_err().to_string().contains("SDF summary"));
        assert!(parse_chain_sta_sdf(&good).unwrap_err().to_string().contains("no SDF summary"));
        for bad in ["lf_annotated 15 14 1", "lf_annotated 0 0 0", "lf_annotated 15 15 1", "lf_annotated 15 x 0"] {
            assert!(parse_chain_sta_sdf(&format!("{bad}\n{good}")).is_err(), "{bad}");
        }
        let twice = format!("lf_annotated 15 15 0\nlf_annotated 15 15 0\n{good}");
        assert!(parse_chain_sta_sdf(&twice).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn sdf_difference_just_past_its_bound() {
        let good = case("sta-good.txt");
        let a = parse_chain_sta(&good).unwrap();
        assert_eq!(sdf_diff(&a, &a).unwrap(), 0.0);
        // the last point of the rising path (60 ps) moved by just under and just over 0.01 ps
        let moved = |to: &str| parse_chain_sta(&good.replace("lf_point max rise y v 60.000000", &format!("lf_point max rise y v {to}"))).unwrap();
        let d = sdf_diff(&a, &moved("60.009900")).unwrap();
        assert!((d - 0.0099).abs() < 1e-9 && sdf_check(d).is_ok());
        let d = sdf_diff(&a, &moved("60.010100")).unwrap();
        assert!((d - 0.0101).abs() < 1e-9 && sdf_check(d).is_err());
        // earlier: the same bound either way round
        let d = sdf_diff(&a, &moved("59.989900")).unwrap();
        assert!(sdf_check(d).is_err());
        // the min paths count as well
        let moved_min = parse_chain_sta(&good.replace("lf_point min fall y ^ 45.000000", "lf_point min fall y ^ 45.010100")).unwrap();
        assert!(sdf_check(sdf_diff(&a, &moved_min).unwrap()).is_err());
        assert!(sdf_check(f64::NAN).is_err());
        // a different path is no comparison
        let other = parse_chain_sta(&good.replace("u2/", "u9/")).unwrap();
        assert!(sdf_diff(&a, &other).is_err());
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
        let pts = parse_fanout_sta(&fcase("sta-good.txt")).unwrap();
        let r = fanout_sta(&c, Edge::Rise, &pts[&(PathDelay::Max, Edge::Rise)]).unwrap();
        assert_eq!((r.transition_ps, r.delay_ps, r.receiver_ps, r.receiver_transition_ps), (53.0, 33.5, 20.0, 21.0));
        let f = fanout_sta(&c, Edge::Fall, &pts[&(PathDelay::Max, Edge::Fall)]).unwrap();
        assert_eq!((f.transition_ps, f.delay_ps, f.receiver_ps), (68.0, 38.5, 20.5));
        assert!(fanout_sta(&c, Edge::Fall, &pts[&(PathDelay::Max, Edge::Rise)]).is_err());
        for (name, what) in [
            ("sta-other-receiver.txt", "not the fan-out"),
            ("sta-wrong-edge.txt", "functions give"),
            ("sta-zero-transition.txt", "transition"),
        ] {
            let pts = parse_fanout_sta(&fcase(name)).unwrap();
            let e = fanout_sta(&c, Edge::Rise, &pts[&(PathDelay::Max, Edge::Rise)]).unwrap_err();
            assert!(e.to_string().contains(what), "{name}: {e:#}");
        }
    }

    fn fake_setup() -> Setup {
        let th = Thresholds::symmetric(50.0, 10.0, 90.0);
        Setup::project(Path::new("/nokit/model.pm"), Path::new("/nokit/bsimcmg.osdi"), 25.0, 0.7, th)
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
        let r = crate::measure::parse_results(&fcase("spice-results.txt")).unwrap();
        let t = spice_fanout(&r, 0, Edge::Rise).unwrap();
        assert!((t.transition_ps - 76.3198).abs() < 1e-9 && (t.delay_ps - 33.7238).abs() < 1e-9);
        assert!((t.receiver_ps - 22.7744).abs() < 1e-9);
        let r = crate::measure::parse_results(&fcase("spice-no-receiver.txt")).unwrap();
        assert!(spice_fanout(&r, 0, Edge::Rise).is_ok());
        assert!(spice_fanout(&r, 1, Edge::Fall).unwrap_err().to_string().contains("r_1"));
        let mut neg = r.clone();
        neg.insert("t_0".to_string(), -1e-12);
        assert!(spice_fanout(&neg, 0, Edge::Rise).is_err());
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
        for figs in [[r.clone(), sl.clone()].concat(), [sl.clone(), r.clone()].concat()] {
            let (n, w) = fanout_worst(&figs, "transition").unwrap();
            assert_eq!(n, "fanout_R_rise_transition_pct");
            assert!((w - 30.0).abs() < 1e-9);
            let (n, w) = fanout_worst(&figs, "delay").unwrap();
            assert_eq!(n, "fanout_SL_fall_delay_pct");
            assert!((w - 5.0).abs() < 1e-9);
            let (n, _) = fanout_worst(&figs, "receiver").unwrap();
            assert_eq!(n, "fanout_R_rise_receiver_pct");
        }
        // only fan-out figures count, never an earlier worst
        let mut figs = vec![("fanout_worst_transition_pct".to_string(), 99.0), ("chain_R_rise_pct".to_string(), 50.0)];
        assert!(fanout_worst(&figs, "transition").is_err());
        figs.extend(sl);
        assert_eq!(fanout_worst(&figs, "transition").unwrap().0, "fanout_SL_fall_transition_pct");
        assert!(fanout_figures(Flavour::R, Edge::Rise, &t(70.0, 40.0, 20.0), &t(0.0, 40.0, 20.0)).is_err());
    }

    #[test]
    fn edges_alternate_and_a_holding_state_fails() {
        let c = cells_toml();
        let e = node_edges(&c, &CHAIN, 0, Edge::Rise).unwrap();
        assert_eq!(e, vec![Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall]);
        let e = node_edges(&c, &CHAIN, 3, Edge::Fall).unwrap();
        assert_eq!(e, vec![Edge::Fall, Edge::Rise, Edge::Fall]);
        let held = [Stage { kind: "NAND2xp33", input: "A", output: "Y", side: &[("B", false)] }];
        assert!(node_edges(&c, &held, 0, Edge::Rise).unwrap_err().to_string().contains("holds"));
        let short = [Stage { kind: "NAND2xp33", input: "A", output: "Y", side: &[] }];
        assert!(node_edges(&c, &short, 0, Edge::Rise).is_err());
        let wrong = [Stage { kind: "INVx1", input: "B", output: "Y", side: &[] }];
        assert!(node_edges(&c, &wrong, 0, Edge::Rise).is_err());
    }

    #[test]
    fn verilog_names_the_side_inputs() {
        let (v, case) = chain_verilog(&cells_toml(), &CHAIN, Flavour::SL).unwrap();
        assert_eq!(case, vec![("s1_B".to_string(), true), ("s3_B".to_string(), true)]);
        assert!(v.contains("NAND2xp33_ASAP7_75t_SL u1 (.A(n1), .B(s1_B), .Y(n2));"));
        assert!(v.contains("INVx1_ASAP7_75t_SL u4 (.A(n4), .Y(y));"));
        assert!(v.contains("module chain (a, s1_B, s3_B, y);"));
    }

    #[test]
    fn subckt_ports_join_continuations_and_fail_when_missing() {
        let t = ".subckt X VSS VDD\n+ A Y\nm1 a b c d e\n.ends\n.SUBCKT Z A\n.ends\n";
        assert_eq!(subckt_ports(t, "X").unwrap(), vec!["VSS", "VDD", "A", "Y"]);
        assert_eq!(subckt_ports(t, "Z").unwrap(), vec!["A"]);
        assert!(subckt_ports(t, "Q").is_err());
        assert!(subckt_ports(&format!("{t}.subckt X A\n.ends\n"), "X").is_err());
    }

    const MAX_RISE: (PathDelay, Edge) = (PathDelay::Max, Edge::Rise);

    #[test]
    fn sta_report_parses_and_matches_the_chain() {
        let c = cells_toml();
        let pts = parse_chain_sta(&case("sta-good.txt")).unwrap();
        assert_eq!(pts.len(), 4);
        let r = sta_delays(&c, &CHAIN, Edge::Rise, &pts[&MAX_RISE]).unwrap();
        assert!((r.path_ps - 60.0).abs() < 1e-9);
        assert_eq!(r.stage_ps, vec![10.0, 15.0, 10.0, 15.0, 10.0]);
        assert_eq!(r.slew_ps[0], 20.0);
        let f = sta_delays(&c, &CHAIN, Edge::Fall, &pts[&(PathDelay::Max, Edge::Fall)]).unwrap();
        assert!((f.path_ps - 50.0).abs() < 1e-9);
        let r = sta_delays(&c, &CHAIN, Edge::Rise, &pts[&(PathDelay::Min, Edge::Rise)]).unwrap();
        assert!((r.path_ps - 54.0).abs() < 1e-9);
        assert_eq!(r.stage_ps, vec![9.0, 13.5, 9.0, 13.5, 9.0]);
        assert_eq!((r.slew_ps[0], r.slew_ps[5]), (20.0, 11.0));
        let f = sta_delays(&c, &CHAIN, Edge::Fall, &pts[&(PathDelay::Min, Edge::Fall)]).unwrap();
        assert!((f.path_ps - 45.0).abs() < 1e-9);
        // the rising input's points do not fit a falling input
        assert!(sta_delays(&c, &CHAIN, Edge::Fall, &pts[&MAX_RISE]).is_err());
        assert!(sta_delays(&c, &CHAIN, Edge::Fall, &pts[&(PathDelay::Min, Edge::Rise)]).is_err());
    }

    #[test]
    fn fanout_report_takes_max_paths_only() {
        let max_only: String = case("sta-good.txt").lines().filter(|l| !l.contains(" min ")).map(|l| format!("{l}\n")).collect();
        assert_eq!(parse_fanout_sta(&max_only).unwrap().len(), 2);
        assert!(parse_chain_sta(&max_only).unwrap_err().to_string().contains("no min path"));
        let e = parse_fanout_sta(&case("sta-good.txt")).unwrap_err();
        assert!(e.to_string().contains("prints no min path"), "{e:#}");
    }

    #[test]
    fn garbled_or_missing_sta_report_fails() {
        let c = cells_toml();
        for (name, what) in [
            ("sta-warning.txt", "warned"),
            ("sta-no-done.txt", "lf_done"),
            ("sta-garbled-arrival.txt", "not a number"),
            ("sta-stray-line.txt", "not a line"),
            ("sta-no-fall.txt", "no max path for a fall input"),
            ("sta-no-min.txt", "no min path for a fall input"),
            ("sta-garbled-min.txt", "not a line"),
            ("sta-point-away.txt", "away from its lf_paths line"),
            ("sta-no-delay-word.txt", "not a line"),
            ("sta-two-paths.txt", "one expected"),
            ("sta-empty.txt", "lf_done"),
        ] {
            let e = parse_chain_sta(&case(name)).unwrap_err();
            assert!(format!("{e:#}").contains(what), "{name}: {e:#}");
        }
        let good = case("sta-good.txt");
        for (from, to, what) in [
            ("lf_paths min fall 1", "lf_paths typ fall 1", "not a path delay"),
            ("lf_point min fall u1/Y v 18.000000", "lf_point min fall u1/Y v 18.0x0000", "not a number"),
            ("lf_point min rise y v 54.000000 11.000000", "lf_point min rise y v 54.000000 11.000000\nlf_paths min rise 1", "twice"),
        ] {
            assert_eq!(good.matches(from).count(), 1, "{from}");
            let e = parse_chain_sta(&good.replace(from, to)).unwrap_err();
            assert!(format!("{e:#}").contains(what), "{to}: {e:#}");
        }
        // parsed, but not the chain: a pin missing, an edge that does not follow the functions
        for name in ["sta-missing-pin.txt", "sta-wrong-edge.txt"] {
            let pts = parse_chain_sta(&case(name)).unwrap();
            assert!(sta_delays(&c, &CHAIN, Edge::Rise, &pts[&MAX_RISE]).is_err(), "{name}");
        }
    }

    #[test]
    fn chain_figures_compare_both_paths_and_worst_picks_in_both_orders() {
        let paths = |max_ps: f64, min_ps: f64| ChainPaths { max_ps, min_ps, sdf_ps: max_ps, spice_ps: 100.0 };
        // R: max 3 % off, min 8 %; SL: max 6 %, min 2 %
        let r = chain_figures(Flavour::R, Edge::Rise, &paths(103.0, 92.0)).unwrap();
        let sl = chain_figures(Flavour::SL, Edge::Fall, &paths(94.0, 102.0)).unwrap();
        assert_eq!(r.len(), 6);
        assert!(r.contains(&("chain_R_rise_sta_ps".to_string(), 103.0)));
        assert!(r.contains(&("chain_R_rise_spice_ps".to_string(), 100.0)));
        assert!(r.contains(&("chain_R_rise_sdf_ps".to_string(), 103.0)));
        assert!(r.contains(&("chain_R_rise_min_sta_ps".to_string(), 92.0)));
        let near = |got: (String, f64), name: &str, want: f64| got.0 == name && (got.1 - want).abs() < 1e-9;
        for figs in [[r.clone(), sl.clone()].concat(), [sl.clone(), r.clone()].concat()] {
            assert!(near(chain_worst(&figs, PathDelay::Max).unwrap(), "chain_SL_fall_pct", 6.0));
            assert!(near(chain_worst(&figs, PathDelay::Min).unwrap(), "chain_R_rise_min_pct", 8.0));
        }
        // only per-path figures count, never a worst or the other path delay
        let mut figs = vec![
            ("chain_worst_pct".to_string(), 99.0),
            ("chain_min_worst_pct".to_string(), 99.0),
            ("fanout_R_rise_delay_pct".to_string(), 99.0),
        ];
        assert!(chain_worst(&figs, PathDelay::Max).is_err());
        assert!(chain_worst(&figs, PathDelay::Min).is_err());
        figs.push(("chain_R_rise_min_pct".to_string(), 1.0));
        assert!(chain_worst(&figs, PathDelay::Max).is_err());
        assert!(near(chain_worst(&figs, PathDelay::Min).unwrap(), "chain_R_rise_min_pct", 1.0));
        // no SPICE path, no figure
        assert!(chain_figures(Flavour::R, Edge::Rise, &ChainPaths { spice_ps: 0.0, ..paths(1.0, 1.0) }).is_err());
        assert!(chain_figures(Flavour::R, Edge::Rise, &paths(100.0, f64::NAN)).is_err());
    }

    /// A made-up two-input NAND with the writer's test tables, and pin A's capacitance ranges
    /// well apart from its nominal values.
    fn made_up_nand2(name: &str) -> crate::model::CellModel {
        use crate::model::{CellModel, InputPin, OutputPin, Sense, Table, Timing};
        let table = |base: f64| Table {
            index_1: vec![5.0, 40.0],
            index_2: vec![0.25, 2.0],
            values: vec![vec![base, base * 2.5], vec![base * 1.7, base * 3.1]],
        };
        let pin = |name: &str, rise: (f64, f64), fall: (f64, f64)| InputPin {
            name: name.into(),
            capacitance_ff: 0.55,
            rise_capacitance_ff: 0.5,
            fall_capacitance_ff: 0.55,
            rise_capacitance_range_ff: rise,
            fall_capacitance_range_ff: fall,
        };
        let timing = |related: &str| Timing {
            related_pin: related.into(),
            timing_sense: Sense::NegativeUnate,
            cell_rise: table(12.0),
            cell_fall: table(9.5),
            rise_transition: table(14.0),
            fall_transition: table(10.0),
        };
        CellModel {
            name: name.into(),
            area_um2: 0.08748,
            inputs: vec![pin("A", (0.3, 0.7), (0.35, 0.75)), pin("B", (0.48, 0.52), (0.53, 0.57))],
            outputs: vec![OutputPin { name: "Y".into(), function: "(!(A * B))".into(), timings: vec![timing("A"), timing("B")] }],
            comments: vec!["made-up NAND2 for the chain's tests".into()],
        }
    }

    /// OpenSTA on a made-up library whose ranges lie apart from the nominal: the min path loads
    /// u0 with the lower end of u1/A's range and the max path with the upper end, and the SDF
    /// written and read back gives both paths again.
    #[test]
    fn opensta_min_path_takes_the_range_lower_end() {
        use crate::liberty::writer::{tests as lib_tests, write_library};
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let c = cells_toml();
        let d = std::env::temp_dir().join(format!("lf-chain-ranges-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let inv = lib_tests::inverter("INVx1_ASAP7_75t_R");
        let nand = made_up_nand2("NAND2xp33_ASAP7_75t_R");
        let text = write_library("ledger_test", &lib_tests::header("1ps", (1.0, "ff")), &[inv.clone(), nand.clone()], &["chain test".into()])
            .unwrap();
        let lib = d.join("ranges.lib");
        std::fs::write(&lib, text).unwrap();
        let (v, case) = chain_verilog(&c, &CHAIN, Flavour::R).unwrap();
        let vpath = d.join("chain.v");
        std::fs::write(&vpath, v).unwrap();
        let sdf = d.join("chain.sdf");
        let pts = parse_chain_sta(&run_sta(root, &lib, &vpath, &case, SdfMode::Write, &sdf).unwrap()).unwrap();
        let pts_sdf = parse_chain_sta_sdf(&run_sta(root, &lib, &vpath, &case, SdfMode::Read, &sdf).unwrap()).unwrap();
        assert!(sdf_check(sdf_diff(&pts, &pts_sdf).unwrap()).is_ok());

        // u0 falls for a rising input: INVx1's cell_fall at 20 ps and u1/A's fall capacitance
        let t = &inv.outputs[0].timings[0].cell_fall;
        let at = |slew: f64, load: f64| {
            let f1 = (slew - t.index_1[0]) / (t.index_1[1] - t.index_1[0]);
            let f2 = (load - t.index_2[0]) / (t.index_2[1] - t.index_2[0]);
            let v = &t.values;
            (1.0 - f1) * ((1.0 - f2) * v[0][0] + f2 * v[0][1]) + f1 * ((1.0 - f2) * v[1][0] + f2 * v[1][1])
        };
        let (lo, hi) = nand.inputs[0].fall_capacitance_range_ff;
        let max = sta_delays(&c, &CHAIN, Edge::Rise, &pts[&MAX_RISE]).unwrap();
        let min = sta_delays(&c, &CHAIN, Edge::Rise, &pts[&(PathDelay::Min, Edge::Rise)]).unwrap();
        eprintln!(
            "u0 fall: max path {:.6} ps (table at {hi} fF {:.6}), min path {:.6} ps (table at {lo} fF {:.6}, at the nominal {:.6})",
            max.stage_ps[0],
            at(SLEW_PS, hi),
            min.stage_ps[0],
            at(SLEW_PS, lo),
            at(SLEW_PS, nand.inputs[0].fall_capacitance_ff)
        );
        assert!((max.stage_ps[0] - at(SLEW_PS, hi)).abs() < 1e-3);
        assert!((min.stage_ps[0] - at(SLEW_PS, lo)).abs() < 1e-3);
        assert!(min.stage_ps[0] < max.stage_ps[0] && min.path_ps < max.path_ps);
        let max = sta_delays(&c, &CHAIN, Edge::Fall, &pts[&(PathDelay::Max, Edge::Fall)]).unwrap();
        let min = sta_delays(&c, &CHAIN, Edge::Fall, &pts[&(PathDelay::Min, Edge::Fall)]).unwrap();
        assert!(min.stage_ps[0] < max.stage_ps[0] && min.path_ps < max.path_ps);
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn pct_and_worst_pick_in_both_orders() {
        assert!((pct(110.0, 100.0).unwrap() - 10.0).abs() < 1e-12);
        assert!((pct(90.0, 100.0).unwrap() - 10.0).abs() < 1e-12);
        assert!(pct(1.0, 0.0).is_err());
        assert!(pct(f64::NAN, 1.0).is_err());
        let a = ("chain_R_rise_pct".to_string(), 3.0);
        let b = ("chain_SL_fall_pct".to_string(), 7.5);
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap(), b);
        assert_eq!(worst(&[b.clone(), a.clone()]).unwrap(), b);
        assert!(worst(&[]).is_err());
        assert!(worst(&[a, ("x".to_string(), f64::NAN)]).is_err());
    }

    #[test]
    fn stage_sum_tolerance_just_past() {
        assert!(sum_check(104.99, 100.0, 5.0).is_ok());
        assert!(sum_check(105.01, 100.0, 5.0).is_err());
        assert!(sum_check(94.99, 100.0, 5.0).is_err());
    }

    #[test]
    fn missing_variable_and_folder_are_named() {
        assert!(env_var("LEDGER_FARAD_NOKIT_VAR").unwrap_err().to_string().contains("LEDGER_FARAD_NOKIT_VAR"));
        let d = std::env::temp_dir().join(format!("lf-chain-nolib-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        assert!(lib_dir(&d, "tt").unwrap_err().to_string().contains("build/lib/tt"));
        std::fs::create_dir_all(d.join("build/lib/tt")).unwrap();
        let libs = lib_dir(&d, "tt").unwrap();
        assert!(merged_lib(&libs, "tt", Flavour::L).unwrap_err().to_string().contains("ledger_farad_L_tt.lib"));
        std::fs::remove_dir_all(&d).unwrap();
    }

    /// Architecture, section 6, last bullet: at one point (R, rising input) each stage is
    /// simulated alone, driven by an ideal ramp whose 10-90 % time is the transition measured at
    /// its input in the chain, and loaded by the rest of the chain as it stands (the next cell's
    /// pin with its side input tied, and so on to the 2 fF). The sum of these stage delays must
    /// agree with the chain's SPICE path delay within 5 %; the difference is printed.
    #[test]
    fn stage_delays_sum_to_chain_path() {
        const TOL_PCT: f64 = 5.0;
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().unwrap();
        let c = cells_toml();
        let fl = Flavour::R;
        let kn = KitNetlist::read(kit.netlist(fl).unwrap()).unwrap();
        let dir = root.join("build").join("test-chain").join(std::process::id().to_string());
        let mut texts = Vec::new();
        for kind in ["INVx1", "NAND2xp33"] {
            texts.push(extract(&kn, &kit::cell_name(kind, fl)).unwrap().text);
        }
        let tref: Vec<&str> = texts.iter().map(|s| s.as_str()).collect();
        let netlist = crate::build::write_netlist(&dir, "chain_R", &tref).unwrap();
        let net_text = std::fs::read_to_string(&netlist).unwrap();
        let h = app::shipped_header(&kit, fl, &kit::cell_name("INVx1", fl)).unwrap();
        let setup = app::project_setup(&kit, &h).unwrap();
        let pool = Pool::new(&root.join("build"), 2).unwrap();
        let n = CHAIN.len();

        let whole = chain_deck(&setup, &netlist, &net_text, &c, &CHAIN, fl, 0, &[Analysis { edge: Edge::Rise, slew_ps: SLEW_PS }], STEP_PS)
            .unwrap();
        let (r, _) = pool.run(&[whole]).unwrap();
        let chain = spice_delays(&r[0], 0, 0, n).unwrap();
        let edges = node_edges(&c, &CHAIN, 0, Edge::Rise).unwrap();

        let mut decks = Vec::new();
        for k in 0..n {
            let a = Analysis { edge: edges[k], slew_ps: chain.slew_ps[k] };
            decks.push(chain_deck(&setup, &netlist, &net_text, &c, &CHAIN, fl, k, &[a], STEP_PS).unwrap());
        }
        let (rs, _) = pool.run(&decks).unwrap();
        let mut sum = 0.0;
        for (k, r) in rs.iter().enumerate() {
            let alone = spice_delays(r, 0, k, n).unwrap();
            eprintln!(
                "stage {k} {}: in chain {:.3} ps, alone (ramp {:.3} ps) {:.3} ps",
                CHAIN[k].kind, chain.stage_ps[k], chain.slew_ps[k], alone.stage_ps[0]
            );
            sum += alone.stage_ps[0];
        }
        let d = sum_check(sum, chain.path_ps, TOL_PCT).unwrap();
        eprintln!("chain R rise: path {:.3} ps, sum of stages alone {sum:.3} ps, difference {d:.3} % (tolerance {TOL_PCT} %)", chain.path_ps);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
