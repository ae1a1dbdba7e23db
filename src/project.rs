use crate::cells::{self, CellDef};
use crate::kit::{cell_name, lef_area, need_tool, Flavour, Kit, FLAVOURS};
use crate::liberty::{header, reader};
use crate::netlist::{extract, KitNetlist};
use crate::sim::{read_steps, Setup, Steps, Thresholds};
use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

pub const DRIVER_KIND: &str = "INVx1";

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
        need_tool("ngspice")?;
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

    pub fn steps(&self) -> Result<&Steps> {
        self.steps.as_ref().ok_or_else(|| anyhow!("decks/steps.toml is missing: run `make calibrate`"))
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
    header_of_file(&header::find_cell_lib(kit, fl, CORNER, cell)?)
}

/// The header of a shipped Liberty file, checked to be one we support.
pub fn header_of_file(p: &Path) -> Result<header::Header> {
    let g = reader::read_file(p)?;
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
        bail!("{}: voltage_map VDD {vdd} differs from nom_voltage {}", h.library, h.nom_voltage);
    }
    Ok(Setup::project(&kit.model(CORNER)?, &kit.osdi()?, h.nom_temperature, vdd, thresholds(h)))
}

/// The kit netlist, LEF and driver of a flavour, read once for every cell.
pub struct FlavourKit {
    pub netlist: KitNetlist,
    pub lef: String,
    pub lef_path: PathBuf,
    pub driver: String,
    pub driver_text: String,
}

impl FlavourKit {
    pub fn read(kit: &Kit, fl: Flavour) -> Result<FlavourKit> {
        let netlist = KitNetlist::read(kit.netlist(fl)?)?;
        let lef_path = kit.lef(fl)?;
        let lef = std::fs::read_to_string(&lef_path).with_context(|| format!("reading {}", lef_path.display()))?;
        let driver = cell_name(DRIVER_KIND, fl);
        let driver_text = extract(&netlist, &driver)?.text;
        Ok(FlavourKit { netlist, lef, lef_path, driver, driver_text })
    }

    pub fn area(&self, cell: &str) -> Result<f64> {
        lef_area(&self.lef, cell).with_context(|| self.lef_path.display().to_string())
    }
}

/// The cells of a flavour that go into its merged library: built, and not left out.
pub fn merged_cells(root: &Path, fl: Flavour) -> Result<Vec<String>> {
    let path = root.join("cells.toml");
    let cells = cells::read_cells(&path)?;
    let left = cells::read_left_out(&path)?;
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
    for fl in FLAVOURS {
        if !merged_cells(root, fl)?.is_empty() {
            v.push(fl);
        }
    }
    if v.is_empty() {
        bail!("no flavour has a cell to merge: every built cell is left out");
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn header_vdd_must_equal_nom_voltage_within_a_nanovolt() {
        let kit = Kit::from_env().unwrap();
        let shipped = shipped_header(&kit, Flavour::R, &cell_name(DRIVER_KIND, Flavour::R)).unwrap();
        let with_vdd = |dv: f64| {
            let mut h = shipped.clone();
            for (name, v) in h.voltage_map.iter_mut() {
                if name == "VDD" {
                    *v = h.nom_voltage + dv;
                }
            }
            project_setup(&kit, &h)
        };
        for dv in [0.0, 0.5e-9, -0.5e-9] {
            assert!(with_vdd(dv).is_ok(), "{dv}");
        }
        for dv in [1.5e-9, -1.5e-9] {
            let e = with_vdd(dv).unwrap_err().to_string();
            assert!(e.contains("voltage_map VDD") && e.contains("differs from nom_voltage"), "{e}");
        }
    }

    #[test]
    fn merged_cells_missing_or_garbled_cells_toml_fails() {
        let root = std::env::temp_dir().join(format!("lf-merged-cells-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        let _ = std::fs::remove_file(root.join("cells.toml"));
        assert!(merged_cells(&root, Flavour::R).is_err());

        let good = "[[cell]]\nkind = \"INVx1\"\ninputs = [\"A\"]\noutputs = [{ pin = \"Y\", function = \"!A\" }]\nload_max_ff = 64.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n\n[[left_out]]\ncell = \"INVx1_ASAP7_75t_SL\"\nrow = \"unseen_cap\"\nmeasured = \"1.2\"\nrun = \"a run\"\n";
        std::fs::write(root.join("cells.toml"), good).unwrap();
        assert_eq!(merged_cells(&root, Flavour::R).unwrap(), vec!["INVx1_ASAP7_75t_R"]);
        assert!(merged_cells(&root, Flavour::SL).unwrap().is_empty());

        for bad in [&good[..good.len() / 2], "[[cell]]\nkind = 3\n", "not toml at all ["] {
            std::fs::write(root.join("cells.toml"), bad).unwrap();
            assert!(merged_cells(&root, Flavour::R).is_err(), "{bad}");
        }
        std::fs::remove_dir_all(&root).unwrap();
    }
}
