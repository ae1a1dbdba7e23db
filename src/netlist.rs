//! Cell netlists from the kit's extracted `.sp` files (architecture, section 5.1; design review
//! DR-12).
//!
//! `extract` takes `.subckt CELL` and every `PM_CELL%*` subcircuit it instantiates and rewrites them
//! for ngspice with the BSIM-CMG OSDI model: `M<n>` becomes `NM<n>`, `W=` is dropped (BSIM-CMG
//! sizes by `nfin`), `L` and `nfin` stay, R and C stay, `$` comments are dropped and `+`
//! continuations joined. A line the rewriter does not know is an error.
//!
//! `check` compares the rewrite with the kit lines through its own tokenizer (the `chk_*`
//! functions below share no code with the rewriter): every device's terminals, model, L and nfin,
//! the device set, every R, C and instance line. `extract` runs it on its own result.

use crate::kit::{Flavour, Kit};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;
use std::sync::OnceLock;

/// A transistor of a rewritten cell netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub model: String,
    pub l: f64,
    pub nfin: u32,
}

/// One cell, rewritten for ngspice.
#[derive(Debug, Clone)]
pub struct CellNetlist {
    /// Full cell name, e.g. NAND2xp33_ASAP7_75t_R.
    pub cell: String,
    /// Port order of the `.subckt` line.
    pub ports: Vec<String>,
    /// Every PM_ subcircuit the cell instantiates, then the cell's subcircuit; ready for `.include`.
    pub text: String,
    /// The devices as parsed from `text`.
    pub devices: Vec<Device>,
}

/// A kit netlist file, read once, its subcircuits indexed by name.
pub struct KitNetlist {
    /// File name (or `<text>`), for messages and the header of rewritten text.
    source: String,
    text: String,
    /// Subcircuit name -> (byte start, byte end, line number of the `.subckt` line).
    index: HashMap<String, (usize, usize, usize)>,
    /// The rewrite check's own index, built on its first use (`chk_index`).
    chk_index: OnceLock<HashMap<String, Option<(usize, usize)>>>,
}

impl KitNetlist {
    pub fn read(path: impl AsRef<Path>) -> Result<KitNetlist> {
        let path = path.as_ref();
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading kit netlist {}", path.display()))?;
        let mut k = KitNetlist::from_text(&text)
            .with_context(|| format!("indexing kit netlist {}", path.display()))?;
        k.source = path
            .file_name()
            .and_then(|n| n.to_str())
            .ok_or_else(|| anyhow!("kit netlist path {} has no file name", path.display()))?
            .to_string();
        Ok(k)
    }

    pub fn from_text(text: &str) -> Result<KitNetlist> {
        let mut index = HashMap::new();
        let mut open: Option<(String, usize, usize)> = None;
        let mut pos = 0usize;
        for (i, line) in text.split_inclusive('\n').enumerate() {
            let line_no = i + 1;
            let start = pos;
            pos += line.len();
            if !line.starts_with('.') && !line.trim_start().starts_with('.') {
                continue;
            }
            let mut tok = line.split_whitespace();
            let head = tok.next().unwrap_or("").to_ascii_lowercase();
            if head == ".subckt" {
                let name = tok
                    .next()
                    .ok_or_else(|| anyhow!("line {line_no}: .subckt without a name"))?;
                if let Some((open_name, _, _)) = &open {
                    bail!("line {line_no}: .subckt {name} inside .subckt {open_name}");
                }
                open = Some((name.to_string(), start, line_no));
            } else if head == ".ends" {
                let (name, s, l) = open
                    .take()
                    .ok_or_else(|| anyhow!("line {line_no}: .ends outside any .subckt"))?;
                if index.insert(name.clone(), (s, pos, l)).is_some() {
                    bail!("line {line_no}: .subckt {name} is defined twice");
                }
            }
        }
        if let Some((name, _, l)) = open {
            bail!(".subckt {name} (line {l}) has no .ends");
        }
        if index.is_empty() {
            bail!("no .subckt in the netlist");
        }
        Ok(KitNetlist {
            source: "<text>".to_string(),
            text: text.to_string(),
            index,
            chk_index: OnceLock::new(),
        })
    }

    /// Every cell (subcircuit not named PM_*), sorted.
    pub fn cells(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .index
            .keys()
            .filter(|n| !n.starts_with("PM_"))
            .cloned()
            .collect();
        v.sort();
        v
    }

    fn block(&self, name: &str) -> Option<(&str, usize)> {
        self.index.get(name).map(|&(s, e, l)| (&self.text[s..e], l))
    }
}

// ---------------------------------------------------------------------------------------------
// Rewriter
// ---------------------------------------------------------------------------------------------

/// A line with its `+` continuations joined, and the kit line number where it starts.
struct Logical {
    line_no: usize,
    text: String,
}

/// Joins `+` continuations. Comment and blank lines are kept (as they are) so that the rewriter
/// decides about them; a `+` after a comment, a blank line or at the start is an error.
fn logical_lines(block: &str, first_line: usize, cell: &str) -> Result<Vec<Logical>> {
    let mut out: Vec<Logical> = Vec::new();
    let mut joinable = false;
    for (i, raw) in block.lines().enumerate() {
        let line_no = first_line + i;
        let t = raw.trim();
        if let Some(rest) = t.strip_prefix('+') {
            match out.last_mut() {
                Some(last) if joinable => {
                    last.text.push(' ');
                    last.text.push_str(rest.trim());
                }
                _ => bail!("{cell}: continuation line {line_no} '{t}' follows no element line"),
            }
            continue;
        }
        joinable = !(t.is_empty() || t.starts_with('*'));
        out.push(Logical {
            line_no,
            text: t.to_string(),
        });
    }
    Ok(out)
}

