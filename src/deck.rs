use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// What the parser checks in a deck's results.
#[derive(Debug, Clone, PartialEq)]
pub enum Expect {
    /// A measured value that must be present once and finite.
    Key(String),
    /// An echoed input that must equal what was asked, within a relative tolerance.
    Echo { key: String, value: f64 },
    /// The analysis' last time point, which must reach the requested stop.
    LastTime { key: String, stop: f64 },
}

/// Relative tolerance of an echoed input: ngspice prints six significant digits.
pub const ECHO_REL: f64 = 2e-5;

#[derive(Debug, Clone)]
pub struct Deck {
    /// A short name for logs and progress: cell, pin, kind.
    pub name: String,
    pub text: String,
    /// The .spiceinit beside the deck (the OSDI load).
    pub spiceinit: String,
    /// Every file the deck or .spiceinit names by path; the cache key hashes their bytes.
    pub files: Vec<PathBuf>,
    pub expect: Vec<Expect>,
    /// Files the deck writes beside results.txt (`wrdata` waveforms); each must be there after
    /// the run and is filed in the cache with it.
    pub waves: Vec<String>,
}

/// The decks/ folder of the project: commands run from the project root.
pub fn decks_dir() -> PathBuf {
    std::env::current_dir().map(|d| d.join("decks")).unwrap_or_else(|_| PathBuf::from("decks"))
}

pub fn read_template(name: &str) -> Result<String> {
    let p = decks_dir().join(name);
    std::fs::read_to_string(&p).with_context(|| format!("reading deck template {}", p.display()))
}

/// Fill a template's `{name}` fields. A field with no value, or a value with no field, is an
/// error. Expressions inside the decks use single quotes, never braces, so a brace always marks
/// a field.
pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used: BTreeMap<&str, bool> = values.keys().map(|k| (*k, false)).collect();
    let b = template.as_bytes();
    let mut i = 0;
    while i < b.len() {
        if b[i] == b'{' {
            let end = template[i..].find('}').map(|e| i + e);
            let Some(end) = end else { bail!("unclosed '{{' in template at byte {i}") };
            let name = &template[i + 1..end];
            if name.is_empty() || !name.bytes().all(|c| c.is_ascii_lowercase() || c == b'_' || c.is_ascii_digit()) {
                bail!("template: '{{{name}}}' is not a field name (expressions use single quotes)");
            }
            let Some(v) = values.get(name) else { bail!("template field {{{name}}} is not filled") };
            used.insert(name, true);
            out.push_str(v);
            i = end + 1;
        } else if b[i] == b'}' {
            bail!("stray '}}' in template at byte {i}");
        } else {
            let next = template[i..].find(['{', '}']).map(|e| i + e).unwrap_or(b.len());
            out.push_str(&template[i..next]);
            i = next;
        }
    }
    for (k, u) in used {
        if !u {
            bail!("value for '{k}' has no field in the template");
        }
    }
    Ok(out)
}

/// A number as SPICE reads it, with enough digits to echo back exactly.
pub fn num(x: f64) -> String {
    format!("{:.9e}", x)
}

/// The .spiceinit that loads the BSIM-CMG OSDI library.
pub fn spiceinit(osdi: &Path) -> String {
    format!("osdi {}\n", osdi.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vals(kv: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        kv.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn fills_and_refuses_gaps() {
        let t = "r1 a b '{r}*2'\n.param x={x}\n";
        assert_eq!(fill(t, &vals(&[("r", "1k"), ("x", "3")])).unwrap(), "r1 a b '1k*2'\n.param x=3\n");
        assert!(fill(t, &vals(&[("r", "1k")])).unwrap_err().to_string().contains("{x}"));
        assert!(fill(t, &vals(&[("r", "1"), ("x", "1"), ("y", "1")])).is_err());
        assert!(fill("a {x", &vals(&[("x", "1")])).is_err());
        assert!(fill("a x}", &vals(&[])).is_err());
        assert!(fill("c {1e-15*x}", &vals(&[])).is_err());
    }

    #[test]
    fn numbers_round_trip() {
        let x = 1.23456789e-15;
        let y: f64 = num(x).parse().unwrap();
        assert!(((y - x) / x).abs() < 1e-9);
    }
}
