pub mod delays;
pub mod figures;
pub mod study;
pub mod text;

use crate::cells::{self, LeftOut};
use crate::files::write_file;
use crate::kit::{cell_name, Flavour, FLAVOURS};
use crate::liberty::{header, reader};
use crate::methods::findings::listed_checks;
use crate::pool::Pool;
use crate::project::{shipped_header, FlavourKit, Project, CORNER, DRIVER_KIND};
use crate::records::take_record;
use anyhow::{anyhow, bail, Context, Result};
use delays::{cell_delays, DelayRow};
use figures::{histogram_svg, Panel, EDGES_PCT};
use std::path::Path;
use study::{disagreements, miller_points, pin_edges, CellStudy, Disagreement, MillerPoint, PinEdge};

pub const REPORT: &str = "reports/pin-capacitance-tt.md";
pub const AGAINST_SHIPPED_SVG: &str = "reports/figures/error-against-shipped.svg";
pub const AGAINST_METHOD3_SVG: &str = "reports/figures/error-against-method3.svg";

/// Everything the report prints, gathered from the records, the shipped Liberty, cells.toml,
/// signoff/pending and the driver runs.
pub struct Study {
    pub cells: Vec<CellStudy>,
    pub pin_edges: Vec<PinEdge>,
    pub delays: Vec<DelayRow>,
    pub compared_pairs: usize,
    pub disagreements: Vec<Disagreement>,
    pub miller: Vec<MillerPoint>,
    /// Method 1 curves in the records, and those left unresolved (label, last two averages).
    pub curves: usize,
    pub unresolved: Vec<(String, f64, Option<f64>)>,
    pub left_out: Vec<LeftOut>,
    /// Rows of signoff/pending that stand for misses of make check-methods: key and reason.
    pub method_misses: Vec<(String, String)>,
    /// The specification's bound on kit_median, %.
    pub kit_bound_pct: f64,
    /// Kinds of cells.toml not characterised yet.
    pub not_built: Vec<String>,
    pub vdd: f64,
    pub temperature: f64,
    /// The delay threshold of the shipped header, % of VDD, on both edges at input and output.
    pub threshold_pct: f64,
}

/// The committed record and shipped pins of one cell, checked.
pub fn cell_study(p: &Project, def: &cells::CellDef, fl: Flavour, left_out: &[LeftOut]) -> Result<CellStudy> {
    let cell = cell_name(&def.kind, fl);
    let lib = header::find_cell_lib(&p.kit, fl, CORNER, &cell)?;
    read_cell(def, fl, &p.committed_dir().join(format!("{cell}.json")), &lib, left_out)
}

/// One cell's study from its record file and the shipped Liberty file that holds it; every
/// failure names the cell.
pub fn read_cell(def: &cells::CellDef, fl: Flavour, record_path: &Path, shipped_lib: &Path, left_out: &[LeftOut]) -> Result<CellStudy> {
    let cell = cell_name(&def.kind, fl);
    let run = || -> Result<CellStudy> {
        let text = std::fs::read_to_string(record_path).with_context(|| format!("reading its record {}", record_path.display()))?;
        let record = take_record(record_path, &cell)?;
        let lib = reader::read_file(shipped_lib)?;
        let shipped = header::shipped_pins(&lib, &cell).with_context(|| format!("the shipped Liberty {}", shipped_lib.display()))?;
        Ok(CellStudy {
            flavour: fl,
            def: def.clone(),
            cell: cell.clone(),
            written: !left_out.iter().any(|l| l.cell == cell),
            record,
            record_hash: blake3::hash(text.as_bytes()).to_hex()[..16].to_string(),
            shipped_lib: shipped_lib.to_path_buf(),
            shipped,
        })
    };
    run().with_context(|| cell.clone())
}

/// The rows of signoff/pending that list misses of make check-methods, with their reasons.
pub fn method_misses(pending: &str) -> Vec<(String, String)> {
    let keys = listed_checks(pending);
    pending
        .lines()
        .map(str::trim)
        .filter_map(|l| {
            let key = l.split_whitespace().next()?;
            keys.iter().any(|k| k == key).then(|| (key.to_string(), l[key.len()..].trim().to_string()))
        })
        .collect()
}

/// The specification's `max` of the spec row `name` in a signoff project file.
pub fn spec_bound(text: &str, name: &str) -> Result<f64> {
    let v: toml::Value = toml::from_str(text).map_err(|e| anyhow!("{}", cells::toml_error(text, &e)))?;
    let rows = v.get("spec").and_then(|s| s.as_array()).ok_or_else(|| anyhow!("no [[spec]] rows"))?;
    let row = rows
        .iter()
        .find(|r| r.get("name").and_then(|n| n.as_str()) == Some(name))
        .ok_or_else(|| anyhow!("no [[spec]] row {name}"))?;
    match row.get("max") {
        Some(toml::Value::Float(x)) => Ok(*x),
        Some(toml::Value::Integer(x)) => Ok(*x as f64),
        _ => bail!("[[spec]] row {name} has no number max"),
    }
}

