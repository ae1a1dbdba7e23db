use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flavour {
    R,
    L,
    SL,
}

pub const FLAVOURS: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

impl Flavour {
    /// Suffix of the cell names and netlist file: R, L, SL.
    pub fn suffix(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }
    /// Name in the shipped Liberty file names: RVT, LVT, SLVT.
    pub fn vt(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }
    pub fn parse(s: &str) -> Result<Flavour> {
        match s {
            "R" => Ok(Flavour::R),
            "L" => Ok(Flavour::L),
            "SL" => Ok(Flavour::SL),
            _ => bail!("unknown flavour '{s}' (R, L or SL)"),
        }
    }
    /// The flavour of a full cell name such as NAND2xp33_ASAP7_75t_SL.
    pub fn of_cell(cell: &str) -> Result<Flavour> {
        let (_, suf) = cell
            .rsplit_once("_ASAP7_75t_")
            .ok_or_else(|| anyhow!("cell name '{cell}' is not an ASAP7 7.5-track name"))?;
        Flavour::parse(suf)
    }
}

pub fn cell_name(kind: &str, fl: Flavour) -> String {
    format!("{kind}_ASAP7_75t_{}", fl.suffix())
}

/// The cell kind of a full cell name: NAND2xp33_ASAP7_75t_R -> NAND2xp33.
pub fn kind_of(cell: &str) -> Result<&str> {
    cell.rsplit_once("_ASAP7_75t_")
        .map(|(k, _)| k)
        .ok_or_else(|| anyhow!("cell name '{cell}' is not an ASAP7 7.5-track name"))
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
}

fn env_dir(var: &str) -> Result<PathBuf> {
    let v = std::env::var_os(var).ok_or_else(|| anyhow!("${var} is not set"))?;
    let p = PathBuf::from(v);
    if !p.is_dir() {
        bail!("${var} = {} is not a folder", p.display());
    }
    Ok(p)
}

pub fn need_file(p: &Path) -> Result<PathBuf> {
    if p.is_file() {
        Ok(p.to_path_buf())
    } else {
        bail!("missing file {}", p.display())
    }
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        Ok(Kit {
            pdk_root: env_dir("PDK_ROOT")?,
            flow_home: env_dir("FLOW_HOME")?,
        })
    }

    /// The cell netlist with the layout's R and C (the .sp, never the .cdl).
    pub fn netlist(&self, fl: Flavour) -> Result<PathBuf> {
        need_file(
            &self
                .pdk_root
                .join(format!("asap7/netlist/asap7sc7p5t_28_{}.sp", fl.suffix())),
        )
    }

    /// The ngspice model card of a process corner: tt, ff or ss.
    pub fn model(&self, process: &str) -> Result<PathBuf> {
        let c = match process {
            "tt" => "TT",
            "ff" => "FF",
            "ss" => "SS",
            _ => bail!("unknown process corner '{process}'"),
        };
        need_file(&self.pdk_root.join(format!("asap7/models/ngspice/7nm_{c}.pm")))
    }

    pub fn osdi(&self) -> Result<PathBuf> {
        need_file(&self.pdk_root.join("asap7/models/osdi/bsimcmg.osdi"))
    }

    pub fn lef(&self, fl: Flavour) -> Result<PathBuf> {
        need_file(&self.flow_home.join(format!(
            "platforms/asap7/lef/asap7sc7p5t_28_{}_1x_220121a.lef",
            fl.suffix()
        )))
    }

    /// Every shipped NLDM Liberty file of a flavour and process corner (gzipped ones only;
    /// the SEQ and FAKE files hold no combinational cell of the scope).
    pub fn shipped_libs(&self, fl: Flavour, process: &str) -> Result<Vec<PathBuf>> {
        let dir = self.flow_home.join("platforms/asap7/lib/NLDM");
        let corner = process.to_uppercase();
        let mut out = Vec::new();
        let rd = std::fs::read_dir(&dir).with_context(|| format!("reading {}", dir.display()))?;
        for e in rd {
            let p = e?.path();
            let n = p.file_name().and_then(|n| n.to_str()).unwrap_or("");
            if n.ends_with(".lib.gz") && n.contains(&format!("_{}_{}_nldm_", fl.vt(), corner)) {
                out.push(p);
            }
        }
        out.sort();
        if out.is_empty() {
            bail!("no shipped Liberty for {} {} in {}", fl.vt(), corner, dir.display());
        }
        Ok(out)
    }
}

