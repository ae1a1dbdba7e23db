use super::env::{included_files, lib_dir, library_thresholds, merged_lib, work_dir, SignoffEnv};
use super::fanout::{self, FanoutTiming, FANOUT_DRIVER, FANOUT_RECEIVER};
use super::stage::{node_edges, pct, result, spice_instance, stage_def, Stage};
use super::sta::{check_path, parse_chain_sta, parse_chain_sta_sdf, run_script, PathDelay, Paths, StaPoint, CHAIN_DELAYS};
use super::worst;
use crate::cells::{self, CellDef, Edge};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::kit::{self, Flavour, Kit};
use crate::liberty::reader;
use crate::measure::Results;
use crate::pool::Pool;
use crate::sim::{Setup, Thresholds, TD_PS};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// INVx1 -> NAND2xp33 (A; B = 1, its only sensitizing state) -> INVx1 -> NAND2xp33 -> INVx1.
pub const CHAIN: [Stage<'static>; 5] = [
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

/// Bound on the chain's arrival with its own SDF against without (ps): the SDF holds the same
/// delays, written with six decimals of a ps.
pub const SDF_TOL_PS: f64 = 0.01;

/// A bench chain: its stages, the node its timed path ends at and the load on the last stage's
/// output. Stages after `end` are receivers off the timed path. `name` heads its decks.
#[derive(Debug, Clone, Copy)]
pub struct Chain<'a> {
    pub name: &'a str,
    pub stages: &'a [Stage<'a>],
    pub end: usize,
    /// Load on the last stage's output (fF).
    pub load_ff: f64,
}

/// The chain of [`CHAIN`], timed to its output, which carries [`LOAD_FF`].
pub const MAIN: Chain<'static> = Chain { name: "chain", stages: &CHAIN, end: CHAIN.len(), load_ff: LOAD_FF };

impl Chain<'_> {
    fn checked(&self) -> Result<&Self> {
        let n = self.stages.len();
        if n == 0 {
            bail!("chain {}: no stage", self.name);
        }
        if self.end == 0 || self.end > n {
            bail!("chain {}: its path ends at node {}, not one of 1 to {n}", self.name, self.end);
        }
        if !(self.load_ff.is_finite() && self.load_ff > 0.0) {
            bail!("chain {}: load {} fF", self.name, self.load_ff);
        }
        Ok(self)
    }
}

/// The flavour's inverter before and after the cell of a side-state chain, and its receiver.
pub const SIDE_INVERTER: Stage<'static> = Stage { kind: "INVx1", input: "A", output: "Y", side: &[] };
/// The flavour's buffer, which follows the cell in a second chain of each side state: its delay
/// follows its input transition more closely than the inverter's.
pub const SIDE_BUFFER: Stage<'static> = Stage { kind: "BUFx8", input: "A", output: "Y", side: &[] };
/// Load on the receiver's output (fF).
pub const SIDE_LOAD_FF: f64 = 1.0;

/// A bench stage that owns the levels of its side inputs.
#[derive(Debug, Clone, PartialEq)]
pub struct HeldStage<'a> {
    pub kind: &'a str,
    pub input: &'a str,
    pub output: &'a str,
    /// The other inputs by name, each with its value (true = VDD).
    pub side: Vec<(&'a str, bool)>,
}

impl<'a> HeldStage<'a> {
    pub fn of(st: &Stage<'a>) -> Self {
        HeldStage { kind: st.kind, input: st.input, output: st.output, side: st.side.to_vec() }
    }

    pub fn stage(&self) -> Stage<'_> {
        Stage { kind: self.kind, input: self.input, output: self.output, side: &self.side }
    }
}

/// The stages of a held chain. Its timed path ends at the input of the last, the receiver.
pub fn held_stages<'b>(held: &'b [HeldStage]) -> Vec<Stage<'b>> {
    held.iter().map(HeldStage::stage).collect()
}

/// One cell held in one sensitizing state of its other inputs, timed from `pin` to `output`
/// between two inverters, with the buffer after the cell where `buffer` is set; the second
/// inverter drives one receiver.
#[derive(Debug, Clone, PartialEq)]
pub struct SideChain<'a> {
    pub kind: &'a str,
    pub pin: &'a str,
    pub output: &'a str,
    /// The other inputs by name, each with its value (true = VDD).
    pub side: Vec<(&'a str, bool)>,
    /// The cell has more than one output, so the name carries the output.
    pub named_output: bool,
    pub buffer: bool,
}

impl<'a> SideChain<'a> {
    /// The cell alone, in its state.
    pub fn cell(&self) -> HeldStage<'a> {
        HeldStage { kind: self.kind, input: self.pin, output: self.output, side: self.side.clone() }
    }

    /// INVx1, the cell, BUFx8 where `buffer` is set, INVx1 and the receiving INVx1.
    pub fn held(&self) -> Vec<HeldStage<'a>> {
        let mut v = vec![HeldStage::of(&SIDE_INVERTER), self.cell()];
        if self.buffer {
            v.push(HeldStage::of(&SIDE_BUFFER));
        }
        v.push(HeldStage::of(&SIDE_INVERTER));
        v.push(HeldStage::of(&SIDE_INVERTER));
        v
    }

    /// `side_<fl>_<kind>_<pin>[_<output>]_<side pin><0|1>_...[_BUFx8]`, e.g. side_R_XNOR2xp5_A_B0.
    pub fn name(&self, fl: Flavour) -> String {
        let mut parts = vec!["side".to_string(), fl.suffix().to_string(), self.kind.to_string(), self.pin.to_string()];
        if self.named_output {
            parts.push(self.output.to_string());
        }
        parts.extend(self.side.iter().map(|(p, v)| format!("{p}{}", *v as u8)));
        if self.buffer {
            parts.push(SIDE_BUFFER.kind.to_string());
        }
        parts.join("_")
    }
}

/// The side-state chains of one flavour: for each kind of cells.toml with more than one input
/// whose cell is in `merged`, each input pin, each sensitizing state of the other inputs and
/// each output that moves in it, in the order of cells.toml; each chain is followed by its copy
/// with the buffer where `merged` holds the buffer.
pub fn side_chains<'a>(cells: &'a [CellDef], merged: &[String], fl: Flavour) -> Result<Vec<SideChain<'a>>> {
    let buffered = merged.contains(&kit::cell_name(SIDE_BUFFER.kind, fl));
    let mut out = Vec::new();
    for def in cells.iter().filter(|c| c.inputs.len() > 1 && merged.contains(&kit::cell_name(&c.kind, fl))) {
        for pin in &def.inputs {
            for state in cells::side_states(def, pin) {
                if !cells::is_sensitizing(def, pin, &state)? {
                    continue;
                }
                let mut side: Vec<(&str, bool)> = def.inputs.iter().filter(|p| *p != pin).map(|p| (p.as_str(), state[p])).collect();
                side.sort();
                for (o, r) in def.outputs.iter().zip(cells::responses(def, pin, &state, Edge::Rise)?) {
                    if r.edge.is_some() {
                        let chain = SideChain {
                            kind: &def.kind,
                            pin,
                            output: &o.pin,
                            side: side.clone(),
                            named_output: def.outputs.len() > 1,
                            buffer: false,
                        };
                        let copy = SideChain { buffer: true, ..chain.clone() };
                        out.push(chain);
                        if buffered {
                            out.push(copy);
                        }
                    }
                }
            }
        }
    }
    Ok(out)
}

/// The chain through every written kind of a flavour, `kinds_<fl>`, each stage driving the next
/// alone: INVx1, each cell of `side` chains' kinds by its first pin, every other kind of one
/// input in `merged` (BUFx8), INVx1, each of those cells by its last pin, INVx1 and the
/// receiving INVx1. Each cell stands in the state of its first side-state chain of that pin
/// without the buffer. None without a cell of more than one input.
pub fn kinds_chain<'a>(cells: &'a [CellDef], merged: &[String], fl: Flavour, side: &[SideChain<'a>]) -> Result<Option<Vec<HeldStage<'a>>>> {
    let plain: Vec<&SideChain> = side.iter().filter(|c| !c.buffer).collect();
    let mut kinds: Vec<&CellDef> = Vec::new();
    for c in &plain {
        if !kinds.iter().any(|d| d.kind == c.kind) {
            kinds.push(cells::find(cells, c.kind)?);
        }
    }
    if kinds.is_empty() {
        return Ok(None);
    }
    let through = |def: &CellDef, pin: &str| -> Result<HeldStage<'a>> {
        let c = plain
            .iter()
            .find(|c| c.kind == def.kind && c.pin == pin)
            .ok_or_else(|| anyhow::anyhow!("kinds chain: {} pin {pin} has no side-state chain", def.kind))?;
        Ok(c.cell())
    };
    let inverter = HeldStage::of(&SIDE_INVERTER);

    let mut v = vec![inverter.clone()];
    for def in &kinds {
        v.push(through(def, &def.inputs[0])?);
    }
    for def in cells.iter().filter(|c| c.inputs.len() == 1 && c.kind != SIDE_INVERTER.kind && merged.contains(&kit::cell_name(&c.kind, fl))) {
        v.push(HeldStage { kind: &def.kind, input: &def.inputs[0], output: &def.outputs[0].pin, side: vec![] });
    }
    v.push(inverter.clone());
    for def in &kinds {
        v.push(through(def, def.inputs.last().expect("more than one input"))?);
    }
    v.push(inverter.clone());
    v.push(inverter);
    Ok(Some(v))
}

/// The chain through every kind of a flavour, `kinds_<fl>`, and, where it holds more than one
/// cell of more than one input, the same chain without each of them in turn,
/// `kinds_<fl>_without_<kind>`. None without a cell of more than one input.
pub fn kinds_chains<'a>(cells: &'a [CellDef], merged: &[String], fl: Flavour, side: &[SideChain<'a>]) -> Result<Vec<(String, Vec<HeldStage<'a>>)>> {
    let mut out = Vec::new();
    let Some(all) = kinds_chain(cells, merged, fl, side)? else { return Ok(out) };
    out.push((format!("kinds_{}", fl.suffix()), all));
    let mut kinds: Vec<&str> = Vec::new();
    for c in side {
        if !kinds.contains(&c.kind) {
            kinds.push(c.kind);
        }
    }
    if kinds.len() > 1 {
        for k in &kinds {
            let rest: Vec<SideChain> = side.iter().filter(|c| c.kind != *k).cloned().collect();
            if let Some(held) = kinds_chain(cells, merged, fl, &rest)? {
                out.push((format!("kinds_{}_without_{k}", fl.suffix()), held));
            }
        }
    }
    Ok(out)
}

