use super::reader::{read_text, value_text, values_text, Group, Value};
use crate::kit::{Flavour, Kit};
use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library: String,
    pub delay_model: String,
    /// e.g. "1ps"
    pub time_unit: String,
    /// e.g. (1, "ff")
    pub capacitive_load_unit: (f64, String),
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    /// The operating_conditions group named by default_operating_conditions.
    pub operating_conditions: OperatingConditions,
    pub default_operating_conditions: String,
    /// Every voltage_map line, in file order.
    pub voltage_map: Vec<(String, f64)>,
}

/// The names of the eight threshold attributes, in the order written.
pub const THRESHOLDS: [&str; 8] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
];

/// The header's simple attributes and capacitive_load_unit: each may appear once only.
const SINGLE_FIELDS: [&str; 20] = [
    "delay_model",
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    THRESHOLDS[0],
    THRESHOLDS[1],
    THRESHOLDS[2],
    THRESHOLDS[3],
    THRESHOLDS[4],
    THRESHOLDS[5],
    THRESHOLDS[6],
    THRESHOLDS[7],
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "default_operating_conditions",
];

fn text_attribute(lib: &Group, name: &str) -> Result<String> {
    let s = lib.str(name)?.trim().to_string();
    if s.is_empty() {
        bail!("{}: attribute '{name}' is empty", lib.title());
    }
    Ok(s)
}

/// capacitive_load_unit as (factor, unit).
fn load_unit(lib: &Group) -> Result<(f64, String)> {
    let title = lib.title();
    let values = lib
        .complex("capacitive_load_unit")
        .ok_or_else(|| anyhow!("{title}: attribute 'capacitive_load_unit' is missing"))?;
    match values {
        [v, Value::Word(u)] | [v, Value::Str(u)] => match v.as_num() {
            Some(x) => Ok((x, u.clone())),
            None => bail!(
                "{title}: capacitive_load_unit: {} is not a number",
                value_text(v)
            ),
        },
        _ => bail!(
            "{title}: capacitive_load_unit {} is not (number, unit)",
            values_text(values)
        ),
    }
}

