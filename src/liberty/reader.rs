//! Liberty reader: a nom parser into a generic tree of groups and attributes, and a
//! serialiser that writes such a tree back as Liberty text (architecture, section 5.11).
//!
//! Grammar read: `name (args) { statements }` groups, `name : value ;` simple attributes,
//! `name (values) ;` complex attributes, C comments, `\` line continuations, quoted strings
//! (which may span lines), numbers and bare words (`table_lookup`, `1ps`). Anything else
//! is an error naming its line.

use anyhow::{anyhow, bail, Result};
use nom::{
    bytes::complete::{tag, take_till, take_until, take_while, take_while1},
    character::complete::char,
    error::{ErrorKind, ParseError},
    Err as NomErr, IResult,
};
use std::io::Read;
use std::path::Path;

/// A Liberty group: `kind (args) { attrs and groups }`.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<Attr>,
    pub groups: Vec<Group>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Attr {
    /// `name : value ;`
    Simple { name: String, value: Value },
    /// `name (v1, v2, ...) ;`
    Complex { name: String, values: Vec<Value> },
}

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Num(f64),
    /// A quoted string, without its quotes.
    Str(String),
    /// A bare word that is not a number, e.g. `table_lookup`, `1ps`, `VDD`.
    Word(String),
}

impl Attr {
    pub fn name(&self) -> &str {
        match self {
            Attr::Simple { name, .. } | Attr::Complex { name, .. } => name,
        }
    }
}

impl Value {
    /// The text of a string or word; a number is refused.
    pub fn text(&self) -> Option<&str> {
        match self {
            Value::Str(s) | Value::Word(s) => Some(s),
            Value::Num(_) => None,
        }
    }

    /// A number, or a quoted string holding exactly one number.
    pub fn as_num(&self) -> Option<f64> {
        match self {
            Value::Num(x) => Some(*x),
            Value::Str(s) => parse_number(s.trim()),
            Value::Word(_) => None,
        }
    }

    /// The numbers of a quoted list such as "5, 10, 20" (or of a single number).
    pub fn nums(&self) -> Result<Vec<f64>> {
        match self {
            Value::Num(x) => Ok(vec![*x]),
            Value::Str(s) => num_list(s),
            Value::Word(w) => bail!("'{w}' is not a list of numbers"),
        }
    }
}

/// Parse "5, 10, 20" into numbers; any item that is not a finite number is an error.
pub fn num_list(s: &str) -> Result<Vec<f64>> {
    let t = s.trim();
    if t.is_empty() {
        bail!("empty list of numbers");
    }
    t.split(',')
        .map(|item| {
            let item = item.trim();
            parse_number(item).ok_or_else(|| anyhow!("'{item}' is not a number (in \"{s}\")"))
        })
        .collect()
}

/// A finite number written as Liberty writes numbers; `inf`, `nan` and words are refused.
fn parse_number(tok: &str) -> Option<f64> {
    let first = tok.chars().next()?;
    if !(first.is_ascii_digit() || first == '.' || first == '-' || first == '+') {
        return None;
    }
    if tok
        .bytes()
        .any(|b| !(b.is_ascii_digit() || b"+-.eE".contains(&b)))
    {
        return None;
    }
    tok.parse::<f64>().ok().filter(|x| x.is_finite())
}

impl Group {
    /// The first child group of this kind whose first argument is `arg`.
    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|g| g.kind == kind && g.args.first().map(String::as_str) == Some(arg))
    }

    /// Every child group of this kind, in file order.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    /// The value of the first simple attribute of this name.
    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.attrs.iter().find_map(|a| match a {
            Attr::Simple { name: n, value } if n == name => Some(value),
            _ => None,
        })
    }

    /// The values of the first complex attribute of this name.
    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.attrs.iter().find_map(|a| match a {
            Attr::Complex { name: n, values } if n == name => Some(values.as_slice()),
            _ => None,
        })
    }

    /// Every complex attribute of this name (e.g. each `voltage_map`).
    pub fn complexes<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a [Value]> + 'a {
        self.attrs.iter().filter_map(move |a| match a {
            Attr::Complex { name: n, values } if n == name => Some(values.as_slice()),
            _ => None,
        })
    }

    /// `kind (args)`, for messages.
    pub fn title(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    /// A simple numeric attribute; missing or not a number is an error naming it.
    pub fn num(&self, name: &str) -> Result<f64> {
        match self.simple(name) {
            None => bail!("{}: attribute '{name}' is missing", self.title()),
            Some(v) => v.as_num().ok_or_else(|| {
                anyhow!(
                    "{}: attribute '{name}' is not a number: {}",
                    self.title(),
                    show_value(v)
                )
            }),
        }
    }

    /// A simple attribute holding text (quoted or a bare word); missing or a number is an error.
    pub fn str(&self, name: &str) -> Result<&str> {
        match self.simple(name) {
            None => bail!("{}: attribute '{name}' is missing", self.title()),
            Some(v) => v.text().ok_or_else(|| {
                anyhow!(
                    "{}: attribute '{name}' is a number ({}), not text",
                    self.title(),
                    show_value(v)
                )
            }),
        }
    }
}

