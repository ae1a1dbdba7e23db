use crate::cells::Edge;
use crate::liberty::model::pair;
use crate::liberty::{header, reader};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeSet;

/// The written capacitances of one input pin, in fF.
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenPin {
    pub cell: String,
    pub pin: String,
    pub capacitance: f64,
    pub rise: f64,
    pub fall: f64,
    pub rise_range: (f64, f64),
    pub fall_range: (f64, f64),
}

impl WrittenPin {
    pub fn value(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }

    pub fn range(&self, e: Edge) -> (f64, f64) {
        match e {
            Edge::Rise => self.rise_range,
            Edge::Fall => self.fall_range,
        }
    }
}

/// The input pins of a written library, capacitances converted to fF.
pub fn written_pins(lib: &reader::Group) -> Result<Vec<WrittenPin>> {
    let h = header::header_of(lib)?;
    let k = h.cap_unit_ff()?;
    let mut out = Vec::new();
    for c in lib.groups_of("cell") {
        let cell = c.args.first().ok_or_else(|| anyhow!("a cell group has no name"))?.clone();
        for p in c.groups_of("pin") {
            if p.str("direction")? != "input" {
                continue;
            }
            let (rise_low, rise_high) = pair(p, "rise_capacitance_range", k)?;
            let (fall_low, fall_high) = pair(p, "fall_capacitance_range", k)?;
            out.push(WrittenPin {
                cell: cell.clone(),
                pin: p.args.first().ok_or_else(|| anyhow!("{cell}: a pin has no name"))?.clone(),
                capacitance: k * p.num("capacitance")?,
                rise: k * p.num("rise_capacitance")?,
                fall: k * p.num("fall_capacitance")?,
                rise_range: (rise_low, rise_high),
                fall_range: (fall_low, fall_high),
            });
        }
    }
    if out.is_empty() {
        bail!("library {} holds no input pin", h.library);
    }
    Ok(out)
}

/// The names of a library's cells; a cell without a single name, a name twice or no cell fails.
pub fn cell_names(lib: &reader::Group) -> Result<BTreeSet<String>> {
    let mut out = BTreeSet::new();
    for c in lib.groups_of("cell") {
        let [name] = c.args.as_slice() else { bail!("{}: cell group without a single name", lib.title()) };
        if !out.insert(name.clone()) {
            bail!("{}: cell {name} is defined twice", lib.title());
        }
    }
    if out.is_empty() {
        bail!("{}: no cell", lib.title());
    }
    Ok(out)
}

/// The merged library holds exactly the cells it should (cells.toml: built, not left out).
pub fn same_cells(lib: &reader::Group, want: &[String]) -> Result<()> {
    let have = cell_names(lib)?;
    for w in want {
        if !have.contains(w) {
            bail!("{} lacks {w}", lib.title());
        }
    }
    for h in &have {
        if !want.contains(h) {
            bail!("{} holds {h}, which cells.toml leaves out or does not build", lib.title());
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO_PINS: &str = include_str!("../../tests/cases/verify/two_pins.lib");

    #[test]
    fn written_pins_read_and_garble_fails() {
        let g = reader::parse(TWO_PINS).unwrap();
        let p = written_pins(&g).unwrap();
        assert_eq!(p.len(), 1);
        assert_eq!(p[0].rise_range, (0.2, 0.25));
        assert_eq!((p[0].value(Edge::Rise), p[0].value(Edge::Fall)), (0.25, 0.28));
        assert_eq!(p[0].range(Edge::Fall), (0.27, 0.28));
        let bad = TWO_PINS.replace("rise_capacitance_range (0.2, 0.25);", "rise_capacitance_range (0.2);");
        assert!(written_pins(&reader::parse(&bad).unwrap()).is_err());
        let missing = TWO_PINS.replace("fall_capacitance : 0.28;", "");
        assert!(written_pins(&reader::parse(&missing).unwrap()).is_err());
    }

    #[test]
    fn same_cells_fails_either_way_round() {
        let g = reader::parse(TWO_PINS).unwrap();
        let list = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        assert!(same_cells(&g, &list(&["TESTINV"])).is_ok());
        // a listed cell the library lacks
        let e = same_cells(&g, &list(&["TESTINV", "TESTNAND"])).unwrap_err();
        assert!(e.to_string().contains("lacks TESTNAND"), "{e:#}");
        // a cell of the library the list leaves out
        let e = same_cells(&g, &list(&[])).unwrap_err();
        assert!(e.to_string().contains("holds TESTINV"), "{e:#}");
        let e = same_cells(&g, &list(&["TESTNAND"])).unwrap_err();
        assert!(e.to_string().contains("TESTNAND"), "{e:#}");
    }

    #[test]
    fn garbled_cell_list_fails() {
        let cell = TWO_PINS.find("  cell (TESTINV)").unwrap();
        let body = &TWO_PINS[cell..TWO_PINS.rfind('}').unwrap()];
        let twice = format!("{}{body}}}\n", &TWO_PINS[..TWO_PINS.rfind('}').unwrap()]);
        let e = same_cells(&reader::parse(&twice).unwrap(), &["TESTINV".to_string()]).unwrap_err();
        assert!(e.to_string().contains("defined twice"), "{e:#}");
        let nameless = TWO_PINS.replace("cell (TESTINV)", "cell ()");
        assert!(same_cells(&reader::parse(&nameless).unwrap(), &["TESTINV".to_string()]).is_err());
        let none = format!("{}}}\n", &TWO_PINS[..cell]);
        assert!(cell_names(&reader::parse(&none).unwrap()).unwrap_err().to_string().contains("no cell"));
    }
}
