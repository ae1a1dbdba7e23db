use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct OutputDef {
    pub pin: String,
    pub function: String,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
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
    /// The run that measured the error: command, date and time.
    pub run: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: Vec<CellDef>,
    #[serde(default)]
    left_out: Vec<LeftOut>,
}

/// The cells left out of the merged library, `[[left_out]]`.
pub fn read_left_out(path: &Path) -> Result<Vec<LeftOut>> {
    Ok(read_file(path)?.left_out)
}

pub fn read_cells(path: &Path) -> Result<Vec<CellDef>> {
    Ok(read_file(path)?.cell)
}

/// Cell kinds from the text of a cells.toml.
pub fn parse_cells(text: &str) -> Result<Vec<CellDef>> {
    Ok(parse_file(text, "cells.toml")?.cell)
}

// errors name the file by its name alone and carry no context of their own, so that the caret
// under a faulty function lines up with the first line of the message
fn read_file(path: &Path) -> Result<CellsFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let label = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_else(|| path.display().to_string());
    parse_file(&text, &label)
}

fn parse_file(text: &str, label: &str) -> Result<CellsFile> {
    let file: CellsFile = toml::from_str(text).map_err(|e| anyhow!("{label}{}", toml_error(text, &e)))?;

    // each kind once
    for (i, cell) in file.cell.iter().enumerate() {
        if let Some(j) = file.cell[i + 1..].iter().position(|c| c.kind == cell.kind) {
            bail!("{label}: cell {} is defined twice, entries {} and {}", cell.kind, i + 1, i + j + 2);
        }
    }

    for cell in &file.cell {
        check_cell(cell, label)?;
    }

    // left-out cells
    for (i, entry) in file.left_out.iter().enumerate() {
        if let Some(j) = file.left_out[i + 1..].iter().position(|e| e.cell == entry.cell) {
            bail!("{label}: left_out {} is named twice, entries {} and {}", entry.cell, i + 1, i + j + 2);
        }
        crate::kit::Flavour::of_cell(&entry.cell).map_err(|e| anyhow!("{label}: left_out {}: {e}", entry.cell))?;
        let kind = crate::kit::kind_of(&entry.cell)?;
        let cell = find(&file.cell, kind).map_err(|_| anyhow!("{label}: left_out {}: kind {kind} has no [[cell]]", entry.cell))?;
        if !cell.built {
            bail!("{label}: left_out names {}, whose kind is not built", entry.cell);
        }
        if entry.row.trim().is_empty() || entry.measured.trim().is_empty() || entry.run.trim().is_empty() {
            bail!("{label}: left_out {}: row, measured error and run are required", entry.cell);
        }
    }
    Ok(file)
}

fn check_cell(cell: &CellDef, label: &str) -> Result<()> {
    let kind = &cell.kind;
    if cell.inputs.is_empty() || cell.outputs.is_empty() {
        bail!("{label}: cell {kind} needs inputs and outputs");
    }
    if !(cell.settle_ps_per_ff.is_finite() && cell.settle_ps_per_ff > 0.0) {
        bail!("{label}: cell {kind}: settle_ps_per_ff is {}; it must be a finite number above 0", cell.settle_ps_per_ff);
    }
    if !(cell.load_max_ff.is_finite() && cell.load_max_ff > 0.25) {
        bail!("{label}: cell {kind}: load_max_ff is {}; it must be a finite number above 0.25 fF", cell.load_max_ff);
    }
    if !(cell.unit_load_ff.is_finite() && cell.unit_load_ff > 0.0) {
        bail!("{label}: cell {kind}: unit_load_ff is {}; it must be a finite number above 0 fF", cell.unit_load_ff);
    }

    // pin names once
    let mut pins: Vec<&str> = cell.inputs.iter().map(String::as_str).collect();
    pins.extend(cell.outputs.iter().map(|o| o.pin.as_str()));
    for (i, pin) in pins.iter().enumerate() {
        if pins[i + 1..].contains(pin) {
            bail!("{label}: cell {kind} names pin {pin} twice");
        }
    }

    // functions over the inputs
    for output in &cell.outputs {
        let function = &output.function;
        let prefix = format!("{label}: cell {kind}, output {}: function \"{function}\"", output.pin);
        let fault = match Expr::parse_located(function) {
            Ok(expr) => expr
                .vars()
                .into_iter()
                .find(|v| !cell.inputs.contains(v))
                .map(|v| Fault { at: word_at(function, &v).unwrap_or(0), problem: format!("{v} is not an input") }),
            Err(fault) => Some(fault),
        };
        if let Some(fault) = fault {
            let column = function[..fault.at].chars().count() + 1;
            let caret = prefix.chars().count() - function.chars().count() - 2 + column;
            bail!("{prefix}: {}\n{}^ (column {column})", fault.problem, " ".repeat(caret));
        }
    }
    Ok(())
}

