//! The commands' work: characterise cells into per-cell Liberty, merge them per flavour.

use crate::build::{characterise, model_of, read_record, write_netlist, Ctx, Record};
use crate::cells::{self, CellDef};
use crate::kit::{cell_name, lef_area, Flavour, Kit};
use crate::liberty::{header, merge, reader, writer};
use crate::netlist::{extract, KitNetlist};
use crate::pool::Pool;
use crate::sim::{read_steps, Setup, Steps, Thresholds};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

pub const DRIVER_KIND: &str = "INVx1";

/// The corner of release 1.
pub const CORNER: &str = "tt";

pub struct Project {
    pub root: PathBuf,
    pub kit: Kit,
    pub cells: Vec<CellDef>,
    steps: Option<Steps>,
}

impl Project {
    pub fn open(root: &Path) -> Result<Project> {
        let kit = Kit::from_env()?;
        crate::kit::need_tool("ngspice")?;
        Ok(Project {
            root: root.to_path_buf(),
            kit,
            cells: cells::read_cells(&root.join("cells.toml"))?,
            steps: {
                let f = root.join("decks/steps.toml");
                if f.is_file() { Some(read_steps(&f)?) } else { None }
            },
        })
    }
    /// The calibrated time steps; `ledger-farad calibrate` writes them.
    pub fn steps(&self) -> Result<&Steps> {
        self.steps.as_ref().ok_or_else(|| anyhow::anyhow!("decks/steps.toml is missing: run `make calibrate`"))
    }
    pub fn build(&self) -> PathBuf {
        self.root.join("build")
    }
    pub fn built_dir(&self) -> PathBuf {
        self.build().join("lib").join(CORNER).join("cells")
    }
    pub fn committed_dir(&self) -> PathBuf {
        self.root.join("lib").join(CORNER).join("cells")
    }
    pub fn merged(&self, fl: Flavour) -> PathBuf {
        self.build().join("lib").join(CORNER).join(format!("ledger_farad_{}_{CORNER}.lib", fl.suffix()))
    }
}

pub fn lib_name(fl: Flavour) -> String {
    format!("ledger_farad_{}_{CORNER}", fl.suffix())
}

/// The header of the shipped Liberty that holds a cell, checked to be one we support.
pub fn shipped_header(kit: &Kit, fl: Flavour, cell: &str) -> Result<header::Header> {
    let p = header::find_cell_lib(kit, fl, CORNER, cell)?;
    let g = reader::read_file(&p)?;
    let h = header::header_of(&g).with_context(|| format!("header of {}", p.display()))?;
    h.check_supported().with_context(|| format!("header of {}", p.display()))?;
    Ok(h)
}

pub fn thresholds(h: &header::Header) -> Thresholds {
    Thresholds {
        input_rise: h.input_threshold_pct_rise,
        input_fall: h.input_threshold_pct_fall,
        output_rise: h.output_threshold_pct_rise,
        output_fall: h.output_threshold_pct_fall,
        slew_lower_rise: h.slew_lower_threshold_pct_rise,
        slew_upper_rise: h.slew_upper_threshold_pct_rise,
        slew_lower_fall: h.slew_lower_threshold_pct_fall,
        slew_upper_fall: h.slew_upper_threshold_pct_fall,
    }
}

/// The project's set-up of the corner from a shipped header: its nominal voltage and temperature.
pub fn project_setup(kit: &Kit, h: &header::Header) -> Result<Setup> {
    let vdd = h.voltage_of("VDD")?;
    if (vdd - h.nom_voltage).abs() > 1e-9 {
        bail!("voltage_map VDD {vdd} differs from nom_voltage {}", h.nom_voltage);
    }
    Ok(Setup::project(&kit.model(CORNER)?, &kit.osdi()?, h.nom_temperature, vdd, thresholds(h)))
}

/// What `lib` characterises.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    /// Tables and pin capacitances: build/lib/tt/cells/<cell>.lib and its record .json.
    Whole,
    /// The pin capacitances alone, the tables kept from the committed record
    /// lib/tt/cells/<cell>.json: for a fault that must not rebuild a whole cell.
    CapsOnly,
}