/// Tokens of a line up to its first `$` comment.
fn tokens(text: &str) -> Vec<&str> {
    text.split_whitespace()
        .take_while(|t| !t.starts_with('$'))
        .collect()
}

enum Kind {
    Drop,
    Subckt,
    Ends,
    Device,
    Instance,
    Element,
}

fn kind(first: &str) -> Option<Kind> {
    let lower = first.to_ascii_lowercase();
    if lower == ".subckt" {
        return Some(Kind::Subckt);
    }
    if lower == ".ends" {
        return Some(Kind::Ends);
    }
    match lower.chars().next() {
        Some('m') => Some(Kind::Device),
        Some('x') => Some(Kind::Instance),
        Some('r') | Some('c') => Some(Kind::Element),
        _ => None,
    }
}

/// Rewrites one subcircuit block. Returns its lines, its port list, and the subcircuits its
/// instances name (in order).
fn rewrite_block(
    block: &str,
    first_line: usize,
    cell: &str,
    expect: &str,
) -> Result<(Vec<String>, Vec<String>, Vec<String>)> {
    let mut out = Vec::new();
    let mut ports = Vec::new();
    let mut subckts = Vec::new();
    for l in logical_lines(block, first_line, cell)? {
        let where_ = || format!("{cell}: line {} '{}'", l.line_no, l.text);
        let k = if l.text.is_empty() || l.text.starts_with('*') {
            Kind::Drop
        } else {
            let first = l.text.split_whitespace().next().unwrap_or("");
            kind(first)
                .ok_or_else(|| anyhow!("{}: the rewriter does not know this line", where_()))?
        };
        let t = tokens(&l.text);
        match k {
            Kind::Drop => {}
            Kind::Subckt => {
                if t.len() < 2 || t[1] != expect {
                    bail!("{}: expected .subckt {expect}", where_());
                }
                if let Some(p) = t[2..].iter().find(|p| p.contains('=')) {
                    bail!("{}: subcircuit parameter '{p}' is not supported", where_());
                }
                ports = t[2..].iter().map(|s| s.to_string()).collect();
                out.push(t.join(" "));
            }
            Kind::Ends => out.push(".ends".to_string()),
            Kind::Device => out.push(rewrite_device(&t).with_context(where_)?),
            Kind::Instance => {
                if t.len() < 3 {
                    bail!("{}: an instance needs nets and a subcircuit", where_());
                }
                subckts.push(t[t.len() - 1].to_string());
                out.push(t.join(" "));
            }
            Kind::Element => {
                if t.len() != 4 {
                    bail!("{}: expected 'name node node value'", where_());
                }
                out.push(t.join(" "));
            }
        }
    }
    if out.first().map(|s| s.starts_with(".subckt")) != Some(true)
        || out.last().map(|s| s.as_str()) != Some(".ends")
    {
        bail!("{cell}: block of {expect} does not run from .subckt to .ends");
    }
    Ok((out, ports, subckts))
}

/// `M0 d g s b model L=.. W=.. nfin=..` -> `NM0 d g s b model L=.. nfin=..`.
fn rewrite_device(t: &[&str]) -> Result<String> {
    if t.len() < 6 {
        bail!("a device needs name, drain, gate, source, bulk and model");
    }
    let (name, nets, model) = (t[0], &t[1..5], t[5]);
    if model.contains('=') {
        bail!("device {name}: no model name");
    }
    let mut l = None;
    let mut nfin = None;
    for p in &t[6..] {
        let (k, v) = p
            .split_once('=')
            .ok_or_else(|| anyhow!("device {name}: '{p}' is not a parameter"))?;
        let slot = match k.to_ascii_lowercase().as_str() {
            "l" => &mut l,
            "nfin" => &mut nfin,
            "w" => continue,
            _ => bail!("device {name}: the rewriter does not know parameter '{k}'"),
        };
        if slot.replace(v).is_some() {
            bail!("device {name}: parameter {k} given twice");
        }
    }
    let l = l.ok_or_else(|| anyhow!("device {name}: no L"))?;
    let nfin = nfin.ok_or_else(|| anyhow!("device {name}: no nfin"))?;
    Ok(format!(
        "N{name} {} {model} L={l} nfin={nfin}",
        nets.join(" ")
    ))
}

/// Devices of rewritten text (every line one element, as `extract` writes it).
fn parse_devices(text: &str) -> Result<Vec<Device>> {
    let mut out = Vec::new();
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        if t.first().map(|s| s.to_ascii_lowercase().starts_with("nm")) != Some(true) {
            continue;
        }
        if t.len() != 8 {
            bail!("rewritten device line '{line}' does not have 8 fields");
        }
        let field = |i: usize, key: &str| -> Result<&str> {
            let (k, v) = t[i]
                .split_once('=')
                .ok_or_else(|| anyhow!("rewritten device line '{line}': no {key}="))?;
            if !k.eq_ignore_ascii_case(key) {
                bail!(
                    "rewritten device line '{line}': expected {key}=, found '{}'",
                    t[i]
                );
            }
            Ok(v)
        };
        let l: f64 = field(6, "L")?
            .parse()
            .with_context(|| format!("rewritten device line '{line}': L"))?;
        let nfin: u32 = field(7, "nfin")?
            .parse()
            .with_context(|| format!("rewritten device line '{line}': nfin"))?;
        if !(l > 0.0 && l.is_finite()) || nfin == 0 {
            bail!("rewritten device line '{line}': L and nfin must be positive");
        }
        out.push(Device {
            name: t[0].to_string(),
            d: t[1].to_string(),
            g: t[2].to_string(),
            s: t[3].to_string(),
            b: t[4].to_string(),
            model: t[5].to_string(),
            l,
            nfin,
        });
    }
    Ok(out)
}