pub fn find<'a>(cells: &'a [CellDef], kind: &str) -> Result<&'a CellDef> {
    cells
        .iter()
        .find(|c| c.kind == kind)
        .ok_or_else(|| anyhow!("cell kind {kind} is not in cells.toml"))
}

/// A Boolean function in Liberty's operators: `!` (not), `*` or `&` (and), `^` (xor), `+` or `|`
/// (or), parentheses, 0 and 1. Liberty's postfix `'` and its space for and are not accepted.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// What is wrong in a function, at a byte of its text.
#[derive(Debug, Clone, PartialEq)]
pub struct Fault {
    pub at: usize,
    pub problem: String,
}

fn is_word(c: u8) -> bool {
    c.is_ascii_alphanumeric() || c == b'_'
}

/// Byte where the word `name` first stands whole in `text`.
fn word_at(text: &str, name: &str) -> Option<usize> {
    let bytes = text.as_bytes();
    let mut i = 0;
    while i < bytes.len() {
        if is_word(bytes[i]) {
            let start = i;
            while i < bytes.len() && is_word(bytes[i]) {
                i += 1;
            }
            if &text[start..i] == name {
                return Some(start);
            }
        } else {
            i += 1;
        }
    }
    None
}

fn quoted(c: char) -> String {
    if c == '\'' {
        "\"'\"".to_string()
    } else {
        format!("'{c}'")
    }
}

// or := xor ('+' xor)*, xor := and ('^' and)*, and := unary ('*' unary)*,
// unary := '!' unary | '(' or ')' | word
struct Parser<'a> {
    text: &'a str,
    at: usize,
}

