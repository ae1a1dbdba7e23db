use super::env::{env_var, lib_dir, merged_lib, work_dir};
use super::library::cell_names;
use super::sta::{parse_read_sta, run_script};
use crate::project::{merged_cells, merged_flavours};
use crate::deck::fill;
use crate::kit::{self, Flavour};
use crate::liberty::reader;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;

/// The design and its top module.
pub const DESIGN: &str = "synth/adder_maj.v";
pub const TOP: &str = "adder_maj";

/// The fewest cell classes ABC's read_lib accepts ("Library with only 2 cell classes cannot be used").
pub const MIN_CELLS: usize = 3;

/// The cells that Yosys's NAND mapping puts in place of its gates, in a library ABC cannot read.
pub const NAND_KIND: &str = "NAND2xp33";
pub const BUFFER_KIND: &str = "BUFx8";

/// How a flavour's merged library is mapped onto.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Flow {
    /// ABC reads the Liberty: synth/map.ys.
    Abc,
    /// Yosys's NAND and NOT gates, then a techmap onto the library's NAND2 and buffer:
    /// synth/map-nand.ys with synth/nand-cells.v.
    Nand,
}

impl Flow {
    pub fn script(self) -> &'static str {
        match self {
            Flow::Abc => "map.ys",
            Flow::Nand => "map-nand.ys",
        }
    }
}

/// Names of the cells of a Liberty file.
pub fn library_cells(lib: &Path) -> Result<BTreeSet<String>> {
    cell_names(&reader::read_file(lib)?).with_context(|| format!("in {}", lib.display()))
}

/// Instances per cell type of the top module, from `stat -json`. The counts must add up to the
/// module's num_cells; anything missing or of the wrong type fails.
pub fn parse_stat(text: &str, top: &str) -> Result<BTreeMap<String, u64>> {
    let v: serde_json::Value = serde_json::from_str(text).context("stat -json output is not JSON")?;
    let modules = v
        .get("modules")
        .and_then(|m| m.as_object())
        .ok_or_else(|| anyhow!("stat -json output has no 'modules' object"))?;
    let key = format!("\\{top}");
    if modules.len() != 1 || !modules.contains_key(&key) {
        let names: Vec<&String> = modules.keys().collect();
        bail!("stat -json: modules {names:?}, expected only {key}");
    }
    let m = &modules[&key];
    let total = m
        .get("num_cells")
        .and_then(|x| x.as_u64())
        .ok_or_else(|| anyhow!("stat -json: {key} has no integer num_cells"))?;
    let by = m
        .get("num_cells_by_type")
        .and_then(|x| x.as_object())
        .ok_or_else(|| anyhow!("stat -json: {key} has no num_cells_by_type object"))?;
    let mut out = BTreeMap::new();
    for (t, n) in by {
        let n = n.as_u64().ok_or_else(|| anyhow!("stat -json: count of {t} is not an integer"))?;
        out.insert(t.clone(), n);
    }
    let sum: u64 = out.values().sum();
    if sum != total {
        bail!("stat -json: cells by type add up to {sum}, num_cells is {total}");
    }
    Ok(out)
}

/// (all instances, instances whose type is not in the library).
pub fn count_cells(by_type: &BTreeMap<String, u64>, lib_cells: &BTreeSet<String>) -> (u64, u64) {
    let all = by_type.values().sum();
    let foreign = by_type.iter().filter(|(t, _)| !lib_cells.contains(*t)).map(|(_, n)| n).sum();
    (all, foreign)
}

/// Yosys's own warnings in its log or console output. Lines ABC prints (prefixed `ABC:`) are
/// ABC's; ABC's failures stop Yosys with an error and a non-zero exit.
pub fn yosys_warnings(text: &str) -> Vec<String> {
    text.lines()
        .map(|l| l.trim())
        .filter(|l| l.starts_with("Warning") || l.starts_with("ERROR"))
        .map(|l| l.to_string())
        .collect()
}