// ---------------------------------------------------------------- parser

/// A parse error: where (the rest of the input) and what.
#[derive(Debug)]
struct PErr<'a> {
    at: &'a str,
    msg: String,
}

impl<'a> ParseError<&'a str> for PErr<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        PErr {
            at: input,
            msg: format!("unexpected text ({kind:?})"),
        }
    }
    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type PR<'a, T> = IResult<&'a str, T, PErr<'a>>;

fn fail<'a, T>(at: &'a str, msg: impl Into<String>) -> PR<'a, T> {
    Err(NomErr::Failure(PErr {
        at,
        msg: msg.into(),
    }))
}

/// A short quote of the text at a position, for messages.
fn near(i: &str) -> String {
    let line = i.lines().next().unwrap_or("").trim();
    if line.is_empty() {
        return "end of line".to_string();
    }
    let mut s: String = line.chars().take(40).collect();
    if line.chars().count() > 40 {
        s.push_str("...");
    }
    format!("'{s}'")
}

/// Skip white space, C comments and `\` line continuations.
fn sp(mut i: &str) -> PR<'_, ()> {
    loop {
        let (r, _) = take_while(|c: char| c.is_ascii_whitespace())(i)?;
        i = r;
        if let Ok((r, _)) = tag::<_, _, PErr>("/*")(i) {
            match take_until::<_, _, PErr>("*/")(r) {
                Ok((r, _)) => {
                    i = &r[2..];
                    continue;
                }
                Err(_) => return fail(i, "comment '/*' is not closed"),
            }
        }
        if let Ok((r, _)) = char::<_, PErr>('\\')(i) {
            let (r, _) = take_while(|c: char| c == ' ' || c == '\t' || c == '\r')(r)?;
            if let Ok((r, _)) = char::<_, PErr>('\n')(r) {
                i = r;
                continue;
            }
            return fail(i, "'\\' is not at the end of a line");
        }
        return Ok((i, ()));
    }
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

fn is_word_char(c: char) -> bool {
    !(c.is_whitespace() || matches!(c, ';' | ',' | '(' | ')' | '{' | '}' | '"' | ':' | '\\'))
}

fn name(i: &str) -> PR<'_, &str> {
    match take_while1::<_, _, PErr>(is_name_char)(i) {
        Ok(r) => Ok(r),
        Err(_) => fail(
            i,
            format!("expected an attribute or group name, found {}", near(i)),
        ),
    }
}

/// One value: a quoted string or a bare token. Returns the raw text too (for group args).
fn value(i: &str) -> PR<'_, (&str, Value)> {
    if let Ok((r, _)) = char::<_, PErr>('"')(i) {
        let (r, body) = take_till(|c| c == '"')(r)?;
        return match char::<_, PErr>('"')(r) {
            Ok((r, _)) => Ok((r, (body, Value::Str(body.to_string())))),
            Err(_) => fail(i, "string is not closed"),
        };
    }
    match take_while1::<_, _, PErr>(is_word_char)(i) {
        Ok((r, tok)) => {
            let v = match parse_number(tok) {
                Some(x) => Value::Num(x),
                None => Value::Word(tok.to_string()),
            };
            Ok((r, (tok, v)))
        }
        Err(_) => fail(i, format!("expected a value, found {}", near(i))),
    }
}