/// Gather the study: every built cell in every flavour, its pin-edges, and the delays of part 3.
pub fn gather(p: &Project, jobs: usize, say: &mut dyn FnMut(&str)) -> Result<Study> {
    let cells_toml = p.root.join("cells.toml");
    let left_out = cells::read_left_out(&cells_toml)?;
    let pending_path = p.root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_path).with_context(|| format!("reading {}", pending_path.display()))?;
    let project_path = p.root.join("signoff/ledger-farad.toml");
    let project_text = std::fs::read_to_string(&project_path).with_context(|| format!("reading {}", project_path.display()))?;
    let kit_bound_pct = spec_bound(&project_text, "kit_median").with_context(|| project_path.display().to_string())?;
    let h = shipped_header(&p.kit, Flavour::R, &cell_name(DRIVER_KIND, Flavour::R))?;
    let thresholds = [h.input_threshold_pct_rise, h.input_threshold_pct_fall, h.output_threshold_pct_rise, h.output_threshold_pct_fall];
    if thresholds.iter().any(|t| *t != thresholds[0]) {
        bail!("the shipped header's delay thresholds differ by edge or side ({thresholds:?} %); the report names one");
    }

    let pool = Pool::new(&p.build(), jobs)?;
    let mut study = Study {
        cells: Vec::new(),
        pin_edges: Vec::new(),
        delays: Vec::new(),
        compared_pairs: 0,
        disagreements: Vec::new(),
        miller: Vec::new(),
        curves: 0,
        unresolved: Vec::new(),
        left_out: left_out.clone(),
        method_misses: method_misses(&pending),
        kit_bound_pct,
        not_built: p.cells.iter().filter(|c| !c.built).map(|c| c.kind.clone()).collect(),
        vdd: h.nom_voltage,
        temperature: h.nom_temperature,
        threshold_pct: thresholds[0],
    };
    for fl in FLAVOURS {
        let fk = FlavourKit::read(&p.kit, fl)?;
        for def in p.cells.iter().filter(|c| c.built) {
            let c = cell_study(p, def, fl, &left_out)?;
            study.pin_edges.extend(pin_edges(&c)?);
            let (n, found) = disagreements(&c)?;
            study.compared_pairs += n;
            study.disagreements.extend(found);
            study.miller.extend(miller_points(&c)?);
            for m in &c.record.methods {
                for (mode, s) in [("free", &m.ac_free), ("held before a rise", &m.ac_held_rise), ("held before a fall", &m.ac_held_fall)] {
                    study.curves += 1;
                    if !s.resolved {
                        study.unresolved.push((format!("{} {} ({}) {mode}", c.cell, m.pin, m.state), s.average_ff, s.previous_average_ff));
                    }
                }
            }
            let (rows, counts) = cell_delays(p, &pool, &fk, &c)?;
            say(&format!("report: {}: {} points of part 3; {counts}", c.cell, rows.len()));
            study.delays.extend(rows);
            study.cells.push(c);
        }
    }
    for l in &left_out {
        if !study.cells.iter().any(|c| c.cell == l.cell) {
            bail!("cells.toml leaves out {}, which has no record", l.cell);
        }
    }
    Ok(study)
}

/// The two figures: errors against the shipped values per method and flavour, and methods 1 and
/// 2 against method 3.
pub fn figures(study: &Study) -> Result<(String, String)> {
    let mut shipped_panels = Vec::new();
    for method in 1..=3 {
        for fl in FLAVOURS {
            let values = study.pin_edges.iter().filter(|e| e.flavour == fl).map(|e| e.against_shipped(method)).collect::<Result<Vec<f64>>>()?;
            shipped_panels.push(Panel { title: format!("method {method}, {}", fl.suffix()), values });
        }
    }
    let mut method3_panels = Vec::new();
    for method in 1..=2 {
        for fl in FLAVOURS {
            let values = study.pin_edges.iter().filter(|e| e.flavour == fl).map(|e| e.against_method3(method)).collect::<Result<Vec<f64>>>()?;
            method3_panels.push(Panel { title: format!("method {method}, {}", fl.suffix()), values });
        }
    }
    Ok((
        histogram_svg("Error against the shipped capacitance", "error, %", &EDGES_PCT, FLAVOURS.len(), &shipped_panels)?,
        histogram_svg("Methods 1 and 2 against method 3's written value", "error, %", &EDGES_PCT, FLAVOURS.len(), &method3_panels)?,
    ))
}