/// The cell's subcircuit and the PM_ subcircuits it instantiates, rewritten for ngspice, then
/// checked against the kit lines (`check`).
pub fn extract(kit: &KitNetlist, cell: &str) -> Result<CellNetlist> {
    let (block, line) = kit
        .block(cell)
        .ok_or_else(|| anyhow!("cell {cell} is not in kit netlist {}", kit.source))?;
    let (cell_lines, ports, subckts) = rewrite_block(block, line, cell, cell)?;
    let mut text = format!(
        "* {cell} from {}: M<n> as NM<n>, W dropped, L and nfin kept, R and C kept\n",
        kit.source
    );
    let mut seen = HashSet::new();
    for sub in &subckts {
        if !seen.insert(sub.as_str()) {
            continue;
        }
        let (b, l) = kit.block(sub).ok_or_else(|| {
            anyhow!(
                "{cell}: instantiated subcircuit {sub} is not in kit netlist {}",
                kit.source
            )
        })?;
        let (lines, _, inner) = rewrite_block(b, l, cell, sub)?;
        if let Some(x) = inner.first() {
            bail!("{cell}: subcircuit {sub} instantiates {x}; the rewriter takes one level only");
        }
        text.push_str(&lines.join("\n"));
        text.push_str("\n\n");
    }
    text.push_str(&cell_lines.join("\n"));
    text.push('\n');
    let devices = parse_devices(&text).with_context(|| format!("{cell}: rewritten text"))?;
    if devices.is_empty() {
        bail!("{cell}: no device in the cell");
    }
    let net = CellNetlist {
        cell: cell.to_string(),
        ports,
        text,
        devices,
    };
    check(kit, cell, &net)?;
    Ok(net)
}

// ---------------------------------------------------------------------------------------------
// Rewrite check (DR-12): its own tokenizer, sharing no code with the rewriter above.
// ---------------------------------------------------------------------------------------------

/// The check's own index of the file text: subcircuit name -> byte range from its `.subckt`
/// line through its `.ends` line; `None` for a name defined twice or never closed.
fn chk_index(text: &str) -> HashMap<String, Option<(usize, usize)>> {
    let mut idx: HashMap<String, Option<(usize, usize)>> = HashMap::new();
    let mut open: Option<(String, usize)> = None;
    let mut off = 0;
    for l in text.split_inclusive('\n') {
        let start = off;
        off += l.len();
        let low = l.trim().to_ascii_lowercase();
        if low.starts_with(".subckt ") {
            if let Some((name, _)) = open.take() {
                idx.insert(name, None);
            }
            let name = l.split_whitespace().nth(1).unwrap_or("").to_string();
            open = Some((name, start));
        } else if low == ".ends" || low.starts_with(".ends ") {
            if let Some((name, s)) = open.take() {
                let seen = idx.contains_key(&name);
                idx.insert(name, if seen { None } else { Some((s, off)) });
            }
        }
    }
    if let Some((name, _)) = open {
        idx.insert(name, None);
    }
    idx
}

/// The raw text of `.subckt NAME` .. `.ends` by the check's own index.
fn chk_find<'a>(kit: &'a KitNetlist, name: &str) -> std::result::Result<&'a str, String> {
    let idx = kit.chk_index.get_or_init(|| chk_index(&kit.text));
    match idx.get(name) {
        None => Err(format!("no .subckt {name} in {}", kit.source)),
        Some(None) => Err(format!(
            ".subckt {name} is defined twice or not closed in {}",
            kit.source
        )),
        Some(Some((s, e))) => Ok(&kit.text[*s..*e]),
    }
}

/// Statements of a block: `+` lines appended, comments and blank lines left out, each cut at
/// its first `$` field.
fn chk_statements(block: &str) -> Vec<Vec<String>> {
    let mut st: Vec<Vec<String>> = Vec::new();
    for raw in block.split('\n') {
        let raw = raw.trim_end_matches('\r');
        let first = raw.chars().find(|c| !c.is_whitespace());
        match first {
            None | Some('*') => continue,
            Some('+') => {
                let body = raw.trim_start().trim_start_matches('+');
                match st.last_mut() {
                    Some(last) => last.extend(body.split_whitespace().map(String::from)),
                    // A continuation of nothing: kept whole, so it counts as unknown.
                    None => st.push(vec![raw.trim().to_string()]),
                }
            }
            Some(_) => st.push(raw.split_whitespace().map(String::from).collect()),
        }
    }
    for s in st.iter_mut() {
        if let Some(k) = s.iter().position(|f| f.starts_with('$')) {
            s.truncate(k);
        }
    }
    st
}

/// A number in SPICE notation: 2e-08, 0.5f, 10meg.
fn chk_number(s: &str) -> Option<f64> {
    let low = s.to_ascii_lowercase();
    let split = low
        .char_indices()
        .find(|&(i, c)| {
            c.is_ascii_alphabetic()
                && !(c == 'e'
                    && low[i + 1..]
                        .chars()
                        .next()
                        .map(|n| n.is_ascii_digit() || n == '-' || n == '+')
                        .unwrap_or(false))
        })
        .map(|(i, _)| i)
        .unwrap_or(low.len());
    let (num, suffix) = low.split_at(split);
    let v: f64 = num.parse().ok()?;
    let m = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some('t') => 1e12,
            Some(_) => return None,
        }
    };
    Some(v * m)
}

#[derive(Debug, Clone, PartialEq)]
struct ChkDev {
    nets: [String; 4],
    model: String,
    l: Option<f64>,
    nfin: Option<f64>,
    other: Vec<String>,
}

/// One subcircuit as the check sees it.
#[derive(Default)]
struct ChkBlock {
    ports: Vec<String>,
    devices: BTreeMap<String, ChkDev>,
    /// R and C lines: name -> (node, node, value).
    rc: BTreeMap<String, (String, String, Option<f64>)>,
    /// Instance name -> every field after it.
    inst: BTreeMap<String, Vec<String>>,
    unknown: Vec<String>,
}