/// `( v1 , v2 , ... )` with the '(' already seen at `open`.
fn value_list<'a>(open: &'a str, i: &'a str) -> PR<'a, Vec<(&'a str, Value)>> {
    let mut out = Vec::new();
    let (mut i, _) = sp(i)?;
    if let Ok((r, _)) = char::<_, PErr>(')')(i) {
        return Ok((r, out));
    }
    loop {
        if i.is_empty() {
            return fail(open, "'(' is not closed");
        }
        let (r, v) = value(i)?;
        out.push(v);
        let (r, _) = sp(r)?;
        if let Ok((r, _)) = char::<_, PErr>(',')(r) {
            let (r, _) = sp(r)?;
            i = r;
            continue;
        }
        if let Ok((r, _)) = char::<_, PErr>(')')(r) {
            return Ok((r, out));
        }
        if r.is_empty() {
            return fail(open, "'(' is not closed");
        }
        return fail(
            r,
            format!("expected ',' or ')' in a list, found {}", near(r)),
        );
    }
}

/// The statements of a group body, up to and including its closing '}'.
/// `start` is where the group's name begins (for the unterminated-group message).
fn body<'a>(
    d: Dialect,
    start: &'a str,
    title: &str,
    mut i: &'a str,
) -> PR<'a, (Vec<Attr>, Vec<Group>)> {
    let mut attrs = Vec::new();
    let mut groups = Vec::new();
    loop {
        let (r, _) = sp(i)?;
        i = r;
        if i.is_empty() {
            return fail(
                start,
                format!("group '{title}' is not closed before the end of the text"),
            );
        }
        if let Ok((r, _)) = char::<_, PErr>('}')(i) {
            return Ok((r, (attrs, groups)));
        }
        let stmt = i;
        let (r, n) = name(i)?;
        let (r, _) = sp(r)?;
        if let Ok((r, _)) = char::<_, PErr>(':')(r) {
            let (r, _) = sp(r)?;
            let (r, (_, v)) = value(r)?;
            let (after, _) = take_while(|c: char| c == ' ' || c == '\t' || c == '\r')(r)?;
            let eol = d == Dialect::Shipped && after.starts_with('\n');
            let (r, _) = sp(r)?;
            let semi = char::<_, PErr>(';')(r);
            if eol && semi.is_err() {
                attrs.push(Attr::Simple {
                    name: n.to_string(),
                    value: v,
                });
                i = after;
                continue;
            }
            match semi {
                Ok((r, _)) => {
                    attrs.push(Attr::Simple {
                        name: n.to_string(),
                        value: v,
                    });
                    i = r;
                }
                Err(_) => {
                    return fail(
                        stmt,
                        format!("attribute '{n}' has no ';' (found {})", near(r)),
                    )
                }
            }
        } else if let Ok((r, _)) = char::<_, PErr>('(')(r) {
            let (r, vals) = value_list(r, r)?;
            let (r, _) = sp(r)?;
            if let Ok((r, _)) = char::<_, PErr>(';')(r) {
                attrs.push(Attr::Complex {
                    name: n.to_string(),
                    values: vals.into_iter().map(|(_, v)| v).collect(),
                });
                i = r;
            } else if let Ok((r, _)) = char::<_, PErr>('{')(r) {
                let args: Vec<String> = vals.iter().map(|(raw, _)| raw.to_string()).collect();
                let t = format!("{n} ({})", args.join(", "));
                let (r, (a, g)) = body(d, stmt, &t, r)?;
                groups.push(Group {
                    kind: n.to_string(),
                    args,
                    attrs: a,
                    groups: g,
                });
                i = r;
            } else {
                return fail(
                    stmt,
                    format!(
                        "'{n} (...)' is followed by neither ';' nor '{{' (found {})",
                        near(r)
                    ),
                );
            }
        } else {
            return fail(
                stmt,
                format!(
                    "'{n}' is followed by neither ':' nor '(' (found {})",
                    near(r)
                ),
            );
        }
    }
}

