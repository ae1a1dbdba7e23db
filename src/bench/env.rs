use crate::project;
use crate::kit;
use crate::liberty::header::{self, Header};
use crate::liberty::reader::Group;
use crate::sim::Thresholds;
use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

/// A variable of the environment, or an error naming it.
pub fn env_var(name: &str) -> Result<String> {
    let v = std::env::var(name).map_err(|_| anyhow!("${name} is not set"))?;
    if v.trim().is_empty() {
        bail!("${name} is empty");
    }
    Ok(v)
}

fn env_number(name: &str) -> Result<f64> {
    let s = env_var(name)?;
    let x: f64 = s.trim().parse().map_err(|_| anyhow!("${name} = '{s}' is not a number"))?;
    if !x.is_finite() {
        bail!("${name} = '{s}' is not finite");
    }
    Ok(x)
}

/// What signoff gives a bench that simulates cells.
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
            vdd: env_number("SIGNOFF_VDD")?,
            temp: env_number("SIGNOFF_TEMP")?,
            header: kit::need_file(Path::new(&env_var("SIGNOFF_HEADER")?))?,
            netlist: kit::need_file(Path::new(&env_var("SIGNOFF_NETLIST")?))?,
        })
    }
}

/// The corner's folder of merged libraries, build/lib/<corner>/, which must exist.
pub fn lib_dir(root: &Path, corner: &str) -> Result<PathBuf> {
    if corner.is_empty() || !corner.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        bail!("corner '{corner}' is not a plain name (letters, digits, _ and -)");
    }
    let d = root.join("build").join("lib").join(corner);
    if !d.is_dir() {
        bail!("missing folder {} (run `make merge` for corner {corner})", d.display());
    }
    Ok(d)
}

