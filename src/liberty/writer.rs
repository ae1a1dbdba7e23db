use super::header::Header;
use super::reader::format_number;
use crate::model::{CellModel, InputPin, OutputPin, Table};
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;

/// The first part of every table template's name (see [`template_name`]).
pub const TEMPLATE: &str = "delay_template";

/// Significant digits of every characterised number written (header values are copied exactly).
pub const DIGITS: usize = 7;

/// A time in ps in the header's time unit.
pub fn time_out(ps: f64, header: &Header) -> Result<f64> {
    Ok(ps / header.time_unit_ps()?)
}

/// A capacitance in fF in the header's capacitance unit.
pub fn capacitance_out(ff: f64, header: &Header) -> Result<f64> {
    Ok(ff / header.cap_unit_ff()?)
}

/// A number rounded to [`DIGITS`] significant digits, written so it reads back to that value.
pub fn fmt_sig(x: f64) -> String {
    if x == 0.0 {
        return "0".to_string();
    }
    let r: f64 = format!("{:.*e}", DIGITS - 1, x)
        .parse()
        .expect("a formatted finite number parses");
    format_number(r)
}

fn is_name(s: &str) -> bool {
    let mut chars = s.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

pub(super) fn need_name(what: &str, s: &str) -> Result<()> {
    if is_name(s) {
        Ok(())
    } else {
        bail!("{what} '{s}' is not a plain Liberty name")
    }
}

fn need_text(what: &str, s: &str) -> Result<()> {
    if s.contains('"') || s.contains('\n') || s.contains('\\') {
        bail!("{what} '{s}' holds '\"', '\\' or a line break");
    }
    Ok(())
}

pub(super) fn need_comment(what: &str, s: &str) -> Result<()> {
    if s.contains("*/") || s.contains('\n') || s.contains('\r') {
        bail!("{what} '{s}' holds '*/' or a line break");
    }
    Ok(())
}

/// A measured quantity: finite and not negative.
fn need_value(what: &str, x: f64) -> Result<()> {
    if !x.is_finite() {
        bail!("{what} is not finite ({x})");
    }
    if x < 0.0 {
        bail!("{what} is negative ({x})");
    }
    Ok(())
}

fn check_header(h: &Header) -> Result<()> {
    h.check_supported()?;

    // text copied into the file
    need_name("delay_model", &h.delay_model)?;
    for (n, v) in [
        ("time_unit", &h.time_unit),
        ("voltage_unit", &h.voltage_unit),
        ("current_unit", &h.current_unit),
        ("pulling_resistance_unit", &h.pulling_resistance_unit),
        ("leakage_power_unit", &h.leakage_power_unit),
    ] {
        need_text(n, v)?;
    }
    need_name("capacitive_load_unit", &h.capacitive_load_unit.1)?;
    need_name("operating_conditions", &h.operating_conditions.name)?;
    if h.default_operating_conditions != h.operating_conditions.name {
        bail!(
            "default_operating_conditions '{}' is not the operating_conditions '{}'",
            h.default_operating_conditions,
            h.operating_conditions.name
        );
    }
    for (n, v) in &h.voltage_map {
        need_name("voltage_map name", n)?;
        if !v.is_finite() {
            bail!("voltage_map ({n}, {v}) is not finite");
        }
    }

    // numbers copied into the file
    let numbers = [
        ("slew_derate_from_library", h.slew_derate_from_library),
        ("nom_process", h.nom_process),
        ("nom_voltage", h.nom_voltage),
        ("nom_temperature", h.nom_temperature),
        (
            "operating_conditions process",
            h.operating_conditions.process,
        ),
        (
            "operating_conditions voltage",
            h.operating_conditions.voltage,
        ),
        (
            "operating_conditions temperature",
            h.operating_conditions.temperature,
        ),
        ("capacitive_load_unit factor", h.capacitive_load_unit.0),
    ];
    for (n, v) in numbers.iter().chain(h.thresholds().iter()) {
        if !v.is_finite() {
            bail!("{n} is not finite ({v})");
        }
    }
    Ok(())
}

/// Converted, rounded numbers of an axis; strictly increasing after rounding.
fn axis(what: &str, xs: &[f64], convert: impl Fn(f64) -> Result<f64>) -> Result<String> {
    if xs.is_empty() {
        bail!("{what} is empty");
    }
    let mut out = Vec::new();
    let mut last: Option<f64> = None;
    for (k, &x) in xs.iter().enumerate() {
        need_value(&format!("{what}[{k}]"), x)?;
        let s = fmt_sig(convert(x)?);
        let r: f64 = s.parse()?;
        if let Some(l) = last {
            if r <= l {
                bail!("{what} is not increasing at [{k}]: {l} then {r} (as written)");
            }
        }
        last = Some(r);
        out.push(s);
    }
    Ok(out.join(", "))
}

/// The name of the table template of one pair of indices as written: ABC (in Yosys) takes a
/// table's size from its template, so each shape of table has a template of its own, holding
/// its indices; a short hash of the indices keeps names apart across cells (and merges).
pub fn template_name(index_1: &str, index_2: &str, rows: usize, columns: usize) -> String {
    let hash = blake3::hash(format!("{index_1}|{index_2}").as_bytes()).to_hex();
    format!("{TEMPLATE}_{rows}x{columns}_{}", &hash[..8])
}

/// Every distinct (index_1, index_2) of the cells' tables, as written, with its template name.
fn templates(h: &Header, cells: &[CellModel]) -> Result<Vec<(String, String, String)>> {
    let mut found: Vec<(String, String, String)> = Vec::new();
    for c in cells {
        for o in &c.outputs {
            for timing in &o.timings {
                for table in [
                    &timing.cell_rise,
                    &timing.rise_transition,
                    &timing.cell_fall,
                    &timing.fall_transition,
                ] {
                    let index_1 = axis("index_1", &table.index_1, |x| time_out(x, h))?;
                    let index_2 = axis("index_2", &table.index_2, |x| capacitance_out(x, h))?;
                    let name =
                        template_name(&index_1, &index_2, table.index_1.len(), table.index_2.len());
                    if !found.iter().any(|(n, _, _)| *n == name) {
                        found.push((name, index_1, index_2));
                    }
                }
            }
        }
    }
    Ok(found)
}

fn write_table(out: &mut String, h: &Header, kind: &str, place: &str, t: &Table) -> Result<()> {
    let what = format!("{place} {kind}");
    let index_1 = axis(&format!("{what} index_1"), &t.index_1, |x| time_out(x, h))?;
    let index_2 = axis(&format!("{what} index_2"), &t.index_2, |x| capacitance_out(x, h))?;
    if t.values.len() != t.index_1.len() {
        bail!(
            "{what}: {} rows for {} index_1 points",
            t.values.len(),
            t.index_1.len()
        );
    }

    // rows of values, checked and rounded
    let mut rows = Vec::new();
    for (i, row) in t.values.iter().enumerate() {
        if row.len() != t.index_2.len() {
            bail!(
                "{what}: row {i} has {} values for {} index_2 points",
                row.len(),
                t.index_2.len()
            );
        }
        let mut written = Vec::new();
        for (j, &v) in row.iter().enumerate() {
            // A cell delay may be negative (a slow input edge into a light load: the output
            // crosses its threshold first); a transition may not.
            if kind.starts_with("cell_") {
                if !v.is_finite() {
                    bail!("{what} values[{i}][{j}] is not finite ({v})");
                }
            } else {
                need_value(&format!("{what} values[{i}][{j}]"), v)?;
            }
            written.push(fmt_sig(time_out(v, h)?));
        }
        rows.push(format!("            \"{}\"", written.join(", ")));
    }

    let template = template_name(&index_1, &index_2, t.index_1.len(), t.index_2.len());
    writeln!(out, "        {kind} ({template}) {{")?;
    writeln!(out, "          index_1 (\"{index_1}\");")?;
    writeln!(out, "          index_2 (\"{index_2}\");")?;
    writeln!(out, "          values ( \\")?;
    writeln!(out, "{} \\", rows.join(", \\\n"))?;
    writeln!(out, "          );")?;
    writeln!(out, "        }}")?;
    Ok(())
}

fn check_range(what: &str, nominal: f64, (lo, hi): (f64, f64)) -> Result<()> {
    need_value(&format!("{what}_range min"), lo)?;
    need_value(&format!("{what}_range max"), hi)?;
    if lo > hi {
        bail!("{what}_range ({lo}, {hi}): min above max");
    }
    if nominal < lo || nominal > hi {
        bail!("{what} {nominal} lies outside its range ({lo}, {hi})");
    }
    Ok(())
}

fn write_input(out: &mut String, h: &Header, cell: &str, p: &InputPin) -> Result<()> {
    let place = format!("cell {cell} pin {}", p.name);
    need_value(&format!("{place} capacitance"), p.capacitance_ff)?;
    need_value(&format!("{place} rise_capacitance"), p.rise_capacitance_ff)?;
    need_value(&format!("{place} fall_capacitance"), p.fall_capacitance_ff)?;

    // capacitance is the larger of rise and fall, to a part in 1e12
    let larger = p.rise_capacitance_ff.max(p.fall_capacitance_ff);
    if (p.capacitance_ff - larger).abs() > 1e-12 * larger {
        bail!(
            "{place}: capacitance {} is not the larger of rise {} and fall {}",
            p.capacitance_ff,
            p.rise_capacitance_ff,
            p.fall_capacitance_ff
        );
    }
    check_range(
        &format!("{place} rise_capacitance"),
        p.rise_capacitance_ff,
        p.rise_capacitance_range_ff,
    )?;
    check_range(
        &format!("{place} fall_capacitance"),
        p.fall_capacitance_ff,
        p.fall_capacitance_range_ff,
    )?;

    let c = |x: f64| -> Result<String> { Ok(fmt_sig(capacitance_out(x, h)?)) };
    writeln!(out, "    pin ({}) {{", p.name)?;
    writeln!(out, "      direction : input;")?;
    writeln!(out, "      related_power_pin : VDD;")?;
    writeln!(out, "      related_ground_pin : VSS;")?;
    writeln!(out, "      capacitance : {};", c(p.capacitance_ff)?)?;
    writeln!(
        out,
        "      rise_capacitance : {};",
        c(p.rise_capacitance_ff)?
    )?;
    writeln!(
        out,
        "      fall_capacitance : {};",
        c(p.fall_capacitance_ff)?
    )?;
    let (lo, hi) = p.rise_capacitance_range_ff;
    writeln!(
        out,
        "      rise_capacitance_range ({}, {});",
        c(lo)?,
        c(hi)?
    )?;
    let (lo, hi) = p.fall_capacitance_range_ff;
    writeln!(
        out,
        "      fall_capacitance_range ({}, {});",
        c(lo)?,
        c(hi)?
    )?;
    writeln!(out, "    }}")?;
    Ok(())
}

fn write_output(out: &mut String, h: &Header, cell: &CellModel, p: &OutputPin) -> Result<()> {
    let place = format!("cell {} pin {}", cell.name, p.name);
    if p.function.trim().is_empty() {
        bail!("{place}: function is empty");
    }
    need_text(&format!("{place} function"), &p.function)?;
    if p.timings.is_empty() {
        bail!("{place}: no timing arc");
    }

    writeln!(out, "    pin ({}) {{", p.name)?;
    writeln!(out, "      direction : output;")?;
    writeln!(out, "      function : \"{}\";", p.function)?;
    writeln!(out, "      related_power_pin : VDD;")?;
    writeln!(out, "      related_ground_pin : VSS;")?;

    // one timing group per related pin, or one per side state, each with its condition
    let mut seen: Vec<(&str, Option<&str>)> = Vec::new();
    for t in &p.timings {
        if !cell.inputs.iter().any(|i| i.name == t.related_pin) {
            bail!(
                "{place}: related_pin '{}' is not an input pin of the cell",
                t.related_pin
            );
        }
        let when = t.condition.as_ref().map(|c| c.when.as_str());
        for (pin, other) in &seen {
            if *pin == t.related_pin && (other.is_none() || when.is_none() || *other == when) {
                bail!(
                    "{place}: two timing groups from related_pin '{}' that no distinct when tells apart",
                    t.related_pin
                );
            }
        }
        seen.push((&t.related_pin, when));
        let arc = match when {
            None => format!("{place} timing from {}", t.related_pin),
            Some(w) => format!("{place} timing from {} when {w}", t.related_pin),
        };
        writeln!(out, "      timing () {{")?;
        writeln!(out, "        related_pin : \"{}\";", t.related_pin)?;
        writeln!(out, "        timing_sense : {};", t.timing_sense.liberty())?;
        writeln!(out, "        timing_type : combinational;")?;
        if let Some(c) = &t.condition {
            for (name, text) in [("when", &c.when), ("sdf_cond", &c.sdf_cond)] {
                need_text(&format!("{arc} {name}"), text)?;
                if text.trim().is_empty() {
                    bail!("{arc}: {name} is empty");
                }
                writeln!(out, "        {name} : \"{text}\";")?;
            }
        }
        write_table(out, h, "cell_rise", &arc, &t.cell_rise)?;
        write_table(out, h, "rise_transition", &arc, &t.rise_transition)?;
        write_table(out, h, "cell_fall", &arc, &t.cell_fall)?;
        write_table(out, h, "fall_transition", &arc, &t.fall_transition)?;
        writeln!(out, "      }}")?;
    }
    writeln!(out, "    }}")?;
    Ok(())
}

fn write_cell(out: &mut String, h: &Header, c: &CellModel) -> Result<()> {
    need_name("cell name", &c.name)?;
    if c.inputs.is_empty() || c.outputs.is_empty() {
        bail!(
            "cell {}: needs at least one input and one output pin",
            c.name
        );
    }
    if !(c.area_um2.is_finite() && c.area_um2 > 0.0) {
        bail!("cell {}: area {} is not positive", c.name, c.area_um2);
    }

    // pin names, each once and none a supply
    let mut names: Vec<&str> = Vec::new();
    for n in c
        .inputs
        .iter()
        .map(|p| &p.name)
        .chain(c.outputs.iter().map(|p| &p.name))
    {
        need_name(&format!("cell {} pin name", c.name), n)?;
        if n == "VDD" || n == "VSS" || names.contains(&n.as_str()) {
            bail!(
                "cell {}: pin name '{n}' appears twice or is a supply",
                c.name
            );
        }
        names.push(n);
    }

    writeln!(out, "  cell ({}) {{", c.name)?;
    for line in &c.comments {
        need_comment(&format!("cell {} comment", c.name), line)?;
        writeln!(out, "    /* {line} */")?;
    }
    writeln!(out, "    area : {};", fmt_sig(c.area_um2))?;
    writeln!(out, "    pg_pin (VDD) {{")?;
    writeln!(out, "      pg_type : primary_power;")?;
    writeln!(out, "      voltage_name : VDD;")?;
    writeln!(out, "    }}")?;
    writeln!(out, "    pg_pin (VSS) {{")?;
    writeln!(out, "      pg_type : primary_ground;")?;
    writeln!(out, "      voltage_name : VSS;")?;
    writeln!(out, "    }}")?;

    for p in &c.inputs {
        write_input(out, h, &c.name, p)?;
    }
    for p in &c.outputs {
        write_output(out, h, c, p)?;
    }
    writeln!(out, "  }}")?;
    Ok(())
}

/// The library header lines, from `library (...) {` to the table templates, as written.
fn write_head(out: &mut String, lib_name: &str, h: &Header) -> Result<()> {
    let number = format_number;
    writeln!(out, "library ({lib_name}) {{")?;

    // units
    writeln!(out, "  delay_model : {};", h.delay_model)?;
    writeln!(out, "  time_unit : \"{}\";", h.time_unit)?;
    writeln!(out, "  voltage_unit : \"{}\";", h.voltage_unit)?;
    writeln!(out, "  current_unit : \"{}\";", h.current_unit)?;
    writeln!(
        out,
        "  pulling_resistance_unit : \"{}\";",
        h.pulling_resistance_unit
    )?;
    writeln!(out, "  leakage_power_unit : \"{}\";", h.leakage_power_unit)?;
    writeln!(
        out,
        "  capacitive_load_unit ({}, {});",
        number(h.capacitive_load_unit.0),
        h.capacitive_load_unit.1
    )?;

    // supplies and thresholds
    for (name, v) in &h.voltage_map {
        writeln!(out, "  voltage_map ({name}, {});", number(*v))?;
    }
    for (name, v) in h.thresholds() {
        writeln!(out, "  {name} : {};", number(v))?;
    }
    writeln!(
        out,
        "  slew_derate_from_library : {};",
        number(h.slew_derate_from_library)
    )?;

    // nominal and operating conditions
    writeln!(out, "  nom_process : {};", number(h.nom_process))?;
    writeln!(out, "  nom_temperature : {};", number(h.nom_temperature))?;
    writeln!(out, "  nom_voltage : {};", number(h.nom_voltage))?;
    let conditions = &h.operating_conditions;
    writeln!(out, "  operating_conditions ({}) {{", conditions.name)?;
    writeln!(out, "    process : {};", number(conditions.process))?;
    writeln!(out, "    temperature : {};", number(conditions.temperature))?;
    writeln!(out, "    voltage : {};", number(conditions.voltage))?;
    writeln!(out, "  }}")?;
    writeln!(
        out,
        "  default_operating_conditions : {};",
        h.default_operating_conditions
    )?;
    Ok(())
}

fn write_templates(out: &mut String, templates: &[(String, String, String)]) -> Result<()> {
    for (name, index_1, index_2) in templates {
        writeln!(out, "  lu_table_template ({name}) {{")?;
        writeln!(out, "    variable_1 : input_net_transition;")?;
        writeln!(out, "    variable_2 : total_output_net_capacitance;")?;
        writeln!(out, "    index_1 (\"{index_1}\");")?;
        writeln!(out, "    index_2 (\"{index_2}\");")?;
        writeln!(out, "  }}")?;
    }
    Ok(())
}

/// A complete library: a comment block naming how it was made, the header copied from the
/// shipped file, a table template for each distinct pair of table indices, then each cell.
/// Fails on any value it cannot write faithfully.
pub fn write_library(
    lib_name: &str,
    header: &Header,
    cells: &[CellModel],
    generated_by: &[String],
) -> Result<String> {
    need_name("library name", lib_name)?;
    check_header(header).map_err(|e| anyhow!("header of {}: {e}", header.library))?;
    if cells.is_empty() {
        bail!("library {lib_name}: no cell to write");
    }
    let mut out = String::new();
    writeln!(out, "/*")?;
    writeln!(
        out,
        " * Generated by ledger-farad; do not edit this file, regenerate it."
    )?;
    for line in generated_by {
        need_comment("generated_by line", line)?;
        writeln!(out, " * {line}")?;
    }
    writeln!(out, " */")?;
    write_head(&mut out, lib_name, header)?;
    write_templates(&mut out, &templates(header, cells)?)?;

    let mut seen: Vec<&str> = Vec::new();
    for c in cells {
        if seen.contains(&c.name.as_str()) {
            bail!("library {lib_name}: cell {} given twice", c.name);
        }
        seen.push(&c.name);
        write_cell(&mut out, header, c)?;
    }
    writeln!(out, "}}")?;
    Ok(out)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::super::header::{header_of, OperatingConditions};
    use super::super::reader::{parse, Group, Value};
    use super::*;
    use crate::model::{Sense, Timing};

    pub(crate) fn header(time_unit: &str, cap: (f64, &str)) -> Header {
        Header {
            library: "made_up".into(),
            delay_model: "table_lookup".into(),
            time_unit: time_unit.into(),
            capacitive_load_unit: (cap.0, cap.1.into()),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            pulling_resistance_unit: "1kohm".into(),
            leakage_power_unit: "1pW".into(),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_voltage: 0.7,
            nom_temperature: 25.0,
            operating_conditions: OperatingConditions {
                name: "PVT_0P7V_25C".into(),
                process: 1.0,
                voltage: 0.7,
                temperature: 25.0,
            },
            default_operating_conditions: "PVT_0P7V_25C".into(),
            voltage_map: vec![
                ("VDD".into(), 0.7),
                ("VSS".into(), 0.0),
                ("GND".into(), 0.0),
            ],
        }
    }

    fn table(base: f64) -> Table {
        Table {
            index_1: vec![5.0, 40.0],
            index_2: vec![0.25, 2.0],
            values: vec![vec![base, base * 2.5], vec![base * 1.7, base * 3.1]],
        }
    }

    /// A made-up inverter with a 2x2 table (no kit value).
    pub(crate) fn inverter(name: &str) -> CellModel {
        CellModel {
            name: name.into(),
            area_um2: 0.04374,
            inputs: vec![InputPin {
                name: "A".into(),
                capacitance_ff: 0.5,
                rise_capacitance_ff: 0.45,
                fall_capacitance_ff: 0.5,
                rise_capacitance_range_ff: (0.41, 0.47),
                fall_capacitance_range_ff: (0.44, 0.5),
            }],
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "(!A)".into(),
                timings: vec![Timing {
                    related_pin: "A".into(),
                    timing_sense: Sense::NegativeUnate,
                    condition: None,
                    cell_rise: table(10.0),
                    cell_fall: table(8.123456789),
                    rise_transition: table(12.0),
                    fall_transition: table(9.0),
                }],
            }],
            comments: vec!["made-up inverter for the writer's tests".into()],
        }
    }

    /// A made-up XNOR2 whose arcs hold one side state each, the B=0 arcs the fast ones.
    pub(crate) fn xnor(name: &str) -> CellModel {
        let mut c = inverter(name);
        c.inputs.push(InputPin { name: "B".into(), ..c.inputs[0].clone() });
        let arc = |pin: &str, when: &str, sdf_cond: &str, sense: Sense, base: f64| Timing {
            related_pin: pin.into(),
            timing_sense: sense,
            condition: Some(crate::model::Condition { when: when.into(), sdf_cond: sdf_cond.into() }),
            cell_rise: table(base),
            cell_fall: table(base - 1.0),
            rise_transition: table(base + 2.0),
            fall_transition: table(base + 1.0),
        };
        c.outputs[0].function = "(!(A ^ B))".into();
        c.outputs[0].timings = vec![
            arc("A", "!B", "~B", Sense::NegativeUnate, 6.0),
            arc("A", "B", "B", Sense::PositiveUnate, 12.0),
            arc("B", "!A", "~A", Sense::NegativeUnate, 7.0),
            arc("B", "A", "A", Sense::PositiveUnate, 13.0),
        ];
        c.comments = vec!["made-up XNOR2 for the writer's tests".into()];
        c
    }

    #[test]
    fn state_arcs_are_written_with_when_and_sdf_cond_and_read_back() {
        let h = header("1ps", (1.0, "ff"));
        let cell = xnor("XNOR2_nokit");
        let text = write_library("ledger_test", &h, std::slice::from_ref(&cell), &[]).unwrap();
        assert!(text.contains("        when : \"!B\";\n        sdf_cond : \"~B\";\n"), "{text}");
        let lib = parse(&text).unwrap();
        let back = crate::liberty::model::cell_model(&lib, "XNOR2_nokit").unwrap();
        let conditions: Vec<(String, String, String)> = back.outputs[0]
            .timings
            .iter()
            .map(|t| {
                let c = t.condition.clone().unwrap();
                (t.related_pin.clone(), c.when, c.sdf_cond)
            })
            .collect();
        assert_eq!(
            conditions,
            [("A", "!B", "~B"), ("A", "B", "B"), ("B", "!A", "~A"), ("B", "A", "A")].map(|(a, b, c)| (a.to_string(), b.to_string(), c.to_string()))
        );
        assert_eq!(back.outputs[0].timings[1].timing_sense, Sense::PositiveUnate);
        assert!(close(back.outputs[0].timings[0].cell_rise.values[1][1], 6.0 * 3.1));

        // one when without its sdf_cond is refused on reading
        let half = text.replacen("        sdf_cond : \"~B\";\n", "", 1);
        assert!(crate::liberty::model::cell_model(&parse(&half).unwrap(), "XNOR2_nokit").is_err());
    }

    #[test]
    fn arcs_from_one_pin_need_distinct_conditions() {
        let mut c = xnor("X");
        c.outputs[0].timings[1].condition.as_mut().unwrap().when = "!B".into();
        refused(c, "no distinct when");
        let mut c = xnor("X");
        c.outputs[0].timings[1].condition = None;
        refused(c, "no distinct when");
        let mut c = xnor("X");
        c.outputs[0].timings[0].condition = None;
        refused(c, "no distinct when");
        let mut c = xnor("X");
        c.outputs[0].timings[0].condition.as_mut().unwrap().sdf_cond = "B == \"0\"".into();
        refused(c, "sdf_cond");
        let mut c = xnor("X");
        c.outputs[0].timings[0].condition.as_mut().unwrap().when = " ".into();
        refused(c, "when is empty");
    }

    fn table_of(g: &Group, kind: &str) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let t = g.groups_of(kind).next().unwrap();
        let i1 = t.complex("index_1").unwrap()[0].nums().unwrap();
        let i2 = t.complex("index_2").unwrap()[0].nums().unwrap();
        let v = t
            .complex("values")
            .unwrap()
            .iter()
            .map(|v| v.nums().unwrap())
            .collect();
        (i1, i2, v)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
    }

    #[test]
    fn writer_then_reader_gives_the_numbers_back() {
        for (tu, cu, tps, cff) in [
            ("1ps", (1.0, "ff"), 1.0, 1.0),
            ("1ns", (1.0, "pf"), 1e3, 1e3),
        ] {
            let h = header(tu, cu);
            let cell = inverter("INVx1_ASAP7_75t_R");
            let text = write_library(
                "ledger_test",
                &h,
                std::slice::from_ref(&cell),
                &["test run".into()],
            )
            .unwrap();
            let lib = parse(&text).unwrap();
            let back = header_of(&lib).unwrap();
            assert_eq!(
                back,
                Header {
                    library: "ledger_test".into(),
                    ..h.clone()
                }
            );

            // one template per table shape, holding the table's own indices (ABC reads them)
            let templates: Vec<&Group> = lib.groups_of("lu_table_template").collect();
            assert_eq!(templates.len(), 1);
            assert_eq!(templates[0].str("variable_1").unwrap(), "input_net_transition");
            let c = lib.group("cell", "INVx1_ASAP7_75t_R").unwrap();
            let timing = c.group("pin", "Y").unwrap().groups_of("timing").next().unwrap();
            let rise = timing.groups_of("cell_rise").next().unwrap();
            assert_eq!(rise.args, templates[0].args);
            assert_eq!(rise.complex("index_1"), templates[0].complex("index_1"));
            assert_eq!(rise.complex("index_2"), templates[0].complex("index_2"));

            // area and input pin
            assert!(close(c.num("area").unwrap(), cell.area_um2));
            let a = c.group("pin", "A").unwrap();
            let p = &cell.inputs[0];
            assert!(close(a.num("capacitance").unwrap() * cff, p.capacitance_ff));
            assert!(close(
                a.num("rise_capacitance").unwrap() * cff,
                p.rise_capacitance_ff
            ));
            assert!(close(
                a.num("fall_capacitance").unwrap() * cff,
                p.fall_capacitance_ff
            ));
            let r = a.complex("rise_capacitance_range").unwrap();
            assert!(close(
                r[0].as_num().unwrap() * cff,
                p.rise_capacitance_range_ff.0
            ));
            assert!(close(
                r[1].as_num().unwrap() * cff,
                p.rise_capacitance_range_ff.1
            ));
            let r = a.complex("fall_capacitance_range").unwrap();
            assert!(close(
                r[1].as_num().unwrap() * cff,
                p.fall_capacitance_range_ff.1
            ));

            // output pin and its tables
            let y = c.group("pin", "Y").unwrap();
            assert_eq!(y.str("function").unwrap(), "(!A)");
            let t = y.groups_of("timing").next().unwrap();
            assert_eq!(t.str("related_pin").unwrap(), "A");
            assert_eq!(
                t.simple("timing_sense"),
                Some(&Value::Word("negative_unate".into()))
            );
            assert_eq!(t.str("timing_type").unwrap(), "combinational");
            let want = &cell.outputs[0].timings[0];
            for (kind, tab) in [
                ("cell_rise", &want.cell_rise),
                ("cell_fall", &want.cell_fall),
                ("rise_transition", &want.rise_transition),
                ("fall_transition", &want.fall_transition),
            ] {
                let (i1, i2, v) = table_of(t, kind);
                assert_eq!(i1.len(), 2);
                for (a, b) in i1.iter().zip(&tab.index_1) {
                    assert!(close(a * tps, *b), "{kind} index_1");
                }
                for (a, b) in i2.iter().zip(&tab.index_2) {
                    assert!(close(a * cff, *b), "{kind} index_2");
                }
                for (ra, rb) in v.iter().zip(&tab.values) {
                    assert_eq!(ra.len(), rb.len());
                    for (a, b) in ra.iter().zip(rb) {
                        assert!(close(a * tps, *b), "{kind} value {a} vs {b}");
                    }
                }
            }
        }
    }

    #[test]
    fn units_are_converted_by_the_header() {
        let ff = header("1ps", (1.0, "ff"));
        let pf = header("1ns", (1.0, "pf"));
        assert_eq!(fmt_sig(capacitance_out(0.5, &ff).unwrap()), "0.5");
        assert_eq!(fmt_sig(capacitance_out(0.5, &pf).unwrap()), "0.0005");
        assert_eq!(fmt_sig(time_out(10.0, &pf).unwrap()), "0.01");
        assert_eq!(fmt_sig(time_out(10.0, &ff).unwrap()), "10");
        let text = write_library("l", &pf, &[inverter("INV")], &[]).unwrap();
        assert!(text.contains("capacitance : 0.0005;"), "{text}");
        assert!(text.contains("index_1 (\"0.005, 0.04\");"), "{text}");
        assert!(text.contains("index_2 (\"0.00025, 0.002\");"), "{text}");
        assert!(text.contains("\"0.01, 0.025\""), "{text}");
        assert_eq!(fmt_sig(8.123456789), "8.123457");
        assert_eq!(fmt_sig(123456789.0), "123456800");
        assert_eq!(fmt_sig(-0.0), "0");
    }

    #[test]
    fn each_shape_of_table_gets_its_own_template() {
        let h = header("1ps", (1.0, "ff"));
        let one = inverter("INVx1_ASAP7_75t_R");
        let mut other = inverter("INVx2_ASAP7_75t_R");
        let timing = &mut other.outputs[0].timings[0];
        timing.cell_rise.index_1 = vec![5.0, 10.0, 40.0];
        timing.cell_rise.values.insert(1, vec![12.0, 20.0]);
        let text = write_library("l", &h, &[one, other], &[]).unwrap();
        let lib = parse(&text).unwrap();
        let names: Vec<&str> = lib
            .groups_of("lu_table_template")
            .map(|g| g.args[0].as_str())
            .collect();
        assert_eq!(names.len(), 2, "{}", names.join(", "));
        assert!(names[0].starts_with("delay_template_2x2_"), "{}", names[0]);
        assert!(names[1].starts_with("delay_template_3x2_"), "{}", names[1]);
        let rise_of = |cell: &str| {
            let pin = lib.group("cell", cell).unwrap().group("pin", "Y").unwrap();
            let timing = pin.groups_of("timing").next().unwrap();
            timing.groups_of("cell_rise").next().unwrap().args[0].clone()
        };
        assert_eq!(rise_of("INVx1_ASAP7_75t_R"), names[0]);
        assert_eq!(rise_of("INVx2_ASAP7_75t_R"), names[1]);
    }

    #[test]
    fn capacitance_is_the_larger_of_rise_and_fall_in_either_order() {
        let h = header("1ps", (1.0, "ff"));
        let written = |c: CellModel| write_library("l", &h, &[c], &[]);

        // fall the larger (the made-up inverter), then rise the larger
        let fall_larger = inverter("INV");
        assert!(written(fall_larger.clone()).is_ok());
        let mut c = fall_larger.clone();
        c.inputs[0].capacitance_ff = 0.45;
        refused(c, "not the larger");
        let mut rise_larger = inverter("INV");
        let pin = &mut rise_larger.inputs[0];
        pin.rise_capacitance_ff = 0.5;
        pin.rise_capacitance_range_ff = (0.44, 0.5);
        pin.fall_capacitance_ff = 0.45;
        pin.fall_capacitance_range_ff = (0.41, 0.47);
        assert!(written(rise_larger.clone()).is_ok());
        let mut c = rise_larger.clone();
        c.inputs[0].capacitance_ff = 0.45;
        refused(c, "not the larger");

        // agreement to a part in 1e12: just inside, just outside either way, one written digit off
        for (capacitance, ok) in [
            (0.5 * (1.0 + 0.5e-12), true),
            (0.5 * (1.0 + 2e-12), false),
            (0.5 * (1.0 - 2e-12), false),
            (0.5000001, false),
        ] {
            let mut c = rise_larger.clone();
            c.inputs[0].capacitance_ff = capacitance;
            assert_eq!(written(c).is_ok(), ok, "{capacitance}");
        }
    }

    #[test]
    fn values_just_inside_each_limit_are_written() {
        let h = header("1ps", (1.0, "ff"));
        let written = |c: CellModel| write_library("l", &h, &[c], &[]).unwrap();

        // axis points one unit apart in the seventh digit stay apart
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_rise.index_2 = vec![1.0, 1.000001];
        assert!(written(c).contains("index_2 (\"1, 1.000001\");"));

        // a nominal at either end of its range, and a range of one point
        let mut c = inverter("INV");
        c.inputs[0].rise_capacitance_range_ff = (0.45, 0.47);
        written(c);
        let mut c = inverter("INV");
        c.inputs[0].rise_capacitance_range_ff = (0.45, 0.45);
        written(c);

        // a transition of zero is written, one just below zero is not
        let mut c = inverter("INV");
        c.outputs[0].timings[0].rise_transition.values[0][0] = 0.0;
        written(c);
        let mut c = inverter("INV");
        c.outputs[0].timings[0].rise_transition.values[0][0] = -1e-9;
        refused(c, "negative");

        // a tiny positive area is written, a tiny negative one is not
        let mut c = inverter("INV");
        c.area_um2 = 1e-9;
        written(c);
        let mut c = inverter("INV");
        c.area_um2 = -1e-9;
        refused(c, "area");
    }

    fn refused(c: CellModel, what: &str) {
        let h = header("1ps", (1.0, "ff"));
        let e = write_library("l", &h, &[c], &[]).unwrap_err().to_string();
        assert!(e.contains(what), "want '{what}' in: {e}");
    }

    #[test]
    fn refuses_values_it_cannot_write() {
        // tables
        let mut c = inverter("INV");
        c.inputs[0].rise_capacitance_ff = f64::NAN;
        refused(c, "not finite");
        let mut c = inverter("INV");
        c.outputs[0].timings[0].rise_transition.values[1][0] = -1.0;
        refused(c, "negative");
        // a negative cell delay is legal Liberty and is written
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_rise.values[1][0] = -1.0;
        let h = header("1ps", (1.0, "ff"));
        assert!(write_library("l", &h, &[c], &[]).unwrap().contains("-1"));
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_fall.values[1][1] = f64::INFINITY;
        refused(c, "not finite");
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_rise.values.pop();
        refused(c, "1 rows for 2 index_1");
        let mut c = inverter("INV");
        c.outputs[0].timings[0].fall_transition.values[0].push(3.0);
        refused(c, "row 0 has 3 values");
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_rise.index_1 = vec![40.0, 5.0];
        refused(c, "not increasing");
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_rise.index_2 = vec![2.0, 2.0];
        refused(c, "not increasing");
        // equal once rounded to 7 digits
        let mut c = inverter("INV");
        c.outputs[0].timings[0].cell_rise.index_2 = vec![1.0, 1.00000001];
        refused(c, "not increasing");

        // pin capacitances
        let mut c = inverter("INV");
        c.inputs[0].rise_capacitance_range_ff = (0.47, 0.41);
        refused(c, "min above max");
        // nominal outside its range, above and below
        let mut c = inverter("INV");
        c.inputs[0].fall_capacitance_range_ff = (0.44, 0.49);
        refused(c, "outside its range");
        let mut c = inverter("INV");
        c.inputs[0].rise_capacitance_range_ff = (0.46, 0.47);
        refused(c, "outside its range");
        let mut c = inverter("INV");
        c.inputs[0].capacitance_ff = 0.45;
        refused(c, "not the larger");

        // names, text and area
        let mut c = inverter("INV");
        c.outputs[0].timings[0].related_pin = "B".into();
        refused(c, "related_pin 'B'");
        let mut c = inverter("INV");
        c.comments.push("a */ b".into());
        refused(c, "*/");
        let mut c = inverter("INV");
        c.outputs[0].function = "say \"no\"".into();
        refused(c, "function");
        let mut c = inverter("INV");
        c.area_um2 = 0.0;
        refused(c, "area");
        let c = inverter("INV 1");
        refused(c, "cell name");

        // the library and its header
        let h = header("1ps", (1.0, "ff"));
        assert!(write_library("l", &h, &[inverter("I"), inverter("I")], &[]).is_err());
        assert!(write_library("l", &h, &[], &[]).is_err());
        let e = write_library("l", &h, &[inverter("I")], &["x */".into()]).unwrap_err();
        assert!(e.to_string().contains("generated_by"));
        let mut g = h.clone();
        g.time_unit = "1 fortnight".into();
        assert!(write_library("l", &g, &[inverter("I")], &[])
            .unwrap_err()
            .to_string()
            .contains("time_unit"));
        let mut g = h.clone();
        g.default_operating_conditions = "other".into();
        assert!(write_library("l", &g, &[inverter("I")], &[]).is_err());
    }
}

