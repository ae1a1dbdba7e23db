use super::{extract, CellNetlist, KitNetlist};
use crate::kit::{Flavour, Kit};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, HashMap, HashSet};

/// Subcircuit name -> byte range from its `.subckt` line through its `.ends` line; `None` for a
/// name defined twice or never closed.
pub(super) type Index = HashMap<String, Option<(usize, usize)>>;

fn index(text: &str) -> Index {
    let mut index = Index::new();
    let mut open: Option<(String, usize)> = None;
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        let start = offset;
        offset += line.len();
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".subckt ") {
            if let Some((name, _)) = open.take() {
                index.insert(name, None);
            }
            let name = line.split_whitespace().nth(1).unwrap_or("").to_string();
            open = Some((name, start));
        } else if lower == ".ends" || lower.starts_with(".ends ") {
            if let Some((name, begin)) = open.take() {
                let seen = index.contains_key(&name);
                index.insert(name, if seen { None } else { Some((begin, offset)) });
            }
        }
    }
    if let Some((name, _)) = open {
        index.insert(name, None);
    }
    index
}

/// The raw text of `.subckt NAME` through `.ends`, found by the check's own index.
fn find_block<'a>(kit: &'a KitNetlist, name: &str) -> std::result::Result<&'a str, String> {
    let index = kit.check_index.get_or_init(|| index(&kit.text));
    match index.get(name) {
        None => Err(format!("no .subckt {name} in {}", kit.source)),
        Some(None) => Err(format!(
            ".subckt {name} is defined twice or not closed in {}",
            kit.source
        )),
        Some(Some((start, end))) => Ok(&kit.text[*start..*end]),
    }
}

/// Statements of a block: `+` lines appended, comments and blank lines left out, each cut at
/// its first `$` field.
fn statements(block: &str) -> Vec<Vec<String>> {
    let mut out: Vec<Vec<String>> = Vec::new();
    for raw in block.split('\n') {
        let raw = raw.trim_end_matches('\r');
        let first = raw.chars().find(|c| !c.is_whitespace());
        match first {
            None | Some('*') => continue,
            Some('+') => {
                let body = raw.trim_start().trim_start_matches('+');
                match out.last_mut() {
                    Some(last) => last.extend(body.split_whitespace().map(String::from)),
                    // a continuation of nothing is kept whole, so that it counts as unknown
                    None => out.push(vec![raw.trim().to_string()]),
                }
            }
            Some(_) => out.push(raw.split_whitespace().map(String::from).collect()),
        }
    }
    for statement in out.iter_mut() {
        if let Some(k) = statement.iter().position(|f| f.starts_with('$')) {
            statement.truncate(k);
        }
    }
    out
}

/// A number in SPICE notation: 2e-08, 0.5f, 10meg.
fn spice_number(s: &str) -> Option<f64> {
    let lower = s.to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|&(i, c)| {
            c.is_ascii_alphabetic()
                && !(c == 'e'
                    && lower[i + 1..]
                        .chars()
                        .next()
                        .map(|n| n.is_ascii_digit() || n == '-' || n == '+')
                        .unwrap_or(false))
        })
        .map(|(i, _)| i)
        .unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let value: f64 = number.parse().ok()?;

    let scale = if suffix.starts_with("meg") {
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
    Some(value * scale)
}

#[derive(Debug, Clone, PartialEq)]
struct DeviceLine {
    nets: [String; 4],
    model: String,
    l: Option<f64>,
    nfin: Option<f64>,
    other: Vec<String>,
}

#[derive(Default)]
struct Subcircuit {
    ports: Vec<String>,
    devices: BTreeMap<String, DeviceLine>,
    /// R and C lines: name -> (node, node, value).
    elements: BTreeMap<String, (String, String, Option<f64>)>,
    /// Instance name -> every field after it.
    instances: BTreeMap<String, Vec<String>>,
    unknown: Vec<String>,
}