/// Area of a macro from a LEF file: SIZE w BY h, in um^2.
pub fn lef_area(lef_text: &str, cell: &str) -> Result<f64> {
    let mut in_macro = false;
    for line in lef_text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        if t.len() >= 2 && t[0] == "MACRO" {
            in_macro = t[1] == cell;
            continue;
        }
        if in_macro && t.first() == Some(&"SIZE") {
            if t.len() < 5 || t[2] != "BY" {
                bail!("LEF: cannot read SIZE line of {cell}: '{}'", line.trim());
            }
            let w: f64 = t[1].parse().with_context(|| format!("LEF SIZE width of {cell}"))?;
            let h: f64 = t[3].parse().with_context(|| format!("LEF SIZE height of {cell}"))?;
            if !(w > 0.0 && h > 0.0) {
                bail!("LEF: SIZE of {cell} is not positive");
            }
            return Ok(w * h);
        }
        if in_macro && t.first() == Some(&"END") && t.get(1) == Some(&cell) {
            bail!("LEF: macro {cell} has no SIZE");
        }
    }
    bail!("LEF: no macro {cell}")
}

pub fn need_tool(name: &str) -> Result<PathBuf> {
    let path = std::env::var_os("PATH").ok_or_else(|| anyhow!("$PATH is not set"))?;
    for d in std::env::split_paths(&path) {
        let p = d.join(name);
        if p.is_file() {
            return Ok(p);
        }
    }
    bail!("tool '{name}' is not on PATH")
}

/// The banner line of `ngspice --version`, "** ngspice-45 : Circuit level simulation program".
/// Every cache key holds it as it is: a change here would make every cached deck a miss.
pub fn ngspice_version() -> Result<String> {
    need_tool("ngspice")?;
    let out = Command::new("ngspice")
        .arg("--version")
        .output()
        .context("running ngspice --version")?;
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    let line = text
        .lines()
        .find(|l| l.contains("ngspice-"))
        .ok_or_else(|| anyhow!("ngspice --version printed no version line"))?;
    Ok(line.trim().to_string())
}

/// The release alone, "ngspice-45", for the comments of records and Liberty.
pub fn ngspice_release() -> Result<String> {
    release_of(&ngspice_version()?)
}

pub fn release_of(banner: &str) -> Result<String> {
    let word = banner
        .split_whitespace()
        .find(|w| w.starts_with("ngspice-"))
        .ok_or_else(|| anyhow!("ngspice banner '{}' names no release", banner.trim()))?;
    let number = &word["ngspice-".len()..];
    let plain = number.chars().all(|c| c.is_ascii_alphanumeric() || c == '.' || c == '+');
    if !number.starts_with(|c: char| c.is_ascii_digit()) || !plain {
        bail!("ngspice banner '{}': '{word}' is not a release such as ngspice-45", banner.trim());
    }
    Ok(word.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn flavour_of_cell_names() {
        assert_eq!(Flavour::of_cell("NAND2xp33_ASAP7_75t_SL").unwrap(), Flavour::SL);
        assert_eq!(kind_of("INVx1_ASAP7_75t_R").unwrap(), "INVx1");
        assert!(Flavour::of_cell("INVx1_nokit").is_err());
        assert!(Flavour::parse("XL").is_err());
    }

    #[test]
    fn lef_area_reads_size_and_fails_on_garble() {
        let lef = "MACRO A_ASAP7_75t_R\n  SIZE 0.216 BY 0.27 ;\nEND A_ASAP7_75t_R\nMACRO B\n  SIZE x BY 0.27 ;\nEND B\nMACRO C\nEND C\n";
        assert!((lef_area(lef, "A_ASAP7_75t_R").unwrap() - 0.05832).abs() < 1e-12);
        assert!(lef_area(lef, "B").is_err());
        assert!(lef_area(lef, "C").is_err());
        assert!(lef_area(lef, "D").is_err());
    }

    #[test]
    fn lef_area_skips_the_site_size() {
        let lef = concat!(
            "SITE asap7sc7p5t\n  CLASS CORE ;\n  SIZE 0.054 BY 0.270 ;\nEND asap7sc7p5t\n\n",
            "MACRO A_ASAP7_75t_R\n  SIZE 0.216 BY 0.27 ;\nEND A_ASAP7_75t_R\nMACRO C\nEND C\n"
        );
        assert!((lef_area(lef, "A_ASAP7_75t_R").unwrap() - 0.05832).abs() < 1e-12);
        assert!(lef_area(lef, "C").is_err());
        assert!(lef_area(lef, "D").is_err());
    }

    #[test]
    fn missing_env_is_named() {
        let e = env_dir("LEDGER_FARAD_NOKIT_ROOT").unwrap_err().to_string();
        assert!(e.contains("LEDGER_FARAD_NOKIT_ROOT"));
    }

    #[test]
    fn release_from_banner() {
        let banner = "** ngspice-45 : Circuit level simulation program";
        assert_eq!(release_of(banner).unwrap(), "ngspice-45");
        assert_eq!(release_of("  ** ngspice-44.2 : Circuit level simulation program").unwrap(), "ngspice-44.2");
        for bad in ["", "** ngspice : Circuit level simulation program", "** ngspice- : Circuit", "** ngspice-x45 : Circuit", "** ngspice-45: Circuit"] {
            assert!(release_of(bad).is_err(), "{bad}");
        }
    }
}