/// The flow of each flavour from its merged cells: ABC's where the library holds MIN_CELLS kinds,
/// else Yosys's NAND mapping where it holds the NAND2. A library with neither is not mapped; it is
/// named on stderr and returned apart. No merged library at all is an error.
pub fn map_flows(merged: &[(Flavour, Vec<String>)]) -> Result<(Vec<(Flavour, Flow)>, Vec<Flavour>)> {
    if merged.is_empty() {
        bail!("map: no merged library");
    }
    let mut mapped = Vec::new();
    let mut unmapped = Vec::new();
    for (fl, cells) in merged {
        let n = cells.len();
        if n >= MIN_CELLS {
            mapped.push((*fl, Flow::Abc));
        } else if cells.contains(&kit::cell_name(NAND_KIND, *fl)) {
            eprintln!("map: flavour {} holds {n} cells, fewer than ABC reads ({MIN_CELLS}): Yosys's NAND mapping", fl.suffix());
            mapped.push((*fl, Flow::Nand));
        } else {
            eprintln!("map: flavour {} not mapped, its library holds {n} cells, fewer than ABC reads ({MIN_CELLS}), and no {NAND_KIND}", fl.suffix());
            unmapped.push(*fl);
        }
    }
    Ok((mapped, unmapped))
}

/// synth/nand-cells.v for a flavour: its NAND2 and buffer in place of Yosys's gates.
pub fn nand_cells(template: &str, fl: Flavour) -> Result<String> {
    let mut v = BTreeMap::new();
    v.insert("nand", kit::cell_name(NAND_KIND, fl));
    v.insert("buffer", kit::cell_name(BUFFER_KIND, fl));
    fill(template, &v).context("filling synth/nand-cells.v")
}

fn run_yosys(work: &Path, script: &Path, log: &Path) -> Result<()> {
    if log.exists() {
        std::fs::remove_file(log)?;
    }
    // ABC, started by Yosys, hangs with a long TMPDIR
    let out = Command::new("yosys")
        .arg("-q")
        .arg("-l")
        .arg(log)
        .arg("-s")
        .arg(script)
        .current_dir(work)
        .env("TMPDIR", "/tmp")
        .stdin(std::process::Stdio::null())
        .output()
        .context("starting yosys")?;
    let console = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let log_text = std::fs::read_to_string(log).with_context(|| format!("yosys wrote no log {}", log.display()))?;
    if !out.status.success() {
        let tail: Vec<&str> = log_text.lines().rev().take(15).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("yosys -s {} exited with {}:\n{console}\n... {}:\n{}", script.display(), out.status, log.display(), tail.join("\n"));
    }
    let mut w = yosys_warnings(&log_text);
    w.extend(yosys_warnings(&console));
    if !w.is_empty() {
        bail!("yosys -s {} warned (log {}):\n{}", script.display(), log.display(), w.join("\n"));
    }
    Ok(())
}