fn chk_block(block: &str) -> ChkBlock {
    let mut b = ChkBlock::default();
    for st in chk_statements(block) {
        let head = st[0].to_ascii_lowercase();
        if head == ".subckt" {
            b.ports = st.iter().skip(2).cloned().collect();
        } else if head == ".ends" {
        } else if head.starts_with('m') || head.starts_with("nm") {
            if st.len() < 6 {
                b.unknown.push(st.join(" "));
                continue;
            }
            let mut d = ChkDev {
                nets: [st[1].clone(), st[2].clone(), st[3].clone(), st[4].clone()],
                model: st[5].clone(),
                l: None,
                nfin: None,
                other: Vec::new(),
            };
            for p in &st[6..] {
                let kv: Vec<&str> = p.splitn(2, '=').collect();
                match (kv[0].to_ascii_lowercase().as_str(), kv.get(1)) {
                    ("l", Some(v)) => d.l = chk_number(v),
                    ("nfin", Some(v)) => d.nfin = chk_number(v),
                    _ => d.other.push(p.clone()),
                }
            }
            b.devices.insert(st[0].clone(), d);
        } else if head.starts_with('r') || head.starts_with('c') {
            if st.len() != 4 {
                b.unknown.push(st.join(" "));
                continue;
            }
            b.rc.insert(
                st[0].clone(),
                (st[1].clone(), st[2].clone(), chk_number(&st[3])),
            );
        } else if head.starts_with('x') {
            b.inst.insert(st[0].clone(), st[1..].to_vec());
        } else {
            b.unknown.push(st.join(" "));
        }
    }
    b
}

/// Rewritten text split into its subcircuits by name.
fn chk_split(text: &str) -> std::result::Result<BTreeMap<String, String>, String> {
    let mut out = BTreeMap::new();
    let mut cur: Option<(String, String)> = None;
    for line in text.split('\n') {
        let low = line.trim().to_ascii_lowercase();
        if low.starts_with(".subckt ") {
            let name = line.split_whitespace().nth(1).unwrap_or("").to_string();
            if cur.is_some() {
                return Err(format!(".subckt {name} opens inside another subcircuit"));
            }
            cur = Some((name, String::new()));
        }
        if let Some((_, body)) = cur.as_mut() {
            body.push_str(line);
            body.push('\n');
        } else if !(low.is_empty() || low.starts_with('*')) {
            return Err(format!("line outside any subcircuit: '{line}'"));
        }
        if low == ".ends" || low.starts_with(".ends ") {
            let (name, body) = cur
                .take()
                .ok_or_else(|| ".ends outside a subcircuit".to_string())?;
            if out.insert(name.clone(), body).is_some() {
                return Err(format!("subcircuit {name} written twice"));
            }
        }
    }
    if let Some((name, _)) = cur {
        return Err(format!("subcircuit {name} has no .ends"));
    }
    Ok(out)
}

fn fmt_num(v: Option<f64>) -> String {
    v.map(|x| format!("{x:e}"))
        .unwrap_or_else(|| "(unreadable)".to_string())
}

/// Compares one kit block with its rewrite; differences go to `diffs`.
fn chk_compare(sub: &str, kit: &ChkBlock, rw: &ChkBlock, diffs: &mut Vec<String>) {
    for u in &kit.unknown {
        diffs.push(format!("{sub}: kit line the check cannot read: '{u}'"));
    }
    for u in &rw.unknown {
        diffs.push(format!(
            "{sub}: rewritten line the check cannot read: '{u}'"
        ));
    }
    if kit.ports != rw.ports {
        diffs.push(format!(
            "{sub}: ports are [{}] in the rewrite, [{}] in the kit",
            rw.ports.join(" "),
            kit.ports.join(" ")
        ));
    }
    // Devices: kit M<n> is rewritten NM<n>.
    for (name, k) in &kit.devices {
        let nn = format!("N{name}");
        let Some(r) = rw.devices.get(&nn) else {
            diffs.push(format!(
                "{sub}: device {name} is lost (no {nn} in the rewrite)"
            ));
            continue;
        };
        for (i, term) in ["d", "g", "s", "b"].iter().enumerate() {
            if k.nets[i] != r.nets[i] {
                diffs.push(format!(
                    "{sub}: device {name}: terminal {term} is {} in the rewrite, {} in the kit",
                    r.nets[i], k.nets[i]
                ));
            }
        }
        if k.model != r.model {
            diffs.push(format!(
                "{sub}: device {name}: model is {} in the rewrite, {} in the kit",
                r.model, k.model
            ));
        }
        if k.l.is_none() || k.l != r.l {
            diffs.push(format!(
                "{sub}: device {name}: L is {} in the rewrite, {} in the kit",
                fmt_num(r.l),
                fmt_num(k.l)
            ));
        }
        if k.nfin.is_none() || k.nfin != r.nfin {
            diffs.push(format!(
                "{sub}: device {name}: nfin is {} in the rewrite, {} in the kit",
                fmt_num(r.nfin),
                fmt_num(k.nfin)
            ));
        }
        if !r.other.is_empty() {
            diffs.push(format!(
                "{sub}: device {name}: the rewrite keeps [{}] (only L and nfin belong there)",
                r.other.join(" ")
            ));
        }
    }
    for name in rw.devices.keys() {
        let back = name.strip_prefix('N').unwrap_or("");
        if !kit.devices.contains_key(back) {
            diffs.push(format!("{sub}: device {name} is added (not in the kit)"));
        }
    }
    // R and C elements.
    if kit.rc.len() != rw.rc.len() {
        diffs.push(format!(
            "{sub}: {} R/C elements in the rewrite, {} in the kit",
            rw.rc.len(),
            kit.rc.len()
        ));
    }
    for (name, k) in &kit.rc {
        match rw.rc.get(name) {
            None => diffs.push(format!("{sub}: element {name} is lost")),
            Some(r) => {
                if k.0 != r.0 || k.1 != r.1 {
                    diffs.push(format!(
                        "{sub}: element {name}: nodes are {} {} in the rewrite, {} {} in the kit",
                        r.0, r.1, k.0, k.1
                    ));
                }
                if k.2.is_none() || k.2 != r.2 {
                    diffs.push(format!(
                        "{sub}: element {name}: value is {} in the rewrite, {} in the kit",
                        fmt_num(r.2),
                        fmt_num(k.2)
                    ));
                }
            }
        }
    }
    for name in rw.rc.keys().filter(|n| !kit.rc.contains_key(*n)) {
        diffs.push(format!("{sub}: element {name} is added"));
    }
    // Instances.
    if kit.inst.len() != rw.inst.len() {
        diffs.push(format!(
            "{sub}: {} instances in the rewrite, {} in the kit",
            rw.inst.len(),
            kit.inst.len()
        ));
    }
    for (name, k) in &kit.inst {
        match rw.inst.get(name) {
            None => diffs.push(format!("{sub}: instance {name} is lost")),
            Some(r) if r != k => diffs.push(format!(
                "{sub}: instance {name} is '{}' in the rewrite, '{}' in the kit",
                r.join(" "),
                k.join(" ")
            )),
            _ => {}
        }
    }
    for name in rw.inst.keys().filter(|n| !kit.inst.contains_key(*n)) {
        diffs.push(format!("{sub}: instance {name} is added"));
    }
}

