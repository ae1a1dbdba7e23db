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

    /// The value as written after the name: `"1ps"` for a simple attribute, `(1, ff)` for a
    /// complex one.
    pub fn value_text(&self) -> String {
        match self {
            Attr::Simple { value, .. } => value_text(value),
            Attr::Complex { values, .. } => values_text(values),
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
fn parse_number(token: &str) -> Option<f64> {
    let first = token.chars().next()?;
    if !(first.is_ascii_digit() || first == '.' || first == '-' || first == '+') {
        return None;
    }
    if token
        .bytes()
        .any(|b| !(b.is_ascii_digit() || b"+-.eE".contains(&b)))
    {
        return None;
    }
    token.parse::<f64>().ok().filter(|x| x.is_finite())
}

impl Group {
    /// The first child group of this kind whose first argument is `arg`.
    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|g| g.kind == kind && g.args.first().map(String::as_str) == Some(arg))
    }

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
                    value_text(v)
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
                    value_text(v)
                )
            }),
        }
    }
}

/// Where the text stopped parsing (the rest of the input) and why.
#[derive(Debug)]
struct SyntaxError<'a> {
    at: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for SyntaxError<'a> {
    fn from_error_kind(input: &'a str, _: ErrorKind) -> Self {
        SyntaxError {
            at: input,
            message: format!("unexpected text {}", near(input)),
        }
    }
    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, SyntaxError<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<String>) -> Parsed<'a, T> {
    Err(NomErr::Failure(SyntaxError {
        at,
        message: message.into(),
    }))
}