/// One flavour: map, count, time. Returns (cells, foreign cells, paths).
fn map_flavour(root: &Path, work: &Path, flow: Flow, design: &Path, lib: &Path, fl: Flavour) -> Result<(u64, u64, usize)> {
    let lib_cells = library_cells(lib)?;
    let f = fl.suffix();
    let stat = work.join(format!("map_{f}.stat.json"));
    let netlist = work.join(format!("map_{f}.v"));
    let script = work.join(format!("map_{f}.ys"));
    let log = work.join(format!("map_{f}.yosys.log"));
    for p in [&stat, &netlist] {
        if p.exists() {
            std::fs::remove_file(p).with_context(|| format!("removing the old {}", p.display()))?;
        }
    }

    // map
    let mut v = BTreeMap::new();
    v.insert("liberty", lib.display().to_string());
    v.insert("design", design.display().to_string());
    v.insert("top", TOP.to_string());
    v.insert("stat_json", stat.display().to_string());
    v.insert("netlist", netlist.display().to_string());
    if flow == Flow::Nand {
        let cells = work.join(format!("map_{f}.cells.v"));
        std::fs::write(&cells, nand_cells(&read_synth(root, "nand-cells.v")?, fl)?)?;
        v.insert("cells", cells.display().to_string());
    }
    let template = read_synth(root, flow.script())?;
    std::fs::write(&script, fill(&template, &v).with_context(|| format!("filling synth/{}", flow.script()))?)?;
    let start = std::time::Instant::now();
    run_yosys(work, &script, &log)?;

    // count
    let text = std::fs::read_to_string(&stat).with_context(|| format!("yosys wrote no {}", stat.display()))?;
    let by_type = parse_stat(&text, TOP).with_context(|| format!("in {}", stat.display()))?;
    let (all, foreign) = count_cells(&by_type, &lib_cells);
    let types: Vec<String> = by_type.iter().map(|(t, n)| format!("{n} {t}")).collect();
    eprintln!("map {f}: {} ({:.1} s): {}", lib.display(), start.elapsed().as_secs_f64(), types.join(", "));
    if all == 0 {
        bail!("yosys mapped no cell of {} on {}", DESIGN, lib.display());
    }

    // time
    kit::need_file(&netlist)?;
    let out = run_script(root, "read.tcl", lib, &[("LF_VERILOG", netlist.display().to_string()), ("LF_TOP", TOP.to_string())])?;
    let paths = parse_read_sta(&out).with_context(|| format!("sta/read.tcl on {}", netlist.display()))?;
    if paths.is_empty() {
        bail!("OpenSTA reports no path in {}", netlist.display());
    }
    for (s, e, a) in &paths {
        eprintln!("map {f}: path {s} -> {e}: {a:.3} ps");
    }
    Ok((all, foreign, paths.len()))
}

fn read_synth(root: &Path, name: &str) -> Result<String> {
    let p = kit::need_file(&root.join("synth").join(name))?;
    std::fs::read_to_string(&p).with_context(|| format!("reading {}", p.display()))
}

