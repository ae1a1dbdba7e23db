use crate::cells::{self, Edge};
use crate::kit;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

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
                let points = out.get_mut(&key).expect("inserted at its lf_paths line");
                points.push(StaPoint {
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

/// Paths that sta/read.tcl reports: (startpoint, endpoint, arrival ps). Any other line (a
/// warning, a message), a count that differs from the lines, or a missing `lf_done` fails.
pub fn parse_read_sta(text: &str) -> Result<Vec<(String, String, f64)>> {
    let mut paths = Vec::new();
    let mut count = None;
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
            ["lf_path", s, e, a] if count.is_none() => {
                let x: f64 = a.parse().map_err(|_| anyhow!("{}: arrival is not a number", at()))?;
                if !x.is_finite() {
                    bail!("{}: arrival is not finite", at());
                }
                paths.push((s.to_string(), e.to_string(), x));
            }
            ["lf_paths", c] if count.is_none() => {
                count = Some(c.parse::<usize>().map_err(|_| anyhow!("{}: path count is not a number", at()))?);
            }
            ["lf_done"] => done = true,
            _ => bail!("{}: not a line of sta/read.tcl", at()),
        }
    }
    if !done {
        bail!("OpenSTA output ends before lf_done");
    }
    let c = count.ok_or_else(|| anyhow!("OpenSTA output has no lf_paths line"))?;
    if c != paths.len() {
        bail!("OpenSTA counted {c} paths but listed {}", paths.len());
    }
    Ok(paths)
}

/// Check an OpenSTA path against the pins it must run through (in order, each with the node it
/// sits on) and the edge at each node.
pub fn check_path(points: &[StaPoint], pins: &[(String, usize)], edges: &[Edge], input: Edge, what: &str) -> Result<()> {
    let names: Vec<&str> = points.iter().map(|p| p.pin.as_str()).collect();
    let want: Vec<&str> = pins.iter().map(|(p, _)| p.as_str()).collect();
    if names != want {
        bail!("OpenSTA path for a {} input runs through {names:?}, not the {what} {want:?}", input.name());
    }
    for (p, (_, node)) in points.iter().zip(pins) {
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

/// Run one of the bench's scripts in sta/ on a library with the given environment; returns what
/// it printed. A non-zero exit or anything on stderr fails.
pub fn run_script(root: &Path, script: &str, lib: &Path, vars: &[(&str, String)]) -> Result<String> {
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

#[cfg(test)]
mod tests {
    use super::*;

    fn case(folder: &str, name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(folder).join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    #[test]
    fn sdf_summary_is_required_when_read_and_refused_otherwise() {
        let good = case("chain", "sta-good.txt");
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
    fn fanout_report_takes_max_paths_only() {
        let max_only: String = case("chain", "sta-good.txt").lines().filter(|l| !l.contains(" min ")).map(|l| format!("{l}\n")).collect();
        assert_eq!(parse_fanout_sta(&max_only).unwrap().len(), 2);
        assert!(parse_chain_sta(&max_only).unwrap_err().to_string().contains("no min path"));
        let e = parse_fanout_sta(&case("chain", "sta-good.txt")).unwrap_err();
        assert!(e.to_string().contains("prints no min path"), "{e:#}");
    }

    #[test]
    fn garbled_or_missing_sta_report_fails() {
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
            let e = parse_chain_sta(&case("chain", name)).unwrap_err();
            assert!(format!("{e:#}").contains(what), "{name}: {e:#}");
        }
        let good = case("chain", "sta-good.txt");
        for (from, to, what) in [
            ("lf_paths min fall 1", "lf_paths typ fall 1", "not a path delay"),
            ("lf_point min fall u1/Y v 18.000000", "lf_point min fall u1/Y v 18.0x0000", "not a number"),
            ("lf_point min rise y v 54.000000 11.000000", "lf_point min rise y v 54.000000 11.000000\nlf_paths min rise 1", "twice"),
        ] {
            assert_eq!(good.matches(from).count(), 1, "{from}");
            let e = parse_chain_sta(&good.replace(from, to)).unwrap_err();
            assert!(format!("{e:#}").contains(what), "{to}: {e:#}");
        }
    }

    #[test]
    fn read_paths_parse_and_garble_fails() {
        let p = parse_read_sta(&case("map", "sta-good.txt")).unwrap();
        assert_eq!(p.len(), 3);
        assert_eq!(p[0], ("a[0]".to_string(), "co".to_string(), 120.5));
        for (name, what) in [
            ("sta-warning.txt", "warned"),
            ("sta-no-done.txt", "lf_done"),
            ("sta-count.txt", "counted"),
            ("sta-garbled.txt", "not a number"),
            ("sta-stray-line.txt", "not a line"),
        ] {
            let e = parse_read_sta(&case("map", name)).unwrap_err();
            assert!(format!("{e:#}").contains(what), "{name}: {e:#}");
        }
        assert!(parse_read_sta("").is_err());
    }

    #[test]
    fn a_missing_script_fails() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let e = run_script(root, "absent.tcl", Path::new("/nokit/x.lib"), &[]).unwrap_err();
        assert!(format!("{e:#}").contains("absent.tcl"), "{e:#}");
    }
}
