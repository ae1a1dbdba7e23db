use super::header::header_of;
use super::reader::Group;
use crate::model::{CellModel, Condition, InputPin, OutputPin, Sense, Table, Timing};
use anyhow::{anyhow, bail, Context, Result};

fn table(g: &Group, kind: &str, ps_per_unit: f64, ff_per_unit: f64) -> Result<Table> {
    let mut found = g.groups_of(kind);
    let t = found.next().ok_or_else(|| anyhow!("{}: no {kind}", g.title()))?;
    if found.next().is_some() {
        bail!("{}: {kind} given twice", g.title());
    }
    let list = |name: &str| -> Result<Vec<f64>> {
        let v = t.complex(name).ok_or_else(|| anyhow!("{}: {kind} has no {name}", g.title()))?;
        match v {
            [x] => x.nums(),
            _ => bail!("{}: {kind} {name} is not one list", g.title()),
        }
    };
    let index_1: Vec<f64> = list("index_1")?.iter().map(|x| x * ps_per_unit).collect();
    let index_2: Vec<f64> = list("index_2")?.iter().map(|x| x * ff_per_unit).collect();
    let rows = t.complex("values").ok_or_else(|| anyhow!("{}: {kind} has no values", g.title()))?;
    let mut values = Vec::new();
    for r in rows {
        let row: Vec<f64> = r.nums()?.iter().map(|x| x * ps_per_unit).collect();
        if row.len() != index_2.len() {
            bail!("{}: a {kind} row holds {} values for {} index_2 points", g.title(), row.len(), index_2.len());
        }
        values.push(row);
    }
    if values.len() != index_1.len() {
        bail!("{}: {kind} holds {} rows for {} index_1 points", g.title(), values.len(), index_1.len());
    }
    Ok(Table { index_1, index_2, values })
}

/// A two-number attribute such as a capacitance range, each number times `scale`.
pub fn pair(g: &Group, name: &str, scale: f64) -> Result<(f64, f64)> {
    let v = g.complex(name).ok_or_else(|| anyhow!("{}: no {name}", g.title()))?;
    match v {
        [a, b] => Ok((
            scale * a.as_num().ok_or_else(|| anyhow!("{}: {name} is not numeric", g.title()))?,
            scale * b.as_num().ok_or_else(|| anyhow!("{}: {name} is not numeric", g.title()))?,
        )),
        _ => bail!("{}: {name} does not hold two numbers", g.title()),
    }
}