/// The map bench. Returns the figures to print, `name = number`.
pub fn run(root: &Path) -> Result<Vec<(String, f64)>> {
    let corner = env_var("SIGNOFF_CORNER")?;
    let libs = lib_dir(root, &corner)?;
    let work = work_dir(root, "map")?;
    kit::need_tool("yosys")?;
    kit::need_tool("sta")?;
    let design = kit::need_file(&root.join(DESIGN))?;

    let mut merged = Vec::new();
    for fl in merged_flavours(root)? {
        merged.push((fl, merged_cells(root, fl)?));
    }
    let mut figures = Vec::new();
    let mut foreign = 0u64;
    let (mapped, unmapped) = map_flows(&merged)?;
    for (fl, flow) in mapped {
        let lib = merged_lib(&libs, &corner, fl)?;
        let (all, foreign_here, paths) =
            map_flavour(root, &work, flow, &design, &lib, fl).with_context(|| format!("map bench, flavour {}", fl.suffix()))?;
        figures.push((format!("map_cells_{}", fl.suffix()), all as f64));
        figures.push((format!("map_sta_paths_{}", fl.suffix()), paths as f64));
        foreign += foreign_here;
    }
    figures.push(("map_foreign_cells".to_string(), foreign as f64));
    figures.push(("map_unmapped_libraries".to_string(), unmapped.len() as f64));
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/map").join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    fn lib_cells() -> BTreeSet<String> {
        ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"].iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn stat_counts_and_foreign_cells() {
        let by = parse_stat(&case("stat-good.json"), TOP).unwrap();
        assert_eq!(count_cells(&by, &lib_cells()), (24, 0));
        let by = parse_stat(&case("stat-foreign.json"), TOP).unwrap();
        assert_eq!(count_cells(&by, &lib_cells()), (25, 3));
        let by = parse_stat(&case("stat-none.json"), TOP).unwrap();
        assert_eq!(count_cells(&by, &lib_cells()), (0, 0));
    }

    #[test]
    fn garbled_stat_fails() {
        for name in ["stat-garbled.json", "stat-sum.json", "stat-other-top.json", "stat-no-types.json"] {
            assert!(parse_stat(&case(name), TOP).is_err(), "{name}");
        }
        assert!(parse_stat("", TOP).is_err());
    }

    #[test]
    fn yosys_warnings_are_found_and_abc_chatter_is_not() {
        let log = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n\
                   ABC: Warnings: genlib library reader cannot detect the buffer gate.\n\
                   3.27. Printing statistics.\n";
        assert!(yosys_warnings(log).is_empty());
        let bad = format!("{log}Warning: Ignoring module adder_maj: no cells.\n");
        assert_eq!(yosys_warnings(&bad).len(), 1);
    }

    #[test]
    fn library_cells_read_and_missing_file_fails() {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/map/two-cells.lib");
        let c = library_cells(&p).unwrap();
        assert_eq!(c.into_iter().collect::<Vec<_>>(), vec!["INV_TEST", "NAND2_TEST"]);
        assert!(library_cells(&p.with_file_name("absent.lib")).is_err());
    }

    #[test]
    fn the_script_templates_fill() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut v = BTreeMap::new();
        for k in ["liberty", "design", "top", "stat_json", "netlist"] {
            v.insert(k, format!("<{k}>"));
        }
        let script = fill(&read_synth(root, Flow::Abc.script()).unwrap(), &v).unwrap();
        assert!(script.contains("abc -liberty <liberty> -script +strash;dch,-f;map,-a;topo\n"));

        // the NAND flow takes the techmap as well, and refuses to run without it
        let nand = read_synth(root, Flow::Nand.script()).unwrap();
        assert!(fill(&nand, &v).is_err());
        v.insert("cells", "<cells>".to_string());
        let script = fill(&nand, &v).unwrap();
        assert!(script.contains("abc -g NAND\ntechmap -map <cells>\n"), "{script}");
        v.remove("netlist");
        assert!(fill(&read_synth(root, Flow::Abc.script()).unwrap(), &v).is_err());
    }

    #[test]
    fn nand_cells_name_the_flavours_nand2_and_buffer() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let t = read_synth(root, "nand-cells.v").unwrap();
        let v = nand_cells(&t, Flavour::SL).unwrap();
        assert!(v.contains("NAND2xp33_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));"), "{v}");
        assert!(v.contains("NAND2xp33_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(A), .B(A), .Y(Y));"), "{v}");
        assert!(v.contains("BUFx8_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(A), .Y(Y));"), "{v}");
        assert!(!v.contains('{'));
        assert!(nand_cells("{nand} {other}", Flavour::R).is_err());
    }

    fn names(fl: Flavour, kinds: &[&str]) -> (Flavour, Vec<String>) {
        (fl, kinds.iter().map(|k| kit::cell_name(k, fl)).collect())
    }

    #[test]
    fn three_cell_gate_just_past_its_limit() {
        let (r, l, sl) = (Flavour::R, Flavour::L, Flavour::SL);
        let three = names(r, &["NAND2xp33", "INVx1", "BUFx8"]);
        let two = names(l, &["NAND2xp33", "BUFx8"]);
        assert_eq!(map_flows(&[three.clone(), two.clone()]).unwrap(), (vec![(r, Flow::Abc), (l, Flow::Nand)], vec![]));
        assert_eq!(map_flows(&[two.clone(), three.clone()]).unwrap(), (vec![(l, Flow::Nand), (r, Flow::Abc)], vec![]));

        // fewer than three kinds and no NAND2: not mapped, in either order
        let no_nand = names(sl, &["INVx1", "BUFx8"]);
        assert_eq!(map_flows(&[no_nand.clone(), two.clone()]).unwrap(), (vec![(l, Flow::Nand)], vec![sl]));
        assert_eq!(map_flows(&[two.clone(), no_nand.clone()]).unwrap(), (vec![(l, Flow::Nand)], vec![sl]));
        assert_eq!(map_flows(&[names(r, &["INVx1", "XNOR2xp5", "BUFx8"])]).unwrap(), (vec![(r, Flow::Abc)], vec![]));
        assert!(map_flows(&[]).unwrap_err().to_string().contains("no merged library"));
    }
}
