//! Cell kinds (cells.toml): functions, arcs, unateness, side states (architecture, section 5.5).

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputDef {
    pub pin: String,
    pub function: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDef {
    pub kind: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputDef>,
    pub load_max_ff: f64,
    pub unit_load_ff: f64,
    /// Settling room of an arc transient per fF of output load (sim::stop_ps), chosen per cell; a
    /// measure that does not finish inside it fails the run.
    pub settle_ps_per_ff: f64,
    pub built: bool,
}

/// A characterised cell whose model misses an accuracy row: it is kept in lib/tt/cells/ but left
/// out of the merged library, and stands on signoff/pending by name with its measured error.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub cell: String,
    pub row: String,
    pub measured: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: Vec<CellDef>,
    #[serde(default)]
    left_out: Vec<LeftOut>,
}

/// The cells left out of the merged library (cells.toml, [[left_out]]).
pub fn read_left_out(path: &Path) -> Result<Vec<LeftOut>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let f: CellsFile = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
    for l in &f.left_out {
        let kind = crate::kit::kind_of(&l.cell)?;
        let c = find(&f.cell, kind)?;
        if !c.built {
            bail!("left_out names {}, whose kind is not built", l.cell);
        }
        if l.row.is_empty() || l.measured.is_empty() {
            bail!("left_out {}: row and measured error are required", l.cell);
        }
    }
    Ok(f.left_out)
}

pub fn read_cells(path: &Path) -> Result<Vec<CellDef>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_cells(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_cells(text: &str) -> Result<Vec<CellDef>> {
    let f: CellsFile = toml::from_str(text)?;
    for c in &f.cell {
        if c.inputs.is_empty() || c.outputs.is_empty() {
            bail!("cell {} needs inputs and outputs", c.kind);
        }
        if !(c.settle_ps_per_ff > 0.0) {
            bail!("cell {}: settle_ps_per_ff must be positive", c.kind);
        }
        if !(c.load_max_ff > 0.25 && c.unit_load_ff > 0.0) {
            bail!("cell {}: load_max_ff must exceed 0.25 and unit_load_ff be positive", c.kind);
        }
        for o in &c.outputs {
            let e = Expr::parse(&o.function).with_context(|| format!("function of {}.{}", c.kind, o.pin))?;
            for v in e.vars() {
                if !c.inputs.contains(&v) {
                    bail!("function of {}.{} names '{}', which is not an input", c.kind, o.pin, v);
                }
            }
        }
    }
    Ok(f.cell)
}

pub fn find<'a>(cells: &'a [CellDef], kind: &str) -> Result<&'a CellDef> {
    cells
        .iter()
        .find(|c| c.kind == kind)
        .ok_or_else(|| anyhow!("cell kind {kind} is not in cells.toml"))
}

/// A Boolean function in Liberty's operators.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct P<'a> {
    s: &'a [u8],
    i: usize,
}

impl<'a> P<'a> {
    fn ws(&mut self) {
        while self.i < self.s.len() && self.s[self.i].is_ascii_whitespace() {
            self.i += 1;
        }
    }
    fn peek(&mut self) -> Option<u8> {
        self.ws();
        self.s.get(self.i).copied()
    }
    // or := xor ('+' xor)* ; xor := and ('^' and)* ; and := un ('*' un)* ; un := '!' un | atom
    fn or(&mut self) -> Result<Expr> {
        let mut l = self.xor()?;
        while matches!(self.peek(), Some(b'+') | Some(b'|')) {
            self.i += 1;
            let r = self.xor()?;
            l = Expr::Or(Box::new(l), Box::new(r));
        }
        Ok(l)
    }
    fn xor(&mut self) -> Result<Expr> {
        let mut l = self.and()?;
        while self.peek() == Some(b'^') {
            self.i += 1;
            let r = self.and()?;
            l = Expr::Xor(Box::new(l), Box::new(r));
        }
        Ok(l)
    }
    fn and(&mut self) -> Result<Expr> {
        let mut l = self.un()?;
        while matches!(self.peek(), Some(b'*') | Some(b'&')) {
            self.i += 1;
            let r = self.un()?;
            l = Expr::And(Box::new(l), Box::new(r));
        }
        Ok(l)
    }
    fn un(&mut self) -> Result<Expr> {
        match self.peek() {
            Some(b'!') => {
                self.i += 1;
                Ok(Expr::Not(Box::new(self.un()?)))
            }
            Some(b'(') => {
                self.i += 1;
                let e = self.or()?;
                if self.peek() != Some(b')') {
                    bail!("missing ')' at {}", self.i);
                }
                self.i += 1;
                Ok(e)
            }
            Some(c) if c.is_ascii_alphanumeric() || c == b'_' => {
                let st = self.i;
                while self.i < self.s.len() && (self.s[self.i].is_ascii_alphanumeric() || self.s[self.i] == b'_') {
                    self.i += 1;
                }
                let w = std::str::from_utf8(&self.s[st..self.i])?;
                Ok(match w {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ => Expr::Var(w.to_string()),
                })
            }
            other => bail!("unexpected {:?} at {}", other.map(|c| c as char), self.i),
        }
    }
}

