use anyhow::{anyhow, bail, Context, Result};
use std::collections::{HashMap, HashSet};
use std::path::Path;
use std::sync::OnceLock;

pub mod check;

pub use check::{check, check_all};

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
    /// The rewrite check's own index, built on its first use.
    check_index: OnceLock<check::Index>,
}

impl KitNetlist {
    pub fn read(path: impl AsRef<Path>) -> Result<KitNetlist> {
        let path = path.as_ref();
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading kit netlist {}", path.display()))?;
        let mut netlist = KitNetlist::from_text(&text)
            .with_context(|| format!("indexing kit netlist {}", path.display()))?;
        netlist.source = path
            .file_name()
            .and_then(|n| n.to_str())
            .ok_or_else(|| anyhow!("kit netlist path {} has no file name", path.display()))?
            .to_string();
        Ok(netlist)
    }

    pub fn from_text(text: &str) -> Result<KitNetlist> {
        let mut index = HashMap::new();
        let mut open: Option<(String, usize, usize)> = None;
        let mut offset = 0usize;
        for (i, line) in text.split_inclusive('\n').enumerate() {
            let line_number = i + 1;
            let start = offset;
            offset += line.len();
            if !line.starts_with('.') && !line.trim_start().starts_with('.') {
                continue;
            }
            let mut fields = line.split_whitespace();
            let head = fields.next().unwrap_or("").to_ascii_lowercase();
            if head == ".subckt" {
                let name = fields
                    .next()
                    .ok_or_else(|| anyhow!("line {line_number}: .subckt without a name"))?;
                if let Some((open_name, _, _)) = &open {
                    bail!("line {line_number}: .subckt {name} inside .subckt {open_name}");
                }
                open = Some((name.to_string(), start, line_number));
            } else if head == ".ends" {
                let (name, begin, first_line) = open
                    .take()
                    .ok_or_else(|| anyhow!("line {line_number}: .ends outside any .subckt"))?;
                if index
                    .insert(name.clone(), (begin, offset, first_line))
                    .is_some()
                {
                    bail!("line {line_number}: .subckt {name} is defined twice");
                }
            }
        }

        if let Some((name, _, first_line)) = open {
            bail!(".subckt {name} (line {first_line}) has no .ends");
        }
        if index.is_empty() {
            bail!("no .subckt in the netlist");
        }
        Ok(KitNetlist {
            source: "<text>".to_string(),
            text: text.to_string(),
            index,
            check_index: OnceLock::new(),
        })
    }

    /// Every cell (subcircuit not named PM_*), sorted.
    pub fn cells(&self) -> Vec<String> {
        let mut cells: Vec<String> = self
            .index
            .keys()
            .filter(|n| !n.starts_with("PM_"))
            .cloned()
            .collect();
        cells.sort();
        cells
    }

    fn block(&self, name: &str) -> Option<(&str, usize)> {
        self.index
            .get(name)
            .map(|&(start, end, line)| (&self.text[start..end], line))
    }
}

/// The ports of `.subckt CELL` in `text`, `+` continuation lines joined and `$` comments cut.
/// Fails when the cell is missing or defined twice, or when its header carries parameters.
pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    let mut found: Option<Vec<String>> = None;
    let mut i = 0;
    while i < lines.len() {
        let mut fields = lines[i].split_whitespace();
        let head = fields.next().unwrap_or("");
        if head.eq_ignore_ascii_case(".subckt") && fields.next() == Some(cell) {
            if found.is_some() {
                bail!(".subckt {cell} is defined twice");
            }
            // a `$` comment ends its own line only
            let mut header: Vec<&str> = fields.take_while(|f| !f.starts_with('$')).collect();
            while i + 1 < lines.len() && lines[i + 1].trim_start().starts_with('+') {
                i += 1;
                header.extend(lines[i].trim_start()[1..].split_whitespace().take_while(|f| !f.starts_with('$')));
            }
            let ports: Vec<String> = header.into_iter().map(String::from).collect();
            if let Some(p) = ports.iter().find(|p| p.contains('=')) {
                bail!(".subckt {cell} has parameter '{p}' in its header; ports only are read");
            }
            found = Some(ports);
        }
        i += 1;
    }
    found.ok_or_else(|| anyhow!("no .subckt {cell} in the netlist"))
}

/// A line with its `+` continuations joined, and the kit line number where it starts.
struct LogicalLine {
    line_number: usize,
    text: String,
}