/// The header of a library group. A missing or garbled field fails naming it.
pub fn header_of(lib: &Group) -> Result<Header> {
    if lib.kind != "library" {
        bail!("'{}' is not a library group", lib.title());
    }

    // each field at most once
    for name in SINGLE_FIELDS {
        let n = lib.attrs.iter().filter(|a| a.name() == name).count();
        if n > 1 {
            bail!("{}: attribute '{name}' appears {n} times", lib.title());
        }
    }
    let library = match lib.args.as_slice() {
        [n] if !n.is_empty() => n.clone(),
        _ => bail!("library group has no single name: {}", lib.title()),
    };
    let title = lib.title();
    let capacitive_load_unit = load_unit(lib)?;

    let mut voltage_map = Vec::new();
    for values in lib.complexes("voltage_map") {
        match values {
            [n, v] => {
                let name = n.text().ok_or_else(|| {
                    anyhow!(
                        "{title}: voltage_map {}: the name is not text",
                        values_text(values)
                    )
                })?;
                let volts = v.as_num().ok_or_else(|| {
                    anyhow!(
                        "{title}: voltage_map {}: the voltage is not a number",
                        values_text(values)
                    )
                })?;
                voltage_map.push((name.to_string(), volts));
            }
            _ => bail!(
                "{title}: voltage_map {} is not (name, voltage)",
                values_text(values)
            ),
        }
    }
    if voltage_map.is_empty() {
        bail!("{title}: attribute 'voltage_map' is missing");
    }

    let default_operating_conditions = text_attribute(lib, "default_operating_conditions")?;
    let named: Vec<&Group> = lib
        .groups_of("operating_conditions")
        .filter(|g| g.args.first() == Some(&default_operating_conditions))
        .collect();
    let conditions = match named.as_slice() {
        [g] => g,
        [] => bail!(
            "{title}: operating_conditions ({default_operating_conditions}), named by \
             default_operating_conditions, is missing"
        ),
        _ => bail!("{title}: operating_conditions ({default_operating_conditions}) appears twice"),
    };
    let operating_conditions = OperatingConditions {
        name: default_operating_conditions.clone(),
        process: conditions.num("process")?,
        voltage: conditions.num("voltage")?,
        temperature: conditions.num("temperature")?,
    };

    Ok(Header {
        library,
        delay_model: text_attribute(lib, "delay_model")?,
        time_unit: text_attribute(lib, "time_unit")?,
        capacitive_load_unit,
        voltage_unit: text_attribute(lib, "voltage_unit")?,
        current_unit: text_attribute(lib, "current_unit")?,
        pulling_resistance_unit: text_attribute(lib, "pulling_resistance_unit")?,
        leakage_power_unit: text_attribute(lib, "leakage_power_unit")?,
        input_threshold_pct_rise: lib.num("input_threshold_pct_rise")?,
        input_threshold_pct_fall: lib.num("input_threshold_pct_fall")?,
        output_threshold_pct_rise: lib.num("output_threshold_pct_rise")?,
        output_threshold_pct_fall: lib.num("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: lib.num("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: lib.num("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: lib.num("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: lib.num("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: lib.num("slew_derate_from_library")?,
        nom_process: lib.num("nom_process")?,
        nom_voltage: lib.num("nom_voltage")?,
        nom_temperature: lib.num("nom_temperature")?,
        operating_conditions,
        default_operating_conditions,
        voltage_map,
    })
}

/// "1ps" -> (1, "ps"), "10 ns" -> (10, "ns").
fn split_unit(s: &str) -> Option<(f64, String)> {
    let t = s.trim();
    let k = t.find(|c: char| c.is_ascii_alphabetic())?;
    let (num, unit) = t.split_at(k);
    let x: f64 = num.trim().parse().ok()?;
    if !(x.is_finite() && x > 0.0) {
        return None;
    }
    Some((x, unit.trim().to_string()))
}

impl Header {
    /// The threshold attributes by name, in the order of [`THRESHOLDS`].
    pub fn thresholds(&self) -> [(&'static str, f64); 8] {
        [
            (THRESHOLDS[0], self.input_threshold_pct_rise),
            (THRESHOLDS[1], self.input_threshold_pct_fall),
            (THRESHOLDS[2], self.output_threshold_pct_rise),
            (THRESHOLDS[3], self.output_threshold_pct_fall),
            (THRESHOLDS[4], self.slew_lower_threshold_pct_rise),
            (THRESHOLDS[5], self.slew_lower_threshold_pct_fall),
            (THRESHOLDS[6], self.slew_upper_threshold_pct_rise),
            (THRESHOLDS[7], self.slew_upper_threshold_pct_fall),
        ]
    }

    /// Picoseconds per time unit: "1ps" -> 1, "1ns" -> 1000.
    pub fn time_unit_ps(&self) -> Result<f64> {
        let (x, u) = split_unit(&self.time_unit)
            .ok_or_else(|| anyhow!("time_unit '{}' is not a number and a unit", self.time_unit))?;
        let scale = match u.to_ascii_lowercase().as_str() {
            "fs" => 1e-3,
            "ps" => 1.0,
            "ns" => 1e3,
            "us" => 1e6,
            _ => bail!("time_unit '{}': unknown unit '{u}'", self.time_unit),
        };
        Ok(x * scale)
    }

    /// Femtofarads per capacitance unit: (1,ff) -> 1, (1,pf) -> 1000.
    pub fn cap_unit_ff(&self) -> Result<f64> {
        femtofarads_per_unit(&self.capacitive_load_unit)
    }

    /// Volts per voltage unit: "1V" -> 1, "1mV" -> 0.001.
    pub fn voltage_unit_v(&self) -> Result<f64> {
        let (x, u) = split_unit(&self.voltage_unit).ok_or_else(|| {
            anyhow!(
                "voltage_unit '{}' is not a number and a unit",
                self.voltage_unit
            )
        })?;
        match u.as_str() {
            "V" | "v" => Ok(x),
            "mV" | "mv" => Ok(x * 1e-3),
            _ => bail!("voltage_unit '{}': unknown unit '{u}'", self.voltage_unit),
        }
    }

    /// The voltage of a voltage_map name, in the voltage unit.
    pub fn voltage_of(&self, name: &str) -> Result<f64> {
        let v: Vec<f64> = self
            .voltage_map
            .iter()
            .filter(|(n, _)| n == name)
            .map(|(_, v)| *v)
            .collect();
        match v.as_slice() {
            [x] => Ok(*x),
            [] => bail!("voltage_map has no {name}"),
            _ => bail!("voltage_map names {name} more than once"),
        }
    }

    /// The header is one this project writes and simulates: table_lookup, units it converts,
    /// 1 V voltage unit, delay at 50 %, slew 10-90 %, no slew derating, VDD equal to
    /// nom_voltage and to the operating conditions, VSS at 0. Fails naming the value.
    pub fn check_supported(&self) -> Result<()> {
        // units and thresholds
        if self.delay_model != "table_lookup" {
            bail!(
                "delay_model '{}' is not supported (table_lookup)",
                self.delay_model
            );
        }
        self.time_unit_ps()?;
        self.cap_unit_ff()?;
        if self.voltage_unit_v()? != 1.0 {
            bail!("voltage_unit '{}' is not supported (1V)", self.voltage_unit);
        }
        let want = [50.0, 50.0, 50.0, 50.0, 10.0, 10.0, 90.0, 90.0];
        for ((name, v), w) in self.thresholds().iter().zip(want) {
            if *v != w {
                bail!("{name} = {v} is not supported ({w})");
            }
        }
        if self.slew_derate_from_library != 1.0 {
            bail!(
                "slew_derate_from_library = {} is not supported (1)",
                self.slew_derate_from_library
            );
        }

        // supplies and operating conditions
        if self.nom_voltage.is_nan() || self.nom_voltage <= 0.0 {
            bail!("nom_voltage = {} is not a supply voltage", self.nom_voltage);
        }
        let vdd = self.voltage_of("VDD")?;
        if vdd != self.nom_voltage {
            bail!(
                "voltage_map VDD = {vdd} differs from nom_voltage = {}",
                self.nom_voltage
            );
        }
        let vss = self.voltage_of("VSS")?;
        if vss != 0.0 {
            bail!("voltage_map VSS = {vss} is not 0");
        }
        let conditions = &self.operating_conditions;
        if conditions.voltage != self.nom_voltage {
            bail!(
                "operating_conditions ({}) voltage = {} differs from nom_voltage = {}",
                conditions.name,
                conditions.voltage,
                self.nom_voltage
            );
        }
        if conditions.temperature != self.nom_temperature {
            bail!(
                "operating_conditions ({}) temperature = {} differs from nom_temperature = {}",
                conditions.name,
                conditions.temperature,
                self.nom_temperature
            );
        }
        if conditions.process != self.nom_process {
            bail!(
                "operating_conditions ({}) process = {} differs from nom_process = {}",
                conditions.name,
                conditions.process,
                self.nom_process
            );
        }
        Ok(())
    }
}

fn femtofarads_per_unit(load_unit: &(f64, String)) -> Result<f64> {
    let (x, u) = load_unit;
    if !(x.is_finite() && *x > 0.0) {
        bail!("capacitive_load_unit ({x},{u}): the factor is not positive");
    }
    let scale = match u.to_ascii_lowercase().as_str() {
        "ff" => 1.0,
        "pf" => 1e3,
        _ => bail!("capacitive_load_unit ({x},{u}): unknown unit '{u}' (ff or pf)"),
    };
    Ok(x * scale)
}

/// An input pin's capacitances in a shipped library, in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct ShippedPin {
    pub pin: String,
    pub capacitance: f64,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
}

/// The input pins of a cell in a library, with their capacitances converted to fF by the
/// library's capacitive_load_unit. Fails if the cell, a pin's direction or its capacitance
/// is missing.
pub fn shipped_pins(lib: &Group, cell: &str) -> Result<Vec<ShippedPin>> {
    let scale = femtofarads_per_unit(&load_unit(lib)?)?;

    let cells: Vec<&Group> = lib
        .groups_of("cell")
        .filter(|g| g.args.first().map(String::as_str) == Some(cell))
        .collect();
    let c = match cells.as_slice() {
        [c] => *c,
        [] => bail!("{}: no cell ({cell})", lib.title()),
        _ => bail!("{}: cell ({cell}) appears more than once", lib.title()),
    };

    let mut out = Vec::new();
    for p in c.groups_of("pin") {
        if p.args.is_empty() {
            bail!("cell ({cell}): a pin group has no name");
        }
        let direction = p
            .str("direction")
            .map_err(|e| anyhow!("cell ({cell}): {e}"))?;
        if direction != "input" {
            continue;
        }
        let cap = |name: &str| -> Result<Option<f64>> {
            match p.simple(name) {
                None => Ok(None),
                Some(_) => {
                    let x = p.num(name).map_err(|e| anyhow!("cell ({cell}): {e}"))?;
                    if !(x.is_finite() && x >= 0.0) {
                        bail!(
                            "cell ({cell}) {}: {name} = {x} is not a capacitance",
                            p.title()
                        );
                    }
                    Ok(Some(x * scale))
                }
            }
        };
        let capacitance = cap("capacitance")?.ok_or_else(|| {
            anyhow!(
                "cell ({cell}) {}: attribute 'capacitance' is missing",
                p.title()
            )
        })?;
        let rise_capacitance = cap("rise_capacitance")?;
        let fall_capacitance = cap("fall_capacitance")?;
        for name in &p.args {
            out.push(ShippedPin {
                pin: name.clone(),
                capacitance,
                rise_capacitance,
                fall_capacitance,
            });
        }
    }
    if out.is_empty() {
        bail!("cell ({cell}) has no input pin");
    }
    Ok(out)
}

/// Whether a Liberty text holds `cell (NAME)` (quoted or not).
fn holds_cell(text: &str, cell: &str) -> bool {
    text.contains(&format!("cell ({cell})"))
        || text.contains(&format!("cell (\"{cell}\")"))
        || text.contains(&format!("cell({cell})"))
        || text.contains(&format!("cell(\"{cell}\")"))
}

/// The one shipped Liberty file of a flavour and process corner that holds `cell (NAME)`.
/// A text search of each decompressed file; none or more than one is an error.
pub fn find_cell_lib(kit: &Kit, flavour: Flavour, process: &str, cell: &str) -> Result<PathBuf> {
    let libs = kit.shipped_libs(flavour, process)?;
    let mut hits = Vec::new();
    for p in &libs {
        let text = read_text(p)?;
        if holds_cell(&text, cell) {
            hits.push(p.clone());
        }
    }
    match hits.len() {
        1 => Ok(hits.remove(0)),
        0 => bail!(
            "no shipped Liberty of {} {process} holds cell ({cell}); searched {}",
            flavour.vt(),
            libs.iter()
                .map(|p| p.display().to_string())
                .collect::<Vec<_>>()
                .join(", ")
        ),
        _ => bail!(
            "cell ({cell}) is in more than one shipped Liberty: {}",
            hits.iter()
                .map(|p| p.display().to_string())
                .collect::<Vec<_>>()
                .join(", ")
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::super::reader::{parse, read_file};
    use super::*;
    use std::path::Path;

    fn case(name: &str) -> Group {
        let p = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name);
        read_file(&p).unwrap()
    }

    fn header_text() -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.lib");
        std::fs::read_to_string(p).unwrap()
    }

    #[test]
    fn reads_every_field_of_a_made_up_header() {
        let h = header_of(&case("header.lib")).unwrap();
        assert_eq!(h.library, "hdr");
        assert_eq!(h.time_unit, "1ns");
        assert_eq!(h.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(h.time_unit_ps().unwrap(), 1000.0);
        assert_eq!(h.cap_unit_ff().unwrap(), 1000.0);
        assert_eq!(h.operating_conditions.name, "typ");
        assert_eq!(h.operating_conditions.temperature, 25.0);
        assert_eq!(
            h.voltage_map,
            vec![("VDD".to_string(), 0.7), ("VSS".to_string(), 0.0)]
        );
        assert_eq!(h.slew_upper_threshold_pct_fall, 90.0);
        h.check_supported().unwrap();
    }

    // each field removed or garbled in turn
    #[test]
    fn a_missing_or_garbled_field_is_named() {
        let text = header_text();
        let fields = [
            "delay_model",
            "time_unit",
            "capacitive_load_unit",
            "voltage_unit",
            "current_unit",
            "pulling_resistance_unit",
            "leakage_power_unit",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "nom_process",
            "nom_voltage",
            "nom_temperature",
            "default_operating_conditions",
            "voltage_map",
        ];
        for f in fields {
            let cut: String = text
                .lines()
                .filter(|l| !l.trim_start().starts_with(&format!("{f} ")))
                .map(|l| format!("{l}\n"))
                .collect();
            assert_ne!(cut, text, "{f} not in the case");
            let e = format!("{:#}", header_of(&parse(&cut).unwrap()).unwrap_err());
            assert!(e.contains(f), "{f}: {e}");
        }
        // a number attribute holding text
        let t = text.replace("nom_voltage : 0.7;", "nom_voltage : high;");
        let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
        assert!(
            e.contains("nom_voltage") && e.contains("not a number"),
            "{e}"
        );
        // an operating_conditions field missing
        let t = text.replace("    temperature : 25;\n", "");
        let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
        assert!(e.contains("temperature"), "{e}");
        // default_operating_conditions names no group
        let t = text.replace(
            "default_operating_conditions : typ;",
            "default_operating_conditions : slow;",
        );
        let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
        assert!(e.contains("slow"), "{e}");
        // a field given twice
        let t = text.replace(
            "nom_voltage : 0.7;",
            "nom_voltage : 0.7;\n  nom_voltage : 0.8;",
        );
        let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
        assert!(e.contains("nom_voltage") && e.contains("2 times"), "{e}");

        // garbled lists name their values as written
        for (from, to, says) in [
            ("capacitive_load_unit (1,pf);", "capacitive_load_unit (pf);", "capacitive_load_unit (pf) is not"),
            ("capacitive_load_unit (1,pf);", "capacitive_load_unit (x, pf);", "capacitive_load_unit: x is not a number"),
            ("voltage_map (VDD, 0.7);", "voltage_map (VDD);", "voltage_map (VDD) is not"),
            ("voltage_map (VDD, 0.7);", "voltage_map (VDD, high);", "voltage_map (VDD, high): the voltage"),
            ("voltage_map (VDD, 0.7);", "voltage_map (1, 0.7);", "voltage_map (1, 0.7): the name"),
        ] {
            let t = text.replace(from, to);
            let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
            assert!(e.contains(says), "want '{says}' in: {e}");
        }

        // the default operating conditions twice, an empty unit, not a library
        let t = text.replace(
            "default_operating_conditions : typ;",
            "operating_conditions (typ) {\n    process : 1;\n  }\n  default_operating_conditions : typ;",
        );
        let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
        assert!(e.contains("operating_conditions (typ) appears twice"), "{e}");
        let t = text.replace("time_unit : \"1ns\";", "time_unit : \" \";");
        let e = header_of(&parse(&t).unwrap()).unwrap_err().to_string();
        assert!(e.contains("time_unit") && e.contains("empty"), "{e}");
        let lib = parse(&text).unwrap();
        let cell = lib.group("cell", "NAND2").unwrap();
        assert!(header_of(cell).unwrap_err().to_string().contains("not a library"));
    }

    #[test]
    fn units_convert_and_a_unit_past_its_limits_fails() {
        let mut h = header_of(&case("header.lib")).unwrap();

        // time: a positive factor and fs, ps, ns or us
        for (unit, ps) in [
            ("1ps", 1.0),
            ("1ns", 1000.0),
            ("10ps", 10.0),
            ("1fs", 1e-3),
            ("0.001ps", 1e-3),
        ] {
            h.time_unit = unit.to_string();
            assert_eq!(h.time_unit_ps().unwrap(), ps, "{unit}");
        }
        for unit in ["1s", "ps", "1 parsec", "-1ps", "0ps"] {
            h.time_unit = unit.to_string();
            assert!(h.time_unit_ps().is_err(), "{unit}");
            let e = h.check_supported().unwrap_err().to_string();
            assert!(e.contains("time_unit"), "{e}");
        }
        h.time_unit = "1ps".into();

        // capacitance: a positive factor and ff or pf
        for (factor, unit, ff) in [
            (1.0, "ff", 1.0),
            (1.0, "pf", 1000.0),
            (10.0, "ff", 10.0),
            (1e-3, "ff", 1e-3),
        ] {
            h.capacitive_load_unit = (factor, unit.to_string());
            assert_eq!(h.cap_unit_ff().unwrap(), ff);
        }
        for (factor, unit) in [(1.0, "nf"), (0.0, "ff"), (-1.0, "ff")] {
            h.capacitive_load_unit = (factor, unit.to_string());
            let e = h.cap_unit_ff().unwrap_err().to_string();
            assert!(e.contains("capacitive_load_unit") && e.contains(unit), "{e}");
        }
        h.capacitive_load_unit = (1.0, "ff".into());

        // voltage
        for (unit, volts) in [("1V", 1.0), ("1mV", 1e-3)] {
            h.voltage_unit = unit.to_string();
            assert_eq!(h.voltage_unit_v().unwrap(), volts);
        }
        h.voltage_unit = "1kV".into();
        assert!(h.voltage_unit_v().unwrap_err().to_string().contains("1kV"));
    }

    #[test]
    fn the_support_check_names_each_refusal() {
        let base = header_of(&case("header.lib")).unwrap();
        base.check_supported().unwrap();
        type Change = fn(&mut Header);
        let refusals: [(&str, Change); 15] = [
            ("polynomial", |h| h.delay_model = "polynomial".into()),
            ("1mV", |h| h.voltage_unit = "1mV".into()),
            ("'2V'", |h| h.voltage_unit = "2V".into()),
            ("slew_lower_threshold_pct_rise = 20", |h| {
                h.slew_lower_threshold_pct_rise = 20.0
            }),
            ("output_threshold_pct_fall = 49.999", |h| {
                h.output_threshold_pct_fall = 49.999
            }),
            ("slew_derate_from_library", |h| h.slew_derate_from_library = 0.5),
            ("nom_voltage = 0 is not", |h| h.nom_voltage = 0.0),
            ("VDD = 0.700000001", |h| h.voltage_map[0].1 = 0.700000001),
            ("no VDD", |h| {
                h.voltage_map.remove(0);
            }),
            ("no VSS", |h| {
                h.voltage_map.remove(1);
            }),
            ("VSS = 0.001", |h| h.voltage_map[1].1 = 0.001),
            ("VDD more than once", |h| h.voltage_map.push(("VDD".into(), 0.7))),
            ("(typ) voltage = 0.700000001", |h| {
                h.operating_conditions.voltage = 0.700000001
            }),
            ("(typ) temperature = 25.001", |h| {
                h.operating_conditions.temperature = 25.001
            }),
            ("(typ) process = 1.001", |h| h.operating_conditions.process = 1.001),
        ];
        for (says, change) in refusals {
            let mut h = base.clone();
            change(&mut h);
            let e = h.check_supported().unwrap_err().to_string();
            assert!(e.contains(says), "want '{says}' in: {e}");
        }
    }

    #[test]
    fn shipped_pins_of_a_made_up_cell() {
        let lib = case("header.lib");
        let pins = shipped_pins(&lib, "NAND2").unwrap();
        assert_eq!(pins.len(), 2);
        assert_eq!(pins[0].pin, "A");
        // (1,pf): 0.0003 pF is 0.3 fF
        assert!((pins[0].capacitance - 0.3).abs() < 1e-12);
        assert!((pins[0].rise_capacitance.unwrap() - 0.3).abs() < 1e-12);
        assert!((pins[0].fall_capacitance.unwrap() - 0.25).abs() < 1e-12);
        assert_eq!(pins[1].rise_capacitance, None);
        let e = shipped_pins(&lib, "NAND3").unwrap_err().to_string();
        assert!(e.contains("NAND3"), "{e}");
        let e = shipped_pins(&lib, "NOCAP").unwrap_err().to_string();
        assert!(e.contains("capacitance") && e.contains("NOCAP"), "{e}");
        let e = shipped_pins(&lib, "BADCAP").unwrap_err().to_string();
        assert!(
            e.contains("rise_capacitance") && e.contains("not a number"),
            "{e}"
        );
    }

    #[test]
    fn shipped_pins_refuse_a_negative_capacitance_a_doubled_cell_and_no_input() {
        let cell = |name: &str, pin: &str, lines: &str| {
            format!("  cell ({name}) {{\n    pin ({pin}) {{\n{lines}    }}\n  }}\n")
        };
        let input = |capacitance: &str| {
            format!("      direction : input;\n      capacitance : {capacitance};\n")
        };
        let more = [
            cell("ZERO", "A", &input("0")),
            cell("NEGATIVE", "A", &input("-0.000001")),
            cell("TWICE", "A", &input("0.0001")),
            cell("TWICE", "A", &input("0.0001")),
            cell("OUTPUT", "Y", "      direction : output;\n"),
            cell("UNDIRECTED", "A", "      capacitance : 0.0001;\n"),
            cell("PAIR", "A, B", &input("0.0002")),
        ]
        .concat();
        let text = format!("{}{more}}}\n", header_text().strip_suffix("}\n").unwrap());
        let lib = parse(&text).unwrap();

        // zero is a capacitance, one unit below it is not
        assert_eq!(shipped_pins(&lib, "ZERO").unwrap()[0].capacitance, 0.0);
        let e = shipped_pins(&lib, "NEGATIVE").unwrap_err().to_string();
        assert!(e.contains("NEGATIVE") && e.contains("not a capacitance"), "{e}");

        for (cell, says) in [
            ("TWICE", "more than once"),
            ("OUTPUT", "no input pin"),
            ("UNDIRECTED", "direction"),
        ] {
            let e = shipped_pins(&lib, cell).unwrap_err().to_string();
            assert!(e.contains(cell) && e.contains(says), "want '{says}' in: {e}");
        }
        let pins = shipped_pins(&lib, "PAIR").unwrap();
        let names: Vec<&str> = pins.iter().map(|p| p.pin.as_str()).collect();
        assert_eq!(names, ["A", "B"]);
        assert!((pins[1].capacitance - 0.2).abs() < 1e-12);

        // a capacitive_load_unit that is not (number, unit)
        let bad = parse(&text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1, 2);")).unwrap();
        let e = shipped_pins(&bad, "ZERO").unwrap_err().to_string();
        assert!(e.contains("capacitive_load_unit (1, 2)"), "{e}");
    }

    fn flow_home() -> PathBuf {
        PathBuf::from(std::env::var("FLOW_HOME").expect("$FLOW_HOME is not set"))
    }

    #[test]
    fn header_and_pins_of_the_shipped_simple_rvt_tt_file() {
        let dir = flow_home().join("platforms/asap7/lib/NLDM");
        let p = dir.join("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz");
        let lib = read_file(&p).unwrap();
        let h = header_of(&lib).unwrap();
        h.check_supported().unwrap();
        assert_eq!(h.time_unit, "1ps");
        assert_eq!(h.time_unit_ps().unwrap(), 1.0);
        assert_eq!(h.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(h.cap_unit_ff().unwrap(), 1.0);
        assert_eq!(h.nom_voltage, 0.7);
        assert_eq!(h.nom_temperature, 25.0);
        assert_eq!(h.voltage_of("VDD").unwrap(), 0.7);
        assert_eq!(h.operating_conditions.voltage, 0.7);
        assert_eq!(h.operating_conditions.temperature, 25.0);
        for (n, v) in h.thresholds() {
            let want = if n.contains("lower") {
                10.0
            } else if n.contains("upper") {
                90.0
            } else {
                50.0
            };
            assert_eq!(v, want, "{n}");
        }
        let pins = shipped_pins(&lib, "NAND2xp33_ASAP7_75t_R").unwrap();
        let names: Vec<&str> = pins.iter().map(|p| p.pin.as_str()).collect();
        assert_eq!(names, ["A", "B"]);
        for p in &pins {
            assert!((0.25..0.4).contains(&p.capacitance), "{} {}", p.pin, p.capacitance);
            assert!(p.rise_capacitance.is_some() && p.fall_capacitance.is_some());
        }
        assert!(shipped_pins(&lib, "NAND2xp33_ASAP7_75t_nokit").is_err());
    }

    #[test]
    fn finds_the_shipped_file_of_a_cell() {
        let kit = Kit {
            pdk_root: PathBuf::from(std::env::var("PDK_ROOT").expect("$PDK_ROOT is not set")),
            flow_home: flow_home(),
        };
        let p = find_cell_lib(&kit, Flavour::R, "tt", "NAND2xp33_ASAP7_75t_R").unwrap();
        assert!(
            p.to_str().unwrap().contains("SIMPLE_RVT_TT"),
            "{}",
            p.display()
        );
        let p = find_cell_lib(&kit, Flavour::SL, "tt", "INVx1_ASAP7_75t_SL").unwrap();
        assert!(
            p.to_str().unwrap().contains("INVBUF_SLVT_TT"),
            "{}",
            p.display()
        );
        // INVBUF holds 'area' lines with no ';': read_file takes them
        let lib = read_file(&p).unwrap();
        let pins = shipped_pins(&lib, "INVx1_ASAP7_75t_SL").unwrap();
        assert_eq!(pins.len(), 1);
        let e = find_cell_lib(&kit, Flavour::R, "tt", "INVx1_nokit")
            .unwrap_err()
            .to_string();
        assert!(e.contains("INVx1_nokit"), "{e}");
        // the R name is not in the L files
        assert!(find_cell_lib(&kit, Flavour::L, "tt", "INVx1_ASAP7_75t_R").is_err());
        assert!(holds_cell("cell (\"X\") {", "X") && !holds_cell("cell (XY) {", "X"));
    }
}