#[cfg(test)]
mod tools {
    use super::super::header::header_of;
    use super::super::merge::merge;
    use super::super::reader::read_file;
    use super::tests::inverter;
    use crate::model::Timing;
    use super::*;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    fn run(dir: &Path, prog: &str, args: &[&str]) -> String {
        crate::kit::need_tool(prog).unwrap();
        let out = Command::new(prog)
            .args(args)
            .current_dir(dir)
            .output()
            .unwrap();
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&out.stdout),
            String::from_utf8_lossy(&out.stderr)
        );
        eprintln!("---- {prog} {}\n{text}", args.join(" "));
        assert!(out.status.success(), "{prog} failed: {text}");
        text
    }

    // a written library and a merged one, read with no warning
    #[test]
    fn opensta_and_yosys_read_a_written_library() {
        let flow = PathBuf::from(std::env::var("FLOW_HOME").expect("$FLOW_HOME is not set"));
        let shipped =
            flow.join("platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
        let h = header_of(&read_file(&shipped).unwrap()).unwrap();
        let d = std::env::temp_dir().join(format!("ledger-farad-tools-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();

        // two one-cell libraries and their merge
        let one = write_library(
            "ledger_test",
            &h,
            &[inverter("INVx1_ASAP7_75t_R")],
            &["writer test".into()],
        )
        .unwrap();
        std::fs::write(d.join("inv.lib"), &one).unwrap();
        let two = write_library(
            "ledger_test",
            &h,
            &[inverter("INVx2_ASAP7_75t_R")],
            &["writer test".into()],
        )
        .unwrap();
        std::fs::write(d.join("inv2.lib"), &two).unwrap();
        let m = merge("ledger_merged", &[d.join("inv.lib"), d.join("inv2.lib")]).unwrap();
        std::fs::write(d.join("merged.lib"), &m).unwrap();

        // OpenSTA times a two-inverter chain
        std::fs::write(
            d.join("read.tcl"),
            r#"read_liberty inv.lib
report_lib_cell ledger_test/INVx1_ASAP7_75t_R
read_liberty merged.lib
report_lib_cell ledger_merged/INVx2_ASAP7_75t_R
read_verilog chain.v
link_design chain
create_clock -name clk -period 1000
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition 5 [get_ports a]
set_load 0 [get_ports y]
report_checks -rise_from [get_ports a] -fields {slew cap} -digits 4
report_checks -fall_from [get_ports a] -fields {slew cap} -digits 4
"#,
        )
        .unwrap();
        std::fs::write(
            d.join("chain.v"),
            "module chain (a, y);\n  input a;\n  output y;\n  wire n;\n\
             INVx1_ASAP7_75t_R u1 (.A(a), .Y(n));\n  INVx2_ASAP7_75t_R u2 (.A(n), .Y(y));\nendmodule\n",
        )
        .unwrap();
        let sta = run(&d, "sta", &["-no_init", "-exit", "read.tcl"]);
        assert!(!sta.contains("Warning") && !sta.contains("Error"), "{sta}");
        assert!(
            sta.contains("INVx1_ASAP7_75t_R") && sta.contains("INVx2_ASAP7_75t_R"),
            "{sta}"
        );

        // u1's delay is its table at 5 ps and a load of u2's A capacitance, which late
        // analysis takes at its range maximum: fall 0.5 fF, rise 0.47 fF (bilinear in load).
        let cell = inverter("INVx1_ASAP7_75t_R");
        let t = &cell.outputs[0].timings[0];
        let at = |table: &Table, load: f64| {
            let f = (load - table.index_2[0]) / (table.index_2[1] - table.index_2[0]);
            table.values[0][0] + f * (table.values[0][1] - table.values[0][0])
        };
        let fall = format!("{:.4} v u1/Y", at(&t.cell_fall, 0.5));
        let rise = format!("{:.4} ^ u1/Y", at(&t.cell_rise, 0.47));
        assert!(
            sta.contains(&fall) && sta.contains(&rise),
            "want '{fall}' and '{rise}' in {sta}"
        );

        // a cell of state arcs, read with no warning by both
        let x = write_library("ledger_test", &h, &[super::tests::xnor("XNOR2xp5_ASAP7_75t_R")], &["writer test".into()]).unwrap();
        std::fs::write(d.join("xnor.lib"), &x).unwrap();
        std::fs::write(d.join("xnor.tcl"), "read_liberty xnor.lib\nreport_lib_cell ledger_test/XNOR2xp5_ASAP7_75t_R\n").unwrap();
        let sta = run(&d, "sta", &["-no_init", "-exit", "xnor.tcl"]);
        assert!(!sta.contains("Warning") && !sta.contains("Error") && sta.contains("XNOR2xp5_ASAP7_75t_R"), "{sta}");

        // Yosys reads all three
        for f in ["inv.lib", "merged.lib", "xnor.lib"] {
            let y = run(&d, "yosys", &["-p", &format!("read_liberty -lib {f}")]);
            assert!(!y.contains("Warning") && !y.contains("ERROR"), "{y}");
        }
        if std::env::var_os("LEDGER_FARAD_KEEP").is_none() {
            std::fs::remove_dir_all(&d).unwrap();
        }
    }

    // a made-up AOI21 whose B arcs carry one condition per state of A1 and A2
    fn aoi21(sdf_cond_of: &dyn Fn(&str) -> String) -> CellModel {
        let def = crate::cells::parse_cells(
            "[[cell]]\nkind='AOI21'\ninputs=['A1','A2','B']\noutputs=[{pin='Y',function='!((A1 * A2) + B)'}]\nload_max_ff=2.0\nunit_load_ff=1.0\nsettle_ps_per_ff=60.0\nbuilt=true\n",
        )
        .unwrap()
        .remove(0);
        let mut c = inverter("AOI21_nokit");
        for pin in ["A2", "B"] {
            c.inputs.push(InputPin { name: pin.into(), ..c.inputs[0].clone() });
        }
        c.inputs[0].name = "A1".into();
        c.outputs[0].function = "(!((A1 * A2) + B))".into();
        let one = c.outputs[0].timings[0].clone();
        let mut timings = vec![Timing { related_pin: "A1".into(), ..one.clone() }, Timing { related_pin: "A2".into(), ..one.clone() }];
        for st in crate::cells::output_states(&def, "B", "Y").unwrap() {
            let mut cond = crate::cells::condition(&def, &st).unwrap();
            cond.sdf_cond = sdf_cond_of(&cond.sdf_cond);
            timings.push(Timing { related_pin: "B".into(), condition: Some(cond), ..one.clone() });
        }
        c.outputs[0].timings = timings;
        c
    }

    // OpenSTA writes each state arc's SDF COND and reads it back onto that arc alone
    #[test]
    fn opensta_reads_back_the_sdf_cond_of_every_state_arc() {
        let flow = PathBuf::from(std::env::var("FLOW_HOME").expect("$FLOW_HOME is not set"));
        let shipped = flow.join("platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
        let h = header_of(&read_file(&shipped).unwrap()).unwrap();
        let d = std::env::temp_dir().join(format!("ledger-farad-sdf-cond-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(
            d.join("t.v"),
            "module t (a, s1, s2, y);\n  input a, s1, s2;\n  output y;\n  wire n;\n  INVx1_ASAP7_75t_R u0 (.A(a), .Y(n));\n  AOI21_nokit u1 (.A1(s1), .A2(s2), .B(n), .Y(y));\nendmodule\n",
        )
        .unwrap();
        std::fs::write(
            d.join("t.tcl"),
            "read_liberty t.lib\nread_verilog t.v\nlink_design t\nwrite_sdf -no_timestamp -no_version t.sdf\nread_sdf t.sdf\nreport_annotated_delay\n",
        )
        .unwrap();
        let annotate = |cell: CellModel| -> String {
            let text = write_library("ledger_test", &h, &[inverter("INVx1_ASAP7_75t_R"), cell], &["writer test".into()]).unwrap();
            std::fs::write(d.join("t.lib"), text).unwrap();
            run(&d, "sta", &["-no_init", "-exit", "t.tcl"])
        };

        // the written form: B's three arcs, one of them "~A1 & A2", all annotated
        let sta = annotate(aoi21(&|c| c.to_string()));
        let sdf = std::fs::read_to_string(d.join("t.sdf")).unwrap();
        assert!(sdf.contains("(COND ~A1 & A2"), "{sdf}");
        assert!(!sta.contains("Warning") && !sta.contains("Error"), "{sta}");
        let totals = sta.lines().filter_map(|l| {
            let n: Vec<usize> = l.split_whitespace().filter_map(|w| w.parse().ok()).collect();
            (n.len() == 3 && l.trim_start().starts_with(char::is_numeric)).then_some(n)
        });
        let last = totals.last().expect("report_annotated_delay printed no totals");
        assert_eq!((last[1], last[2]), (last[0], 0), "{sta}");

        // the kit's parenthesised form loses the arc whose COND ends in a plain pin, the reason
        // the writer drops the parentheses
        let sta = annotate(aoi21(&|c| format!("({c})")));
        assert!(sta.contains("Warning 191") && sta.contains("IOPATH B -> Y not found"), "{sta}");
        if std::env::var_os("LEDGER_FARAD_KEEP").is_none() {
            std::fs::remove_dir_all(&d).unwrap();
        }
    }
}