impl Expr {
    pub fn parse(s: &str) -> Result<Expr> {
        let mut p = P { s: s.as_bytes(), i: 0 };
        let e = p.or()?;
        if p.peek().is_some() {
            bail!("trailing text at {} in '{s}'", p.i);
        }
        Ok(e)
    }
    pub fn eval(&self, v: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Var(n) => *v.get(n).ok_or_else(|| anyhow!("no value for {n}"))?,
            Expr::Const(b) => *b,
            Expr::Not(a) => !a.eval(v)?,
            Expr::And(a, b) => a.eval(v)? && b.eval(v)?,
            Expr::Or(a, b) => a.eval(v)? || b.eval(v)?,
            Expr::Xor(a, b) => a.eval(v)? ^ b.eval(v)?,
        })
    }
    pub fn vars(&self) -> Vec<String> {
        let mut out = Vec::new();
        fn walk(e: &Expr, out: &mut Vec<String>) {
            match e {
                Expr::Var(n) => {
                    if !out.contains(n) {
                        out.push(n.clone())
                    }
                }
                Expr::Const(_) => {}
                Expr::Not(a) => walk(a, out),
                Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out)
                }
            }
        }
        walk(self, &mut out);
        out
    }
}

/// Rise or fall, named at the pin that moves (DR-8).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

pub const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
    /// Level before the edge (true = VDD).
    pub fn start_high(self) -> bool {
        self == Edge::Fall
    }
}

/// An assignment of the side inputs of a pin, in input order.
pub type State = BTreeMap<String, bool>;

pub fn state_label(st: &State) -> String {
    if st.is_empty() {
        return "-".to_string();
    }
    st.iter().map(|(k, v)| format!("{k}={}", *v as u8)).collect::<Vec<_>>().join(",")
}

/// All assignments of the inputs other than `pin`.
pub fn side_states(cell: &CellDef, pin: &str) -> Vec<State> {
    let others: Vec<&String> = cell.inputs.iter().filter(|p| p.as_str() != pin).collect();
    let n = others.len();
    (0..(1u32 << n))
        .map(|m| {
            others
                .iter()
                .enumerate()
                .map(|(i, p)| ((*p).clone(), (m >> (n - 1 - i)) & 1 == 1))
                .collect()
        })
        .collect()
}

/// One output's response to an edge at a pin, in a side state.
#[derive(Debug, Clone, PartialEq)]
pub struct Response {
    pub output: String,
    /// Output edge, or None when the output holds.
    pub edge: Option<Edge>,
}

pub fn responses(cell: &CellDef, pin: &str, st: &State, edge: Edge) -> Result<Vec<Response>> {
    let mut out = Vec::new();
    for o in &cell.outputs {
        let f = Expr::parse(&o.function)?;
        let mut v = st.clone();
        v.insert(pin.to_string(), edge.start_high());
        let before = f.eval(&v)?;
        v.insert(pin.to_string(), !edge.start_high());
        let after = f.eval(&v)?;
        let e = match (before, after) {
            (false, true) => Some(Edge::Rise),
            (true, false) => Some(Edge::Fall),
            _ => None,
        };
        out.push(Response { output: o.pin.clone(), edge: e });
    }
    Ok(out)
}

/// A state is sensitizing for a pin when some output toggles with it.
pub fn is_sensitizing(cell: &CellDef, pin: &str, st: &State) -> Result<bool> {
    Ok(responses(cell, pin, st, Edge::Rise)?.iter().any(|r| r.edge.is_some()))
}

/// timing_sense of the arc pin -> output over its sensitizing states; None if no state sensitizes it.
pub fn sense(cell: &CellDef, pin: &str, output: &str) -> Result<Option<crate::model::Sense>> {
    use crate::model::Sense;
    let mut pos = false;
    let mut neg = false;
    for st in side_states(cell, pin) {
        for r in responses(cell, pin, &st, Edge::Rise)? {
            if r.output == output {
                match r.edge {
                    Some(Edge::Rise) => pos = true,
                    Some(Edge::Fall) => neg = true,
                    None => {}
                }
            }
        }
    }
    Ok(match (pos, neg) {
        (true, false) => Some(Sense::PositiveUnate),
        (false, true) => Some(Sense::NegativeUnate),
        (true, true) => Some(Sense::NonUnate),
        (false, false) => None,
    })
}

