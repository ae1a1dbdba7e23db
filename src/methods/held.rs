use super::{Mode, PinCircuit, NODE_TOLERANCE_V};
use crate::cells::{CellDef, Edge};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::netlist::{gated_by, CellNetlist};
use crate::pool::Pool;
use crate::sim::Setup;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

fn is_supply(net: &str) -> bool {
    net.eq_ignore_ascii_case("vdd") || net.eq_ignore_ascii_case("vss")
}

/// What a held run of `pin` clamps: the outputs, then every drain or source node of the devices
/// the pin gates that is neither a supply nor a port.
pub fn held_nodes(net: &CellNetlist, cell: &CellDef, pin: &str) -> Result<Vec<String>> {
    let mut out: Vec<String> = cell.outputs.iter().map(|o| o.pin.clone()).collect();
    for device in gated_by(net, pin)? {
        for node in [&device.d, &device.s] {
            if is_supply(node) || net.ports.iter().any(|p| p == node) || out.contains(node) {
                continue;
            }
            out.push(node.clone());
        }
    }
    Ok(out)
}

/// The cell's text with its subcircuit renamed `<cell>_nodes` and `nodes` added to its ports, so
/// that a deck can reach them; the PM_ subcircuits stay as they are. Returns the text, the new
/// name and its ports.
pub fn exposed(net: &CellNetlist, nodes: &[String]) -> Result<(String, String, Vec<String>)> {
    let name = format!("{}_nodes", net.cell);
    let mut text = String::with_capacity(net.text.len() + 256);
    let mut in_cell = false;
    let mut headers = 0;
    let mut body: Vec<&str> = Vec::new();
    for line in net.text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first() {
            Some(head) if head.eq_ignore_ascii_case(".subckt") && fields.get(1) == Some(&net.cell.as_str()) => {
                headers += 1;
                in_cell = true;
                text.push_str(&format!(".subckt {name} {} {}\n", fields[2..].join(" "), nodes.join(" ")));
                continue;
            }
            Some(head) if head.eq_ignore_ascii_case(".ends") => in_cell = false,
            _ if in_cell => body.push(line),
            _ => {}
        }
        text.push_str(line);
        text.push('\n');
    }
    if headers != 1 {
        bail!("{}: {headers} subcircuit headers of the cell in its rewritten text", net.cell);
    }

    // each node must be a net of the cell's own body
    for node in nodes {
        if net.ports.iter().any(|p| p == node) {
            bail!("{}: node {node} is already a port", net.cell);
        }
        if !body.iter().any(|l| l.split_whitespace().skip(1).any(|f| f == node)) {
            bail!("{}: no net {node} in the cell's subcircuit", net.cell);
        }
    }
    let mut ports = net.ports.clone();
    ports.extend(nodes.iter().cloned());
    Ok((text, name, ports))
}

/// The DC level of every held port with the pin low and with it high: the levels before a rising
/// and before a falling edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    pub before_rise: Vec<f64>,
    pub before_fall: Vec<f64>,
}

impl Levels {
    /// The held mode of an edge: every clamp at its level before the edge.
    pub fn held(&self, edge: Edge) -> Mode {
        match edge {
            Edge::Rise => Mode::Held(self.before_rise.clone()),
            Edge::Fall => Mode::Held(self.before_fall.clone()),
        }
    }
}

pub fn levels_deck(setup: &Setup, circuit: &PinCircuit) -> Result<Deck> {
    let mut expect = Vec::new();
    let mut operating_point = |tag: &str, bias: f64| -> String {
        let mut lines = format!("alterparam vp = {}\nreset\nop\n", num(bias));
        lines.push_str(&format!("let {tag}_pin = v(n_{})\necho \"{tag}_pin = $&{tag}_pin\" >> results.txt\n", circuit.pin));
        expect.push(Expect::Echo { key: format!("{tag}_pin"), value: bias });
        for (k, p) in circuit.held.iter().enumerate() {
            lines.push_str(&format!("let {tag}_{k} = v(n_{p})\necho \"{tag}_{k} = $&{tag}_{k}\" >> results.txt\n"));
            expect.push(Expect::Key(format!("{tag}_{k}")));
        }
        lines
    };
    let low = operating_point("low", 0.0);
    let high = operating_point("high", setup.vdd);

    let mut v = BTreeMap::new();
    v.insert("title", format!("{} pin {} side {}", circuit.cell, circuit.pin, circuit.state_label()));
    v.insert("setup", setup.text.clone());
    v.insert("netlist", circuit.netlist.display().to_string());
    v.insert("pin", circuit.pin.clone());
    v.insert("circuit", circuit.lines(&Mode::Switching)?);
    v.insert("low", low);
    v.insert("high", high);
    let text = fill(&read_template("levels.sp")?, &v)?;
    let mut files = setup.files.clone();
    files.push(circuit.netlist.clone());
    Ok(Deck {
        name: format!("levels {} {} {}", circuit.cell, circuit.pin, circuit.state_label()),
        text,
        spiceinit: setup.spiceinit.clone(),
        files,
        expect,
        waves: vec![],
    })
}

/// The levels of every circuit's held ports, from one operating point with the pin low and one
/// with it high, outputs free.
pub fn levels(pool: &Pool, setup: &Setup, circuits: &[PinCircuit]) -> Result<Vec<Levels>> {
    let decks = circuits.iter().map(|c| levels_deck(setup, c)).collect::<Result<Vec<_>>>()?;
    let (results, _) = pool.run(&decks)?;
    let mut out = Vec::new();
    for (c, r) in circuits.iter().zip(&results) {
        let get = |tag: &str| -> Result<Vec<f64>> {
            (0..c.held.len())
                .map(|k| r.get(&format!("{tag}_{k}")).copied().ok_or_else(|| anyhow!("levels of {} {}: no {tag}_{k}", c.cell, c.pin)))
                .collect()
        };
        let levels = Levels { before_rise: get("low")?, before_fall: get("high")? };
        check_levels(c, &levels, setup.vdd)?;
        out.push(levels);
    }
    Ok(out)
}