fn read_subcircuit(block: &str) -> Subcircuit {
    let mut out = Subcircuit::default();
    for statement in statements(block) {
        let head = statement[0].to_ascii_lowercase();
        if head == ".subckt" {
            out.ports = statement.iter().skip(2).cloned().collect();
        } else if head == ".ends" {
        } else if head.starts_with('m') || head.starts_with("nm") {
            if statement.len() < 6 {
                out.unknown.push(statement.join(" "));
                continue;
            }
            let mut device = DeviceLine {
                nets: [
                    statement[1].clone(),
                    statement[2].clone(),
                    statement[3].clone(),
                    statement[4].clone(),
                ],
                model: statement[5].clone(),
                l: None,
                nfin: None,
                other: Vec::new(),
            };

            // instance parameters
            for parameter in &statement[6..] {
                let pair: Vec<&str> = parameter.splitn(2, '=').collect();
                match (pair[0].to_ascii_lowercase().as_str(), pair.get(1)) {
                    ("l", Some(v)) => device.l = spice_number(v),
                    ("nfin", Some(v)) => device.nfin = spice_number(v),
                    _ => device.other.push(parameter.clone()),
                }
            }
            out.devices.insert(statement[0].clone(), device);

        // resistors and capacitors
        } else if head.starts_with('r') || head.starts_with('c') {
            if statement.len() != 4 {
                out.unknown.push(statement.join(" "));
                continue;
            }
            out.elements.insert(
                statement[0].clone(),
                (
                    statement[1].clone(),
                    statement[2].clone(),
                    spice_number(&statement[3]),
                ),
            );
        } else if head.starts_with('x') {
            out.instances
                .insert(statement[0].clone(), statement[1..].to_vec());
        } else {
            out.unknown.push(statement.join(" "));
        }
    }
    out
}

/// Rewritten text split into its subcircuits by name.
fn split_subcircuits(text: &str) -> std::result::Result<BTreeMap<String, String>, String> {
    let mut out = BTreeMap::new();
    let mut current: Option<(String, String)> = None;
    for line in text.split('\n') {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".subckt ") {
            let name = line.split_whitespace().nth(1).unwrap_or("").to_string();
            if current.is_some() {
                return Err(format!(".subckt {name} opens inside another subcircuit"));
            }
            current = Some((name, String::new()));
        }
        if let Some((_, body)) = current.as_mut() {
            body.push_str(line);
            body.push('\n');
        } else if !(lower.is_empty() || lower.starts_with('*')) {
            return Err(format!("line outside any subcircuit: '{line}'"));
        }
        if lower == ".ends" || lower.starts_with(".ends ") {
            let (name, body) = current
                .take()
                .ok_or_else(|| ".ends outside a subcircuit".to_string())?;
            if out.insert(name.clone(), body).is_some() {
                return Err(format!("subcircuit {name} written twice"));
            }
        }
    }
    if let Some((name, _)) = current {
        return Err(format!("subcircuit {name} has no .ends"));
    }
    Ok(out)
}

fn show_number(v: Option<f64>) -> String {
    v.map(|x| format!("{x:e}"))
        .unwrap_or_else(|| "(unreadable)".to_string())
}