fn library(d: Dialect, text: &str) -> PR<'_, Group> {
    let (i, _) = sp(text)?;
    let start = i;
    let (i, n) = name(i)?;
    if n != "library" {
        return fail(start, format!("expected 'library', found '{n}'"));
    }
    let (i, _) = sp(i)?;
    let i = match char::<_, PErr>('(')(i) {
        Ok((r, _)) => r,
        Err(_) => return fail(i, "expected '(' after 'library'"),
    };
    let (i, vals) = value_list(i, i)?;
    let args: Vec<String> = vals.iter().map(|(raw, _)| raw.to_string()).collect();
    let (i, _) = sp(i)?;
    let i = match char::<_, PErr>('{')(i) {
        Ok((r, _)) => r,
        Err(_) => return fail(i, "expected '{' after 'library (...)'"),
    };
    let title = format!("library ({})", args.join(", "));
    let (i, (attrs, groups)) = body(d, start, &title, i)?;
    let (i, _) = sp(i)?;
    if !i.is_empty() {
        return fail(i, format!("text after the library group: {}", near(i)));
    }
    Ok((
        i,
        Group {
            kind: "library".to_string(),
            args,
            attrs,
            groups,
        },
    ))
}

fn line_of(text: &str, at: &str) -> usize {
    let off = text.len() - at.len();
    text.as_bytes()[..off]
        .iter()
        .filter(|&&b| b == b'\n')
        .count()
        + 1
}

/// Which texts are read.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Dialect {
    /// Every statement ends with ';' (the project's own files and test cases).
    Strict,
    /// As Strict, but a simple attribute may also end at the end of its line: the shipped
    /// INVBUF files write `area : 0.20412` with no ';', which OpenSTA reads too. A missing ';'
    /// before more text on the same line, or after a complex attribute, is still an error.
    Shipped,
}

/// Parse a whole Liberty text, every statement ending with ';': exactly one
/// `library (...) { ... }` group.
pub fn parse(text: &str) -> Result<Group> {
    parse_as(Dialect::Strict, text)
}

/// Parse a shipped Liberty text (see [`Dialect::Shipped`]).
pub fn parse_shipped(text: &str) -> Result<Group> {
    parse_as(Dialect::Shipped, text)
}

pub fn parse_as(d: Dialect, text: &str) -> Result<Group> {
    match library(d, text) {
        Ok((_, g)) => Ok(g),
        Err(NomErr::Failure(e)) | Err(NomErr::Error(e)) => {
            bail!("line {}: {}", line_of(text, e.at), e.msg)
        }
        Err(NomErr::Incomplete(_)) => bail!("incomplete input"),
    }
}

/// The text of a Liberty file, plain or gzipped (`.gz`).
pub fn read_text(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| anyhow!("reading {}: {e}", path.display()))?;
    if path.extension().and_then(|e| e.to_str()) == Some("gz") {
        let mut s = String::new();
        flate2::read::MultiGzDecoder::new(&bytes[..])
            .read_to_string(&mut s)
            .map_err(|e| anyhow!("decompressing {}: {e}", path.display()))?;
        Ok(s)
    } else {
        String::from_utf8(bytes).map_err(|e| anyhow!("{} is not UTF-8 text: {e}", path.display()))
    }
}

/// Read and parse a Liberty file, plain or gzipped, in the shipped files' dialect
/// ([`Dialect::Shipped`]): the kit's files and the project's own both read.
pub fn read_file(path: impl AsRef<Path>) -> Result<Group> {
    read_file_as(Dialect::Shipped, path)
}

/// Read and parse a file the project wrote: every statement must end with ';'.
pub fn read_own_file(path: impl AsRef<Path>) -> Result<Group> {
    read_file_as(Dialect::Strict, path)
}