/// Every clamp level must lie within the rails, as method 1's operating points must.
pub fn check_levels(c: &PinCircuit, levels: &Levels, vdd: f64) -> Result<()> {
    for (tag, values) in [("low", &levels.before_rise), ("high", &levels.before_fall)] {
        for (p, v) in c.held.iter().zip(values) {
            if *v < -NODE_TOLERANCE_V || *v > vdd + NODE_TOLERANCE_V {
                bail!("levels of {} pin {} side {}, pin {tag}: {p} at {v:e} V lies outside the rails 0 and {vdd} V", c.cell, c.pin, c.state_label());
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{extract, KitNetlist};

    const NAND: &str = "\
.subckt PM_NAND%Y vss 1 2 3
r1 1 2 1
r2 2 3 1
.ends
.subckt PM_NAND%A vss 1 2 3
r1 1 2 1
r2 1 3 1
.ends
.subckt PM_NAND%B vss 1 2 3
r1 1 2 1
r2 1 3 1
.ends
.subckt PM_NAND%6 vss 1 2
r1 1 2 1
.ends
.subckt NAND VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=1e-07 nfin=2
M1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 W=1e-07 nfin=2
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 W=1e-07 nfin=1
M3 VDD N_M3_g N_M3_s VDD pmos_rvt L=2e-08 W=1e-07 nfin=1
x_PM_NAND%Y vss Y N_M1_d N_M2_d PM_NAND%Y
x_PM_NAND%6 vss N_M0_d N_M1_s PM_NAND%6
x_PM_NAND%A vss A N_M0_g N_M2_g PM_NAND%A
x_PM_NAND%B vss B N_M1_g N_M3_g PM_NAND%B
.ends
";

    fn nand() -> (CellNetlist, CellDef) {
        let kit = KitNetlist::from_text(NAND).unwrap();
        let net = extract(&kit, "NAND").unwrap();
        let cell = crate::cells::parse_cells(
            "[[cell]]\nkind = \"NAND\"\ninputs = [\"A\", \"B\"]\noutputs = [{ pin = \"Y\", function = \"!(A * B)\" }]\nload_max_ff = 32.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n",
        )
        .unwrap()
        .remove(0);
        (net, cell)
    }

    #[test]
    fn held_nodes_are_outputs_then_inner_drains_and_sources() {
        let (net, cell) = nand();
        assert_eq!(held_nodes(&net, &cell, "A").unwrap(), ["Y", "N_M0_d", "N_M2_d"]);
        assert_eq!(held_nodes(&net, &cell, "B").unwrap(), ["Y", "N_M1_d", "N_M1_s", "N_M3_s"]);
        assert!(held_nodes(&net, &cell, "C").is_err());
    }

    #[test]
    fn exposed_adds_ports_to_the_cell_only() {
        let (net, _) = nand();
        let nodes = vec!["N_M0_d".to_string(), "N_M2_d".to_string()];
        let (text, name, ports) = exposed(&net, &nodes).unwrap();
        assert_eq!(name, "NAND_nodes");
        assert_eq!(ports, ["VSS", "VDD", "A", "B", "Y", "N_M0_d", "N_M2_d"]);
        assert!(text.contains(".subckt NAND_nodes VSS VDD A B Y N_M0_d N_M2_d\n"));
        assert!(text.contains(".subckt PM_NAND%Y vss 1 2 3\n"));
        assert!(!text.contains(".subckt NAND "));
        assert_eq!(text.lines().count(), net.text.lines().count());
    }

    #[test]
    fn exposed_refuses_unknown_nodes_and_ports() {
        let (net, _) = nand();
        assert!(exposed(&net, &["N_M9_d".to_string()]).is_err());
        assert!(exposed(&net, &["Y".to_string()]).is_err());
        // a net of a PM_ subcircuit only is not the cell's
        assert!(exposed(&net, &["1".to_string()]).is_err());
    }

    #[test]
    fn levels_outside_the_rails_fail() {
        let (net, cell) = nand();
        let held = held_nodes(&net, &cell, "A").unwrap();
        let c = PinCircuit {
            cell: "NAND".into(),
            netlist: "n.sp".into(),
            subckt: "NAND_nodes".into(),
            ports: vec![],
            pin: "A".into(),
            state: Default::default(),
            outputs: vec!["Y".into()],
            load_ff: 0.0,
            held,
        };
        let at = |low: f64, high: f64| Levels { before_rise: vec![0.7, low, 0.7], before_fall: vec![0.0, 0.3, high] };
        assert!(check_levels(&c, &at(-0.0009, 0.7009), 0.7).is_ok());
        let e = check_levels(&c, &at(-0.0011, 0.7), 0.7).unwrap_err().to_string();
        assert!(e.contains("pin low: N_M0_d at"), "{e}");
        let e = check_levels(&c, &at(0.0, 0.7011), 0.7).unwrap_err().to_string();
        assert!(e.contains("pin high: N_M2_d at"), "{e}");
    }

    #[test]
    fn levels_pick_the_edge() {
        let l = Levels { before_rise: vec![0.7, 0.1], before_fall: vec![0.0, 0.2] };
        assert_eq!(l.held(Edge::Rise), Mode::Held(vec![0.7, 0.1]));
        assert_eq!(l.held(Edge::Fall), Mode::Held(vec![0.0, 0.2]));
    }
}