/// Compares one kit subcircuit with its rewrite; differences go to `diffs`.
fn compare(subcircuit: &str, kit: &Subcircuit, rewrite: &Subcircuit, diffs: &mut Vec<String>) {
    for u in &kit.unknown {
        diffs.push(format!(
            "{subcircuit}: kit line the check cannot read: '{u}'"
        ));
    }
    for u in &rewrite.unknown {
        diffs.push(format!(
            "{subcircuit}: rewritten line the check cannot read: '{u}'"
        ));
    }
    if kit.ports != rewrite.ports {
        diffs.push(format!(
            "{subcircuit}: ports are [{}] in the rewrite, [{}] in the kit",
            rewrite.ports.join(" "),
            kit.ports.join(" ")
        ));
    }

    // devices: kit M<n> is rewritten NM<n>
    for (name, k) in &kit.devices {
        let renamed = format!("N{name}");
        let Some(r) = rewrite.devices.get(&renamed) else {
            diffs.push(format!(
                "{subcircuit}: device {name} is lost (no {renamed} in the rewrite)"
            ));
            continue;
        };
        for (i, terminal) in ["d", "g", "s", "b"].iter().enumerate() {
            if k.nets[i] != r.nets[i] {
                diffs.push(format!(
                    "{subcircuit}: device {name}: terminal {terminal} is {} in the rewrite, {} in the kit",
                    r.nets[i], k.nets[i]
                ));
            }
        }
        if k.model != r.model {
            diffs.push(format!(
                "{subcircuit}: device {name}: model is {} in the rewrite, {} in the kit",
                r.model, k.model
            ));
        }
        if k.l.is_none() || k.l != r.l {
            diffs.push(format!(
                "{subcircuit}: device {name}: L is {} in the rewrite, {} in the kit",
                show_number(r.l),
                show_number(k.l)
            ));
        }
        if k.nfin.is_none() || k.nfin != r.nfin {
            diffs.push(format!(
                "{subcircuit}: device {name}: nfin is {} in the rewrite, {} in the kit",
                show_number(r.nfin),
                show_number(k.nfin)
            ));
        }
        if !r.other.is_empty() {
            diffs.push(format!(
                "{subcircuit}: device {name}: the rewrite keeps [{}] (only L and nfin belong there)",
                r.other.join(" ")
            ));
        }
    }
    for name in rewrite.devices.keys() {
        let back = name.strip_prefix('N').unwrap_or("");
        if !kit.devices.contains_key(back) {
            diffs.push(format!(
                "{subcircuit}: device {name} is added (not in the kit)"
            ));
        }
    }

    // R and C elements
    if kit.elements.len() != rewrite.elements.len() {
        diffs.push(format!(
            "{subcircuit}: {} R/C elements in the rewrite, {} in the kit",
            rewrite.elements.len(),
            kit.elements.len()
        ));
    }
    for (name, k) in &kit.elements {
        match rewrite.elements.get(name) {
            None => diffs.push(format!("{subcircuit}: element {name} is lost")),
            Some(r) => {
                if k.0 != r.0 || k.1 != r.1 {
                    diffs.push(format!(
                        "{subcircuit}: element {name}: nodes are {} {} in the rewrite, {} {} in the kit",
                        r.0, r.1, k.0, k.1
                    ));
                }
                if k.2.is_none() || k.2 != r.2 {
                    diffs.push(format!(
                        "{subcircuit}: element {name}: value is {} in the rewrite, {} in the kit",
                        show_number(r.2),
                        show_number(k.2)
                    ));
                }
            }
        }
    }
    for name in rewrite
        .elements
        .keys()
        .filter(|n| !kit.elements.contains_key(*n))
    {
        diffs.push(format!("{subcircuit}: element {name} is added"));
    }

    // instances
    if kit.instances.len() != rewrite.instances.len() {
        diffs.push(format!(
            "{subcircuit}: {} instances in the rewrite, {} in the kit",
            rewrite.instances.len(),
            kit.instances.len()
        ));
    }
    for (name, k) in &kit.instances {
        match rewrite.instances.get(name) {
            None => diffs.push(format!("{subcircuit}: instance {name} is lost")),
            Some(r) if r != k => diffs.push(format!(
                "{subcircuit}: instance {name} is '{}' in the rewrite, '{}' in the kit",
                r.join(" "),
                k.join(" ")
            )),
            _ => {}
        }
    }
    for name in rewrite
        .instances
        .keys()
        .filter(|n| !kit.instances.contains_key(*n))
    {
        diffs.push(format!("{subcircuit}: instance {name} is added"));
    }
}

/// Compares the devices listed in `rewritten` with those its text holds.
fn compare_listed(rewritten: &CellNetlist, text: &Subcircuit, diffs: &mut Vec<String>) {
    let cell = &rewritten.cell;
    let listed: HashSet<&str> = rewritten.devices.iter().map(|d| d.name.as_str()).collect();
    if listed.len() != rewritten.devices.len() {
        diffs.push(format!("{cell}: a device is listed twice"));
    }
    for name in text.devices.keys() {
        if !listed.contains(name.as_str()) {
            diffs.push(format!("{cell}: device {name} of the text is not listed"));
        }
    }

    for device in &rewritten.devices {
        let name = &device.name;
        let Some(line) = text.devices.get(name) else {
            diffs.push(format!("{cell}: listed device {name} is not in the text"));
            continue;
        };
        let nets = [&device.d, &device.g, &device.s, &device.b];
        for (i, terminal) in ["d", "g", "s", "b"].iter().enumerate() {
            if *nets[i] != line.nets[i] {
                diffs.push(format!(
                    "{cell}: listed device {name}: terminal {terminal} is {}, the text has {}",
                    nets[i], line.nets[i]
                ));
            }
        }
        if device.model != line.model {
            diffs.push(format!(
                "{cell}: listed device {name}: model is {}, the text has {}",
                device.model, line.model
            ));
        }
        if Some(device.l) != line.l {
            diffs.push(format!(
                "{cell}: listed device {name}: L is {:e}, the text has {}",
                device.l,
                show_number(line.l)
            ));
        }
        if Some(device.nfin as f64) != line.nfin {
            diffs.push(format!(
                "{cell}: listed device {name}: nfin is {}, the text has {}",
                device.nfin,
                show_number(line.nfin)
            ));
        }
    }
}