/// The rewrite check (DR-12): every rewritten device against the kit's line (terminals, model, L,
/// nfin), the device set, R/C elements and instances of the cell and of each PM_ subcircuit, the
/// port order, and `rewritten.devices` against the rewritten text. Fails naming cell, device and
/// field.
pub fn check(kit: &KitNetlist, cell: &str, rewritten: &CellNetlist) -> Result<()> {
    let mut diffs = Vec::new();
    if rewritten.cell != cell {
        diffs.push(format!("the rewrite is of cell {}", rewritten.cell));
    }
    let kit_cell_text = chk_find(kit, cell).map_err(|e| anyhow!("netlist check {cell}: {e}"))?;
    let kit_cell = chk_block(kit_cell_text);
    let rw_blocks = chk_split(&rewritten.text)
        .map_err(|e| anyhow!("netlist check {cell}: rewritten text: {e}"))?;

    // Subcircuits: the cell and every one its kit instances name, nothing else.
    let mut wanted: Vec<String> = vec![cell.to_string()];
    for fields in kit_cell.inst.values() {
        if let Some(s) = fields.last() {
            if !wanted.contains(s) {
                wanted.push(s.clone());
            }
        }
    }
    for w in &wanted {
        let Some(rw_text) = rw_blocks.get(w) else {
            diffs.push(format!("subcircuit {w} is missing from the rewrite"));
            continue;
        };
        let kit_text = match chk_find(kit, w) {
            Ok(t) => t,
            Err(e) => {
                diffs.push(e);
                continue;
            }
        };
        let k = chk_block(kit_text);
        let r = chk_block(rw_text);
        if w != cell && !(k.devices.is_empty() && r.devices.is_empty()) {
            diffs.push(format!("subcircuit {w} holds devices"));
        }
        chk_compare(w, &k, &r, &mut diffs);
        if w == cell {
            if rewritten.ports != k.ports {
                diffs.push(format!(
                    "{cell}: port list is [{}], the kit's is [{}]",
                    rewritten.ports.join(" "),
                    k.ports.join(" ")
                ));
            }
            // The parsed devices against the rewritten text.
            let listed: HashSet<&str> = rewritten.devices.iter().map(|d| d.name.as_str()).collect();
            if listed.len() != rewritten.devices.len() {
                diffs.push(format!("{cell}: a device is listed twice"));
            }
            for name in r.devices.keys() {
                if !listed.contains(name.as_str()) {
                    diffs.push(format!("{cell}: device {name} of the text is not listed"));
                }
            }
            for d in &rewritten.devices {
                let Some(t) = r.devices.get(&d.name) else {
                    diffs.push(format!(
                        "{cell}: listed device {} is not in the text",
                        d.name
                    ));
                    continue;
                };
                let nets = [&d.d, &d.g, &d.s, &d.b];
                for (i, term) in ["d", "g", "s", "b"].iter().enumerate() {
                    if *nets[i] != t.nets[i] {
                        diffs.push(format!(
                            "{cell}: listed device {}: terminal {term} is {}, the text has {}",
                            d.name, nets[i], t.nets[i]
                        ));
                    }
                }
                if d.model != t.model {
                    diffs.push(format!(
                        "{cell}: listed device {}: model is {}, the text has {}",
                        d.name, d.model, t.model
                    ));
                }
                if Some(d.l) != t.l {
                    diffs.push(format!(
                        "{cell}: listed device {}: L is {:e}, the text has {}",
                        d.name,
                        d.l,
                        fmt_num(t.l)
                    ));
                }
                if Some(d.nfin as f64) != t.nfin {
                    diffs.push(format!(
                        "{cell}: listed device {}: nfin is {}, the text has {}",
                        d.name,
                        d.nfin,
                        fmt_num(t.nfin)
                    ));
                }
            }
        }
    }
    for name in rw_blocks.keys().filter(|n| !wanted.contains(n)) {
        diffs.push(format!(
            "subcircuit {name} is in the rewrite but not instantiated by the cell"
        ));
    }
    if kit_cell.devices.is_empty() {
        diffs.push("the kit cell has no device".to_string());
    }
    if diffs.is_empty() {
        return Ok(());
    }
    let n = diffs.len();
    diffs.truncate(12);
    bail!(
        "netlist check {cell}: {n} difference(s) between the rewrite and {}:\n  {}",
        kit.source,
        diffs.join("\n  ")
    )
}