impl Parser<'_> {
    fn peek(&mut self) -> Option<u8> {
        let bytes = self.text.as_bytes();
        while self.at < bytes.len() && bytes[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
        bytes.get(self.at).copied()
    }

    fn fault(&self, problem: String) -> Fault {
        Fault { at: self.at, problem }
    }

    fn or(&mut self) -> Result<Expr, Fault> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some(b'+') | Some(b'|')) {
            self.at += 1;
            let right = self.xor()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, Fault> {
        let mut left = self.and()?;
        while self.peek() == Some(b'^') {
            self.at += 1;
            let right = self.and()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, Fault> {
        let mut left = self.unary()?;
        while matches!(self.peek(), Some(b'*') | Some(b'&')) {
            self.at += 1;
            let right = self.unary()?;
            left = Expr::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, Fault> {
        match self.peek() {
            None => Err(self.fault("an operand is missing at the end".to_string())),
            Some(b'!') => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(b'(') => {
                let open = self.at;
                self.at += 1;
                let inner = self.or()?;
                match self.peek() {
                    Some(b')') => {
                        self.at += 1;
                        Ok(inner)
                    }
                    None => Err(Fault { at: open, problem: "unclosed '('".to_string() }),
                    Some(_) => Err(self.after_operand()),
                }
            }
            Some(c) if is_word(c) => {
                let start = self.at;
                let bytes = self.text.as_bytes();
                while self.at < bytes.len() && is_word(bytes[self.at]) {
                    self.at += 1;
                }
                Ok(match &self.text[start..self.at] {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    word => Expr::Var(word.to_string()),
                })
            }
            Some(_) => Err(self.fault(format!("unexpected {}", quoted(self.next_char())))),
        }
    }

    fn next_char(&self) -> char {
        self.text[self.at..].chars().next().unwrap_or(' ')
    }

    // the fault at a character that cannot follow an operand
    fn after_operand(&self) -> Fault {
        let c = self.next_char();
        match c {
            '\'' => self.fault("postfix \"'\" is not accepted, write ! before the operand".to_string()),
            ')' => self.fault("unmatched ')'".to_string()),
            '(' | '!' => self.fault(format!("missing operator before {}", quoted(c))),
            _ if c.is_ascii() && is_word(c as u8) => self.fault(format!("missing operator before {}", quoted(c))),
            _ => self.fault(format!("unexpected {}", quoted(c))),
        }
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        Expr::parse_located(text).map_err(|f| {
            anyhow!("function \"{text}\": {} at column {}", f.problem, text[..f.at].chars().count() + 1)
        })
    }

    /// The function, or the fault and the byte it stands at.
    pub fn parse_located(text: &str) -> Result<Expr, Fault> {
        if text.trim().is_empty() {
            return Err(Fault { at: 0, problem: "the function is empty".to_string() });
        }
        let mut parser = Parser { text, at: 0 };
        let expr = parser.or()?;
        if parser.peek().is_some() {
            return Err(parser.after_operand());
        }
        Ok(expr)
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

    /// Variables in order of first appearance.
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

/// Rise or fall, named at the pin that moves.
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

// every assignment of the pins, the first pin the most significant
fn assignments(pins: &[&String]) -> Vec<State> {
    let n = pins.len();
    (0..(1u32 << n))
        .map(|m| pins.iter().enumerate().map(|(i, p)| ((*p).clone(), (m >> (n - 1 - i)) & 1 == 1)).collect())
        .collect()
}

/// All assignments of the inputs other than `pin`.
pub fn side_states(cell: &CellDef, pin: &str) -> Vec<State> {
    let others: Vec<&String> = cell.inputs.iter().filter(|p| p.as_str() != pin).collect();
    assignments(&others)
}

/// All assignments of every input.
pub fn input_states(cell: &CellDef) -> Vec<State> {
    let all: Vec<&String> = cell.inputs.iter().collect();
    assignments(&all)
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
    let mut positive = false;
    let mut negative = false;
    for st in side_states(cell, pin) {
        for r in responses(cell, pin, &st, Edge::Rise)? {
            if r.output == output {
                match r.edge {
                    Some(Edge::Rise) => positive = true,
                    Some(Edge::Fall) => negative = true,
                    None => {}
                }
            }
        }
    }
    Ok(match (positive, negative) {
        (true, false) => Some(Sense::PositiveUnate),
        (false, true) => Some(Sense::NegativeUnate),
        (true, true) => Some(Sense::NonUnate),
        (false, false) => None,
    })
}

/// The side states in which an edge at `pin` moves `output`, in the order of `side_states`.
pub fn output_states(cell: &CellDef, pin: &str, output: &str) -> Result<Vec<State>> {
    let mut out = Vec::new();
    for st in side_states(cell, pin) {
        if responses(cell, pin, &st, Edge::Rise)?.iter().any(|r| r.output == output && r.edge.is_some()) {
            out.push(st);
        }
    }
    Ok(out)
}

/// The sense of `pin` to `output` in one side state, or None where the output holds.
pub fn state_sense(cell: &CellDef, pin: &str, st: &State, output: &str) -> Result<Option<crate::model::Sense>> {
    use crate::model::Sense;
    let r = responses(cell, pin, st, Edge::Rise)?;
    let r = r.iter().find(|r| r.output == output).ok_or_else(|| anyhow!("{}: no output {output}", cell.kind))?;
    Ok(match r.edge {
        Some(Edge::Rise) => Some(Sense::PositiveUnate),
        Some(Edge::Fall) => Some(Sense::NegativeUnate),
        None => None,
    })
}

/// A side state as Liberty's `when` and SDF's `sdf_cond`, pins in the cell's input order: `when`
/// as the kit's shipped Liberty writes it, `(A2 * !B1)`, and `sdf_cond` without the outer
/// parentheses, `A2 & ~B1`. OpenSTA 3.1.0 reads back no SDF COND whose parenthesised expression
/// ends in a plain pin, such as `(~B1 & B2)`, and so leaves that arc unannotated.
pub fn condition(cell: &CellDef, st: &State) -> Result<crate::model::Condition> {
    if st.is_empty() {
        bail!("{}: a condition needs a side input", cell.kind);
    }
    if let Some(p) = st.keys().find(|p| !cell.inputs.contains(p)) {
        bail!("{}: {p} is not an input", cell.kind);
    }
    let pins: Vec<(&String, bool)> = cell.inputs.iter().filter_map(|p| st.get(p).map(|v| (p, *v))).collect();
    let terms = |not: &str| -> Vec<String> { pins.iter().map(|(p, v)| if *v { p.to_string() } else { format!("{not}{p}") }).collect() };
    let when = terms("!");
    let when = if when.len() == 1 { when[0].clone() } else { format!("({})", when.join(" * ")) };
    Ok(crate::model::Condition { when, sdf_cond: terms("~").join(" & ") })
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

/// The least and the greatest of a list; empty or non-finite fails.
pub fn least_and_greatest(values: &[f64]) -> Result<(f64, f64)> {
    Ok((values[argmin(values)?], values[argmax(values)?]))
}

/// A TOML error as " line L, column C: message", on one line.
pub fn toml_error(text: &str, e: &toml::de::Error) -> String {
    let message = e.message().trim().replace('\n', " ");
    match e.span() {
        Some(span) => {
            let before = &text[..span.start.min(text.len())];
            let line = before.matches('\n').count() + 1;
            let column = before.rsplit('\n').next().map_or(0, |l| l.chars().count()) + 1;
            format!(" line {line}, column {column}: {message}")
        }
        None => format!(": {message}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Sense;

    fn cases(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells").join(name)
    }

    fn one_cell(inputs: &str, outputs: &str) -> String {
        format!(
            "[[cell]]\nkind = 'X'\ninputs = [{inputs}]\noutputs = [{outputs}]\nload_max_ff = 32.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n"
        )
    }

    fn cell(inputs: &str, function: &str) -> CellDef {
        parse_cells(&one_cell(inputs, &format!("{{ pin = 'Y', function = '{function}' }}"))).unwrap().remove(0)
    }

    fn nand2() -> CellDef {
        cell("'A', 'B'", "!(A * B)")
    }

    // the error of a one-output cell X with inputs A and B, and the column its caret points at
    fn function_error(function: &str) -> (String, usize) {
        let text = one_cell("'A', 'B'", &format!("{{ pin = 'Y', function = \"{function}\" }}"));
        let message = parse_cells(&text).unwrap_err().to_string();
        let lines: Vec<&str> = message.lines().collect();
        assert_eq!(lines.len(), 2, "{message}");
        let caret = lines[1].find('^').unwrap();
        let start = lines[0].find(&format!("\"{function}\"")).unwrap() + 1;
        assert!(caret >= start, "{message}");
        assert!(lines[1].ends_with(&format!("^ (column {})", caret - start + 1)), "{message}");
        (message, caret - start)
    }

    fn at(function: &str, column: usize) -> char {
        function.chars().nth(column).unwrap()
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
        assert_eq!(sense(&c, "A", "Y").unwrap(), Some(Sense::NegativeUnate));
    }

    #[test]
    fn input_states_count_with_the_first_input_high_last() {
        let states = input_states(&nand2());
        let labels: Vec<String> = states.iter().map(state_label).collect();
        assert_eq!(labels, ["A=0,B=0", "A=0,B=1", "A=1,B=0", "A=1,B=1"]);
        assert_eq!(side_states(&nand2(), "B").iter().map(state_label).collect::<Vec<_>>(), ["A=0", "A=1"]);
    }

    #[test]
    fn edges() {
        assert_eq!(Edge::Rise.other(), Edge::Fall);
        assert_eq!(Edge::Fall.other(), Edge::Rise);
        assert!(!Edge::Rise.start_high());
        assert!(Edge::Fall.start_high());
    }

    #[test]
    fn output_states_and_their_senses() {
        use crate::model::Sense;
        let xnor = cell("'A', 'B'", "!(A ^ B)");
        let st = output_states(&xnor, "A", "Y").unwrap();
        assert_eq!(st.iter().map(state_label).collect::<Vec<_>>(), ["B=0", "B=1"]);
        assert_eq!(state_sense(&xnor, "A", &st[0], "Y").unwrap(), Some(Sense::NegativeUnate));
        assert_eq!(state_sense(&xnor, "A", &st[1], "Y").unwrap(), Some(Sense::PositiveUnate));

        // AOI221 C moves Y while neither pair is high: 3 x 3 states
        let aoi = cell("'A1', 'A2', 'B1', 'B2', 'C'", "!((A1 * A2) + (B1 * B2) + C)");
        let st = output_states(&aoi, "C", "Y").unwrap();
        assert_eq!(st.len(), 9);
        assert_eq!(state_label(&st[0]), "A1=0,A2=0,B1=0,B2=0");
        assert_eq!(output_states(&aoi, "A1", "Y").unwrap().len(), 3);

        // one state, a holding state, a missing output
        assert_eq!(output_states(&nand2(), "A", "Y").unwrap().len(), 1);
        let held: State = [("B".to_string(), false)].into_iter().collect();
        assert_eq!(state_sense(&nand2(), "A", &held, "Y").unwrap(), None);
        assert!(state_sense(&nand2(), "A", &held, "Z").is_err());
    }

    #[test]
    fn condition_follows_the_input_order_and_the_kit_form() {
        let state = |v: &[(&str, bool)]| -> State { v.iter().map(|(p, b)| (p.to_string(), *b)).collect() };
        let xnor = cell("'A', 'B'", "!(A ^ B)");
        let c = condition(&xnor, &state(&[("B", false)])).unwrap();
        assert_eq!((c.when.as_str(), c.sdf_cond.as_str()), ("!B", "~B"));
        let c = condition(&xnor, &state(&[("B", true)])).unwrap();
        assert_eq!((c.when.as_str(), c.sdf_cond.as_str()), ("B", "B"));

        let aoi = cell("'A1', 'A2', 'B1', 'B2', 'C'", "!((A1 * A2) + (B1 * B2) + C)");
        let c = condition(&aoi, &state(&[("A2", true), ("B1", true), ("B2", false), ("C", false)])).unwrap();
        assert_eq!(c.when, "(A2 * B1 * !B2 * !C)");
        assert_eq!(c.sdf_cond, "A2 & B1 & ~B2 & ~C");

        // the cell's order, not the state's: B before A
        let ba = cell("'C', 'B', 'A'", "!(A * B * C)");
        let c = condition(&ba, &state(&[("A", true), ("B", false)])).unwrap();
        assert_eq!(c.when, "(!B * A)");

        assert!(condition(&xnor, &State::new()).is_err());
        assert!(condition(&xnor, &state(&[("Q", true)])).is_err());
    }

    #[test]
    fn sense_both_orders() {
        // the rising state comes first (xor: B=0) or last (xnor: B=1)
        assert_eq!(sense(&cell("'A', 'B'", "A ^ B"), "A", "Y").unwrap(), Some(Sense::NonUnate));
        assert_eq!(sense(&cell("'A', 'B'", "!(A ^ B)"), "A", "Y").unwrap(), Some(Sense::NonUnate));

        // the one sensitizing state comes first (B=0) or last (B=1)
        assert_eq!(sense(&cell("'A', 'B'", "A * !B"), "A", "Y").unwrap(), Some(Sense::PositiveUnate));
        assert_eq!(sense(&cell("'A', 'B'", "A * B"), "A", "Y").unwrap(), Some(Sense::PositiveUnate));
        assert_eq!(sense(&cell("'A', 'B'", "!A + B"), "A", "Y").unwrap(), Some(Sense::NegativeUnate));
        assert_eq!(sense(&cell("'A', 'B'", "!(A + B)"), "A", "Y").unwrap(), Some(Sense::NegativeUnate));

        // no sensitizing state
        assert_eq!(sense(&cell("'A', 'B'", "B"), "A", "Y").unwrap(), None);

        // the output named, first or second
        let fa = parse_cells(&one_cell(
            "'A', 'B', 'CI'",
            "{ pin = 'CON', function = '!((A * B) + (B * CI) + (A * CI))' }, { pin = 'SN', function = '!(A ^ B ^ CI)' }",
        ))
        .unwrap()
        .remove(0);
        assert_eq!(sense(&fa, "A", "CON").unwrap(), Some(Sense::NegativeUnate));
        assert_eq!(sense(&fa, "A", "SN").unwrap(), Some(Sense::NonUnate));
        let swapped = parse_cells(&one_cell(
            "'A', 'B', 'CI'",
            "{ pin = 'SN', function = '!(A ^ B ^ CI)' }, { pin = 'CON', function = '!((A * B) + (B * CI) + (A * CI))' }",
        ))
        .unwrap()
        .remove(0);
        assert_eq!(sense(&swapped, "A", "CON").unwrap(), Some(Sense::NegativeUnate));
        assert_eq!(sense(&swapped, "A", "SN").unwrap(), Some(Sense::NonUnate));
    }

    #[test]
    fn toml_errors_name_line_and_column_on_one_line() {
        let text = "[[cell]]\nkind = 'INVx1'\ninputs = ['A'\n";
        let e = toml::from_str::<toml::Value>(text).unwrap_err();
        let m = toml_error(text, &e);
        assert!(m.starts_with(" line 4, column 1: "), "{m}");
        assert!(!m.contains('\n'), "{m}");
        let e = parse_cells("[[cell]]\nkind = 'INVx1'\n").unwrap_err().to_string();
        assert!(e.starts_with("cells.toml line 1, column 1: missing field `inputs`"), "{e}");
    }

    #[test]
    fn garbled_cells_fail() {
        assert!(Expr::parse("!(A * B").is_err());
        assert!(Expr::parse("A * * B").is_err());
        assert!(Expr::parse("A B").is_err());
        assert!(Expr::parse("").is_err());
        let unknown_key = "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{pin='Y',function='!A'}]\nload_max_ff=32.0\nunit_load_ff=1.0\nsettle_ps_per_ff=60.0\nbuilt=false\ncolour=1\n";
        assert!(parse_cells(unknown_key).is_err());
        let twice = one_cell("'A', 'A'", "{ pin = 'Y', function = '!A' }");
        assert!(parse_cells(&twice).unwrap_err().to_string().contains("names pin A twice"));
        let output_as_input = one_cell("'A', 'Y'", "{ pin = 'Y', function = '!A' }");
        assert!(parse_cells(&output_as_input).unwrap_err().to_string().contains("names pin Y twice"));
    }

    #[test]
    fn load_axis_limit() {
        let text = |load: &str| one_cell("'A'", "{ pin = 'Y', function = '!A' }").replace("load_max_ff = 32.0", &format!("load_max_ff = {load}"));
        assert!(parse_cells(&text("0.25")).is_err());
        parse_cells(&text("0.2500001")).unwrap();
        assert!(parse_cells(&text("inf")).unwrap_err().to_string().contains("load_max_ff is inf"));
    }

    #[test]
    fn unit_load_and_settling_are_finite_and_positive_each_named_alone() {
        let cell = one_cell("'A'", "{ pin = 'Y', function = '!A' }");
        for bad in ["0.0", "-1.0", "inf", "nan"] {
            let e = parse_cells(&cell.replace("unit_load_ff = 1.0", &format!("unit_load_ff = {bad}"))).unwrap_err().to_string();
            assert!(e.contains("unit_load_ff is") && !e.contains("load_max_ff"), "{e}");
            let e = parse_cells(&cell.replace("settle_ps_per_ff = 60.0", &format!("settle_ps_per_ff = {bad}"))).unwrap_err().to_string();
            assert!(e.contains("settle_ps_per_ff is"), "{e}");
        }
        parse_cells(&cell.replace("unit_load_ff = 1.0", "unit_load_ff = 1e-6")).unwrap();
    }

    #[test]
    fn a_kind_twice_names_both_entries() {
        let message = read_cells(&cases("kind-twice.toml")).unwrap_err().to_string();
        assert_eq!(message, "kind-twice.toml: cell NAND2xp33 is defined twice, entries 1 and 4");
    }

    #[test]
    fn function_faults_point_at_their_character() {
        let (message, column) = function_error("A ~ B");
        assert!(message.starts_with("cells.toml: cell X, output Y: function \"A ~ B\": unexpected '~'\n"), "{message}");
        assert_eq!(at("A ~ B", column), '~');
        assert!(message.ends_with("^ (column 3)"), "{message}");

        let (message, column) = function_error("~A");
        assert!(message.contains("unexpected '~'"), "{message}");
        assert_eq!(column, 0);

        let (message, column) = function_error("A' * B");
        assert!(message.contains("postfix \"'\""), "{message}");
        assert_eq!(at("A' * B", column), '\'');

        let (message, column) = function_error("A * B'");
        assert!(message.contains("postfix \"'\""), "{message}");
        assert_eq!(column, 5);

        let (message, column) = function_error("!(A B)");
        assert!(message.contains("missing operator before 'B'"), "{message}");
        assert_eq!(column, 4);

        let (message, column) = function_error("(A)(B)");
        assert!(message.contains("missing operator before '('"), "{message}");
        assert_eq!(column, 3);

        let (message, column) = function_error("A * !Q");
        assert!(message.contains("Q is not an input"), "{message}");
        assert_eq!(at("A * !Q", column), 'Q');

        // a pin whose name holds an input's name stands whole
        let (message, column) = function_error("A * AB");
        assert!(message.contains("AB is not an input"), "{message}");
        assert_eq!(column, 4);

        let (message, column) = function_error("A * (B + !(A * B)");
        assert!(message.contains("unclosed '('"), "{message}");
        assert_eq!(column, 4);

        let (message, column) = function_error("A * B)");
        assert!(message.contains("unmatched ')'"), "{message}");
        assert_eq!(column, 5);

        let (message, column) = function_error("A * * B");
        assert!(message.contains("unexpected '*'"), "{message}");
        assert_eq!(column, 4);

        let (message, column) = function_error("A *");
        assert!(message.contains("missing at the end"), "{message}");
        assert_eq!(column, 3);

        let (message, column) = function_error(" ");
        assert!(message.contains("the function is empty"), "{message}");
        assert_eq!(column, 0);
    }

    #[test]
    fn function_columns_count_characters() {
        let (message, column) = function_error("A ¬ B");
        assert!(message.contains("unexpected '¬'"), "{message}");
        assert_eq!(at("A ¬ B", column), '¬');
        let (_, column) = function_error("¬A * B ~");
        assert_eq!(column, 0);
    }

    #[test]
    fn left_out_reads_the_project_file() {
        let left = read_left_out(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml"))).unwrap();
        assert_eq!(left.len(), 8);
    }

    #[test]
    fn left_out_missing_or_garbled_fails() {
        let message = format!("{:#}", read_left_out(&cases("no-such-file.toml")).unwrap_err());
        assert!(message.contains("reading") && message.contains("no-such-file.toml"), "{message}");
        for (file, says) in [
            ("garbled.toml", "garbled.toml line 23, column 11: invalid table header"),
            ("left-out-no-kind.toml", "kind NOR2xp33 has no [[cell]]"),
            ("left-out-not-built.toml", "whose kind is not built"),
            ("left-out-no-row.toml", "row, measured error and run are required"),
            ("left-out-no-run.toml", "row, measured error and run are required"),
            ("left-out-no-measured.toml", "missing field `measured`"),
            ("left-out-twice.toml", "left_out INVx1_ASAP7_75t_SL is named twice, entries 1 and 2"),
            ("left-out-not-asap7.toml", "is not an ASAP7 7.5-track name"),
            ("left-out-flavour.toml", "unknown flavour 'XL'"),
        ] {
            let message = format!("{:#}", read_left_out(&cases(file)).unwrap_err());
            assert!(message.contains(says), "{file}: {message}");
        }
    }

    #[test]
    fn least_and_greatest_in_both_orders() {
        assert_eq!(least_and_greatest(&[0.31, 0.27, 0.35]).unwrap(), (0.27, 0.35));
        assert_eq!(least_and_greatest(&[0.35, 0.27, 0.31]).unwrap(), (0.27, 0.35));
        assert_eq!(least_and_greatest(&[0.3]).unwrap(), (0.3, 0.3));
        assert!(least_and_greatest(&[]).is_err());
        assert!(least_and_greatest(&[0.3, f64::NAN]).is_err());
    }

    #[test]
    fn pickers_both_orders() {
        assert_eq!(argmax(&[1.0, 2.0]).unwrap(), 1);
        assert_eq!(argmax(&[2.0, 1.0]).unwrap(), 0);
        assert_eq!(argmin(&[1.0, 2.0]).unwrap(), 0);
        assert_eq!(argmin(&[2.0, 1.0]).unwrap(), 1);

        // the extreme inside, and below zero
        assert_eq!(argmax(&[-3.0, -1.0, -2.0]).unwrap(), 1);
        assert_eq!(argmin(&[-1.0, -3.0, -2.0]).unwrap(), 1);

        // the first of a tie
        assert_eq!(argmax(&[1.0, 2.0, 2.0]).unwrap(), 1);
        assert_eq!(argmin(&[2.0, 1.0, 1.0]).unwrap(), 1);

        // one unit in the last place apart
        let up = f64::from_bits(1.0f64.to_bits() + 1);
        assert_eq!(argmax(&[1.0, up]).unwrap(), 1);
        assert_eq!(argmax(&[up, 1.0]).unwrap(), 0);
        assert_eq!(argmin(&[1.0, up]).unwrap(), 0);
        assert_eq!(argmin(&[up, 1.0]).unwrap(), 1);

        assert!(argmax(&[]).is_err());
        assert!(argmin(&[]).is_err());
        assert!(argmax(&[1.0, f64::NAN]).is_err());
        assert!(argmin(&[f64::INFINITY, 1.0]).is_err());
    }
}