/// The merged library of a flavour in the corner's folder, which must exist.
pub fn merged_lib(dir: &Path, corner: &str, fl: kit::Flavour) -> Result<PathBuf> {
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

/// A library header's nom_voltage and nom_temperature against $SIGNOFF_VDD and $SIGNOFF_TEMP.
pub fn check_conditions(h: &Header, vdd: f64, temp: f64) -> Result<()> {
    if !((h.nom_voltage - vdd).abs() <= 1e-9 * vdd.abs().max(1.0)) {
        bail!("nom_voltage {} differs from $SIGNOFF_VDD {vdd}", h.nom_voltage);
    }
    if !((h.nom_temperature - temp).abs() <= 1e-9) {
        bail!("nom_temperature {} differs from $SIGNOFF_TEMP {temp}", h.nom_temperature);
    }
    Ok(())
}

/// The thresholds of a merged library, whose header must be one the project writes and name the
/// corner's voltage and temperature.
pub fn library_thresholds(lib: &Path, g: &Group, env: &SignoffEnv) -> Result<Thresholds> {
    let h = header::header_of(g).with_context(|| format!("header of {}", lib.display()))?;
    h.check_supported().with_context(|| format!("header of {}", lib.display()))?;
    check_conditions(&h, env.vdd, env.temp).with_context(|| lib.display().to_string())?;
    Ok(project::thresholds(&h))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader;

    fn header() -> Header {
        let text = include_str!("../../tests/cases/verify/two_pins.lib");
        header::header_of(&reader::parse(text).unwrap()).unwrap()
    }

    #[test]
    fn missing_variable_and_folder_are_named() {
        assert!(env_var("LEDGER_FARAD_NOKIT_VAR").unwrap_err().to_string().contains("LEDGER_FARAD_NOKIT_VAR"));
        let d = std::env::temp_dir().join(format!("lf-bench-nolib-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        assert!(lib_dir(&d, "tt").unwrap_err().to_string().contains("build/lib/tt"));
        std::fs::create_dir_all(d.join("build/lib/tt")).unwrap();
        let libs = lib_dir(&d, "tt").unwrap();
        assert_eq!(libs, d.join("build/lib/tt"));
        assert!(merged_lib(&libs, "tt", kit::Flavour::L).unwrap_err().to_string().contains("ledger_farad_L_tt.lib"));
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn garbled_corner_fails() {
        let d = std::env::temp_dir().join(format!("lf-bench-corner-{}", std::process::id()));
        std::fs::create_dir_all(d.join("build/lib/tt")).unwrap();
        std::fs::write(d.join("build/lib/ff"), "a file, not a folder").unwrap();
        for corner in ["", "..", "../lib/tt", "tt/", " tt", "tt\n"] {
            let e = lib_dir(&d, corner).unwrap_err();
            assert!(e.to_string().contains("not a plain name"), "'{corner}': {e:#}");
        }
        assert!(lib_dir(&d, "ff").unwrap_err().to_string().contains("missing folder"));
        assert!(lib_dir(&d, "tt").is_ok());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn included_files_are_found_and_a_garbled_line_fails() {
        let d = std::env::temp_dir().join(format!("lf-bench-include-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let model = d.join("model.pm");
        std::fs::write(&model, "* model\n").unwrap();
        let header = d.join("header.spice");
        std::fs::write(&header, format!(".INCLUDE '{}'\n.temp 25\n.param vdd=0.7\n", model.display())).unwrap();
        assert_eq!(included_files(&header).unwrap(), vec![model.clone()]);
        std::fs::write(&header, format!(".include {} extra\n", model.display())).unwrap();
        assert!(included_files(&header).unwrap_err().to_string().contains("line 1"));
        std::fs::write(&header, format!(".inc {}\n", d.join("absent.pm").display())).unwrap();
        assert!(included_files(&header).is_err());
        assert!(included_files(&d.join("absent.spice")).is_err());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn conditions_just_past_their_limits() {
        // the header names 0.7 V and 25 C
        let h = header();
        assert!(check_conditions(&h, 0.7, 25.0).is_ok());
        assert!(check_conditions(&h, 0.7 + 0.5e-9, 25.0).is_ok());
        assert!(check_conditions(&h, 0.7 - 0.5e-9, 25.0).is_ok());
        let e = check_conditions(&h, 0.7 + 2e-9, 25.0).unwrap_err();
        assert!(e.to_string().contains("nom_voltage"), "{e:#}");
        assert!(check_conditions(&h, 0.7 - 2e-9, 25.0).is_err());
        assert!(check_conditions(&h, 0.7, 25.0 + 0.5e-9).is_ok());
        assert!(check_conditions(&h, 0.7, 25.0 - 0.5e-9).is_ok());
        let e = check_conditions(&h, 0.7, 25.0 + 2e-9).unwrap_err();
        assert!(e.to_string().contains("nom_temperature"), "{e:#}");
        assert!(check_conditions(&h, 0.7, 25.0 - 2e-9).is_err());
        let mut garbled = h.clone();
        garbled.nom_temperature = f64::NAN;
        assert!(check_conditions(&garbled, 0.7, 25.0).is_err());
        garbled.nom_voltage = f64::NAN;
        assert!(check_conditions(&garbled, 0.7, 25.0).is_err());
    }

    #[test]
    fn library_thresholds_name_the_library_that_differs() {
        let text = include_str!("../../tests/cases/verify/two_pins.lib");
        let g = reader::parse(text).unwrap();
        let lib = Path::new("/nokit/two_pins.lib");
        let env = |vdd: f64, temp: f64| SignoffEnv {
            corner: "tt".into(),
            vdd,
            temp,
            header: PathBuf::from("/nokit/header.spice"),
            netlist: PathBuf::from("/nokit/cells.spice"),
        };
        let th = library_thresholds(lib, &g, &env(0.7, 25.0)).unwrap();
        assert_eq!(th.span().unwrap(), 0.8);
        let e = library_thresholds(lib, &g, &env(0.75, 25.0)).unwrap_err();
        assert!(format!("{e:#}").contains("/nokit/two_pins.lib: nom_voltage 0.7 differs from $SIGNOFF_VDD 0.75"), "{e:#}");
        let e = library_thresholds(lib, &g, &env(0.7, 100.0)).unwrap_err();
        assert!(format!("{e:#}").contains("$SIGNOFF_TEMP"), "{e:#}");
        let slewed = reader::parse(&text.replace("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 80;")).unwrap();
        assert!(library_thresholds(lib, &slewed, &env(0.7, 25.0)).is_err());
    }
}
