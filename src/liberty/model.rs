//! Read a cell that `write_library` wrote back into a CellModel (times ps, capacitances fF), so
//! that one part of it can be characterised again while the rest is kept as committed.

use super::header::header_of;
use super::reader::Group;
use crate::model::{CellModel, InputPin, OutputPin, Sense, Table, Timing};
use anyhow::{anyhow, bail, Context, Result};

fn table(g: &Group, kind: &str, tps: f64, cff: f64) -> Result<Table> {
    let mut it = g.groups_of(kind);
    let t = it.next().ok_or_else(|| anyhow!("{}: no {kind}", g.title()))?;
    if it.next().is_some() {
        bail!("{}: {kind} given twice", g.title());
    }
    let one = |name: &str| -> Result<Vec<f64>> {
        let v = t.complex(name).ok_or_else(|| anyhow!("{}: {kind} has no {name}", g.title()))?;
        match v {
            [x] => x.nums(),
            _ => bail!("{}: {kind} {name} is not one list", g.title()),
        }
    };
    let index_1: Vec<f64> = one("index_1")?.iter().map(|x| x * tps).collect();
    let index_2: Vec<f64> = one("index_2")?.iter().map(|x| x * cff).collect();
    let rows = t.complex("values").ok_or_else(|| anyhow!("{}: {kind} has no values", g.title()))?;
    let mut values = Vec::new();
    for r in rows {
        let row: Vec<f64> = r.nums()?.iter().map(|x| x * tps).collect();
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

fn pair(g: &Group, name: &str, k: f64) -> Result<(f64, f64)> {
    let v = g.complex(name).ok_or_else(|| anyhow!("{}: no {name}", g.title()))?;
    match v {
        [a, b] => Ok((
            k * a.as_num().ok_or_else(|| anyhow!("{}: {name} is not numeric", g.title()))?,
            k * b.as_num().ok_or_else(|| anyhow!("{}: {name} is not numeric", g.title()))?,
        )),
        _ => bail!("{}: {name} does not hold two numbers", g.title()),
    }
}

/// The CellModel of `cell` in a library written by this project.
pub fn cell_model(lib: &Group, cell: &str) -> Result<CellModel> {
    let h = header_of(lib)?;
    let (tps, cff) = (h.time_unit_ps()?, h.cap_unit_ff()?);
    let c = lib.group("cell", cell).ok_or_else(|| anyhow!("{}: no cell {cell}", lib.title()))?;
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for p in c.groups_of("pin") {
        let name = p.args.first().ok_or_else(|| anyhow!("{cell}: a pin has no name"))?.clone();
        match p.str("direction")? {
            "input" => inputs.push(InputPin {
                name,
                capacitance_ff: cff * p.num("capacitance")?,
                rise_capacitance_ff: cff * p.num("rise_capacitance")?,
                fall_capacitance_ff: cff * p.num("fall_capacitance")?,
                rise_capacitance_range_ff: pair(p, "rise_capacitance_range", cff)?,
                fall_capacitance_range_ff: pair(p, "fall_capacitance_range", cff)?,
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
                    timings.push(Timing {
                        related_pin: t.str("related_pin")?.to_string(),
                        timing_sense: sense,
                        cell_rise: table(t, "cell_rise", tps, cff)?,
                        cell_fall: table(t, "cell_fall", tps, cff)?,
                        rise_transition: table(t, "rise_transition", tps, cff)?,
                        fall_transition: table(t, "fall_transition", tps, cff)?,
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

    #[test]
    fn written_cell_reads_back_whole() {
        // the committed INVx1_R file: every number back within the written digits
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/lib/tt/cells/INVx1_ASAP7_75t_R.lib")).unwrap();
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
        let again = crate::liberty::writer::write_library("x", &h, &[m.clone()], &[]).unwrap();
        let m2 = cell_model(&parse(&again).unwrap(), "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(m, m2);
        // a garbled table fails
        let at = text.find("cell_rise (").unwrap();
        let bad = format!("{}{}", &text[..at], text[at..].replacen("index_2 (\"0.25,", "index_2 (\"0.25, 0.3,", 1));
        assert!(cell_model(&parse(&bad).unwrap(), "INVx1_ASAP7_75t_R").is_err());
        assert!(cell_model(&lib, "NAND2xp33_ASAP7_75t_R").is_err());
    }
}