/// Index of the largest value; the first one on a tie. Errors on an empty list or a non-finite value.
pub fn argmax(v: &[f64]) -> Result<usize> {
    if v.is_empty() {
        bail!("argmax of an empty list");
    }
    let mut best = 0;
    for (i, x) in v.iter().enumerate() {
        if !x.is_finite() {
            bail!("argmax: value {i} is not finite");
        }
        if *x > v[best] {
            best = i;
        }
    }
    Ok(best)
}

/// Index of the smallest value; the first one on a tie.
pub fn argmin(v: &[f64]) -> Result<usize> {
    let neg: Vec<f64> = v.iter().map(|x| -x).collect();
    argmax(&neg)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nand2() -> CellDef {
        parse_cells(
            r#"[[cell]]
kind = "NAND2xp33"
inputs = ["A", "B"]
outputs = [{ pin = "Y", function = "!(A * B)" }]
load_max_ff = 32.0
unit_load_ff = 1.0
settle_ps_per_ff = 60.0
built = true
"#,
        )
        .unwrap()
        .remove(0)
    }

    #[test]
    fn project_cells_file_reads() {
        let cells = read_cells(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml"))).unwrap();
        assert_eq!(cells.len(), 7);
        let pins: usize = cells.iter().map(|c| c.inputs.len()).sum();
        assert_eq!(pins, 17); // 51 input pins over three flavours
        let fa = find(&cells, "FAx1").unwrap();
        // SN is XNOR3: A=1,B=0,CI=0 gives 0.
        let sn = Expr::parse(&fa.outputs[1].function).unwrap();
        let v: State = [("A", true), ("B", false), ("CI", false)].iter().map(|(k, b)| (k.to_string(), *b)).collect();
        assert!(!sn.eval(&v).unwrap());
    }

    #[test]
    fn nand_arcs() {
        let c = nand2();
        let sts = side_states(&c, "A");
        assert_eq!(sts.len(), 2);
        assert!(!is_sensitizing(&c, "A", &sts[0]).unwrap()); // B=0
        assert!(is_sensitizing(&c, "A", &sts[1]).unwrap()); // B=1
        let r = responses(&c, "A", &sts[1], Edge::Rise).unwrap();
        assert_eq!(r[0].edge, Some(Edge::Fall));
        assert_eq!(sense(&c, "A", "Y").unwrap(), Some(crate::model::Sense::NegativeUnate));
    }

    #[test]
    fn xor_is_non_unate() {
        let c = parse_cells(
            "[[cell]]\nkind='X'\ninputs=['A','B']\noutputs=[{pin='Y',function='!(A ^ B)'}]\nload_max_ff=32.0\nunit_load_ff=1.0\nsettle_ps_per_ff=60.0\nbuilt=false\n",
        )
        .unwrap()
        .remove(0);
        assert_eq!(sense(&c, "A", "Y").unwrap(), Some(crate::model::Sense::NonUnate));
    }

    #[test]
    fn garbled_cells_fail() {
        assert!(Expr::parse("!(A * B").is_err());
        assert!(Expr::parse("A * * B").is_err());
        assert!(Expr::parse("A B").is_err());
        let bad_pin = "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{pin='Y',function='!Q'}]\nload_max_ff=32.0\nunit_load_ff=1.0\nsettle_ps_per_ff=60.0\nbuilt=false\n";
        assert!(parse_cells(bad_pin).is_err());
        let unknown_key = "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{pin='Y',function='!A'}]\nload_max_ff=32.0\nunit_load_ff=1.0\nsettle_ps_per_ff=60.0\nbuilt=false\ncolour=1\n";
        assert!(parse_cells(unknown_key).is_err());
        let small_axis = "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{pin='Y',function='!A'}]\nload_max_ff=0.25\nunit_load_ff=1.0\nsettle_ps_per_ff=60.0\nbuilt=false\n";
        assert!(parse_cells(small_axis).is_err());
    }

    #[test]
    fn pickers_both_orders() {
        assert_eq!(argmax(&[1.0, 2.0]).unwrap(), 1);
        assert_eq!(argmax(&[2.0, 1.0]).unwrap(), 0);
        assert_eq!(argmin(&[1.0, 2.0]).unwrap(), 0);
        assert_eq!(argmin(&[2.0, 1.0]).unwrap(), 1);
        assert!(argmax(&[]).is_err());
        assert!(argmax(&[1.0, f64::NAN]).is_err());
    }
}