/// Characterise cells of one flavour into build/lib/tt/cells/.
pub fn lib(p: &Project, kinds: &[String], fl: Flavour, jobs: usize, part: Part) -> Result<Vec<String>> {
    let kitnet = KitNetlist::read(&p.kit.netlist(fl)?)?;
    let lef = std::fs::read_to_string(p.kit.lef(fl)?).context("reading the kit LEF")?;
    let pool = Pool::new(&p.build(), jobs)?;
    let driver = cell_name(DRIVER_KIND, fl);
    let drv_net = extract(&kitnet, &driver)?;
    let version = crate::kit::ngspice_version()?;
    let mut out = Vec::new();
    std::fs::create_dir_all(p.built_dir())?;
    for kind in kinds {
        let def = cells::find(&p.cells, kind)?;
        let full = cell_name(kind, fl);
        let h = shipped_header(&p.kit, fl, &full)?;
        let setup = project_setup(&p.kit, &h)?;
        let dut = extract(&kitnet, &full)?;
        let texts: Vec<&str> = if full == driver { vec![&dut.text] } else { vec![&dut.text, &drv_net.text] };
        let netlist = write_netlist(&p.build().join("netlists"), &full, &texts)?;
        let driver_netlist = write_netlist(&p.build().join("netlists"), &driver, &[&drv_net.text])?;
        let ctx = Ctx { pool: &pool, setup: &setup, steps: p.steps()?, netlist, driver_netlist, driver: driver.clone() };
        let area = lef_area(&lef, &full)?;
        let note = format!(
            "{full}: characterised by ledger-farad ({version}), kit netlist asap7sc7p5t_28_{}.sp, model 7nm_TT.pm, driver {driver}",
            fl.suffix()
        );
        let t0 = std::time::Instant::now();
        let record = match part {
            Part::Whole => characterise(&ctx, def, &full, &dut.ports, area, &note)?.1,
            Part::CapsOnly => {
                let committed = p.committed_dir().join(format!("{full}.json"));
                let mut rec = read_record(&committed)?;
                let (_, grid, rows, wr) = crate::build::pin_caps(&ctx, def, &full, &dut.ports)?;
                rec.m3_grid = grid;
                rec.m3 = rows;
                rec.written = wr;
                rec.comments = vec![format!("{note}; pin capacitances only, tables from lib/tt/cells/{full}.json")];
                rec
            }
        };
        write_file(&p.built_dir().join(format!("{full}.json")), &crate::build::record_json(&record)?)?;
        write_file(&p.built_dir().join(format!("{full}.lib")), &cell_liberty(p, fl, &record, def)?)?;
        eprintln!("{full}: characterised in {:.1} s", t0.elapsed().as_secs_f64());
        out.push(full);
    }
    Ok(out)
}

pub fn generated_by(cell: &str) -> Vec<String> {
    vec![
        format!("Generated by `ledger-farad merge` from the record {cell}.json (make lib, make sample, make merge); do not edit."),
        "Every number below comes from ngspice runs of the kit netlist; the header is the shipped one's.".to_string(),
    ]
}

/// Write through a temporary name, so that a file is whole or absent.
pub fn write_file(path: &Path, text: &str) -> Result<()> {
    let name = path.file_name().ok_or_else(|| anyhow::anyhow!("{} names no file", path.display()))?;
    let tmp = path.with_file_name(format!(".{}.tmp-{}", name.to_string_lossy(), std::process::id()));
    std::fs::write(&tmp, text).with_context(|| format!("writing {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("renaming {} to {}", tmp.display(), path.display()))
}

/// A cell's Liberty, a library of one cell, from its record through the writer.
pub fn cell_liberty(p: &Project, fl: Flavour, rec: &Record, def: &CellDef) -> Result<String> {
    let h = shipped_header(&p.kit, fl, &rec.cell)?;
    let (model, _) = model_of(rec, def)?;
    writer::write_library(&lib_name(fl), &h, &[model], &generated_by(&rec.cell))
}

/// The record of a cell: the one built in build/ if there is one, else the committed one.
pub fn record_path(p: &Project, full: &str) -> Result<PathBuf> {
    let b = p.built_dir().join(format!("{full}.json"));
    let k = p.committed_dir().join(format!("{full}.json"));
    if b.is_file() {
        Ok(b)
    } else if k.is_file() {
        Ok(k)
    } else {
        bail!("{full} is built in cells.toml but neither {} nor {} exists", b.display(), k.display())
    }
}

/// The cells of a flavour that go into its merged library: built, and not left out.
pub fn merged_cells(root: &Path, fl: Flavour) -> Result<Vec<String>> {
    let cells = cells::read_cells(&root.join("cells.toml"))?;
    let left = cells::read_left_out(&root.join("cells.toml"))?;
    Ok(cells
        .iter()
        .filter(|c| c.built)
        .map(|c| cell_name(&c.kind, fl))
        .filter(|n| !left.iter().any(|l| &l.cell == n))
        .collect())
}

/// The flavours that have a merged library: those with at least one merged cell.
pub fn merged_flavours(root: &Path) -> Result<Vec<Flavour>> {
    let mut v = Vec::new();
    for fl in crate::kit::FLAVOURS {
        if !merged_cells(root, fl)?.is_empty() {
            v.push(fl);
        }
    }
    if v.is_empty() {
        bail!("no flavour has a cell to merge: every built cell is left out");
    }
    Ok(v)
}

/// Every characterised cell's Liberty from its record into build/lib/tt/cells/, then per
/// flavour the merged library of the cells not left out. A flavour with none left has no library.
pub fn merge_all(p: &Project) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(p.built_dir())?;
    let mut written = Vec::new();
    for fl in crate::kit::FLAVOURS {
        for def in p.cells.iter().filter(|c| c.built) {
            let full = cell_name(&def.kind, fl);
            let from = record_path(p, &full)?;
            let rec = read_record(&from)?;
            if rec.cell != full {
                bail!("{} holds the record of {}, not of {full}", from.display(), rec.cell);
            }
            write_file(&p.built_dir().join(format!("{full}.lib")), &cell_liberty(p, fl, &rec, def)?)?;
            eprintln!("merge: {full} from {}", from.strip_prefix(&p.root).unwrap_or(&from).display());
        }

        let names = merged_cells(&p.root, fl)?;
        let out = p.merged(fl);
        if names.is_empty() {
            if out.exists() {
                std::fs::remove_file(&out)?;
            }
            continue;
        }
        let files: Vec<PathBuf> = names.iter().map(|n| p.built_dir().join(format!("{n}.lib"))).collect();
        let text = merge::merge(&lib_name(fl), &files)?;
        write_file(&out, &text)?;
        written.push(out);
    }
    Ok(written)
}