/// A quote of at most 40 characters of the line at a position, for messages.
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
fn skip_blank(mut i: &str) -> Parsed<'_, ()> {
    loop {
        let (r, _) = take_while(|c: char| c.is_ascii_whitespace())(i)?;
        i = r;
        if let Ok((r, _)) = tag::<_, _, SyntaxError>("/*")(i) {
            match take_until::<_, _, SyntaxError>("*/")(r) {
                Ok((r, _)) => {
                    i = &r[2..];
                    continue;
                }
                Err(_) => return fail(i, "comment '/*' is not closed"),
            }
        }
        if let Ok((r, _)) = char::<_, SyntaxError>('\\')(i) {
            let (r, _) = take_while(|c: char| c == ' ' || c == '\t' || c == '\r')(r)?;
            if let Ok((r, _)) = char::<_, SyntaxError>('\n')(r) {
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

fn name(i: &str) -> Parsed<'_, &str> {
    match take_while1::<_, _, SyntaxError>(is_name_char)(i) {
        Ok(r) => Ok(r),
        Err(_) => fail(
            i,
            format!("expected an attribute or group name, found {}", near(i)),
        ),
    }
}

/// One value: a quoted string or a bare token. Returns the raw text too (for group args).
fn value(i: &str) -> Parsed<'_, (&str, Value)> {
    if let Ok((r, _)) = char::<_, SyntaxError>('"')(i) {
        let (r, body) = take_till(|c| c == '"')(r)?;
        return match char::<_, SyntaxError>('"')(r) {
            Ok((r, _)) => Ok((r, (body, Value::Str(body.to_string())))),
            Err(_) => fail(i, "string is not closed"),
        };
    }
    match take_while1::<_, _, SyntaxError>(is_word_char)(i) {
        Ok((r, token)) => {
            let v = match parse_number(token) {
                Some(x) => Value::Num(x),
                None => Value::Word(token.to_string()),
            };
            Ok((r, (token, v)))
        }
        Err(_) => fail(i, format!("expected a value, found {}", near(i))),
    }
}

/// `( v1 , v2 , ... )` with the '(' already seen at `open`.
fn value_list<'a>(open: &'a str, i: &'a str) -> Parsed<'a, Vec<(&'a str, Value)>> {
    let mut out = Vec::new();
    let (mut i, _) = skip_blank(i)?;
    if let Ok((r, _)) = char::<_, SyntaxError>(')')(i) {
        return Ok((r, out));
    }
    loop {
        if i.is_empty() {
            return fail(open, "'(' is not closed");
        }
        let (r, v) = value(i)?;
        out.push(v);
        let (r, _) = skip_blank(r)?;
        if let Ok((r, _)) = char::<_, SyntaxError>(',')(r) {
            let (r, _) = skip_blank(r)?;
            i = r;
            continue;
        }
        if let Ok((r, _)) = char::<_, SyntaxError>(')')(r) {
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
    dialect: Dialect,
    start: &'a str,
    title: &str,
    mut i: &'a str,
) -> Parsed<'a, (Vec<Attr>, Vec<Group>)> {
    let mut attrs = Vec::new();
    let mut groups = Vec::new();
    loop {
        let (r, _) = skip_blank(i)?;
        i = r;
        if i.is_empty() {
            return fail(
                start,
                format!("group '{title}' is not closed before the end of the text"),
            );
        }
        if let Ok((r, _)) = char::<_, SyntaxError>('}')(i) {
            return Ok((r, (attrs, groups)));
        }

        let statement = i;
        let (r, key) = name(i)?;
        let (r, _) = skip_blank(r)?;

        if let Ok((r, _)) = char::<_, SyntaxError>(':')(r) {
            let (r, _) = skip_blank(r)?;
            let (r, (_, v)) = value(r)?;
            let (after, _) = take_while(|c: char| c == ' ' || c == '\t' || c == '\r')(r)?;
            let line_end = dialect == Dialect::Shipped && after.starts_with('\n');
            let (r, _) = skip_blank(r)?;
            let semicolon = char::<_, SyntaxError>(';')(r);
            if line_end && semicolon.is_err() {
                attrs.push(Attr::Simple {
                    name: key.to_string(),
                    value: v,
                });
                i = after;
                continue;
            }
            match semicolon {
                Ok((r, _)) => {
                    attrs.push(Attr::Simple {
                        name: key.to_string(),
                        value: v,
                    });
                    i = r;
                }
                Err(_) => {
                    return fail(
                        statement,
                        format!("attribute '{key}' has no ';' (found {})", near(r)),
                    )
                }
            }
        } else if let Ok((r, _)) = char::<_, SyntaxError>('(')(r) {
            let (r, values) = value_list(r, r)?;
            let (r, _) = skip_blank(r)?;
            if let Ok((r, _)) = char::<_, SyntaxError>(';')(r) {
                attrs.push(Attr::Complex {
                    name: key.to_string(),
                    values: values.into_iter().map(|(_, v)| v).collect(),
                });
                i = r;
            } else if let Ok((r, _)) = char::<_, SyntaxError>('{')(r) {
                let args: Vec<String> = values.iter().map(|(raw, _)| raw.to_string()).collect();
                let group_title = format!("{key} ({})", args.join(", "));
                let (r, (inner_attrs, inner_groups)) = body(dialect, statement, &group_title, r)?;
                groups.push(Group {
                    kind: key.to_string(),
                    args,
                    attrs: inner_attrs,
                    groups: inner_groups,
                });
                i = r;
            } else {
                return fail(
                    statement,
                    format!(
                        "'{key} (...)' is followed by neither ';' nor '{{' (found {})",
                        near(r)
                    ),
                );
            }
        } else {
            return fail(
                statement,
                format!(
                    "'{key}' is followed by neither ':' nor '(' (found {})",
                    near(r)
                ),
            );
        }
    }
}

fn library(dialect: Dialect, text: &str) -> Parsed<'_, Group> {
    let (i, _) = skip_blank(text)?;
    let start = i;
    let (i, n) = name(i)?;
    if n != "library" {
        return fail(start, format!("expected 'library', found '{n}'"));
    }
    let (i, _) = skip_blank(i)?;
    let i = match char::<_, SyntaxError>('(')(i) {
        Ok((r, _)) => r,
        Err(_) => return fail(i, "expected '(' after 'library'"),
    };
    let (i, values) = value_list(i, i)?;
    let args: Vec<String> = values.iter().map(|(raw, _)| raw.to_string()).collect();
    let (i, _) = skip_blank(i)?;
    let i = match char::<_, SyntaxError>('{')(i) {
        Ok((r, _)) => r,
        Err(_) => return fail(i, "expected '{' after 'library (...)'"),
    };
    let title = format!("library ({})", args.join(", "));
    let (i, (attrs, groups)) = body(dialect, start, &title, i)?;
    let (i, _) = skip_blank(i)?;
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
    let offset = text.len() - at.len();
    text.as_bytes()[..offset]
        .iter()
        .filter(|&&b| b == b'\n')
        .count()
        + 1
}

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

pub fn parse_shipped(text: &str) -> Result<Group> {
    parse_as(Dialect::Shipped, text)
}

/// Reads `name (args) { statements }` groups, `name : value ;` simple attributes,
/// `name (values) ;` complex attributes, C comments, `\` line continuations, quoted strings
/// (which may span lines), numbers and bare words (`table_lookup`, `1ps`). Anything else is an
/// error naming its line.
pub fn parse_as(dialect: Dialect, text: &str) -> Result<Group> {
    match library(dialect, text) {
        Ok((_, g)) => Ok(g),
        Err(NomErr::Failure(e)) | Err(NomErr::Error(e)) => {
            bail!("line {}: {}", line_of(text, e.at), e.message)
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

pub fn read_file_as(dialect: Dialect, path: impl AsRef<Path>) -> Result<Group> {
    let path = path.as_ref();
    let text = read_text(path)?;
    parse_as(dialect, &text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// A number as text that reads back to the same f64.
pub fn format_number(x: f64) -> String {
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
        Value::Num(x) => out.push_str(&format_number(*x)),
        Value::Str(s) => {
            out.push('"');
            out.push_str(s);
            out.push('"');
        }
        Value::Word(w) => out.push_str(w),
    }
}

/// A value as written: `"1ps"`, `table_lookup`, `0.7`.
pub fn value_text(v: &Value) -> String {
    let mut s = String::new();
    write_value(v, &mut s);
    s
}

/// A complex attribute's values as written: `(VDD, 0.7)`.
pub fn values_text(values: &[Value]) -> String {
    let items: Vec<String> = values.iter().map(value_text).collect();
    format!("({})", items.join(", "))
}

fn write_group_into(g: &Group, depth: usize, out: &mut String) {
    let indent = "  ".repeat(depth);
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
    out.push_str(&format!("{indent}{} ({}) {{\n", g.kind, args.join(", ")));

    // attributes; a list of several strings takes a line each, as the tables' values do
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

    // child groups
    for c in &g.groups {
        write_group_into(c, depth + 1, out);
    }
    out.push_str(&format!("{indent}}}\n"));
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
        let (n, values): (&str, Vec<&Value>) = match a {
            Attr::Simple { name, value } => (name, vec![value]),
            Attr::Complex { name, values } => (name, values.iter().collect()),
        };
        if n.is_empty() || !n.chars().all(is_name_char) {
            bail!("{}: attribute name '{n}' is not a Liberty name", g.title());
        }
        for v in values {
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
        let maps: Vec<_> = lib.complexes("voltage_map").collect();
        assert_eq!(maps.len(), 2);
        assert_eq!(maps[1], &[Value::Word("VSS".into()), Value::Num(0.0)]);

        // cell, pins and a table
        let cell = lib.group("cell", "INV").unwrap();
        assert_eq!(cell.num("area").unwrap(), 0.05);
        let pin = cell.group("pin", "A").unwrap();
        assert_eq!(pin.str("direction").unwrap(), "input");
        assert_eq!(cell.groups_of("pin").count(), 2);
        let y = cell.group("pin", "Y").unwrap();
        let t = y.groups_of("timing").next().unwrap();
        assert!(t.args.is_empty());
        let rise = t.group("cell_rise", "tmpl").unwrap();
        assert_eq!(
            rise.complex("index_1").unwrap()[0].nums().unwrap(),
            vec![5.0, 10.0]
        );
        let v = rise.complex("values").unwrap();
        assert_eq!(v.len(), 2);
        assert_eq!(v[0].nums().unwrap(), vec![1.0, 2.0]);
        assert_eq!(v[1].nums().unwrap(), vec![3.0, 4.0e1]);

        // a quoted string over two lines keeps its line break
        assert_eq!(cell.str("long_text").unwrap(), "first\nsecond");
        // quoted group argument
        assert!(cell.group("pin", "Y").is_some());
        assert_eq!(lib.attrs[0].value_text(), "table_lookup");
        assert_eq!(lib.attrs[1].value_text(), "\"1ps\"");
        let map = lib.attrs.iter().find(|a| a.name() == "voltage_map").unwrap();
        assert_eq!(map.value_text(), "(VDD, 0.7)");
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
    fn garbled_statements_fail_naming_line_and_fault() {
        for (text, line, says) in [
            ("library (x) {\n  : 1;\n}\n", 2, "expected an attribute or group name"),
            ("library (x) {\n  a 1;\n}\n", 2, "neither ':' nor '('"),
            ("library (x) {\n  a (1)\n  b : 2;\n}\n", 2, "neither ';' nor '{'"),
            ("library (x) {\n  a (1, 2;\n}\n", 2, "expected ',' or ')'"),
            ("library (x) {\n  a (1,\n", 2, "'(' is not closed"),
            ("library (x) {\n  a : ;\n}\n", 2, "expected a value"),
            ("library x {\n}\n", 1, "expected '(' after 'library'"),
            ("library (x)\n  a : 1;\n", 2, "expected '{'"),
            ("library (x) {\n  a : 1;\n}\n}\n", 4, "text after the library"),
            ("library (x) {\n  a : 1; \\ b : 2;\n}\n", 2, "not at the end of a line"),
        ] {
            let e = parse(text).unwrap_err().to_string();
            assert!(e.starts_with(&format!("line {line}:")) && e.contains(says), "{text:?}: {e}");
        }
    }

    #[test]
    fn a_quote_in_a_message_stops_at_forty_characters() {
        let forty = "a".repeat(40);
        assert_eq!(near(&forty), format!("'{forty}'"));
        assert_eq!(near(&format!("{forty}b")), format!("'{forty}...'"));
        assert_eq!(near("\nnext"), "end of line");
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

        // plain notation from 1e-5 up to 1e15, exponents outside; all read back exactly
        for (x, text) in [
            (1e-5, "0.00001"),
            (9.999e-6, "9.999e-6"),
            (999999999999999.0, "999999999999999"),
            (1e15, "1e15"),
            (-2.5e-12, "-2.5e-12"),
        ] {
            assert_eq!(format_number(x), text);
        }
        for x in [0.1, 1.0 / 3.0, -2.5e-12, 6.02e23, 1e-5, 9.999e-6, 123456.789, 1e15] {
            assert_eq!(format_number(x).parse::<f64>().unwrap(), x);
        }
    }

    #[test]
    fn write_group_refuses_what_cannot_be_read_back() {
        let good = Group {
            kind: "library".into(),
            args: vec!["x".into()],
            attrs: vec![Attr::Simple {
                name: "a".into(),
                value: Value::Word("w".into()),
            }],
            groups: vec![],
        };
        assert!(write_group(&good).is_ok());
        let with = |name: &str, value: Value| Group {
            attrs: vec![Attr::Simple {
                name: name.into(),
                value,
            }],
            ..good.clone()
        };
        for (g, says) in [
            (with("a", Value::Str("say \"hi\"".into())), "holds '\"'"),
            (with("a", Value::Num(f64::INFINITY)), "not finite"),
            (with("a", Value::Word("two words".into())), "cannot be written bare"),
            (with("a", Value::Word("1.5".into())), "cannot be written bare"),
            (with("a-b", Value::Num(1.0)), "not a Liberty name"),
            (Group { kind: "".into(), ..good.clone() }, "not a Liberty name"),
            (Group { args: vec!["a\"b".into()], ..good.clone() }, "argument"),
            (Group { groups: vec![with("", Value::Num(1.0))], ..good.clone() }, "attribute name ''"),
        ] {
            let e = write_group(&g).unwrap_err().to_string();
            assert!(e.contains(says), "want '{says}' in: {e}");
        }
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

        // a .gz that is not gzip, and bytes that are not UTF-8
        let fake = dir.join("fake.lib.gz");
        std::fs::write(&fake, "library (x) { }\n").unwrap();
        let e = read_file(&fake).unwrap_err().to_string();
        assert!(e.contains("decompressing") && e.contains("fake.lib.gz"), "{e}");
        let latin = dir.join("latin.lib");
        std::fs::write(&latin, b"library (x) { a : \"\xe9\"; }\n").unwrap();
        let e = read_file(&latin).unwrap_err().to_string();
        assert!(e.contains("latin.lib") && e.contains("UTF-8"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}

#[cfg(test)]
mod shipped {
    use super::*;

    // every shipped TT file of the three flavours in the cell families of the scope
    #[test]
    fn reads_the_shipped_files() {
        let flow = std::env::var("FLOW_HOME").expect("$FLOW_HOME is not set");
        let dir = Path::new(&flow).join("platforms/asap7/lib/NLDM");
        let mut n = 0;
        for family in ["SIMPLE", "INVBUF", "AO"] {
            for vt in ["RVT", "LVT", "SLVT"] {
                let mut found = Vec::new();
                for e in std::fs::read_dir(&dir).unwrap() {
                    let p = e.unwrap().path();
                    let f = p.file_name().unwrap().to_str().unwrap().to_string();
                    if f.starts_with(&format!("asap7sc7p5t_{family}_{vt}_TT_nldm_"))
                        && f.ends_with(".lib.gz")
                    {
                        found.push(p);
                    }
                }
                let names: Vec<String> = found.iter().map(|p| p.display().to_string()).collect();
                assert_eq!(found.len(), 1, "{family} {vt}: {}", names.join(", "));
                let started = std::time::Instant::now();
                let text = read_text(&found[0]).unwrap();
                let unzipped = started.elapsed();
                let g = parse_shipped(&text).unwrap();
                let parsed = started.elapsed() - unzipped;
                let cells = g.groups_of("cell").count();
                eprintln!(
                    "{}: {} bytes, {} cells, gunzip {:.3} s, parse {:.3} s",
                    found[0].file_name().unwrap().to_str().unwrap(),
                    text.len(),
                    cells,
                    unzipped.as_secs_f64(),
                    parsed.as_secs_f64()
                );
                assert!(cells > 0);
                n += 1;
            }
        }
        assert_eq!(n, 9);
    }
}