/// The devices whose gate is reached from `port` through the cell's `PM_CELL%PORT` instance:
/// those whose gate net is one of that instance's nets.
pub fn gated_by<'a>(net: &'a CellNetlist, port: &str) -> Result<Vec<&'a Device>> {
    if !net.ports.iter().any(|p| p == port) {
        bail!(
            "{}: no port {port} (ports: {})",
            net.cell,
            net.ports.join(" ")
        );
    }
    let pm = format!("PM_{}%{}", net.cell, port);
    let mut in_cell = false;
    let mut nets: Option<HashSet<&str>> = None;
    for line in net.text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.first() {
            Some(h) if h.eq_ignore_ascii_case(".subckt") => {
                in_cell = t.get(1) == Some(&net.cell.as_str())
            }
            Some(h)
                if in_cell
                    && h.to_ascii_lowercase().starts_with('x')
                    && t.last() == Some(&pm.as_str()) =>
            {
                if nets.is_some() {
                    bail!("{}: subcircuit {pm} is instantiated twice", net.cell);
                }
                nets = Some(
                    t[1..t.len() - 1]
                        .iter()
                        .copied()
                        .filter(|n| {
                            !n.eq_ignore_ascii_case("vss") && !n.eq_ignore_ascii_case("vdd")
                        })
                        .collect(),
                );
            }
            _ => {}
        }
    }
    let nets = nets.ok_or_else(|| anyhow!("{}: no instance of {pm}", net.cell))?;
    let out: Vec<&Device> = net
        .devices
        .iter()
        .filter(|d| nets.contains(d.g.as_str()))
        .collect();
    if out.is_empty() {
        bail!("{}: port {port} gates no device", net.cell);
    }
    Ok(out)
}