/// The side-state chains of every flavour of `merged` (each with its merged cells) whose library
/// holds [`SIDE_INVERTER`]'s cell; any other flavour is named on stderr. None at all fails.
pub fn side_plan<'a>(cells: &'a [CellDef], merged: &[(Flavour, Vec<String>)]) -> Result<Vec<(Flavour, Vec<SideChain<'a>>)>> {
    let mut out = Vec::new();
    for (fl, cells_of) in merged {
        let inverter = kit::cell_name(SIDE_INVERTER.kind, *fl);
        if !cells_of.contains(&inverter) {
            eprintln!("side chains: flavour {} not timed, its library lacks {inverter}", fl.suffix());
            continue;
        }
        let chains = side_chains(cells, cells_of, *fl)?;
        if !chains.is_empty() {
            out.push((*fl, chains));
        }
    }
    if out.is_empty() {
        bail!("side chains: no merged library holds {} and a cell with more than one input", SIDE_INVERTER.kind);
    }
    Ok(out)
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
    let mut instances = String::new();
    for (k, st) in stages.iter().enumerate() {
        let def = stage_def(cells, st)?;
        let mut connections = Vec::new();
        for p in &def.inputs {
            if p == st.input {
                connections.push(format!(".{p}({})", node(k)));
            } else {
                let port = format!("s{k}_{p}");
                let v = st.side.iter().find(|(s, _)| s == p).map(|(_, v)| *v).expect("checked by stage_def");
                connections.push(format!(".{p}({port})"));
                case.push((port, v));
            }
        }
        for o in &def.outputs {
            if o.pin == st.output {
                connections.push(format!(".{}({})", o.pin, node(k + 1)));
            } else {
                connections.push(format!(".{}()", o.pin));
            }
        }
        instances.push_str(&format!("  {} u{k} ({});\n", kit::cell_name(st.kind, fl), connections.join(", ")));
    }

    let mut ports = vec![IN_PORT.to_string()];
    ports.extend(case.iter().map(|(p, _)| p.clone()));
    ports.push(OUT_PORT.to_string());
    let mut s = format!("// ledger-farad chain bench, flavour {}; written by `ledger-farad bench chain`.\n", fl.suffix());
    s.push_str(&format!("module {TOP} ({});\n", ports.join(", ")));
    s.push_str(&format!("  input {IN_PORT};\n"));
    for (p, _) in &case {
        s.push_str(&format!("  input {p};\n"));
    }
    s.push_str(&format!("  output {OUT_PORT};\n"));
    for k in 1..n {
        s.push_str(&format!("  wire {};\n", node(k)));
    }
    s.push_str(&instances);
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

/// Delays of one edge of the chain, in ps: the whole path and each stage.
#[derive(Debug, Clone, PartialEq)]
pub struct ChainDelays {
    pub path_ps: f64,
    pub stage_ps: Vec<f64>,
    /// Transition at each node 0..=n (ps).
    pub slew_ps: Vec<f64>,
}

/// Check an OpenSTA path against the chain (pins in order, the edge at each node) and take
/// its delays. The path delay runs from the input port to the last pin on node `end`.
pub fn sta_delays(cells: &[CellDef], chain: &Chain, input: Edge, points: &[StaPoint]) -> Result<ChainDelays> {
    let stages = chain.checked()?.stages;
    let pins = sta_pins(cells, stages)?;
    let edges = node_edges(cells, stages, 0, input)?;
    check_path(points, &pins, &edges, input, "chain")?;
    let mut slew = vec![f64::NAN; stages.len() + 1];
    for (p, (_, node)) in points.iter().zip(&pins) {
        slew[*node] = p.slew_ps;
    }
    let stage_ps: Vec<f64> = (0..stages.len()).map(|k| points[2 * k + 2].arrival_ps - points[2 * k + 1].arrival_ps).collect();
    let path_ps = points[2 * chain.end + 1].arrival_ps - points[0].arrival_ps;
    if !(path_ps > 0.0) {
        bail!("OpenSTA path delay for a {} input is {path_ps} ps", input.name());
    }
    Ok(ChainDelays { path_ps, stage_ps, slew_ps: slew })
}

/// Largest difference in arrival between two reports of the same paths (ps): every path
/// delay, edge, pin and pin edge must be the same in both.
pub fn sdf_diff(without: &Paths, with: &Paths) -> Result<f64> {
    let keys_without: Vec<&(PathDelay, Edge)> = without.keys().collect();
    let keys_with: Vec<&(PathDelay, Edge)> = with.keys().collect();
    if keys_without != keys_with || keys_without.is_empty() {
        bail!("the runs with and without SDF report different paths: {keys_without:?}, {keys_with:?}");
    }
    let mut d: f64 = 0.0;
    for (key, a) in without {
        let b = &with[key];
        let pins_a: Vec<(&str, Edge)> = a.iter().map(|p| (p.pin.as_str(), p.edge)).collect();
        let pins_b: Vec<(&str, Edge)> = b.iter().map(|p| (p.pin.as_str(), p.edge)).collect();
        if pins_a != pins_b || pins_a.is_empty() {
            bail!("for a {} input the {} path with SDF runs through {pins_b:?}, without {pins_a:?}", key.1.name(), key.0.name());
        }
        for (x, y) in a.iter().zip(b) {
            d = d.max((x.arrival_ps - y.arrival_ps).abs());
        }
    }
    Ok(d)
}

/// A difference in arrival with and without SDF, which must lie below [`SDF_TOL_PS`].
pub fn sdf_check(diff_ps: f64) -> Result<f64> {
    if !(diff_ps.is_finite() && diff_ps < SDF_TOL_PS) {
        bail!("arrival with the chain's SDF differs from without by {diff_ps} ps, not below {SDF_TOL_PS} ps");
    }
    Ok(diff_ps)
}

/// What a run of sta/chain.tcl does with the SDF.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SdfMode {
    /// Time the chain from the Liberty, then write its delays as SDF.
    Write,
    /// Read the SDF, then time the chain.
    Read,
}

/// The environment of sta/chain.tcl for a chain netlist, its case, the load on its output port
/// and its SDF.
pub fn sta_vars(verilog: &Path, case: &[(String, bool)], load_ff: f64, mode: SdfMode, sdf: &Path) -> Vec<(&'static str, String)> {
    let case_list: Vec<String> = case.iter().map(|(p, v)| format!("{p} {}", *v as u8)).collect();
    let mode = match mode {
        SdfMode::Write => "write",
        SdfMode::Read => "read",
    };
    vec![
        ("LF_VERILOG", verilog.display().to_string()),
        ("LF_TOP", TOP.to_string()),
        ("LF_INPUT", IN_PORT.to_string()),
        ("LF_OUTPUT", OUT_PORT.to_string()),
        ("LF_SLEW_PS", format!("{SLEW_PS}")),
        ("LF_LOAD_FF", format!("{load_ff}")),
        ("LF_CASE", case_list.join(" ")),
        ("LF_SDF_MODE", mode.to_string()),
        ("LF_SDF", sdf.display().to_string()),
    ]
}

/// Run sta/chain.tcl on a library and a chain netlist; returns what it printed.
pub fn run_sta(root: &Path, lib: &Path, verilog: &Path, case: &[(String, bool)], load_ff: f64, mode: SdfMode, sdf: &Path) -> Result<String> {
    run_script(root, "chain.tcl", lib, &sta_vars(verilog, case, load_ff, mode, sdf))
}

/// One flavour's chain by OpenSTA: its paths from the Liberty and from the SDF written of them,
/// and the largest difference in arrival between the two, which [`sdf_check`] judges.
struct ChainTiming {
    flavour: Flavour,
    paths: BTreeMap<(PathDelay, Edge), ChainDelays>,
    sdf: BTreeMap<(PathDelay, Edge), ChainDelays>,
    sdf_diff_ps: f64,
}

/// Time a chain in OpenSTA, writing its Verilog and SDF in `work` as `<stem>.v` and `<stem>.sdf`.
/// An SDF that leaves an arc unannotated, or paths that differ with it, fail here.
fn sta_chain(root: &Path, cells: &[CellDef], lib: &Path, work: &Path, fl: Flavour, chain: &Chain, stem: &str) -> Result<ChainTiming> {
    let f = fl.suffix();
    let (v, case) = chain_verilog(cells, chain.checked()?.stages, fl)?;
    let verilog = work.join(format!("{stem}.v"));
    std::fs::write(&verilog, v).with_context(|| format!("writing {}", verilog.display()))?;

    // from the Liberty, writing the SDF
    let sdf = work.join(format!("{stem}.sdf"));
    if sdf.exists() {
        std::fs::remove_file(&sdf).with_context(|| format!("removing {}", sdf.display()))?;
    }
    let out = run_sta(root, lib, &verilog, &case, chain.load_ff, SdfMode::Write, &sdf)?;
    let points = parse_chain_sta(&out).with_context(|| format!("sta/chain.tcl on {} and {}", lib.display(), verilog.display()))?;
    kit::need_file(&sdf).context("sta/chain.tcl in write mode wrote no SDF")?;

    // from the SDF
    let out = run_sta(root, lib, &verilog, &case, chain.load_ff, SdfMode::Read, &sdf)?;
    let points_sdf = parse_chain_sta_sdf(&out).with_context(|| format!("sta/chain.tcl with {}", sdf.display()))?;
    let sdf_diff_ps = sdf_diff(&points, &points_sdf).with_context(|| format!("flavour {f}, {}", chain.name))?;

    let mut paths = BTreeMap::new();
    let mut paths_sdf = BTreeMap::new();
    for d in CHAIN_DELAYS {
        for e in cells::EDGES {
            let k = (d, e);
            let at = || format!("flavour {f}, {} {} path", chain.name, d.name());
            paths.insert(k, sta_delays(cells, chain, e, &points[&k]).with_context(at)?);
            paths_sdf.insert(k, sta_delays(cells, chain, e, &points_sdf[&k]).with_context(|| format!("{} with SDF", at()))?);
        }
    }
    Ok(ChainTiming { flavour: fl, paths, sdf: paths_sdf, sdf_diff_ps })
}

/// One analysis of a chain deck: the edge and 10-90 % transition of the ramp at node `from`.
#[derive(Debug, Clone, Copy)]
pub struct Analysis {
    pub edge: Edge,
    pub slew_ps: f64,
}

fn stop_ps(slew_ps: f64, span: f64, stages: usize) -> f64 {
    TD_PS + slew_ps / span + SETTLE_PS_PER_STAGE * stages as f64 + SETTLE_TAIL_PS
}