pub fn read_file_as(d: Dialect, path: impl AsRef<Path>) -> Result<Group> {
    let path = path.as_ref();
    let text = read_text(path)?;
    parse_as(d, &text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

// ---------------------------------------------------------------- serialiser

/// A number as text that reads back to the same f64.
pub fn fmt_num(x: f64) -> String {
    let a = x.abs();
    if x == 0.0 {
        "0".to_string()
    } else if (1e-5..1e15).contains(&a) {
        format!("{x}")
    } else {
        format!("{x:e}")
    }
}

fn needs_quotes(s: &str) -> bool {
    s.is_empty() || !s.chars().all(is_word_char)
}

fn write_value(v: &Value, out: &mut String) {
    match v {
        Value::Num(x) => out.push_str(&fmt_num(*x)),
        Value::Str(s) => {
            out.push('"');
            out.push_str(s);
            out.push('"');
        }
        Value::Word(w) => out.push_str(w),
    }
}

fn show_value(v: &Value) -> String {
    let mut s = String::new();
    write_value(v, &mut s);
    s
}

fn write_group_into(g: &Group, depth: usize, out: &mut String) {
    let pad = "  ".repeat(depth);
    let args: Vec<String> = g
        .args
        .iter()
        .map(|a| {
            if needs_quotes(a) {
                format!("\"{a}\"")
            } else {
                a.clone()
            }
        })
        .collect();
    out.push_str(&format!("{pad}{} ({}) {{\n", g.kind, args.join(", ")));
    let inner = "  ".repeat(depth + 1);
    for a in &g.attrs {
        match a {
            Attr::Simple { name, value } => {
                out.push_str(&format!("{inner}{name} : "));
                write_value(value, out);
                out.push_str(";\n");
            }
            Attr::Complex { name, values } => {
                let strings = values.iter().filter(|v| matches!(v, Value::Str(_))).count();
                out.push_str(&format!("{inner}{name} ("));
                if strings > 1 {
                    out.push_str(" \\\n");
                    for (k, v) in values.iter().enumerate() {
                        out.push_str(&format!("{inner}  "));
                        write_value(v, out);
                        if k + 1 < values.len() {
                            out.push(',');
                        }
                        out.push_str(" \\\n");
                    }
                    out.push_str(&format!("{inner});\n"));
                } else {
                    for (k, v) in values.iter().enumerate() {
                        if k > 0 {
                            out.push_str(", ");
                        }
                        write_value(v, out);
                    }
                    out.push_str(");\n");
                }
            }
        }
    }
    for c in &g.groups {
        write_group_into(c, depth + 1, out);
    }
    out.push_str(&format!("{pad}}}\n"));
}

/// Write a group back as Liberty text, indented by 2 a level. Numbers round-trip exactly.
/// Fails on text that cannot be written back (a '"' inside a string, a word that is not a word).
pub fn write_group(g: &Group) -> Result<String> {
    write_group_at(g, 0)
}

/// As [`write_group`], indented as a group `depth` levels down.
pub fn write_group_at(g: &Group, depth: usize) -> Result<String> {
    check_writable(g)?;
    let mut out = String::new();
    write_group_into(g, depth, &mut out);
    Ok(out)
}

fn check_writable(g: &Group) -> Result<()> {
    if g.kind.is_empty() || !g.kind.chars().all(is_name_char) {
        bail!("group kind '{}' is not a Liberty name", g.kind);
    }
    for a in &g.args {
        if a.contains('"') {
            bail!("{}: argument holds '\"'", g.title());
        }
    }
    for a in &g.attrs {
        let (n, vals): (&str, Vec<&Value>) = match a {
            Attr::Simple { name, value } => (name, vec![value]),
            Attr::Complex { name, values } => (name, values.iter().collect()),
        };
        if n.is_empty() || !n.chars().all(is_name_char) {
            bail!("{}: attribute name '{n}' is not a Liberty name", g.title());
        }
        for v in vals {
            match v {
                Value::Num(x) if !x.is_finite() => bail!("{}: '{n}' is not finite", g.title()),
                Value::Str(s) if s.contains('"') => bail!("{}: '{n}' holds '\"'", g.title()),
                Value::Word(w) if needs_quotes(w) || parse_number(w).is_some() => {
                    bail!("{}: '{n}' word '{w}' cannot be written bare", g.title())
                }
                _ => {}
            }
        }
    }
    for c in &g.groups {
        check_writable(c)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name);
        read_text(&p).unwrap()
    }

    #[test]
    fn parses_every_construct() {
        let lib = parse(&case("constructs.lib")).unwrap();
        assert_eq!(lib.kind, "library");
        assert_eq!(lib.args, vec!["constructs"]);
        assert_eq!(
            lib.simple("delay_model"),
            Some(&Value::Word("table_lookup".into()))
        );
        assert_eq!(lib.str("time_unit").unwrap(), "1ps");
        assert_eq!(lib.simple("bare_unit"), Some(&Value::Word("1ps".into())));
        assert_eq!(
            lib.complex("capacitive_load_unit").unwrap(),
            &[Value::Num(1.0), Value::Word("ff".into())]
        );
        assert_eq!(lib.num("neg").unwrap(), -0.25);
        assert_eq!(lib.num("expo").unwrap(), 1.5e-3);
        assert_eq!(lib.num("expo_plus").unwrap(), -2E+2);
        let vm: Vec<_> = lib.complexes("voltage_map").collect();
        assert_eq!(vm.len(), 2);
        assert_eq!(vm[1], &[Value::Word("VSS".into()), Value::Num(0.0)]);
        let cell = lib.group("cell", "INV").unwrap();
        assert_eq!(cell.num("area").unwrap(), 0.05);
        let pin = cell.group("pin", "A").unwrap();
        assert_eq!(pin.str("direction").unwrap(), "input");
        assert_eq!(cell.groups_of("pin").count(), 2);
        let y = cell.group("pin", "Y").unwrap();
        let t = y.groups_of("timing").next().unwrap();
        assert!(t.args.is_empty());
        let cr = t.group("cell_rise", "tmpl").unwrap();
        assert_eq!(
            cr.complex("index_1").unwrap()[0].nums().unwrap(),
            vec![5.0, 10.0]
        );
        let v = cr.complex("values").unwrap();
        assert_eq!(v.len(), 2);
        assert_eq!(v[0].nums().unwrap(), vec![1.0, 2.0]);
        assert_eq!(v[1].nums().unwrap(), vec![3.0, 4.0e1]);
        // a quoted string over two lines keeps its line break
        assert_eq!(cell.str("long_text").unwrap(), "first\nsecond");
        // quoted group argument
        assert!(cell.group("pin", "Y").is_some());
    }

    #[test]
    fn helpers_name_the_attribute() {
        let lib = parse(&case("constructs.lib")).unwrap();
        let e = lib.num("missing_attr").unwrap_err().to_string();
        assert!(e.contains("missing_attr") && e.contains("missing"), "{e}");
        let e = lib.num("delay_model").unwrap_err().to_string();
        assert!(
            e.contains("delay_model") && e.contains("not a number"),
            "{e}"
        );
        let e = lib.str("neg").unwrap_err().to_string();
        assert!(e.contains("neg"), "{e}");
        assert!(Value::Str("1, x".into()).nums().is_err());
        assert!(Value::Str("".into()).nums().is_err());
        assert!(Value::Word("inf".into()).as_num().is_none());
        assert!(parse_number("nan").is_none() && parse_number("-inf").is_none());
    }

    fn err_of(name: &str) -> String {
        let e = parse(&case(name)).unwrap_err().to_string();
        eprintln!("{name}: {e}");
        e
    }

    #[test]
    fn garbled_texts_fail_with_their_line() {
        let e = err_of("bad_missing_semicolon.lib");
        assert!(
            e.starts_with("line 4:") && e.contains("area") && e.contains("';'"),
            "{e}"
        );
        let e = err_of("bad_unterminated_group.lib");
        assert!(
            e.starts_with("line 3:") && e.contains("cell (INV)") && e.contains("not closed"),
            "{e}"
        );
        let e = err_of("bad_garbage.lib");
        assert!(e.starts_with("line 5:"), "{e}");
        let e = err_of("bad_unterminated_comment.lib");
        assert!(e.starts_with("line 3:") && e.contains("comment"), "{e}");
        let e = err_of("bad_unterminated_string.lib");
        assert!(e.starts_with("line 3:") && e.contains("string"), "{e}");
        let e = err_of("bad_trailing_text.lib");
        assert!(
            e.starts_with("line 4:") && e.contains("after the library"),
            "{e}"
        );
        let e = err_of("bad_list.lib");
        assert!(e.starts_with("line 2:") && e.contains("','"), "{e}");
        assert!(parse("").is_err());
        assert!(parse("cell (X) { }")
            .unwrap_err()
            .to_string()
            .contains("library"));
        assert!(parse("library (x) { a : 1; } library (y) { }").is_err());
        assert!(parse("library (x) { a : 1 \\ b; }").is_err());
    }

    #[test]
    fn shipped_dialect_takes_a_line_end_for_a_simple_attribute_only() {
        let text = case("bad_missing_semicolon.lib");
        let g = parse_shipped(&text).unwrap();
        assert_eq!(g.group("cell", "INV").unwrap().num("area").unwrap(), 0.05);
        // more text on the same line, or a complex attribute, still needs its ';'
        let e = parse_shipped("library (x) {\n  area : 0.05 pin (A) { }\n}\n").unwrap_err();
        assert!(
            e.to_string().starts_with("line 2:") && e.to_string().contains("area"),
            "{e}"
        );
        let e =
            parse_shipped("library (x) {\n  voltage_map (VDD, 0.7)\n  a : 1;\n}\n").unwrap_err();
        assert!(
            e.to_string().starts_with("line 2:") && e.to_string().contains("voltage_map"),
            "{e}"
        );
    }

    #[test]
    fn write_group_round_trips() {
        let lib = parse(&case("constructs.lib")).unwrap();
        let text = write_group(&lib).unwrap();
        let back = parse(&text).unwrap();
        assert_eq!(lib, back);
        for x in [
            0.1,
            1.0 / 3.0,
            -2.5e-12,
            6.02e23,
            1e-5,
            9.999e-6,
            123456.789,
        ] {
            assert_eq!(fmt_num(x).parse::<f64>().unwrap(), x);
        }
        let bad = Group {
            kind: "library".into(),
            args: vec!["x".into()],
            attrs: vec![Attr::Simple {
                name: "a".into(),
                value: Value::Str("say \"hi\"".into()),
            }],
            groups: vec![],
        };
        assert!(write_group(&bad).is_err());
    }

    #[test]
    fn reads_a_gzipped_file_and_names_a_missing_one() {
        let dir = std::env::temp_dir().join(format!("ledger-farad-reader-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("c.lib.gz");
        let mut enc = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::fast());
        std::io::Write::write_all(&mut enc, case("constructs.lib").as_bytes()).unwrap();
        std::fs::write(&p, enc.finish().unwrap()).unwrap();
        let g = read_file(&p).unwrap();
        assert_eq!(g.args, vec!["constructs"]);
        let e = read_file(dir.join("none.lib")).unwrap_err().to_string();
        assert!(e.contains("none.lib"), "{e}");
        let bad = dir.join("bad.lib");
        std::fs::write(&bad, "library (x) {\n  a : 1\n  b : 2;\n}\n").unwrap();
        let e = read_own_file(&bad).unwrap_err().to_string();
        assert!(e.contains("bad.lib: line 2:"), "{e}");
        assert_eq!(read_file(&bad).unwrap().num("a").unwrap(), 1.0);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}

#[cfg(test)]
mod shipped {
    use super::*;

    /// Every shipped TT file of the three flavours in the cell families of the scope parses.
    #[test]
    fn reads_the_shipped_files() {
        let flow = std::env::var("FLOW_HOME").expect("$FLOW_HOME is not set");
        let dir = Path::new(&flow).join("platforms/asap7/lib/NLDM");
        let mut n = 0;
        for fam in ["SIMPLE", "INVBUF", "AO"] {
            for vt in ["RVT", "LVT", "SLVT"] {
                let mut found = Vec::new();
                for e in std::fs::read_dir(&dir).unwrap() {
                    let p = e.unwrap().path();
                    let f = p.file_name().unwrap().to_str().unwrap().to_string();
                    if f.starts_with(&format!("asap7sc7p5t_{fam}_{vt}_TT_nldm_"))
                        && f.ends_with(".lib.gz")
                    {
                        found.push(p);
                    }
                }
                assert_eq!(found.len(), 1, "{fam} {vt}: {found:?}");
                let t0 = std::time::Instant::now();
                let text = read_text(&found[0]).unwrap();
                let t1 = t0.elapsed();
                let g = parse_shipped(&text).unwrap();
                let t2 = t0.elapsed() - t1;
                let cells = g.groups_of("cell").count();
                eprintln!(
                    "{}: {} bytes, {} cells, gunzip {:.3} s, parse {:.3} s",
                    found[0].file_name().unwrap().to_str().unwrap(),
                    text.len(),
                    cells,
                    t1.as_secs_f64(),
                    t2.as_secs_f64()
                );
                assert!(cells > 0);
                n += 1;
            }
        }
        assert_eq!(n, 9);
    }
}