/// A cell of a library that `write_library` wrote, read back with times in ps and
/// capacitances in fF, so that one part of it can be characterised again while the rest is kept.
pub fn cell_model(lib: &Group, cell: &str) -> Result<CellModel> {
    let h = header_of(lib)?;
    let (ps_per_unit, ff_per_unit) = (h.time_unit_ps()?, h.cap_unit_ff()?);
    let c = lib.group("cell", cell).ok_or_else(|| anyhow!("{}: no cell {cell}", lib.title()))?;

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for p in c.groups_of("pin") {
        let name = p.args.first().ok_or_else(|| anyhow!("{cell}: a pin has no name"))?.clone();
        match p.str("direction")? {
            "input" => inputs.push(InputPin {
                name,
                capacitance_ff: ff_per_unit * p.num("capacitance")?,
                rise_capacitance_ff: ff_per_unit * p.num("rise_capacitance")?,
                fall_capacitance_ff: ff_per_unit * p.num("fall_capacitance")?,
                rise_capacitance_range_ff: pair(p, "rise_capacitance_range", ff_per_unit)?,
                fall_capacitance_range_ff: pair(p, "fall_capacitance_range", ff_per_unit)?,
            }),
            "output" => {
                let mut timings = Vec::new();
                for t in p.groups_of("timing") {
                    let sense = match t.str("timing_sense")? {
                        "positive_unate" => Sense::PositiveUnate,
                        "negative_unate" => Sense::NegativeUnate,
                        "non_unate" => Sense::NonUnate,
                        s => bail!("{cell}.{name}: timing_sense '{s}'"),
                    };
                    let condition = match (t.simple("when"), t.simple("sdf_cond")) {
                        (None, None) => None,
                        (Some(_), Some(_)) => Some(Condition { when: t.str("when")?.to_string(), sdf_cond: t.str("sdf_cond")?.to_string() }),
                        _ => bail!("{cell}.{name}: a timing group holds one of when and sdf_cond without the other"),
                    };
                    timings.push(Timing {
                        related_pin: t.str("related_pin")?.to_string(),
                        timing_sense: sense,
                        condition,
                        cell_rise: table(t, "cell_rise", ps_per_unit, ff_per_unit)?,
                        cell_fall: table(t, "cell_fall", ps_per_unit, ff_per_unit)?,
                        rise_transition: table(t, "rise_transition", ps_per_unit, ff_per_unit)?,
                        fall_transition: table(t, "fall_transition", ps_per_unit, ff_per_unit)?,
                    });
                }
                outputs.push(OutputPin { name, function: p.str("function")?.to_string(), timings });
            }
            d => bail!("{cell}.{name}: direction '{d}'"),
        }
    }

    Ok(CellModel {
        name: cell.to_string(),
        area_um2: c.num("area").with_context(|| format!("{cell} area"))?,
        inputs,
        outputs,
        comments: Vec::new(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader::parse;

    fn committed_inverter() -> String {
        std::fs::read_to_string(concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/lib/tt/cells/INVx1_ASAP7_75t_R.lib"
        ))
        .unwrap()
    }

    #[test]
    fn written_cell_reads_back_whole() {
        // the committed INVx1_R file: every number back within the written digits
        let text = committed_inverter();
        let lib = parse(&text).unwrap();
        let m = cell_model(&lib, "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(m.inputs.len(), 1);
        assert_eq!(m.outputs[0].timings.len(), 1);
        let t = &m.outputs[0].timings[0];
        assert_eq!(t.timing_sense, Sense::NegativeUnate);
        assert_eq!(t.cell_rise.index_1[0], 5.0);
        assert_eq!(t.cell_rise.index_2[0], 0.25);
        assert!(m.inputs[0].rise_capacitance_ff > 0.3 && m.inputs[0].rise_capacitance_ff < 0.7);

        // rewriting it gives the same cell text
        let h = header_of(&lib).unwrap();
        let again = crate::liberty::writer::write_library("x", &h, std::slice::from_ref(&m), &[]).unwrap();
        let m2 = cell_model(&parse(&again).unwrap(), "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(m, m2);
        assert!(cell_model(&lib, "NAND2xp33_ASAP7_75t_R").is_err());
    }

    #[test]
    fn a_garbled_written_cell_fails_naming_what() {
        let text = committed_inverter();
        let rise = text.find("cell_rise (").unwrap();
        let in_rise = |from: &str, to: &str| {
            format!("{}{}", &text[..rise], text[rise..].replacen(from, to, 1))
        };
        for (garbled, says) in [
            (in_rise("index_2 (\"0.25,", "index_2 (\"0.25, 0.3,"), "values for"),
            (in_rise("index_1 (\"", "index_1 (\"1, "), "rows for"),
            (in_rise("index_2 (\"", "index_2 (\"0.25\", \""), "index_2 is not one list"),
            (text.replacen("negative_unate", "positive_nonsense", 1), "timing_sense 'positive_nonsense'"),
            (text.replacen("direction : input;", "direction : inout;", 1), "direction 'inout'"),
            (
                text.replacen("cell_fall (", "cell_rise (", 1),
                "cell_rise given twice",
            ),
            (
                text.replacen("rise_capacitance_range (", "rise_capacitance_range (0.1, ", 1),
                "rise_capacitance_range does not hold two numbers",
            ),
            (text.replacen("    area : ", "    size : ", 1), "area"),
        ] {
            let e = format!(
                "{:#}",
                cell_model(&parse(&garbled).unwrap(), "INVx1_ASAP7_75t_R").unwrap_err()
            );
            assert!(e.contains(says), "want '{says}' in: {e}");
        }
    }
}