/// A chain deck from node `from` (stages from.. of the chain; the earlier ones are left out and
/// the ramp drives node `from`). Result keys per analysis i: d_<i> (node from to node `end`),
/// d_<i>_<k> (stage k), t_<i>_<k> (transition at node k), and the echoes.
#[allow(clippy::too_many_arguments)]
pub fn chain_deck(
    setup: &Setup,
    netlist: &Path,
    netlist_text: &str,
    cells: &[CellDef],
    chain: &Chain,
    fl: Flavour,
    from: usize,
    analyses: &[Analysis],
    step_ps: f64,
) -> Result<Deck> {
    let stages = chain.checked()?.stages;
    let (n, end) = (stages.len(), chain.end);
    if from >= end {
        bail!("chain {}: a deck from node {from} has no path to node {end}", chain.name);
    }
    let th: &Thresholds = &setup.th;
    let span = th.span()?;
    let v = |pct: f64| num(setup.vdd * pct / 100.0);

    // stages and side sources
    let mut side = String::new();
    let mut instances = String::new();
    for (k, st) in stages.iter().enumerate().skip(from) {
        let (inst, src) =
            spice_instance(netlist, netlist_text, cells, st, fl, &k.to_string(), &format!("n{k}"), &format!("n{}", k + 1))?;
        instances.push_str(&inst);
        side.push_str(&src);
    }

    // analyses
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
            "meas tran d_{i} trig v(n{from}) val={} {}=1 targ v(n{end}) val={} {}=1\n",
            v(th.input(e(from))),
            e(from).name(),
            v(th.output(e(end))),
            e(end).name()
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

        // echoes of what was simulated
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
        expect.push(Expect::Echo { key: format!("cl_{i}"), value: chain.load_ff * 1e-15 });
        expect.push(Expect::LastTime { key: format!("tlast_{i}"), stop: stop * 1e-12 });
        analyses_text.push_str(&s);
    }

    // the template
    let label: Vec<String> = analyses.iter().map(|a| format!("{} {} ps", a.edge.name(), a.slew_ps)).collect();
    let title = format!("{} {} stages {from} to {}, {}", chain.name, fl.suffix(), n - 1, label.join(", "));
    let mut values = BTreeMap::new();
    values.insert("title", title.clone());
    values.insert("setup", setup.text.clone());
    values.insert("netlist", netlist.display().to_string());
    values.insert("first", from.to_string());
    values.insert("last", n.to_string());
    values.insert("span", format!("{span}"));
    values.insert("td", num(TD_PS * 1e-12));
    values.insert("side_sources", side.trim_end().to_string());
    values.insert("stages", instances.trim_end().to_string());
    values.insert("cl", num(chain.load_ff * 1e-15));
    values.insert("analyses", analyses_text.trim_end().to_string());
    let text = fill(&read_template("chain.sp")?, &values)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck { name: title, text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![] })
}