/// Joins `+` continuations. Comment and blank lines are kept as they are so that the rewriter
/// decides about them; a `+` after a comment, a blank line or at the start is an error.
fn logical_lines(block: &str, first_line: usize, cell: &str) -> Result<Vec<LogicalLine>> {
    let mut out: Vec<LogicalLine> = Vec::new();
    let mut joinable = false;
    for (i, raw) in block.lines().enumerate() {
        let line_number = first_line + i;
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match out.last_mut() {
                Some(last) if joinable => {
                    last.text.push(' ');
                    last.text.push_str(rest.trim());
                }
                _ => bail!(
                    "{cell}: continuation line {line_number} '{line}' follows no element line"
                ),
            }
            continue;
        }
        joinable = !(line.is_empty() || line.starts_with('*'));
        out.push(LogicalLine {
            line_number,
            text: line.to_string(),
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
/// instances name, in order.
fn rewrite_block(
    block: &str,
    first_line: usize,
    cell: &str,
    expected: &str,
) -> Result<(Vec<String>, Vec<String>, Vec<String>)> {
    let mut out = Vec::new();
    let mut ports = Vec::new();
    let mut instantiated = Vec::new();
    for line in logical_lines(block, first_line, cell)? {
        let place = || format!("{cell}: line {} '{}'", line.line_number, line.text);
        let kind = if line.text.is_empty() || line.text.starts_with('*') {
            Kind::Drop
        } else {
            let first = line.text.split_whitespace().next().unwrap_or("");
            kind(first)
                .ok_or_else(|| anyhow!("{}: the rewriter does not know this line", place()))?
        };
        let fields = tokens(&line.text);

        match kind {
            Kind::Drop => {}
            Kind::Subckt => {
                if fields.len() < 2 || fields[1] != expected {
                    bail!("{}: expected .subckt {expected}", place());
                }
                if let Some(p) = fields[2..].iter().find(|p| p.contains('=')) {
                    bail!("{}: subcircuit parameter '{p}' is not supported", place());
                }
                ports = fields[2..].iter().map(|s| s.to_string()).collect();
                out.push(fields.join(" "));
            }
            Kind::Ends => out.push(".ends".to_string()),
            Kind::Device => out.push(rewrite_device(&fields).with_context(place)?),
            Kind::Instance => {
                if fields.len() < 3 {
                    bail!("{}: an instance needs nets and a subcircuit", place());
                }
                instantiated.push(fields[fields.len() - 1].to_string());
                out.push(fields.join(" "));
            }
            Kind::Element => {
                if fields.len() != 4 {
                    bail!("{}: expected 'name node node value'", place());
                }
                out.push(fields.join(" "));
            }
        }
    }

    if out.first().map(|s| s.starts_with(".subckt")) != Some(true)
        || out.last().map(|s| s.as_str()) != Some(".ends")
    {
        bail!("{cell}: block of {expected} does not run from .subckt to .ends");
    }
    Ok((out, ports, instantiated))
}

/// `M0 d g s b model L=.. W=.. nfin=..` -> `NM0 d g s b model L=.. nfin=..`.
fn rewrite_device(fields: &[&str]) -> Result<String> {
    if fields.len() < 6 {
        bail!("a device needs name, drain, gate, source, bulk and model");
    }
    let (name, nets, model) = (fields[0], &fields[1..5], fields[5]);
    if model.contains('=') {
        bail!("device {name}: no model name");
    }
    let mut l = None;
    let mut nfin = None;
    for parameter in &fields[6..] {
        let (key, value) = parameter
            .split_once('=')
            .ok_or_else(|| anyhow!("device {name}: '{parameter}' is not a parameter"))?;
        let slot = match key.to_ascii_lowercase().as_str() {
            "l" => &mut l,
            "nfin" => &mut nfin,
            "w" => continue,
            _ => bail!("device {name}: the rewriter does not know parameter '{key}'"),
        };
        if slot.replace(value).is_some() {
            bail!("device {name}: parameter {key} given twice");
        }
    }
    let l = l.ok_or_else(|| anyhow!("device {name}: no L"))?;
    let nfin = nfin.ok_or_else(|| anyhow!("device {name}: no nfin"))?;
    Ok(format!(
        "N{name} {} {model} L={l} nfin={nfin}",
        nets.join(" ")
    ))
}

/// Devices of rewritten text, every line one element as `extract` writes it.
fn parse_devices(text: &str) -> Result<Vec<Device>> {
    let mut out = Vec::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields
            .first()
            .map(|s| s.to_ascii_lowercase().starts_with("nm"))
            != Some(true)
        {
            continue;
        }
        if fields.len() != 8 {
            bail!("rewritten device line '{line}' does not have 8 fields");
        }

        let field = |i: usize, key: &str| -> Result<&str> {
            let (k, v) = fields[i]
                .split_once('=')
                .ok_or_else(|| anyhow!("rewritten device line '{line}': no {key}="))?;
            if !k.eq_ignore_ascii_case(key) {
                bail!(
                    "rewritten device line '{line}': expected {key}=, found '{}'",
                    fields[i]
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
            name: fields[0].to_string(),
            d: fields[1].to_string(),
            g: fields[2].to_string(),
            s: fields[3].to_string(),
            b: fields[4].to_string(),
            model: fields[5].to_string(),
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
    let (cell_lines, ports, instantiated) = rewrite_block(block, line, cell, cell)?;
    let mut text = format!(
        "* {cell} from {}: M<n> as NM<n>, W dropped, L and nfin kept, R and C kept\n",
        kit.source
    );

    // PM_ subcircuits first, each once, in instance order
    let mut seen = HashSet::new();
    for name in &instantiated {
        if !seen.insert(name.as_str()) {
            continue;
        }
        let (block, line) = kit.block(name).ok_or_else(|| {
            anyhow!(
                "{cell}: instantiated subcircuit {name} is not in kit netlist {}",
                kit.source
            )
        })?;
        let (lines, _, nested) = rewrite_block(block, line, cell, name)?;
        if let Some(inner) = nested.first() {
            bail!(
                "{cell}: subcircuit {name} instantiates {inner}; the rewriter takes one level only"
            );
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

    // nets of the port's PM_ instance, rails left out
    let pin_subckt = format!("PM_{}%{}", net.cell, port);
    let mut in_cell = false;
    let mut nets: Option<HashSet<&str>> = None;
    for line in net.text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first() {
            Some(head) if head.eq_ignore_ascii_case(".subckt") => {
                in_cell = fields.get(1) == Some(&net.cell.as_str())
            }
            Some(head)
                if in_cell
                    && head.to_ascii_lowercase().starts_with('x')
                    && fields.last() == Some(&pin_subckt.as_str()) =>
            {
                if nets.is_some() {
                    bail!(
                        "{}: subcircuit {pin_subckt} is instantiated twice",
                        net.cell
                    );
                }
                nets = Some(
                    fields[1..fields.len() - 1]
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
    let nets = nets.ok_or_else(|| anyhow!("{}: no instance of {pin_subckt}", net.cell))?;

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{cell_name, Flavour, Kit};

    pub(super) const INV: &str = "INVxt_ASAP7_75t_R";

    pub(super) fn case(name: &str) -> KitNetlist {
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

    pub(super) fn error_of<T: std::fmt::Debug>(r: Result<T>) -> String {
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

        // PM_ subcircuits first, in instance order, then the cell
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
        let e = error_of(extract(&case("unknown-line.sp"), INV));
        assert!(
            e.contains(INV) && e.contains("L1 N_A_1 Y 1e-12") && e.contains("does not know"),
            "{e}"
        );
    }

    #[test]
    fn unknown_device_parameter_fails() {
        let e = error_of(extract(&case("unknown-param.sp"), INV));
        assert!(e.contains(INV) && e.contains("parameter 'm'"), "{e}");
    }

    #[test]
    fn continuation_after_a_comment_fails() {
        let e = error_of(extract(&case("stray-continuation.sp"), INV));
        assert!(e.contains(INV) && e.contains("continuation"), "{e}");
    }

    #[test]
    fn missing_pm_subckt_fails() {
        let e = error_of(extract(&case("missing-pm.sp"), INV));
        assert!(
            e.contains(INV) && e.contains("PM_INVxt_ASAP7_75t_R%Y"),
            "{e}"
        );
    }

    #[test]
    fn missing_cell_fails() {
        let e = error_of(extract(&case("good.sp"), "NAND2xp33_nokit"));
        assert!(
            e.contains("NAND2xp33_nokit") && e.contains("good.sp"),
            "{e}"
        );
    }

    #[test]
    fn subckt_ports_joins_a_continued_header() {
        let t =
            ".subckt X VSS VDD\n+ A B\n+ Y $ output\nMM0 a b c d e\n.ends\n.SUBCKT Z A\n.ends\n";
        assert_eq!(subckt_ports(t, "X").unwrap(), ["VSS", "VDD", "A", "B", "Y"]);
        assert_eq!(subckt_ports(t, "Z").unwrap(), ["A"]);
        let commented = ".subckt X VSS VDD $ supplies\n+ A B\n+ Y\n.ends\n";
        assert_eq!(subckt_ports(commented, "X").unwrap(), ["VSS", "VDD", "A", "B", "Y"]);
        assert_eq!(
            subckt_ports(".subckt E\n.ends\n", "E").unwrap(),
            Vec::<String>::new()
        );
    }

    #[test]
    fn subckt_ports_fails_on_a_missing_doubled_or_parameterised_cell() {
        let t = ".subckt X VSS VDD A Y\n.ends\n";
        let e = error_of(subckt_ports(t, "Q"));
        assert!(e.contains("no .subckt Q"), "{e}");
        let e = error_of(subckt_ports(t, "x"));
        assert!(e.contains("no .subckt x"), "{e}");
        let e = error_of(subckt_ports(&format!("{t}.subckt X A\n.ends\n"), "X"));
        assert!(e.contains("X is defined twice"), "{e}");
        let e = error_of(subckt_ports(".subckt X A Y\n+ w=2\n.ends\n", "X"));
        assert!(e.contains("parameter 'w=2'"), "{e}");
        assert!(subckt_ports("", "X").is_err());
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
        assert!(error_of(gated_by(&n, "Y")).contains("gates no device"));
        assert!(error_of(gated_by(&n, "C")).contains("no port C"));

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
}
