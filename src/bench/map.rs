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

/// The flavours whose merged library ABC reads, and those whose library it cannot read, each of
/// which is named on stderr. No merged library at all is an error.
pub fn mapped_flavours(counts: &[(Flavour, usize)]) -> Result<(Vec<Flavour>, Vec<Flavour>)> {
    if counts.is_empty() {
        bail!("map: no merged library");
    }
    let mut mapped = Vec::new();
    let mut unmapped = Vec::new();
    for (fl, n) in counts {
        if *n >= MIN_CELLS {
            mapped.push(*fl);
        } else {
            eprintln!("map: flavour {} not mapped, its library holds {n} cells and ABC needs {MIN_CELLS}", fl.suffix());
            unmapped.push(*fl);
        }
    }
    Ok((mapped, unmapped))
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
fn map_flavour(root: &Path, work: &Path, template: &str, design: &Path, lib: &Path, fl: Flavour) -> Result<(u64, u64, usize)> {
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
    std::fs::write(&script, fill(template, &v).context("filling synth/map.ys")?)?;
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

/// The map bench. Returns the figures to print, `name = number`.
pub fn run(root: &Path) -> Result<Vec<(String, f64)>> {
    let corner = env_var("SIGNOFF_CORNER")?;
    let libs = lib_dir(root, &corner)?;
    let work = work_dir(root, "map")?;
    kit::need_tool("yosys")?;
    kit::need_tool("sta")?;
    let template_path = kit::need_file(&root.join("synth").join("map.ys"))?;
    let template = std::fs::read_to_string(&template_path).with_context(|| format!("reading {}", template_path.display()))?;
    let design = kit::need_file(&root.join(DESIGN))?;

    let mut counts = Vec::new();
    for fl in merged_flavours(root)? {
        counts.push((fl, merged_cells(root, fl)?.len()));
    }
    let mut figures = Vec::new();
    let mut foreign = 0u64;
    let (mapped, unmapped) = mapped_flavours(&counts)?;
    for fl in mapped {
        let lib = merged_lib(&libs, &corner, fl)?;
        let (all, foreign_here, paths) =
            map_flavour(root, &work, &template, &design, &lib, fl).with_context(|| format!("map bench, flavour {}", fl.suffix()))?;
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
    fn the_script_template_fills() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let template = std::fs::read_to_string(root.join("synth/map.ys")).unwrap();
        let mut v = BTreeMap::new();
        for k in ["liberty", "design", "top", "stat_json", "netlist"] {
            v.insert(k, format!("<{k}>"));
        }
        let script = fill(&template, &v).unwrap();
        assert!(script.contains("abc -liberty <liberty> -script +strash;dch,-f;map,-a;topo\n"));
        v.remove("netlist");
        assert!(fill(&template, &v).is_err());
    }

    #[test]
    fn three_cell_gate_just_past_its_limit() {
        let (r, l) = (Flavour::R, Flavour::L);
        assert_eq!(mapped_flavours(&[(r, 3), (l, 2)]).unwrap(), (vec![r], vec![l]));
        assert_eq!(mapped_flavours(&[(l, 2), (r, 3)]).unwrap(), (vec![r], vec![l]));
        assert_eq!(mapped_flavours(&[(Flavour::SL, 4)]).unwrap(), (vec![Flavour::SL], vec![]));
        assert_eq!(mapped_flavours(&[(r, 2), (l, 0)]).unwrap(), (vec![], vec![r, l]));
        assert!(mapped_flavours(&[]).unwrap_err().to_string().contains("no merged library"));
    }
}