/// Extract and check every named cell (full names, any flavour) from its flavour's kit netlist;
/// returns the number of devices checked. Each netlist is read once; every cell is checked, and
/// the error names each cell that failed.
pub fn check_all(kit: &Kit, cells: &[String]) -> Result<usize> {
    if cells.is_empty() {
        bail!("check-netlist: no cell given");
    }
    let mut by_fl: BTreeMap<Flavour, Vec<&String>> = BTreeMap::new();
    for c in cells {
        by_fl.entry(Flavour::of_cell(c)?).or_default().push(c);
    }
    let mut devices = 0;
    let mut failed = Vec::new();
    for (fl, names) in by_fl {
        let kn = KitNetlist::read(kit.netlist(fl)?)?;
        for c in names {
            match extract(&kn, c).and_then(|net| check(&kn, c, &net).map(|_| net)) {
                Ok(net) => devices += net.devices.len(),
                Err(e) => failed.push(format!("{e:#}")),
            }
        }
    }
    if !failed.is_empty() {
        bail!(
            "check-netlist: {} of {} cells failed:\n{}",
            failed.len(),
            cells.len(),
            failed.join("\n")
        );
    }
    Ok(devices)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cell_name;

    const INV: &str = "INVxt_ASAP7_75t_R";

    fn case(name: &str) -> KitNetlist {
        let p = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/netlist")
            .join(name);
        KitNetlist::read(&p).unwrap()
    }

    fn kit_r() -> &'static KitNetlist {
        static K: OnceLock<KitNetlist> = OnceLock::new();
        K.get_or_init(|| {
            let kit = Kit::from_env().unwrap();
            KitNetlist::read(kit.netlist(Flavour::R).unwrap()).unwrap()
        })
    }

    fn err_of<T: std::fmt::Debug>(r: Result<T>) -> String {
        format!("{:#}", r.unwrap_err())
    }

    #[test]
    fn rewrites_a_normal_cell() {
        let k = case("good.sp");
        assert_eq!(k.cells(), vec![INV.to_string()]);
        let n = extract(&k, INV).unwrap();
        assert_eq!(n.ports, ["VSS", "VDD", "A", "Y"]);
        assert!(n.text.contains("\n.subckt INVxt_ASAP7_75t_R VSS VDD A Y\n"));
        assert!(n
            .text
            .contains("\nNM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3\n"));
        assert!(n
            .text
            .contains("\nNM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n"));
        assert!(n.text.contains(
            "\nx_PM_INVxt_ASAP7_75t_R%A vss A N_M0_g N_M1_g N_A_1 PM_INVxt_ASAP7_75t_R%A\n"
        ));
        assert!(n.text.contains("\nr1 7 1 3.5\n"));
        assert!(n.text.contains("\ncc_1 N_A_1 N_Y_2 0.0008f\n"));
        assert!(!n.text.contains("W="));
        assert!(!n.text.contains('$'));
        assert!(!n
            .text
            .lines()
            .any(|l| l.starts_with('+') || l.starts_with("M")));
        // The PM_ subcircuits come first, in instance order, then the cell.
        let a = n.text.find(".subckt PM_INVxt_ASAP7_75t_R%A").unwrap();
        let y = n.text.find(".subckt PM_INVxt_ASAP7_75t_R%Y").unwrap();
        let c = n.text.find(".subckt INVxt_").unwrap();
        assert!(a < y && y < c);
        assert_eq!(n.devices.len(), 2);
        assert_eq!(
            n.devices[0],
            Device {
                name: "NM0".into(),
                d: "N_M0_d".into(),
                g: "N_M0_g".into(),
                s: "VSS".into(),
                b: "VSS".into(),
                model: "nmos_rvt".into(),
                l: 2e-8,
                nfin: 3
            }
        );
        assert_eq!(n.devices[1].nfin, 2);
        let g: Vec<&str> = gated_by(&n, "A")
            .unwrap()
            .iter()
            .map(|d| d.name.as_str())
            .collect();
        assert_eq!(g, ["NM0", "NM1"]);
    }

    #[test]
    fn unknown_line_fails() {
        let e = err_of(extract(&case("unknown-line.sp"), INV));
        assert!(
            e.contains(INV) && e.contains("L1 N_A_1 Y 1e-12") && e.contains("does not know"),
            "{e}"
        );
    }

    #[test]
    fn unknown_device_parameter_fails() {
        let e = err_of(extract(&case("unknown-param.sp"), INV));
        assert!(e.contains(INV) && e.contains("parameter 'm'"), "{e}");
    }

    #[test]
    fn continuation_after_a_comment_fails() {
        let e = err_of(extract(&case("stray-continuation.sp"), INV));
        assert!(e.contains(INV) && e.contains("continuation"), "{e}");
    }

    #[test]
    fn missing_pm_subckt_fails() {
        let e = err_of(extract(&case("missing-pm.sp"), INV));
        assert!(
            e.contains(INV) && e.contains("PM_INVxt_ASAP7_75t_R%Y"),
            "{e}"
        );
    }

    #[test]
    fn missing_cell_fails() {
        let e = err_of(extract(&case("good.sp"), "NAND2xp33_nokit"));
        assert!(
            e.contains("NAND2xp33_nokit") && e.contains("good.sp"),
            "{e}"
        );
    }

    #[test]
    fn broken_structure_fails_to_index() {
        assert!(KitNetlist::from_text(".subckt A x\nr1 x 0 1\n").is_err());
        assert!(KitNetlist::from_text(".subckt A x\n.subckt B y\n.ends\n.ends\n").is_err());
        assert!(KitNetlist::from_text(".subckt A x\n.ends\n.subckt A x\n.ends\n").is_err());
        assert!(KitNetlist::from_text("r1 x 0 1\n.ends\n").is_err());
        assert!(KitNetlist::from_text("* nothing\n").is_err());
        assert!(KitNetlist::from_text(".subckt\n.ends\n").is_err());
    }

    /// The rewrite of the good case with one text edit, devices parsed again from the text,
    /// as a rewriter fault would leave it.
    fn tampered(from: &str, to: &str) -> (KitNetlist, CellNetlist) {
        let k = case("good.sp");
        let mut n = extract(&k, INV).unwrap();
        assert!(n.text.contains(from), "{from}");
        n.text = n.text.replacen(from, to, 1);
        n.devices = parse_devices(&n.text).unwrap();
        (k, n)
    }

    fn check_err(from: &str, to: &str) -> String {
        let (k, n) = tampered(from, to);
        err_of(check(&k, INV, &n))
    }

    #[test]
    fn check_fails_on_a_changed_l() {
        let e = check_err("L=2e-08 nfin=2", "L=4e-08 nfin=2");
        assert!(
            e.contains(INV) && e.contains("device M1: L is 4e-8 in the rewrite, 2e-8 in the kit"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_changed_nfin() {
        let e = check_err("nfin=3", "nfin=4");
        assert!(
            e.contains("device M0: nfin is 4e0 in the rewrite, 3e0 in the kit"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_changed_terminal() {
        let e = check_err("NM0 N_M0_d N_M0_g VSS VSS", "NM0 N_M0_d N_M0_g VDD VSS");
        assert!(
            e.contains("device M0: terminal s is VDD in the rewrite, VSS in the kit"),
            "{e}"
        );
        let e = check_err("NM1 N_M1_d N_M1_g", "NM1 N_M0_d N_M1_g");
        assert!(e.contains("device M1: terminal d is N_M0_d"), "{e}");
    }

    #[test]
    fn check_fails_on_a_changed_model() {
        let e = check_err("nmos_rvt", "nmos_lvt");
        assert!(
            e.contains("device M0: model is nmos_lvt in the rewrite, nmos_rvt in the kit"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_dropped_or_added_device() {
        let e = check_err("NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n", "");
        assert!(e.contains("device M1 is lost"), "{e}");
        let e = check_err(
            "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n",
            "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\nNM2 a b c VDD pmos_rvt L=2e-08 nfin=2\n",
        );
        assert!(e.contains("device NM2 is added"), "{e}");
    }

    #[test]
    fn check_fails_on_r_c_and_instance_changes() {
        let e = check_err("\nr1 7 1 3.5\n", "\nr1 7 1 3.6\n");
        assert!(
            e.contains("%A: element r1: value is 3.6e0 in the rewrite, 3.5e0 in the kit"),
            "{e}"
        );
        let e = check_err("\ncc_1 N_A_1 N_Y_2 0.0008f\n", "\n");
        assert!(
            e.contains("R/C elements in the rewrite") && e.contains("element cc_1 is lost"),
            "{e}"
        );
        let e = check_err(
            "\nx_PM_INVxt_ASAP7_75t_R%Y vss Y N_M1_d N_M0_d PM_INVxt_ASAP7_75t_R%Y\n",
            "\n",
        );
        assert!(
            e.contains("1 instances in the rewrite, 2 in the kit"),
            "{e}"
        );
        // A W= left in the text (the device list, parsed before, stays as it was).
        let k = case("good.sp");
        let mut n = extract(&k, INV).unwrap();
        n.text = n.text.replacen("nfin=3\n", "W=8.1e-08 nfin=3\n", 1);
        let e = err_of(check(&k, INV, &n));
        assert!(
            e.contains("device M0: the rewrite keeps [W=8.1e-08]"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_when_the_device_list_differs_from_the_text() {
        let k = case("good.sp");
        let mut n = extract(&k, INV).unwrap();
        n.devices[1].l = 4e-8;
        let e = err_of(check(&k, INV, &n));
        assert!(
            e.contains("listed device NM1: L is 4e-8, the text has 2e-8"),
            "{e}"
        );
        n.devices.pop();
        let e = err_of(check(&k, INV, &n));
        assert!(e.contains("device NM1 of the text is not listed"), "{e}");
        let mut n = extract(&k, INV).unwrap();
        n.ports.swap(2, 3);
        let e = err_of(check(&k, INV, &n));
        assert!(e.contains("port list is [VSS VDD Y A]"), "{e}");
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(chk_number("2e-08"), Some(2e-8));
        assert_eq!(chk_number("0.5f"), Some(0.5e-15));
        assert_eq!(chk_number("10meg"), Some(1e7));
        assert_eq!(chk_number("1.5E+3"), Some(1500.0));
        assert_eq!(chk_number("3k"), Some(3000.0));
        assert_eq!(chk_number("x1"), None);
        assert_eq!(chk_number("1q"), None);
    }

    #[test]
    fn nand2xp33_r_extracts_with_four_devices() {
        let c = cell_name("NAND2xp33", Flavour::R);
        let n = extract(kit_r(), &c).unwrap();
        assert_eq!(n.ports, ["VSS", "VDD", "A", "B", "Y"]);
        assert_eq!(n.devices.len(), 4);
        assert!(n
            .devices
            .iter()
            .all(|d| d.l == 2e-8 && d.name.starts_with("NM")));
        let names = |p: &str| -> Vec<String> {
            gated_by(&n, p)
                .unwrap()
                .iter()
                .map(|d| d.name.clone())
                .collect()
        };
        assert_eq!(names("A"), ["NM0", "NM2"]);
        assert_eq!(names("B"), ["NM1", "NM3"]);
        assert!(err_of(gated_by(&n, "Y")).contains("gates no device"));
        assert!(err_of(gated_by(&n, "C")).contains("no port C"));
        let inv = extract(kit_r(), &cell_name("INVx1", Flavour::R)).unwrap();
        let g: Vec<&str> = gated_by(&inv, "A")
            .unwrap()
            .iter()
            .map(|d| d.name.as_str())
            .collect();
        assert_eq!(g, ["NM0", "NM1"]);
    }

    #[test]
    fn ngspice_loads_a_rewritten_inverter() {
        let kit = Kit::from_env().unwrap();
        crate::kit::need_tool("ngspice").unwrap();
        let inv = extract(kit_r(), &cell_name("INVx1", Flavour::R)).unwrap();
        let dir = std::env::temp_dir().join(format!("ledger-farad-netlist-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("cell.sp"), &inv.text).unwrap();
        std::fs::write(
            dir.join(".spiceinit"),
            format!("osdi {}\n", kit.osdi().unwrap().display()),
        )
        .unwrap();
        let deck = format!(
            "* INVx1_ASAP7_75t_R operating points\n\
             .include {model}\n\
             .include cell.sp\n\
             .param va=0\n\
             X1 0 vdd a y INVx1_ASAP7_75t_R\n\
             VDD vdd 0 0.7\n\
             VA a 0 {{va}}\n\
             .control\n\
             set num_threads=1\n\
             op\n\
             echo \"y_low_in = $&v(y)\"\n\
             alterparam va=0.7\n\
             reset\n\
             op\n\
             echo \"y_high_in = $&v(y)\"\n\
             .endc\n\
             .end\n",
            model = kit.model("tt").unwrap().display()
        );
        std::fs::write(dir.join("deck.sp"), deck).unwrap();
        let out = std::process::Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&dir)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .unwrap();
        let log = format!(
            "{}{}",
            String::from_utf8_lossy(&out.stdout),
            String::from_utf8_lossy(&out.stderr)
        );
        assert!(out.status.success(), "{log}");
        let value = |key: &str| -> f64 {
            let l = log
                .lines()
                .find_map(|l| l.trim().strip_prefix(key))
                .unwrap_or_else(|| panic!("no {key} in\n{log}"));
            l.trim().trim_start_matches('=').trim().parse().unwrap()
        };
        let (lo, hi) = (value("y_low_in"), value("y_high_in"));
        eprintln!("INVx1_ASAP7_75t_R: A = 0 V -> Y = {lo} V; A = 0.7 V -> Y = {hi} V");
        assert!((lo - 0.7).abs() < 0.005, "input 0: output {lo}\n{log}");
        assert!(hi.abs() < 0.005, "input 0.7: output {hi}\n{log}");
        assert!(!log.contains("Error") && !log.contains("singular"), "{log}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn check_all_over_the_scope_cells() {
        let kit = Kit::from_env().unwrap();
        let kinds = [
            "NAND2xp33",
            "AOI221xp5",
            "XNOR2xp5",
            "MAJIxp5",
            "FAx1",
            "BUFx8",
            "INVx1",
        ];
        let cells: Vec<String> = crate::kit::FLAVOURS
            .iter()
            .flat_map(|&fl| kinds.iter().map(move |k| cell_name(k, fl)))
            .collect();
        assert_eq!(cells.len(), 21);
        let t = std::time::Instant::now();
        let n = check_all(&kit, &cells).unwrap();
        eprintln!(
            "check_all: 21 cells, {n} devices, {:.2} s",
            t.elapsed().as_secs_f64()
        );
        assert!(n > 21 * 2);
        assert!(err_of(check_all(&kit, &[])).contains("no cell"));
        assert!(check_all(&kit, &["INVx1_nokit".to_string()]).is_err());
        let e = err_of(check_all(
            &kit,
            &[
                "INVx9_ASAP7_75t_L".to_string(),
                cell_name("INVx1", Flavour::L),
                "INVx9_ASAP7_75t_SL".to_string(),
            ],
        ));
        assert!(
            e.contains("2 of 3 cells failed")
                && e.contains("INVx9_ASAP7_75t_L")
                && e.contains("INVx9_ASAP7_75t_SL"),
            "{e}"
        );
    }
}