/// Delays of analysis i of a chain deck from node `from`, in ps. stage_ps and slew_ps hold the
/// stages and nodes from `from` on.
pub fn spice_delays(r: &Results, i: usize, from: usize, n: usize) -> Result<ChainDelays> {
    let path_ps = result(r, &format!("d_{i}"))? * 1e12;
    let mut stage_ps = Vec::new();
    for k in from..n {
        stage_ps.push(result(r, &format!("d_{i}_{k}"))? * 1e12);
    }
    let mut slew_ps = Vec::new();
    for k in from..=n {
        slew_ps.push(result(r, &format!("t_{i}_{k}"))? * 1e12);
    }
    if !(path_ps > 0.0) {
        bail!("SPICE path delay of analysis {i} is {path_ps} ps");
    }
    Ok(ChainDelays { path_ps, stage_ps, slew_ps })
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
pub fn chain_worst(figures: &[(String, f64)], delay: PathDelay) -> Result<(String, f64)> {
    path_worst(figures, delay, "chain").context("no chain path figure to take the worst of")
}

/// The worst of the figures named `<head>_..._<edge>_pct` (max paths) or `<head>_..._<edge>_min_pct`
/// (min paths); none fails.
fn path_worst(figures: &[(String, f64)], delay: PathDelay, head: &str) -> Result<(String, f64)> {
    let picked: Vec<(String, f64)> = figures
        .iter()
        .filter(|(n, _)| {
            let t: Vec<&str> = n.split('_').collect();
            let edge = match (delay, t.as_slice()) {
                (PathDelay::Max, [h, .., e, "pct"]) | (PathDelay::Min, [h, .., e, "min", "pct"]) if *h == head => e,
                _ => return false,
            };
            cells::EDGES.iter().any(|x| x.name() == *edge)
        })
        .cloned()
        .collect();
    if picked.is_empty() {
        bail!("no {} path figure", delay.name());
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

/// The figures of the chain, per flavour and input edge, and the worst max and min path, with
/// each stage printed on stderr.
fn chain_report(chains: &[ChainTiming], results: &[Results]) -> Result<Vec<(String, f64)>> {
    let mut figures = Vec::new();
    for (timing, r) in chains.iter().zip(results) {
        let f = timing.flavour.suffix();
        for (i, e) in cells::EDGES.iter().enumerate() {
            let (max, min) = (&timing.paths[&(PathDelay::Max, *e)], &timing.paths[&(PathDelay::Min, *e)]);
            let max_sdf = &timing.sdf[&(PathDelay::Max, *e)];
            let spice = spice_delays(r, i, 0, CHAIN.len())?;
            let paths = ChainPaths { max_ps: max.path_ps, min_ps: min.path_ps, sdf_ps: max_sdf.path_ps, spice_ps: spice.path_ps };
            figures.extend(chain_figures(timing.flavour, *e, &paths)?);
            print_stages(&format!("chain {f} {} input", e.name()), &CHAIN, timing, *e, &spice);
        }
        figures.push((format!("chain_{f}_sdf_diff_ps"), timing.sdf_diff_ps));
    }

    let (name, w) = chain_worst(&figures, PathDelay::Max)?;
    let (min_name, min_w) = chain_worst(&figures, PathDelay::Min)?;
    figures.push(("chain_worst_pct".to_string(), w));
    figures.push(("chain_min_worst_pct".to_string(), min_w));
    eprintln!("chain: worst {name} = {w:.3} %");
    eprintln!("chain: worst {min_name} = {min_w:.3} %");
    Ok(figures)
}

/// Each timed stage of one input edge of a chain by OpenSTA and SPICE, and the path with the SDF
/// read back, on stderr.
fn print_stages(head: &str, stages: &[Stage], timing: &ChainTiming, e: Edge, spice: &ChainDelays) {
    let (max, min) = (&timing.paths[&(PathDelay::Max, e)], &timing.paths[&(PathDelay::Min, e)]);
    let (max_sdf, min_sdf) = (&timing.sdf[&(PathDelay::Max, e)], &timing.sdf[&(PathDelay::Min, e)]);
    eprintln!("{head}: stage, delay by OpenSTA max, min and SPICE (ps); output transition by OpenSTA max, min and SPICE (ps)");
    for (k, st) in stages.iter().enumerate() {
        eprintln!(
            "  {k} {:10} {:8.3} {:8.3} {:8.3}   {:8.3} {:8.3} {:8.3}",
            st.kind,
            max.stage_ps[k],
            min.stage_ps[k],
            spice.stage_ps[k],
            max.slew_ps[k + 1],
            min.slew_ps[k + 1],
            spice.slew_ps[k + 1]
        );
    }
    eprintln!(
        "  path with the SDF read back: max {:.6} ps, min {:.6} ps; without: max {:.6} ps, min {:.6} ps",
        max_sdf.path_ps, min_sdf.path_ps, max.path_ps, min.path_ps
    );
}

/// Figures of one held chain and input edge (`name` from [`SideChain::name`], or `kinds_<fl>`):
/// OpenSTA's max and min path and SPICE's in ps, `<name>_<edge>_sta_ps`, `_min_sta_ps` and
/// `_spice_ps`, and each OpenSTA path's difference in percent of SPICE, `<name>_<edge>_pct` and
/// `_min_pct`.
pub fn side_figures(name: &str, input: Edge, p: &ChainPaths) -> Result<Vec<(String, f64)>> {
    let n = format!("{name}_{}", input.name());
    Ok(vec![
        (format!("{n}_sta_ps"), p.max_ps),
        (format!("{n}_min_sta_ps"), p.min_ps),
        (format!("{n}_spice_ps"), p.spice_ps),
        (format!("{n}_pct"), pct(p.max_ps, p.spice_ps).with_context(|| format!("{n} max path"))?),
        (format!("{n}_min_pct"), pct(p.min_ps, p.spice_ps).with_context(|| format!("{n} min path"))?),
    ])
}

/// The worst difference of one path delay among the side-state chains' figures; none fails.
pub fn side_worst(figures: &[(String, f64)], delay: PathDelay) -> Result<(String, f64)> {
    path_worst(figures, delay, "side").context("no side-state chain path figure to take the worst of")
}

/// The worst difference of one path delay among the figures of the chains through every
/// written kind; none fails.
pub fn kinds_worst(figures: &[(String, f64)], delay: PathDelay) -> Result<(String, f64)> {
    path_worst(figures, delay, "kinds").context("no path figure of a chain through every kind to take the worst of")
}

/// One held chain of a flavour, its name and its timing by OpenSTA.
struct HeldTiming<'a> {
    name: String,
    held: Vec<HeldStage<'a>>,
    timing: ChainTiming,
}

/// The figures of held chains whose names begin with `head` (side or kinds), per chain and input
/// edge, and the worst max and min path, `<head>_worst_pct` and `<head>_min_worst_pct`, with each
/// timed stage printed on stderr. `results` holds one deck's results per chain.
fn held_report(head: &str, chains: &[HeldTiming], results: &[Results]) -> Result<Vec<(String, f64)>> {
    if chains.len() != results.len() {
        bail!("{head} chains: {} results for {} chains", results.len(), chains.len());
    }
    let mut figures = Vec::new();
    for (chain, r) in chains.iter().zip(results) {
        let stages = held_stages(&chain.held);
        for (i, e) in cells::EDGES.iter().enumerate() {
            let t = &chain.timing;
            let (max, min) = (&t.paths[&(PathDelay::Max, *e)], &t.paths[&(PathDelay::Min, *e)]);
            let spice = spice_delays(r, i, 0, stages.len()).with_context(|| chain.name.clone())?;
            let paths = ChainPaths { max_ps: max.path_ps, min_ps: min.path_ps, sdf_ps: t.sdf[&(PathDelay::Max, *e)].path_ps, spice_ps: spice.path_ps };
            figures.extend(side_figures(&chain.name, *e, &paths)?);
            print_stages(&format!("{} {} input", chain.name, e.name()), &stages[..stages.len() - 1], t, *e, &spice);
        }
        eprintln!("  {}: largest difference in arrival with the SDF read back {:.6} ps", chain.name, chain.timing.sdf_diff_ps);
    }

    let (name, w) = path_worst(&figures, PathDelay::Max, head)?;
    let (min_name, min_w) = path_worst(&figures, PathDelay::Min, head)?;
    figures.push((format!("{head}_worst_pct"), w));
    figures.push((format!("{head}_min_worst_pct"), min_w));
    eprintln!("{head} chains: worst {name} = {w:.3} %");
    eprintln!("{head} chains: worst {min_name} = {min_w:.3} %");
    Ok(figures)
}

/// The flavours whose merged library holds every cell of the chain and the fan-out. Any other
/// merged flavour is named on stderr with the cells it lacks (they are left out, and stand on
/// signoff/pending); none at all is an error.
pub fn timed_flavours(root: &Path) -> Result<Vec<Flavour>> {
    let mut kinds: Vec<&str> = CHAIN.iter().map(|s| s.kind).collect();
    kinds.push(FANOUT_DRIVER.kind);
    kinds.push(FANOUT_RECEIVER.kind);
    let mut out = Vec::new();
    for fl in crate::project::merged_flavours(root)? {
        let merged = crate::project::merged_cells(root, fl)?;
        let lacks: BTreeSet<String> = kinds.iter().map(|k| kit::cell_name(k, fl)).filter(|c| !merged.contains(c)).collect();
        if lacks.is_empty() {
            out.push(fl);
        } else {
            eprintln!(
                "chain and fanout: flavour {} not timed, its library lacks {}",
                fl.suffix(),
                lacks.into_iter().collect::<Vec<_>>().join(", ")
            );
        }
    }
    if out.is_empty() {
        bail!("chain and fanout: no merged library holds every cell of the chain");
    }
    Ok(out)
}

/// What the chain bench measured: the figures to print, `name = number`, and the held chains
/// (side-state chains and chains through every kind) whose arrivals with their SDF read back miss
/// [`SDF_TOL_PS`], each with its difference. A miss fails the bench once the figures are printed.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub figures: Vec<(String, f64)>,
    pub misses: Vec<String>,
}

/// The held chains whose SDF read back misses [`SDF_TOL_PS`], by name and difference.
fn held_sdf_misses(chains: &[HeldTiming]) -> Vec<String> {
    chains.iter().filter_map(|s| sdf_check(s.timing.sdf_diff_ps).err().map(|e| format!("{}: {e}", s.name))).collect()
}

/// The chain bench, with the fan-out, the side-state chains and the chains through every kind
/// beside it.
pub fn run(root: &Path, jobs: usize) -> Result<Outcome> {
    let env = SignoffEnv::from_env()?;
    let libs = lib_dir(root, &env.corner)?;
    let work = work_dir(root, "chain")?;
    let kit = Kit::from_env()?;
    let osdi = kit.osdi()?;
    kit::need_tool("sta")?;
    let cells = cells::read_cells(&root.join("cells.toml"))?;
    let netlist_text = std::fs::read_to_string(&env.netlist).with_context(|| format!("reading {}", env.netlist.display()))?;
    let header_files = included_files(&env.header)?;
    let pool = Pool::new(&root.join("build"), jobs)?;
    let start = std::time::Instant::now();
    let analyses: Vec<Analysis> = cells::EDGES.iter().map(|e| Analysis { edge: *e, slew_ps: SLEW_PS }).collect();
    let setup_of = |lib: &Path| -> Result<Setup> {
        let th = library_thresholds(lib, &reader::read_file(lib)?, &env)?;
        let mut setup = Setup::signoff_header(&env.header, &osdi, env.vdd, th);
        setup.files.extend(header_files.iter().cloned());
        Ok(setup)
    };

    // OpenSTA, and the decks of each flavour
    let mut chains: Vec<ChainTiming> = Vec::new();
    let mut fanouts: Vec<(Flavour, BTreeMap<Edge, FanoutTiming>)> = Vec::new();
    let mut decks = Vec::new();
    let mut fanout_decks = Vec::new();
    for fl in timed_flavours(root)? {
        let lib = merged_lib(&libs, &env.corner, fl)?;
        let setup = setup_of(&lib)?;
        let timing = sta_chain(root, &cells, &lib, &work, fl, &MAIN, &format!("chain_{}", fl.suffix()))?;
        sdf_check(timing.sdf_diff_ps).with_context(|| format!("flavour {}", fl.suffix()))?;
        chains.push(timing);
        fanouts.push((fl, fanout::sta_timing(root, &cells, &lib, &work, fl)?));
        decks.push(chain_deck(&setup, &env.netlist, &netlist_text, &cells, &MAIN, fl, 0, &analyses, STEP_PS)?);
        fanout_decks.push(fanout::fanout_deck(&setup, &env.netlist, &netlist_text, &cells, fl, &cells::EDGES, STEP_PS)?);
    }

    // the side-state chains and the chain through every kind
    let mut merged = Vec::new();
    for fl in crate::project::merged_flavours(root)? {
        merged.push((fl, crate::project::merged_cells(root, fl)?));
    }
    let mut sides: Vec<HeldTiming> = Vec::new();
    let mut kinds: Vec<HeldTiming> = Vec::new();
    let mut side_decks = Vec::new();
    let mut kinds_decks = Vec::new();
    for (fl, side_chains) in side_plan(&cells, &merged)? {
        let lib = merged_lib(&libs, &env.corner, fl)?;
        let setup = setup_of(&lib)?;
        let time = |name: &str, held: &[HeldStage]| -> Result<(ChainTiming, Deck)> {
            let stages = held_stages(held);
            let chain = Chain { name, stages: &stages, end: stages.len() - 1, load_ff: SIDE_LOAD_FF };
            let timing = sta_chain(root, &cells, &lib, &work, fl, &chain, name)?;
            let deck = chain_deck(&setup, &env.netlist, &netlist_text, &cells, &chain, fl, 0, &analyses, STEP_PS)?;
            Ok((timing, deck))
        };
        for side in &side_chains {
            let (name, held) = (side.name(fl), side.held());
            let (timing, deck) = time(&name, &held)?;
            sides.push(HeldTiming { name, held, timing });
            side_decks.push(deck);
        }
        let cells_of = &merged.iter().find(|(f, _)| *f == fl).expect("planned from merged").1;
        for (name, held) in kinds_chains(&cells, cells_of, fl, &side_chains)? {
            let (timing, deck) = time(&name, &held)?;
            kinds.push(HeldTiming { name, held, timing });
            kinds_decks.push(deck);
        }
    }

    // SPICE, one batch for all
    let (count, side_count, kinds_count) = (decks.len(), side_decks.len(), kinds_decks.len());
    decks.extend(fanout_decks);
    decks.extend(side_decks);
    decks.extend(kinds_decks);
    let (results, counts) = pool.run(&decks)?;
    if results.len() != 2 * count + side_count + kinds_count || chains.len() != count || sides.len() != side_count || kinds.len() != kinds_count {
        bail!("the pool returned {} results for {} decks", results.len(), 2 * count + side_count + kinds_count);
    }

    let mut figures = chain_report(&chains, &results[..count])?;
    figures.extend(fanout::report(&fanouts, &results[count..2 * count])?);
    let side_end = 2 * count + side_count;
    figures.extend(held_report("side", &sides, &results[2 * count..side_end])?);
    figures.extend(held_report("kinds", &kinds, &results[side_end..])?);
    eprintln!(
        "chain, fanout, side and kinds chains: {} decks run, {} cached, {:.1} s",
        counts.run,
        counts.cached,
        start.elapsed().as_secs_f64()
    );
    let mut misses = held_sdf_misses(&sides);
    misses.extend(held_sdf_misses(&kinds));
    Ok(Outcome { figures, misses })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::project;
    use crate::netlist::{extract, KitNetlist};

    fn cells_toml() -> Vec<CellDef> {
        cells::read_cells(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap()
    }

    fn case(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chain").join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    const MAX_RISE: (PathDelay, Edge) = (PathDelay::Max, Edge::Rise);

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
        assert!(node_edges(&c, &CHAIN, CHAIN.len(), Edge::Rise).is_err());
    }

    #[test]
    fn verilog_names_the_side_inputs() {
        let (v, case) = chain_verilog(&cells_toml(), &CHAIN, Flavour::SL).unwrap();
        assert_eq!(case, vec![("s1_B".to_string(), true), ("s3_B".to_string(), true)]);
        assert!(v.contains("NAND2xp33_ASAP7_75t_SL u1 (.A(n1), .B(s1_B), .Y(n2));"));
        assert!(v.contains("INVx1_ASAP7_75t_SL u4 (.A(n4), .Y(y));"));
        assert!(v.contains("module chain (a, s1_B, s3_B, y);"));
        assert!(chain_verilog(&cells_toml(), &[], Flavour::SL).is_err());
    }

    #[test]
    fn sta_report_parses_and_matches_the_chain() {
        let c = cells_toml();
        let points = parse_chain_sta(&case("sta-good.txt")).unwrap();
        assert_eq!(points.len(), 4);
        let r = sta_delays(&c, &MAIN, Edge::Rise, &points[&MAX_RISE]).unwrap();
        assert!((r.path_ps - 60.0).abs() < 1e-9);
        assert_eq!(r.stage_ps, vec![10.0, 15.0, 10.0, 15.0, 10.0]);
        assert_eq!(r.slew_ps[0], 20.0);
        let f = sta_delays(&c, &MAIN, Edge::Fall, &points[&(PathDelay::Max, Edge::Fall)]).unwrap();
        assert!((f.path_ps - 50.0).abs() < 1e-9);
        let r = sta_delays(&c, &MAIN, Edge::Rise, &points[&(PathDelay::Min, Edge::Rise)]).unwrap();
        assert!((r.path_ps - 54.0).abs() < 1e-9);
        assert_eq!(r.stage_ps, vec![9.0, 13.5, 9.0, 13.5, 9.0]);
        assert_eq!((r.slew_ps[0], r.slew_ps[5]), (20.0, 11.0));
        let f = sta_delays(&c, &MAIN, Edge::Fall, &points[&(PathDelay::Min, Edge::Fall)]).unwrap();
        assert!((f.path_ps - 45.0).abs() < 1e-9);
        // the rising input's points do not fit a falling input
        assert!(sta_delays(&c, &MAIN, Edge::Fall, &points[&MAX_RISE]).is_err());
        assert!(sta_delays(&c, &MAIN, Edge::Fall, &points[&(PathDelay::Min, Edge::Rise)]).is_err());
    }

    #[test]
    fn a_path_off_the_chain_fails() {
        let c = cells_toml();
        for name in ["sta-missing-pin.txt", "sta-wrong-edge.txt"] {
            let points = parse_chain_sta(&case(name)).unwrap();
            assert!(sta_delays(&c, &MAIN, Edge::Rise, &points[&MAX_RISE]).is_err(), "{name}");
        }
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
        for figures in [[r.clone(), sl.clone()].concat(), [sl.clone(), r.clone()].concat()] {
            assert!(near(chain_worst(&figures, PathDelay::Max).unwrap(), "chain_SL_fall_pct", 6.0));
            assert!(near(chain_worst(&figures, PathDelay::Min).unwrap(), "chain_R_rise_min_pct", 8.0));
        }
        // only per-path figures count, never a worst or the other path delay
        let mut figures = vec![
            ("chain_worst_pct".to_string(), 99.0),
            ("chain_min_worst_pct".to_string(), 99.0),
            ("fanout_R_rise_delay_pct".to_string(), 99.0),
        ];
        assert!(chain_worst(&figures, PathDelay::Max).is_err());
        assert!(chain_worst(&figures, PathDelay::Min).is_err());
        figures.push(("chain_R_rise_min_pct".to_string(), 1.0));
        assert!(chain_worst(&figures, PathDelay::Max).is_err());
        assert!(near(chain_worst(&figures, PathDelay::Min).unwrap(), "chain_R_rise_min_pct", 1.0));
        // no SPICE path, no figure
        assert!(chain_figures(Flavour::R, Edge::Rise, &ChainPaths { spice_ps: 0.0, ..paths(1.0, 1.0) }).is_err());
        assert!(chain_figures(Flavour::R, Edge::Rise, &paths(100.0, f64::NAN)).is_err());
    }

    #[test]
    fn deck_and_sta_load_the_chain_with_2_ff() {
        let c = cells_toml();
        let netlist_text = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n.subckt NAND2xp33_ASAP7_75t_R VSS VDD A B Y\n.ends\n";
        let setup = Setup::project(Path::new("/models/tt.pm"), Path::new("/models/bsimcmg.osdi"), 25.0, 0.7, Thresholds::symmetric(50.0, 10.0, 90.0));
        let analyses = [Analysis { edge: Edge::Rise, slew_ps: SLEW_PS }, Analysis { edge: Edge::Fall, slew_ps: SLEW_PS }];
        let deck = chain_deck(&setup, Path::new("/netlists/chain_R.sp"), netlist_text, &c, &MAIN, Flavour::R, 0, &analyses, STEP_PS).unwrap();
        let cl: Vec<&str> = deck.text.lines().filter(|l| l.starts_with("cl ")).collect();
        assert_eq!(cl, ["cl n5 0 2.000000000e-15"]);
        for i in 0..2 {
            assert!(deck.expect.contains(&Expect::Echo { key: format!("cl_{i}"), value: 2e-15 }), "{:?}", deck.expect);
        }

        let vars = sta_vars(Path::new("chain_R.v"), &[("s1_B".to_string(), true)], LOAD_FF, SdfMode::Write, Path::new("chain_R.sdf"));
        let load: Vec<&str> = vars.iter().filter(|(k, _)| *k == "LF_LOAD_FF").map(|(_, v)| v.as_str()).collect();
        assert_eq!(load, ["2"]);
    }

    #[test]
    fn stage_sum_tolerance_just_past() {
        assert!(sum_check(104.99, 100.0, 5.0).is_ok());
        assert!(sum_check(105.01, 100.0, 5.0).is_err());
        assert!(sum_check(94.99, 100.0, 5.0).is_err());
    }

    #[test]
    fn spice_delays_read_and_a_missing_one_fails() {
        let text = "d_0 = 6e-11\nd_0_3 = 1.5e-11\nd_0_4 = 1e-11\nt_0_3 = 2e-11\nt_0_4 = 1e-11\nt_0_5 = 1.2e-11\n";
        let r = crate::measure::parse_results(text).unwrap();
        let d = spice_delays(&r, 0, 3, 5).unwrap();
        assert_eq!((d.stage_ps.len(), d.slew_ps.len()), (2, 3));
        assert!((d.path_ps - 60.0).abs() < 1e-9 && (d.slew_ps[2] - 12.0).abs() < 1e-9);
        assert!(spice_delays(&r, 0, 2, 5).unwrap_err().to_string().contains("d_0_2"));
        assert!(spice_delays(&r, 1, 3, 5).unwrap_err().to_string().contains("d_1"));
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
            condition: None,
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
        let verilog = d.join("chain.v");
        std::fs::write(&verilog, v).unwrap();
        let sdf = d.join("chain.sdf");
        let points = parse_chain_sta(&run_sta(root, &lib, &verilog, &case, LOAD_FF, SdfMode::Write, &sdf).unwrap()).unwrap();
        let points_sdf = parse_chain_sta_sdf(&run_sta(root, &lib, &verilog, &case, LOAD_FF, SdfMode::Read, &sdf).unwrap()).unwrap();
        assert!(sdf_check(sdf_diff(&points, &points_sdf).unwrap()).is_ok());

        // u0 falls for a rising input: INVx1's cell_fall at 20 ps and u1/A's fall capacitance
        let t = &inv.outputs[0].timings[0].cell_fall;
        let at = |slew: f64, load: f64| {
            let f1 = (slew - t.index_1[0]) / (t.index_1[1] - t.index_1[0]);
            let f2 = (load - t.index_2[0]) / (t.index_2[1] - t.index_2[0]);
            let v = &t.values;
            (1.0 - f1) * ((1.0 - f2) * v[0][0] + f2 * v[0][1]) + f1 * ((1.0 - f2) * v[1][0] + f2 * v[1][1])
        };
        let (lo, hi) = nand.inputs[0].fall_capacitance_range_ff;
        let max = sta_delays(&c, &MAIN, Edge::Rise, &points[&MAX_RISE]).unwrap();
        let min = sta_delays(&c, &MAIN, Edge::Rise, &points[&(PathDelay::Min, Edge::Rise)]).unwrap();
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
        let max = sta_delays(&c, &MAIN, Edge::Fall, &points[&(PathDelay::Max, Edge::Fall)]).unwrap();
        let min = sta_delays(&c, &MAIN, Edge::Fall, &points[&(PathDelay::Min, Edge::Fall)]).unwrap();
        assert!(min.stage_ps[0] < max.stage_ps[0] && min.path_ps < max.path_ps);
        std::fs::remove_dir_all(&d).unwrap();
    }

    /// At one point (R, rising input) each stage is simulated alone, driven by an ideal ramp
    /// whose 10-90 % time is the transition measured at its input in the chain, and loaded by the
    /// rest of the chain as it stands (the next cell's pin with its side input tied, and so on to
    /// the 2 fF). The sum of these stage delays must agree with the chain's SPICE path delay
    /// within 5 %; the difference is printed.
    #[test]
    fn stage_delays_sum_to_chain_path() {
        const TOL_PCT: f64 = 5.0;
        let kit = Kit::from_env().unwrap();
        let c = cells_toml();
        let fl = Flavour::R;
        let kit_netlist = KitNetlist::read(kit.netlist(fl).unwrap()).unwrap();
        let dir = std::env::temp_dir().join(format!("lf-chain-stages-{}", std::process::id()));
        let mut texts = Vec::new();
        for kind in ["INVx1", "NAND2xp33"] {
            texts.push(extract(&kit_netlist, &kit::cell_name(kind, fl)).unwrap().text);
        }
        let text_refs: Vec<&str> = texts.iter().map(|s| s.as_str()).collect();
        let netlist = crate::files::write_netlist(&dir, "chain_R", &text_refs).unwrap();
        let netlist_text = std::fs::read_to_string(&netlist).unwrap();
        let h = project::shipped_header(&kit, fl, &kit::cell_name("INVx1", fl)).unwrap();
        let setup = project::project_setup(&kit, &h).unwrap();
        let pool = Pool::new(&dir, 2).unwrap();
        let n = CHAIN.len();

        let whole =
            chain_deck(&setup, &netlist, &netlist_text, &c, &MAIN, fl, 0, &[Analysis { edge: Edge::Rise, slew_ps: SLEW_PS }], STEP_PS)
                .unwrap();
        let (r, _) = pool.run(&[whole]).unwrap();
        let chain = spice_delays(&r[0], 0, 0, n).unwrap();
        let edges = node_edges(&c, &CHAIN, 0, Edge::Rise).unwrap();

        let mut decks = Vec::new();
        for k in 0..n {
            let a = Analysis { edge: edges[k], slew_ps: chain.slew_ps[k] };
            decks.push(chain_deck(&setup, &netlist, &netlist_text, &c, &MAIN, fl, k, &[a], STEP_PS).unwrap());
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

    fn made_up_cells(name: &str) -> Vec<CellDef> {
        cells::read_cells(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chain").join(name)).unwrap()
    }

    fn merged_of(kinds: &[&str], fl: Flavour) -> Vec<String> {
        kinds.iter().map(|k| kit::cell_name(k, fl)).collect()
    }

    fn names(chains: &[SideChain], fl: Flavour) -> Vec<String> {
        chains.iter().map(|c| c.name(fl)).collect()
    }

    #[test]
    fn side_chains_of_a_made_up_cells_toml_in_both_orders_of_pins() {
        let kinds = ["INVx1", "NAND2xp33", "XNOR2xp5", "AOI221xp5", "FAx1", "BUFx8"];
        let merged = merged_of(&kinds, Flavour::R);
        let (c, reversed) = (made_up_cells("side-cells.toml"), made_up_cells("side-cells-reversed.toml"));
        let a = side_chains(&c, &merged, Flavour::R).unwrap();
        let b = side_chains(&reversed, &merged, Flavour::R).unwrap();
        let (na, nb) = (names(&a, Flavour::R), names(&b, Flavour::R));

        // NAND2 2, XNOR2 4, AOI221 3 per A or B pin and 9 for C, FAx1 6 per pin; MAJIxp5 is not
        // merged; each chain once with INVx1 after the cell and once with BUFx8
        assert_eq!(a.len(), 2 * (2 + 4 + 4 * 3 + 9 + 3 * 6));
        assert!(a.chunks(2).all(|p| !p[0].buffer && p[1] == SideChain { buffer: true, ..p[0].clone() }));
        let (na, nb): (Vec<String>, Vec<String>) = (na.into_iter().step_by(2).collect(), nb.into_iter().step_by(2).collect());
        assert_eq!(a[1].name(Flavour::R), format!("{}_BUFx8", na[0]));
        let of = |n: &[String], prefix: &str| -> Vec<String> { n.iter().filter(|x| x.starts_with(prefix)).cloned().collect() };
        assert_eq!(of(&na, "side_R_XNOR2xp5_A_"), ["side_R_XNOR2xp5_A_B0", "side_R_XNOR2xp5_A_B1"]);
        assert_eq!(of(&na, "side_R_NAND2xp33_"), ["side_R_NAND2xp33_A_B1", "side_R_NAND2xp33_B_A1"]);
        let c_states = [
            "A10_A20_B10_B20",
            "A10_A20_B10_B21",
            "A10_A20_B11_B20",
            "A10_A21_B10_B20",
            "A10_A21_B10_B21",
            "A10_A21_B11_B20",
            "A11_A20_B10_B20",
            "A11_A20_B10_B21",
            "A11_A20_B11_B20",
        ];
        let want: Vec<String> = c_states.iter().map(|s| format!("side_R_AOI221xp5_C_{s}")).collect();
        assert_eq!(of(&na, "side_R_AOI221xp5_C_"), want);
        assert_eq!(of(&na, "side_R_AOI221xp5_A1_"), ["side_R_AOI221xp5_A1_A21_B10_B20_C0", "side_R_AOI221xp5_A1_A21_B10_B21_C0", "side_R_AOI221xp5_A1_A21_B11_B20_C0"]);
        assert_eq!(
            of(&na, "side_R_FAx1_A_"),
            ["side_R_FAx1_A_SN_B0_CI0", "side_R_FAx1_A_CON_B0_CI1", "side_R_FAx1_A_SN_B0_CI1", "side_R_FAx1_A_CON_B1_CI0", "side_R_FAx1_A_SN_B1_CI0", "side_R_FAx1_A_SN_B1_CI1"]
        );
        assert!(na.iter().all(|n| !n.contains("INVx1") && !n.contains("BUFx8") && !n.contains("MAJIxp5")));
        let x = a.iter().find(|x| x.name(Flavour::R) == "side_R_XNOR2xp5_A_B0").unwrap();
        assert!(!x.buffer);
        assert_eq!((x.kind, x.pin, x.output, x.side.clone()), ("XNOR2xp5", "A", "Y", vec![("B", false)]));

        // the reversed pin lists give the same chains, each kind's pins in the file's order
        let (mut sa, mut sb) = (na.clone(), nb.clone());
        sa.sort();
        sb.sort();
        assert_eq!(sa, sb);
        assert_eq!(of(&nb, "side_R_XNOR2xp5_")[0], "side_R_XNOR2xp5_B_A0");
        assert_eq!(of(&nb, "side_R_AOI221xp5_")[0], "side_R_AOI221xp5_C_A10_A20_B10_B20");
        assert_eq!(of(&nb, "side_R_AOI221xp5_")[1], "side_R_AOI221xp5_C_A11_A20_B10_B20");
        for (x, y) in a.iter().zip(&b) {
            assert_eq!(x.buffer, y.buffer);
            assert!(x.side.windows(2).all(|w| w[0].0 < w[1].0) && y.side.windows(2).all(|w| w[0].0 < w[1].0));
        }

        // one-input cells, or none merged, give none; without BUFx8, no copy
        assert!(side_chains(&c, &merged_of(&["INVx1", "BUFx8"], Flavour::R), Flavour::R).unwrap().is_empty());
        assert!(side_chains(&c, &merged_of(&kinds, Flavour::L), Flavour::R).unwrap().is_empty());
        let l = side_chains(&c, &merged_of(&["XNOR2xp5"], Flavour::L), Flavour::L).unwrap();
        assert_eq!(names(&l, Flavour::L), ["side_L_XNOR2xp5_A_B0", "side_L_XNOR2xp5_A_B1", "side_L_XNOR2xp5_B_A0", "side_L_XNOR2xp5_B_A1"]);
    }

    #[test]
    fn side_plan_skips_a_flavour_without_the_inverter_and_none_fails() {
        let c = made_up_cells("side-cells.toml");
        let merged = vec![
            (Flavour::R, merged_of(&["INVx1", "XNOR2xp5"], Flavour::R)),
            (Flavour::L, merged_of(&["NAND2xp33", "XNOR2xp5"], Flavour::L)),
            (Flavour::SL, merged_of(&["INVx1", "BUFx8"], Flavour::SL)),
        ];
        let plan = side_plan(&c, &merged).unwrap();
        assert_eq!(plan.len(), 1);
        assert_eq!(plan[0].0, Flavour::R);
        assert_eq!(names(&plan[0].1, Flavour::R), ["side_R_XNOR2xp5_A_B0", "side_R_XNOR2xp5_A_B1", "side_R_XNOR2xp5_B_A0", "side_R_XNOR2xp5_B_A1"]);
        assert!(side_plan(&c, &merged[1..]).is_err());
        assert!(side_plan(&c, &[]).is_err());
    }

    /// Rows of signoff/ledger-farad.toml, by name and figure, that gate at 10 % and are no
    /// stretch rows; returns that bound.
    fn gating_rows(rows: &[(&str, &str)]) -> f64 {
        let spec: toml::Value = toml::from_str(&std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/ledger-farad.toml")).unwrap()).unwrap();
        let all = spec["spec"].as_array().unwrap();
        for (name, figure) in rows {
            let r = all.iter().find(|r| r["name"].as_str() == Some(name)).unwrap_or_else(|| panic!("no row {name}"));
            assert_eq!(r["figure"].as_str(), Some(*figure));
            assert_eq!(r["max"].as_integer(), Some(10));
            assert!(r.get("stretch").is_none());
        }
        10.0
    }

    #[test]
    fn side_worst_picks_in_both_orders_and_a_figure_just_past_10_pct() {
        let paths = |max_ps: f64, min_ps: f64| ChainPaths { max_ps, min_ps, sdf_ps: max_ps, spice_ps: 100.0 };
        // XNOR2 A with B = 0: max 10.01 % off, min 5 %; AOI221 C: max 4 %, min 12 %
        let x = side_figures("side_R_XNOR2xp5_A_B0", Edge::Fall, &paths(110.01, 95.0)).unwrap();
        let a = side_figures("side_L_AOI221xp5_C_A10_A20_B10_B20", Edge::Rise, &paths(104.0, 88.0)).unwrap();
        assert_eq!(x.len(), 5);
        assert!(x.contains(&("side_R_XNOR2xp5_A_B0_fall_sta_ps".to_string(), 110.01)));
        assert!(x.contains(&("side_R_XNOR2xp5_A_B0_fall_min_sta_ps".to_string(), 95.0)));
        assert!(x.contains(&("side_R_XNOR2xp5_A_B0_fall_spice_ps".to_string(), 100.0)));
        let near = |got: (String, f64), name: &str, want: f64| got.0 == name && (got.1 - want).abs() < 1e-9;
        for figures in [[x.clone(), a.clone()].concat(), [a.clone(), x.clone()].concat()] {
            assert!(near(side_worst(&figures, PathDelay::Max).unwrap(), "side_R_XNOR2xp5_A_B0_fall_pct", 10.01));
            assert!(near(side_worst(&figures, PathDelay::Min).unwrap(), "side_L_AOI221xp5_C_A10_A20_B10_B20_rise_min_pct", 12.0));
        }

        // the rows that gate these figures, and the figure just past their bound
        let max = gating_rows(&[("chain_side", "chain.side_worst_pct"), ("chain_side_min", "chain.side_min_worst_pct")]);
        let (_, w) = side_worst(&[x.clone(), a.clone()].concat(), PathDelay::Max).unwrap();
        assert!(w > max);

        // only per-chain figures count, never a worst or the main chain's
        let mut figures = vec![
            ("side_worst_pct".to_string(), 99.0),
            ("side_min_worst_pct".to_string(), 99.0),
            ("chain_R_rise_pct".to_string(), 99.0),
            ("side_R_XNOR2xp5_A_B0_fall_sta_ps".to_string(), 99.0),
        ];
        assert!(side_worst(&figures, PathDelay::Max).is_err());
        assert!(side_worst(&figures, PathDelay::Min).is_err());
        figures.push(("side_R_XNOR2xp5_A_B0_fall_min_pct".to_string(), 1.0));
        assert!(side_worst(&figures, PathDelay::Max).is_err());
        assert!(near(side_worst(&figures, PathDelay::Min).unwrap(), "side_R_XNOR2xp5_A_B0_fall_min_pct", 1.0));
        assert!(side_figures("side_R_XNOR2xp5_A_B0", Edge::Rise, &ChainPaths { spice_ps: 0.0, ..paths(1.0, 1.0) }).is_err());
        assert!(side_figures("side_R_XNOR2xp5_A_B0", Edge::Rise, &paths(100.0, f64::NAN)).is_err());
    }

    fn kinds_of(c: &[CellDef], kinds: &[&str], fl: Flavour) -> Option<Vec<String>> {
        let merged = merged_of(kinds, fl);
        let side = side_chains(c, &merged, fl).unwrap();
        let held = kinds_chain(c, &merged, fl, &side).unwrap()?;
        let stages = held_stages(&held);
        for e in cells::EDGES {
            node_edges(c, &stages, 0, e).unwrap();
        }
        let label = |h: &HeldStage| {
            let side: Vec<String> = h.side.iter().map(|(p, v)| format!("{p}{}", *v as u8)).collect();
            [vec![h.kind.to_string(), h.input.to_string()], side].concat().join(" ")
        };
        Some(held.iter().map(label).collect())
    }

    #[test]
    fn kinds_chain_runs_through_every_written_kind_by_first_and_last_pin() {
        let c = cells_toml();
        let r = kinds_of(&c, &["NAND2xp33", "INVx1", "XNOR2xp5", "BUFx8"], Flavour::R).unwrap();
        let want = ["INVx1 A", "NAND2xp33 A B1", "XNOR2xp5 A B0", "BUFx8 A", "INVx1 A", "NAND2xp33 B A1", "XNOR2xp5 B A0", "INVx1 A", "INVx1 A"];
        assert_eq!(r, want);
        let l = kinds_of(&c, &["NAND2xp33", "INVx1", "AOI221xp5", "BUFx8"], Flavour::L).unwrap();
        let want = [
            "INVx1 A",
            "NAND2xp33 A B1",
            "AOI221xp5 A1 A21 B10 B20 C0",
            "BUFx8 A",
            "INVx1 A",
            "NAND2xp33 B A1",
            "AOI221xp5 C A10 A20 B10 B20",
            "INVx1 A",
            "INVx1 A",
        ];
        assert_eq!(l, want);

        // without BUFx8, no buffer stage; one-input cells alone, no chain
        let r = kinds_of(&c, &["INVx1", "XNOR2xp5"], Flavour::R).unwrap();
        assert_eq!(r, ["INVx1 A", "XNOR2xp5 A B0", "INVx1 A", "XNOR2xp5 B A0", "INVx1 A", "INVx1 A"]);
        assert!(kinds_of(&c, &["INVx1", "BUFx8"], Flavour::R).is_none());

        // a last pin without its side-state chain fails
        let merged = merged_of(&["INVx1", "XNOR2xp5"], Flavour::R);
        let side: Vec<SideChain> = side_chains(&c, &merged, Flavour::R).unwrap().into_iter().filter(|s| s.pin != "B").collect();
        let e = kinds_chain(&c, &merged, Flavour::R, &side).unwrap_err();
        assert!(e.to_string().contains("XNOR2xp5 pin B"), "{e}");

        // the pins' order of cells.toml picks first and last
        let reversed = made_up_cells("side-cells-reversed.toml");
        let r = kinds_of(&reversed, &["INVx1", "XNOR2xp5"], Flavour::R).unwrap();
        assert_eq!(r, ["INVx1 A", "XNOR2xp5 B A0", "INVx1 A", "XNOR2xp5 A B0", "INVx1 A", "INVx1 A"]);
    }

    #[test]
    fn kinds_chains_leave_out_each_cell_of_more_than_one_input_in_turn() {
        let c = cells_toml();
        let label = |h: &HeldStage| [vec![h.kind.to_string(), h.input.to_string()], h.side.iter().map(|(p, v)| format!("{p}{}", *v as u8)).collect()].concat().join(" ");
        let merged = merged_of(&["NAND2xp33", "INVx1", "AOI221xp5", "XNOR2xp5", "BUFx8"], Flavour::R);
        let side = side_chains(&c, &merged, Flavour::R).unwrap();
        let chains = kinds_chains(&c, &merged, Flavour::R, &side).unwrap();
        let names: Vec<&str> = chains.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["kinds_R", "kinds_R_without_NAND2xp33", "kinds_R_without_AOI221xp5", "kinds_R_without_XNOR2xp5"]);
        assert_eq!(chains[0].1.len(), 11);
        let without_aoi: Vec<String> = chains[2].1.iter().map(label).collect();
        let want = ["INVx1 A", "NAND2xp33 A B1", "XNOR2xp5 A B0", "BUFx8 A", "INVx1 A", "NAND2xp33 B A1", "XNOR2xp5 B A0", "INVx1 A", "INVx1 A"];
        assert_eq!(without_aoi, want);
        for (_, held) in &chains {
            for e in cells::EDGES {
                node_edges(&c, &held_stages(held), 0, e).unwrap();
            }
        }

        // one cell of more than one input: the chain alone; none: no chain
        let merged = merged_of(&["INVx1", "XNOR2xp5", "BUFx8"], Flavour::L);
        let side = side_chains(&c, &merged, Flavour::L).unwrap();
        let names: Vec<String> = kinds_chains(&c, &merged, Flavour::L, &side).unwrap().into_iter().map(|(n, _)| n).collect();
        assert_eq!(names, ["kinds_L"]);
        assert!(kinds_chains(&c, &merged_of(&["INVx1", "BUFx8"], Flavour::L), Flavour::L, &[]).unwrap().is_empty());
    }

    #[test]
    fn kinds_worst_picks_in_both_orders_and_a_figure_just_past_10_pct() {
        let paths = |max_ps: f64, min_ps: f64| ChainPaths { max_ps, min_ps, sdf_ps: max_ps, spice_ps: 100.0 };
        let r = side_figures("kinds_R", Edge::Fall, &paths(103.0, 89.99)).unwrap();
        let l = side_figures("kinds_L", Edge::Rise, &paths(105.0, 96.0)).unwrap();
        let near = |got: (String, f64), name: &str, want: f64| got.0 == name && (got.1 - want).abs() < 1e-9;
        for figures in [[r.clone(), l.clone()].concat(), [l.clone(), r.clone()].concat()] {
            assert!(near(kinds_worst(&figures, PathDelay::Max).unwrap(), "kinds_L_rise_pct", 5.0));
            assert!(near(kinds_worst(&figures, PathDelay::Min).unwrap(), "kinds_R_fall_min_pct", 10.01));
        }
        let max = gating_rows(&[("chain_kinds", "chain.kinds_worst_pct"), ("chain_kinds_min", "chain.kinds_min_worst_pct")]);
        let (_, w) = kinds_worst(&[r.clone(), l.clone()].concat(), PathDelay::Min).unwrap();
        assert!(w > max);

        // the side chains' figures and the worsts are not the kinds chain's
        let figures = vec![
            ("kinds_worst_pct".to_string(), 99.0),
            ("kinds_min_worst_pct".to_string(), 99.0),
            ("side_R_XNOR2xp5_A_B0_fall_pct".to_string(), 99.0),
        ];
        assert!(kinds_worst(&figures, PathDelay::Max).is_err());
        assert!(kinds_worst(&figures, PathDelay::Min).is_err());
    }

    #[test]
    fn buffered_side_chain_puts_bufx8_after_the_cell_and_ends_at_the_receiver() {
        let c = cells_toml();
        let side = SideChain { buffer: true, ..xnor_b0() };
        assert_eq!(side.name(Flavour::R), "side_R_XNOR2xp5_A_B0_BUFx8");
        let held = side.held();
        let stages = held_stages(&held);
        let kinds: Vec<&str> = stages.iter().map(|s| s.kind).collect();
        assert_eq!(kinds, ["INVx1", "XNOR2xp5", "BUFx8", "INVx1", "INVx1"]);
        let chain = Chain { name: "buffered", stages: &stages, end: stages.len() - 1, load_ff: SIDE_LOAD_FF };
        let netlist_text = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n.subckt XNOR2xp5_ASAP7_75t_R VSS VDD A B Y\n.ends\n.subckt BUFx8_ASAP7_75t_R VSS VDD A Y\n.ends\n";
        let setup = Setup::project(Path::new("/nokit/model.pm"), Path::new("/nokit/bsimcmg.osdi"), 25.0, 0.7, Thresholds::symmetric(50.0, 10.0, 90.0));
        let analyses = [Analysis { edge: Edge::Rise, slew_ps: SLEW_PS }, Analysis { edge: Edge::Fall, slew_ps: SLEW_PS }];
        let deck = chain_deck(&setup, Path::new("/nokit/cells.spice"), netlist_text, &c, &chain, Flavour::R, 0, &analyses, STEP_PS).unwrap();
        let t = &deck.text;
        assert!(t.contains("\nx2 n_vss n_vdd n2 n3 BUFx8_ASAP7_75t_R\n"), "{t}");
        assert_eq!(t.lines().filter(|l| l.starts_with("cl ")).collect::<Vec<_>>(), ["cl n5 0 1.000000000e-15"]);
        // B = 0 inverts and the rest follow or invert twice: the receiver's input falls
        assert!(t.contains("meas tran d_0 trig v(n0) val=3.500000000e-1 rise=1 targ v(n4) val=3.500000000e-1 fall=1\n"), "{t}");
        let (v, _) = chain_verilog(&c, &stages, Flavour::R).unwrap();
        assert!(v.contains("  BUFx8_ASAP7_75t_R u2 (.A(n2), .Y(n3));\n"));
        assert!(v.contains("  INVx1_ASAP7_75t_R u4 (.A(n4), .Y(y));\n"));
    }

    fn xnor_b0<'a>() -> SideChain<'a> {
        SideChain { kind: "XNOR2xp5", pin: "A", output: "Y", side: vec![("B", false)], named_output: false, buffer: false }
    }

    /// The side-state chain XNOR2xp5 A with B = 0 timed by a report of `name`, with its SDF
    /// read back moved by `sdf_ps` at the max rising path's end.
    fn side_timing<'a>(c: &[CellDef], side: SideChain<'a>, name: &str, sdf_ps: f64) -> Result<HeldTiming<'a>> {
        let text = case(name);
        let points = parse_chain_sta(&text)?;
        let moved = text.replace("lf_point max rise y ^ 48.000000", &format!("lf_point max rise y ^ {:.6}", 48.0 + sdf_ps));
        let points_sdf = parse_chain_sta(&moved)?;
        let sdf_diff_ps = sdf_diff(&points, &points_sdf)?;
        let held = side.held();
        let stages = held_stages(&held);
        let chain = Chain { name: "side", stages: &stages, end: 3, load_ff: SIDE_LOAD_FF };
        let (mut paths, mut sdf) = (BTreeMap::new(), BTreeMap::new());
        for d in CHAIN_DELAYS {
            for e in cells::EDGES {
                paths.insert((d, e), sta_delays(c, &chain, e, &points[&(d, e)])?);
                sdf.insert((d, e), sta_delays(c, &chain, e, &points_sdf[&(d, e)])?);
            }
        }
        let timing = ChainTiming { flavour: Flavour::R, paths, sdf, sdf_diff_ps };
        Ok(HeldTiming { name: side.name(Flavour::R), held, timing })
    }

    #[test]
    fn side_report_takes_the_path_to_the_receiver_and_fails_on_a_missing_or_garbled_result() {
        let c = cells_toml();
        let t = side_timing(&c, xnor_b0(), "side-sta-good.txt", 0.0).unwrap();
        let rise = &t.timing.paths[&MAX_RISE];
        assert_eq!(rise.stage_ps, vec![11.0, 20.0, 9.0, 8.0]);
        assert!((rise.path_ps - 40.0).abs() < 1e-9);
        assert!((t.timing.paths[&(PathDelay::Min, Edge::Fall)].path_ps - 39.5).abs() < 1e-9);

        let r = crate::measure::parse_results(&case("side-spice-results.txt")).unwrap();
        let figures = held_report("side", std::slice::from_ref(&t), std::slice::from_ref(&r)).unwrap();
        let get = |n: &str| figures.iter().find(|(k, _)| k == n).unwrap_or_else(|| panic!("no {n}")).1;
        assert!((get("side_R_XNOR2xp5_A_B0_rise_spice_ps") - 31.0).abs() < 1e-9);
        assert!((get("side_R_XNOR2xp5_A_B0_rise_pct") - 100.0 * 9.0 / 31.0).abs() < 1e-9);
        assert!((get("side_R_XNOR2xp5_A_B0_fall_min_pct") - 100.0 * 7.5 / 32.0).abs() < 1e-9);
        assert!((get("side_worst_pct") - 100.0 * 9.5 / 32.0).abs() < 1e-9);
        assert!((get("side_min_worst_pct") - 100.0 * 7.5 / 32.0).abs() < 1e-9);
        assert!(held_sdf_misses(std::slice::from_ref(&t)).is_empty());

        // a missing SPICE result, or none, fails
        let r = crate::measure::parse_results(&case("side-spice-no-fall.txt")).unwrap();
        let e = held_report("side", std::slice::from_ref(&t), std::slice::from_ref(&r)).unwrap_err();
        assert!(format!("{e:#}").contains("d_1"), "{e:#}");
        assert!(held_report("side", std::slice::from_ref(&t), &[]).is_err());

        // a report off the chain, garbled, empty or of the other state fails
        assert!(side_timing(&c, xnor_b0(), "side-sta-no-receiver.txt", 0.0).is_err());
        assert!(format!("{:#}", side_timing(&c, xnor_b0(), "side-sta-garbled.txt", 0.0).err().unwrap()).contains("not a number"));
        assert!(side_timing(&c, xnor_b0(), "sta-empty.txt", 0.0).is_err());
        let b1 = SideChain { side: vec![("B", true)], ..xnor_b0() };
        assert!(format!("{:#}", side_timing(&c, b1, "side-sta-good.txt", 0.0).err().unwrap()).contains("functions give"));

        // the SDF read back just inside and just past its bound
        assert!(held_sdf_misses(&[side_timing(&c, xnor_b0(), "side-sta-good.txt", 0.0099).unwrap()]).is_empty());
        let misses = held_sdf_misses(&[side_timing(&c, xnor_b0(), "side-sta-good.txt", 0.0101).unwrap()]);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("side_R_XNOR2xp5_A_B0: "), "{misses:?}");
    }

    #[test]
    fn side_deck_and_verilog_carry_the_receiver_and_1_ff() {
        let c = cells_toml();
        let side = xnor_b0();
        let held = side.held();
        let stages = held_stages(&held);
        let name = side.name(Flavour::R);
        let chain = Chain { name: &name, stages: &stages, end: 3, load_ff: SIDE_LOAD_FF };
        let netlist_text = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n.subckt XNOR2xp5_ASAP7_75t_R VSS VDD A B Y\n.ends\n";
        let setup = Setup::project(Path::new("/nokit/model.pm"), Path::new("/nokit/bsimcmg.osdi"), 25.0, 0.7, Thresholds::symmetric(50.0, 10.0, 90.0));
        let analyses = [Analysis { edge: Edge::Rise, slew_ps: SLEW_PS }, Analysis { edge: Edge::Fall, slew_ps: SLEW_PS }];
        let deck = chain_deck(&setup, Path::new("/nokit/cells.spice"), netlist_text, &c, &chain, Flavour::R, 0, &analyses, STEP_PS).unwrap();
        let t = &deck.text;
        assert!(t.contains("\nx1 n_vss n_vdd n1 ns1_B n2 XNOR2xp5_ASAP7_75t_R\n"), "{t}");
        assert!(t.contains("\nvs1_B ns1_B 0 0\n"));
        assert!(t.contains("\nx2 n_vss n_vdd n2 n3 INVx1_ASAP7_75t_R\n"));
        assert!(t.contains("\nx3 n_vss n_vdd n3 n4 INVx1_ASAP7_75t_R\n"));
        let cl: Vec<&str> = t.lines().filter(|l| l.starts_with("cl ")).collect();
        assert_eq!(cl, ["cl n4 0 1.000000000e-15"]);
        // the path ends at the receiver's input, which falls for a rising input (B = 0 inverts)
        assert!(t.contains("meas tran d_0 trig v(n0) val=3.500000000e-1 rise=1 targ v(n3) val=3.500000000e-1 fall=1\n"), "{t}");
        assert!(t.contains("meas tran d_1 trig v(n0) val=3.500000000e-1 fall=1 targ v(n3) val=3.500000000e-1 rise=1\n"));
        assert!(t.contains("meas tran d_0_3 trig v(n3)"));
        for i in 0..2 {
            assert!(deck.expect.contains(&Expect::Echo { key: format!("cl_{i}"), value: 1e-15 }), "{:?}", deck.expect);
        }
        assert!(deck.name.starts_with("side_R_XNOR2xp5_A_B0 R stages 0 to 3"), "{}", deck.name);
        assert!(chain_deck(&setup, Path::new("/nokit/cells.spice"), netlist_text, &c, &chain, Flavour::R, 3, &analyses, STEP_PS).is_err());

        let (v, case) = chain_verilog(&c, &stages, Flavour::R).unwrap();
        assert_eq!(case, vec![("s1_B".to_string(), false)]);
        assert!(v.contains("module chain (a, s1_B, y);"));
        assert!(v.contains("  XNOR2xp5_ASAP7_75t_R u1 (.A(n1), .B(s1_B), .Y(n2));\n"));
        assert!(v.contains("  INVx1_ASAP7_75t_R u2 (.A(n2), .Y(n3));\n"));
        assert!(v.contains("  INVx1_ASAP7_75t_R u3 (.A(n3), .Y(y));\n"));
        let vars = sta_vars(Path::new("side.v"), &case, chain.load_ff, SdfMode::Write, Path::new("side.sdf"));
        let var = |k: &str| vars.iter().find(|(n, _)| *n == k).map(|(_, v)| v.clone()).unwrap();
        assert_eq!((var("LF_OUTPUT"), var("LF_LOAD_FF"), var("LF_CASE")), ("y".to_string(), "1".to_string(), "s1_B 0".to_string()));
    }

    /// A bilinear lookup in a 2x2 table of when.lib (index_1 5 and 40 ps, index_2 0.25 and 2 fF).
    fn when_table(v: [[f64; 2]; 2], slew_ps: f64, load_ff: f64) -> f64 {
        let f1 = (slew_ps - 5.0) / 35.0;
        let f2 = (load_ff - 0.25) / 1.75;
        (1.0 - f1) * ((1.0 - f2) * v[0][0] + f2 * v[0][1]) + f1 * ((1.0 - f2) * v[1][0] + f2 * v[1][1])
    }

    /// OpenSTA on a hand-written library whose made-up CONDx1 has one arc from A per state of B,
    /// `when : "B"` and `when : "!B"`, the first with transitions near 7 ps and the second near
    /// 17 ps: with B tied by set_case_analysis, the stage takes the delay and, on max and min
    /// paths alike, the output transition of that state's arc, and its SDF (COND B and COND ~B)
    /// read back gives the same arrivals.
    #[test]
    fn opensta_takes_the_when_arc_of_the_tied_state() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let c = made_up_cells("when-cells.toml");
        let lib = root.join("tests/cases/chain/when.lib");
        let d = std::env::temp_dir().join(format!("lf-chain-when-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();

        // CONDx1's input transition is INVx1's, 10 ps throughout; its load is INVx1's A, 0.5 fF
        let b1_rise = [[20.0, 34.0], [27.0, 48.0]];
        let b1_fall = [[30.0, 44.0], [37.0, 58.0]];
        let b0_rise = [[12.0, 26.0], [19.0, 40.0]];
        let b0_fall = [[14.0, 28.0], [21.0, 42.0]];
        let b1_fall_transition = [[6.5, 7.5], [8.5, 10.0]];
        let b1_rise_transition = [[6.0, 7.0], [8.0, 9.5]];
        let b0_rise_transition = [[16.0, 17.0], [18.0, 19.5]];
        let b0_fall_transition = [[16.5, 17.5], [18.5, 20.0]];
        // B = 0 inverts, B = 1 follows: a rising input makes u1/A fall
        let states = [
            (false, (b0_rise, b0_rise_transition), (b0_fall, b0_fall_transition)),
            (true, (b1_fall, b1_fall_transition), (b1_rise, b1_rise_transition)),
        ];
        for (b, rise_in, fall_in) in states {
            let side = SideChain { kind: "CONDx1", pin: "A", output: "Y", side: vec![("B", b)], named_output: false, buffer: false };
            let held = side.held();
            let stages = held_stages(&held);
            let name = side.name(Flavour::R);
            let chain = Chain { name: &name, stages: &stages, end: 3, load_ff: SIDE_LOAD_FF };
            let (v, case) = chain_verilog(&c, &stages, Flavour::R).unwrap();
            let verilog = d.join(format!("{name}.v"));
            std::fs::write(&verilog, v).unwrap();
            let sdf = d.join(format!("{name}.sdf"));
            let points = parse_chain_sta(&run_sta(root, &lib, &verilog, &case, SIDE_LOAD_FF, SdfMode::Write, &sdf).unwrap()).unwrap();
            let points_sdf = parse_chain_sta_sdf(&run_sta(root, &lib, &verilog, &case, SIDE_LOAD_FF, SdfMode::Read, &sdf).unwrap()).unwrap();
            assert!(sdf_check(sdf_diff(&points, &points_sdf).unwrap()).is_ok());
            let text = std::fs::read_to_string(&sdf).unwrap();
            assert!(text.contains("(COND B") && text.contains("(COND ~B"), "{text}");

            for (e, (table, transition)) in [(Edge::Rise, rise_in), (Edge::Fall, fall_in)] {
                let want = when_table(table, 10.0, 0.5);
                let want_transition = when_table(transition, 10.0, 0.5);
                for delay in CHAIN_DELAYS {
                    for (what, p) in [("Liberty", &points), ("SDF", &points_sdf)] {
                        let got = sta_delays(&c, &chain, e, &p[&(delay, e)]).unwrap();
                        eprintln!(
                            "B = {} {} input, {} path from the {what}: u1 {:.6} ps and transition {:.6} ps, the arc of the state {want:.6} ps and {want_transition:.6} ps",
                            b as u8,
                            e.name(),
                            delay.name(),
                            got.stage_ps[1],
                            got.slew_ps[2]
                        );
                        assert!((got.slew_ps[1] - 10.0).abs() < 1e-6);
                        assert!((got.stage_ps[1] - want).abs() < 1e-4);
                        assert!((got.slew_ps[2] - want_transition).abs() < 1e-4);
                    }
                }
            }
        }
        std::fs::remove_dir_all(&d).unwrap();
    }
}