/// Checks a rewrite against the kit: every device's terminals, model, L and nfin, the device
/// set, the R and C elements and instances of the cell and of each PM_ subcircuit, the port order,
/// and `rewritten.devices` against the rewritten text. Fails naming cell, device and field.
///
/// The kit is read here through a tokenizer and an index of its own, sharing no code with the
/// rewriter, so that one fault cannot hide in both.
pub fn check(kit: &KitNetlist, cell: &str, rewritten: &CellNetlist) -> Result<()> {
    let mut diffs = Vec::new();
    if rewritten.cell != cell {
        diffs.push(format!("the rewrite is of cell {}", rewritten.cell));
    }
    let kit_cell_text = find_block(kit, cell).map_err(|e| anyhow!("netlist check {cell}: {e}"))?;
    let kit_cell = read_subcircuit(kit_cell_text);
    let rewritten_blocks = split_subcircuits(&rewritten.text)
        .map_err(|e| anyhow!("netlist check {cell}: rewritten text: {e}"))?;

    // the cell and every subcircuit its kit instances name, nothing else
    let mut wanted: Vec<String> = vec![cell.to_string()];
    for fields in kit_cell.instances.values() {
        if let Some(s) = fields.last() {
            if !wanted.contains(s) {
                wanted.push(s.clone());
            }
        }
    }

    for name in &wanted {
        let Some(rewritten_text) = rewritten_blocks.get(name) else {
            diffs.push(format!("subcircuit {name} is missing from the rewrite"));
            continue;
        };
        let kit_text = match find_block(kit, name) {
            Ok(t) => t,
            Err(e) => {
                diffs.push(e);
                continue;
            }
        };
        let k = read_subcircuit(kit_text);
        let r = read_subcircuit(rewritten_text);
        if name != cell && !(k.devices.is_empty() && r.devices.is_empty()) {
            diffs.push(format!("subcircuit {name} holds devices"));
        }
        compare(name, &k, &r, &mut diffs);
        if name == cell {
            if rewritten.ports != k.ports {
                diffs.push(format!(
                    "{cell}: port list is [{}], the kit's is [{}]",
                    rewritten.ports.join(" "),
                    k.ports.join(" ")
                ));
            }
            compare_listed(rewritten, &r, &mut diffs);
        }
    }

    for name in rewritten_blocks.keys().filter(|n| !wanted.contains(n)) {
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

/// Extracts and checks every named cell (full names, any flavour) from its flavour's kit netlist
/// and returns the number of devices checked. Each netlist is read once; every cell is checked,
/// and the error names each cell that failed.
pub fn check_all(kit: &Kit, cells: &[String]) -> Result<usize> {
    if cells.is_empty() {
        bail!("check-netlist: no cell given");
    }
    let mut by_flavour: BTreeMap<Flavour, Vec<&String>> = BTreeMap::new();
    for c in cells {
        by_flavour.entry(Flavour::of_cell(c)?).or_default().push(c);
    }
    let mut devices = 0;
    let mut failed = Vec::new();
    for (flavour, names) in by_flavour {
        let netlist = KitNetlist::read(kit.netlist(flavour)?)?;
        for c in names {
            match extract(&netlist, c).and_then(|net| check(&netlist, c, &net).map(|_| net)) {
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
    use crate::netlist::parse_devices;
    use crate::netlist::tests::{case, error_of, INV};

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

    fn check_error(from: &str, to: &str) -> String {
        let (k, n) = tampered(from, to);
        error_of(check(&k, INV, &n))
    }

    #[test]
    fn check_fails_on_a_changed_l() {
        let e = check_error("L=2e-08 nfin=2", "L=4e-08 nfin=2");
        assert!(
            e.contains(INV) && e.contains("device M1: L is 4e-8 in the rewrite, 2e-8 in the kit"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_changed_nfin() {
        let e = check_error("nfin=3", "nfin=4");
        assert!(
            e.contains("device M0: nfin is 4e0 in the rewrite, 3e0 in the kit"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_changed_terminal() {
        let e = check_error("NM0 N_M0_d N_M0_g VSS VSS", "NM0 N_M0_d N_M0_g VDD VSS");
        assert!(
            e.contains("device M0: terminal s is VDD in the rewrite, VSS in the kit"),
            "{e}"
        );
        let e = check_error("NM1 N_M1_d N_M1_g", "NM1 N_M0_d N_M1_g");
        assert!(e.contains("device M1: terminal d is N_M0_d"), "{e}");
    }

    #[test]
    fn check_fails_on_a_changed_model() {
        let e = check_error("nmos_rvt", "nmos_lvt");
        assert!(
            e.contains("device M0: model is nmos_lvt in the rewrite, nmos_rvt in the kit"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_dropped_or_added_device() {
        let e = check_error("NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n", "");
        assert!(e.contains("device M1 is lost"), "{e}");
        let e = check_error(
            "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\n",
            "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2\nNM2 a b c VDD pmos_rvt L=2e-08 nfin=2\n",
        );
        assert!(e.contains("device NM2 is added"), "{e}");
    }

    #[test]
    fn check_fails_on_r_c_and_instance_changes() {
        let e = check_error("\nr1 7 1 3.5\n", "\nr1 7 1 3.6\n");
        assert!(
            e.contains("%A: element r1: value is 3.6e0 in the rewrite, 3.5e0 in the kit"),
            "{e}"
        );
        let e = check_error("\ncc_1 N_A_1 N_Y_2 0.0008f\n", "\n");
        assert!(
            e.contains("R/C elements in the rewrite") && e.contains("element cc_1 is lost"),
            "{e}"
        );
        let e = check_error(
            "\nx_PM_INVxt_ASAP7_75t_R%Y vss Y N_M1_d N_M0_d PM_INVxt_ASAP7_75t_R%Y\n",
            "\n",
        );
        assert!(
            e.contains("1 instances in the rewrite, 2 in the kit"),
            "{e}"
        );

        // a W= left in the text, the device list as parsed before
        let k = case("good.sp");
        let mut n = extract(&k, INV).unwrap();
        n.text = n.text.replacen("nfin=3\n", "W=8.1e-08 nfin=3\n", 1);
        let e = error_of(check(&k, INV, &n));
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
        let e = error_of(check(&k, INV, &n));
        assert!(
            e.contains("listed device NM1: L is 4e-8, the text has 2e-8"),
            "{e}"
        );
        n.devices.pop();
        let e = error_of(check(&k, INV, &n));
        assert!(e.contains("device NM1 of the text is not listed"), "{e}");
        let mut n = extract(&k, INV).unwrap();
        n.ports.swap(2, 3);
        let e = error_of(check(&k, INV, &n));
        assert!(e.contains("port list is [VSS VDD Y A]"), "{e}");
    }

    #[test]
    fn check_fails_on_garbled_rewritten_text() {
        let k = case("good.sp");
        let good = extract(&k, INV).unwrap();
        let garbled = |text: String| {
            let mut n = good.clone();
            n.text = text;
            error_of(check(&k, INV, &n))
        };
        let e = garbled(format!("{}r9 a b 1\n", good.text));
        assert!(
            e.contains("rewritten text: line outside any subcircuit: 'r9 a b 1'"),
            "{e}"
        );
        let e = garbled(good.text.trim_end().trim_end_matches(".ends").to_string());
        assert!(
            e.contains("subcircuit INVxt_ASAP7_75t_R has no .ends"),
            "{e}"
        );
        let e = garbled(format!(
            "{}.subckt INVxt_ASAP7_75t_R VSS\n.ends\n",
            good.text
        ));
        assert!(
            e.contains("subcircuit INVxt_ASAP7_75t_R written twice"),
            "{e}"
        );
        let e = garbled(format!("{}.subckt PM_extra a\n.ends\n", good.text));
        assert!(
            e.contains("subcircuit PM_extra is in the rewrite but not instantiated"),
            "{e}"
        );
        let e = garbled(good.text.replacen(
            ".subckt PM_INVxt_ASAP7_75t_R%Y",
            ".subckt PM_other",
            1,
        ));
        assert!(
            e.contains("subcircuit PM_INVxt_ASAP7_75t_R%Y is missing from the rewrite"),
            "{e}"
        );
    }

    #[test]
    fn check_fails_on_a_rewrite_of_another_cell() {
        let k = case("good.sp");
        let mut n = extract(&k, INV).unwrap();
        n.cell = "INVxu_ASAP7_75t_R".to_string();
        let e = error_of(check(&k, INV, &n));
        assert!(
            e.contains("the rewrite is of cell INVxu_ASAP7_75t_R"),
            "{e}"
        );
        let e = error_of(check(&k, "INVxu_ASAP7_75t_R", &n));
        assert!(e.contains("no .subckt INVxu_ASAP7_75t_R in good.sp"), "{e}");
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("2e-08"), Some(2e-8));
        assert_eq!(spice_number("0.5f"), Some(0.5e-15));
        assert_eq!(spice_number("10meg"), Some(1e7));
        assert_eq!(spice_number("1.5E+3"), Some(1500.0));
        assert_eq!(spice_number("3k"), Some(3000.0));
        assert_eq!(spice_number("x1"), None);
        assert_eq!(spice_number("1q"), None);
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

        assert!(error_of(check_all(&kit, &[])).contains("no cell"));
        assert!(check_all(&kit, &["INVx1_nokit".to_string()]).is_err());
        let e = error_of(check_all(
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