/// `ledger-farad report`: the report and its two figures, written under reports/.
pub fn run(p: &Project, jobs: usize) -> Result<()> {
    let started = std::time::Instant::now();
    let study = gather(p, jobs, &mut |l| eprintln!("{l}"))?;
    let markdown = text::markdown(&study)?;
    let (shipped_svg, method3_svg) = figures(&study)?;
    for (rel, body) in [(REPORT, &markdown), (AGAINST_SHIPPED_SVG, &shipped_svg), (AGAINST_METHOD3_SVG, &method3_svg)] {
        let path = p.root.join(rel);
        if let Some(dir) = path.parent() {
            std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        }
        write_file(&path, body)?;
        eprintln!("report: wrote {rel}");
    }
    eprintln!("report: {} cells, {} pin-edges, {} delay points ({:.0} s)", study.cells.len(), study.pin_edges.len(), study.delays.len(), started.elapsed().as_secs_f64());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::read_cells;
    use std::path::PathBuf;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn inverter() -> cells::CellDef {
        read_cells(&root().join("cells.toml")).unwrap().into_iter().find(|c| c.kind == "INVx1").unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("ledger-farad-report-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    #[test]
    fn a_committed_record_reads_with_its_shipped_pins() {
        let c = read_cell(
            &inverter(),
            Flavour::R,
            &root().join("lib/tt/cells/INVx1_ASAP7_75t_R.json"),
            &root().join("tests/cases/report/one-cell.lib"),
            &[],
        )
        .unwrap();
        assert_eq!((c.cell.as_str(), c.written, c.record_hash.len()), ("INVx1_ASAP7_75t_R", true, 16));
        assert_eq!(c.shipped[0].rise_capacitance, Some(0.6199));
    }

    #[test]
    fn a_garbled_or_missing_record_fails_naming_the_cell() {
        let d = scratch("garbled");
        let lib = root().join("tests/cases/report/one-cell.lib");
        let garbled = d.join("INVx1_ASAP7_75t_R.json");
        std::fs::write(&garbled, "{ \"cell\": \"INVx1_ASAP7_75t_R\", \"rule\": ").unwrap();
        for path in [garbled, d.join("absent.json")] {
            let message = format!("{:#}", read_cell(&inverter(), Flavour::R, &path, &lib, &[]).unwrap_err());
            assert!(message.starts_with("INVx1_ASAP7_75t_R: "), "{message}");
        }

        // a record of another cell under this cell's name
        let other = d.join("other.json");
        std::fs::copy(root().join("lib/tt/cells/INVx1_ASAP7_75t_L.json"), &other).unwrap();
        let message = format!("{:#}", read_cell(&inverter(), Flavour::R, &other, &lib, &[]).unwrap_err());
        assert!(message.contains("holds the record of INVx1_ASAP7_75t_L, not of INVx1_ASAP7_75t_R"), "{message}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_cell_missing_from_the_shipped_liberty_fails_naming_the_cell() {
        let message = format!(
            "{:#}",
            read_cell(
                &inverter(),
                Flavour::R,
                &root().join("lib/tt/cells/INVx1_ASAP7_75t_R.json"),
                &root().join("tests/cases/report/other-cell.lib"),
                &[],
            )
            .unwrap_err()
        );
        assert!(message.starts_with("INVx1_ASAP7_75t_R: ") && message.contains("no cell (INVx1_ASAP7_75t_R)"), "{message}");
    }

    #[test]
    fn a_left_out_cell_is_read_and_marked() {
        let left = vec![LeftOut { cell: "INVx1_ASAP7_75t_R".into(), row: "unseen_cap".into(), measured: "1.2".into(), run: "a run".into() }];
        let c = read_cell(
            &inverter(),
            Flavour::R,
            &root().join("lib/tt/cells/INVx1_ASAP7_75t_R.json"),
            &root().join("tests/cases/report/one-cell.lib"),
            &left,
        )
        .unwrap();
        assert!(!c.written);
    }

    #[test]
    fn pending_rows_of_check_methods_are_read_with_their_reasons() {
        let pending = "# a comment\nmethods:quasi-static/X/A/B=1/fall   2.46 % against 2 %\nledger-farad:liberty:X/tt/present  left out\nmethods:ac  not built\n";
        assert_eq!(method_misses(pending), [("methods:quasi-static/X/A/B=1/fall".to_string(), "2.46 % against 2 %".to_string())]);
        assert!(method_misses("# nothing\n").is_empty());
    }

    #[test]
    fn the_kit_bound_comes_from_the_spec_row() {
        let text = std::fs::read_to_string(root().join("signoff/ledger-farad.toml")).unwrap();
        assert_eq!(spec_bound(&text, "kit_median").unwrap(), 25.0);
        assert!(spec_bound(&text, "no_such_row").unwrap_err().to_string().contains("no [[spec]] row no_such_row"));
        assert!(spec_bound("[[spec]]\nname = \"kit_median\"\nmax = \"25\"\n", "kit_median").unwrap_err().to_string().contains("no number max"));
        assert_eq!(spec_bound("[[spec]]\nname = \"kit_median\"\nmax = 24.5\n", "kit_median").unwrap(), 24.5);
        assert!(spec_bound("[[spec]\nname =", "kit_median").is_err());
    }
}
