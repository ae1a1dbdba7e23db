use crate::cells::{input_states, state_label, CellDef, Expr};
use crate::deck::{fill, num, read_template, Deck, Expect};
use crate::measure::Results;
use crate::pool::Pool;
use crate::sim::Setup;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// An output above this share of VDD reads 1.
pub const HIGH: f64 = 0.9;
/// An output below this share of VDD reads 0.
pub const LOW: f64 = 0.1;

fn key(combination: usize, output: &str) -> String {
    format!("v_{combination}_{output}")
}

/// A DC deck that sets the inputs to every combination in turn, in the order of
/// `cells::input_states`, and echoes each output's operating point as v_<combination>_<output>.
pub fn function_deck(setup: &Setup, netlist: &Path, cell: &CellDef, full: &str, ports: &[String]) -> Result<Deck> {
    // ports against cells.toml
    let mut port_nets = Vec::new();
    for port in ports {
        let known = port == "VDD" || port == "VSS" || cell.inputs.contains(port) || cell.outputs.iter().any(|o| &o.pin == port);
        if !known {
            bail!("{full}: port {port} is neither a supply nor a pin of {} in cells.toml", cell.kind);
        }
        port_nets.push(match port.as_str() {
            "VDD" => "n_vdd".to_string(),
            "VSS" => "n_vss".to_string(),
            _ => format!("n_{port}"),
        });
    }
    let mut pins: Vec<&str> = cell.inputs.iter().map(String::as_str).collect();
    pins.extend(cell.outputs.iter().map(|o| o.pin.as_str()));
    pins.extend(["VDD", "VSS"]);
    for pin in pins {
        if !ports.iter().any(|p| p == pin) {
            bail!("{full}: the netlist has no port {pin}");
        }
    }

    // one operating point per combination
    let mut sources = String::new();
    for input in &cell.inputs {
        sources.push_str(&format!("vin_{input} n_{input} 0 0\n"));
    }
    let mut combinations = String::new();
    let mut expect = Vec::new();
    for (i, state) in input_states(cell).iter().enumerate() {
        combinations.push_str(&format!("* {}\n", state_label(state)));
        for (input, high) in state {
            let level = if *high { num(setup.vdd) } else { "0".to_string() };
            combinations.push_str(&format!("alter vin_{input} dc = {level}\n"));
        }
        combinations.push_str("op\n");
        for output in &cell.outputs {
            let vector = key(i, &output.pin);
            combinations.push_str(&format!("let {vector} = v(n_{})\n", output.pin));
            combinations.push_str(&format!("echo \"{vector} = $&{vector}\" >> results.txt\n"));
            expect.push(Expect::Key(vector));
        }
    }
    combinations.pop();

    let mut values = BTreeMap::new();
    values.insert("title", format!("{full} over every input combination"));
    values.insert("setup", setup.text.clone());
    values.insert("netlist", netlist.display().to_string());
    values.insert("input_sources", sources.trim_end().to_string());
    values.insert("ports", port_nets.join(" "));
    values.insert("cell", full.to_string());
    values.insert("combinations", combinations);
    let text = fill(&read_template("function.sp")?, &values)?;
    let mut files = setup.files.clone();
    files.push(netlist.to_path_buf());
    Ok(Deck { name: format!("function {full}"), text, spiceinit: setup.spiceinit.clone(), files, expect, waves: vec![] })
}

/// Each output's level at each combination against its function in cells.toml. The first
/// combination, and in it the first output, that reads between LOW and HIGH or disagrees fails.
pub fn judge(cell: &CellDef, full: &str, vdd: f64, results: &Results) -> Result<()> {
    if !(vdd > 0.0 && vdd.is_finite()) {
        bail!("{full}: VDD {vdd} V is not a positive voltage");
    }

    let functions = cell
        .outputs
        .iter()
        .map(|o| Expr::parse(&o.function).map_err(|e| anyhow!("cells.toml: cell {}, output {}: {e}", cell.kind, o.pin)))
        .collect::<Result<Vec<Expr>>>()?;

    // each input combination, each output
    for (i, state) in input_states(cell).iter().enumerate() {
        let label = state_label(state);
        for (output, function) in cell.outputs.iter().zip(&functions) {
            let vector = key(i, &output.pin);
            let volts = *results
                .get(&vector)
                .ok_or_else(|| anyhow!("{full}: the function deck gives no {vector}, output {} at {label}", output.pin))?;
            let measured = if volts > HIGH * vdd {
                true
            } else if volts < LOW * vdd {
                false
            } else {
                bail!(
                    "{full}: output {} at {label} settles at {volts:.4} V, between {:.0} % and {:.0} % of VDD ({vdd} V)",
                    output.pin,
                    LOW * 100.0,
                    HIGH * 100.0
                );
            };

            let expected = function.eval(state)?;
            if measured != expected {
                bail!(
                    "cells.toml: cell {}, output {}: function \"{}\" gives {} at {label}, but {full} gives {} ({volts:.4} V)",
                    cell.kind,
                    output.pin,
                    output.function,
                    expected as u8,
                    measured as u8
                );
            }
        }
    }
    Ok(())
}

/// Build the function deck of a cell, run it, and judge its levels.
pub fn check(pool: &Pool, setup: &Setup, netlist: &Path, cell: &CellDef, full: &str, ports: &[String]) -> Result<()> {
    let deck = function_deck(setup, netlist, cell, full, ports)?;
    let (results, _) = pool.run(std::slice::from_ref(&deck))?;
    judge(cell, full, setup.vdd, &results[0])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::parse_cells;
    use crate::sim::Thresholds;

    const VDD: f64 = 0.7;

    fn nand2() -> CellDef {
        parse_cells(
            "[[cell]]\nkind = 'NAND2xp33'\ninputs = ['A', 'B']\noutputs = [{ pin = 'Y', function = '!(A * B)' }]\nload_max_ff = 32.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n",
        )
        .unwrap()
        .remove(0)
    }

    fn two_outputs() -> CellDef {
        parse_cells(
            "[[cell]]\nkind = 'HAxp5'\ninputs = ['A', 'B']\noutputs = [{ pin = 'CON', function = '!(A * B)' }, { pin = 'SN', function = '!(A ^ B)' }]\nload_max_ff = 32.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = false\n",
        )
        .unwrap()
        .remove(0)
    }

    // the levels of a good NAND2, A=0,B=0 first
    fn nand2_levels(y: [f64; 4]) -> Results {
        y.iter().enumerate().map(|(i, v)| (key(i, "Y"), *v)).collect()
    }

    fn judged(cell: &CellDef, results: &Results) -> String {
        judge(cell, &format!("{}_ASAP7_75t_R", cell.kind), VDD, results).unwrap_err().to_string()
    }

    #[test]
    fn good_levels_pass() {
        judge(&nand2(), "NAND2xp33_ASAP7_75t_R", VDD, &nand2_levels([0.7, 0.7, 0.7, 1e-7])).unwrap();
        let r: Results = [("v_0_CON", 0.7), ("v_0_SN", 0.7), ("v_1_CON", 0.7), ("v_1_SN", 0.0), ("v_2_CON", 0.7), ("v_2_SN", 0.0), ("v_3_CON", 0.0), ("v_3_SN", 0.7)]
            .iter()
            .map(|(k, v)| (k.to_string(), *v))
            .collect();
        judge(&two_outputs(), "HAxp5_ASAP7_75t_R", VDD, &r).unwrap();
    }

    #[test]
    fn a_mismatch_names_cells_toml_and_the_combination() {
        let message = judged(&nand2(), &nand2_levels([0.7, 0.0, 0.7, 0.0]));
        assert_eq!(
            message,
            "cells.toml: cell NAND2xp33, output Y: function \"!(A * B)\" gives 1 at A=0,B=1, but NAND2xp33_ASAP7_75t_R gives 0 (0.0000 V)"
        );
        let message = judged(&nand2(), &nand2_levels([0.7, 0.7, 0.7, 0.7]));
        assert!(message.contains("gives 0 at A=1,B=1, but NAND2xp33_ASAP7_75t_R gives 1 (0.7000 V)"), "{message}");
    }

    #[test]
    fn the_first_fault_is_named_in_both_orders() {
        // a mismatch at A=0,B=1 and a level between at A=1,B=0, and the other way round
        let message = judged(&nand2(), &nand2_levels([0.7, 0.0, 0.35, 0.0]));
        assert!(message.contains("gives 1 at A=0,B=1"), "{message}");
        let message = judged(&nand2(), &nand2_levels([0.7, 0.35, 0.0, 0.0]));
        assert!(message.contains("output Y at A=0,B=1 settles at 0.3500 V"), "{message}");

        // two outputs wrong at one combination: the first in cells.toml is named
        let r: Results = [("v_0_CON", 0.0), ("v_0_SN", 0.0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert!(judged(&two_outputs(), &r).contains("output CON"));
        let r: Results = [("v_0_CON", 0.7), ("v_0_SN", 0.0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert!(judged(&two_outputs(), &r).contains("output SN"));
    }

    #[test]
    fn levels_just_past_each_limit() {
        let ulp = |x: f64, up: bool| if up { f64::from_bits(x.to_bits() + 1) } else { f64::from_bits(x.to_bits() - 1) };
        let high = HIGH * VDD;
        let low = LOW * VDD;
        judge(&nand2(), "N", VDD, &nand2_levels([ulp(high, true), 0.7, 0.7, ulp(low, false)])).unwrap();
        for y in [[high, 0.7, 0.7, 0.0], [0.7, 0.7, 0.7, low]] {
            let message = judged(&nand2(), &nand2_levels(y));
            assert!(message.contains("between 10 % and 90 % of VDD (0.7 V)"), "{message}");
        }
    }

    #[test]
    fn missing_values_and_a_bad_supply_fail() {
        let mut r = nand2_levels([0.7, 0.7, 0.7, 0.0]);
        r.remove("v_3_Y");
        let message = judged(&nand2(), &r);
        assert!(message.contains("gives no v_3_Y, output Y at A=1,B=1"), "{message}");
        assert!(judged(&nand2(), &Results::new()).contains("gives no v_0_Y"));
        for vdd in [0.0, -0.7, f64::NAN] {
            assert!(judge(&nand2(), "N", vdd, &nand2_levels([0.7, 0.7, 0.7, 0.0])).is_err());
        }
    }

    fn setup() -> Setup {
        Setup::project(Path::new("/kit/7nm_TT.pm"), Path::new("/kit/bsimcmg.osdi"), 25.0, VDD, Thresholds::symmetric(50.0, 10.0, 90.0))
    }

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn deck_sets_every_combination_and_expects_every_level() {
        let deck = function_deck(&setup(), Path::new("/n/NAND2.sp"), &nand2(), "NAND2xp33_ASAP7_75t_R", &ports(&["VSS", "VDD", "A", "B", "Y"])).unwrap();
        assert!(deck.text.starts_with("* ledger-farad function deck: NAND2xp33_ASAP7_75t_R"));
        assert!(deck.text.contains("\nxdut n_vss n_vdd n_A n_B n_Y NAND2xp33_ASAP7_75t_R\n"), "{}", deck.text);
        assert!(deck.text.contains("\nvin_A n_A 0 0\nvin_B n_B 0 0\n"), "{}", deck.text);
        assert!(deck.text.contains(".options rshunt=1e12\n"));
        assert!(deck.text.contains("* A=1,B=0\nalter vin_A dc = 7.000000000e-1\nalter vin_B dc = 0\nop\nlet v_2_Y = v(n_Y)\necho \"v_2_Y = $&v_2_Y\" >> results.txt\n"), "{}", deck.text);
        assert_eq!(deck.text.matches("\nop\n").count(), 4);
        let keys: Vec<Expect> = (0..4).map(|i| Expect::Key(key(i, "Y"))).collect();
        assert_eq!(deck.expect, keys);
        assert!(deck.files.iter().any(|f| f == Path::new("/n/NAND2.sp")));
    }

    #[test]
    fn deck_refuses_ports_that_differ_from_cells_toml() {
        let message = function_deck(&setup(), Path::new("n.sp"), &nand2(), "N", &ports(&["VSS", "VDD", "A", "Y"])).unwrap_err().to_string();
        assert!(message.contains("no port B"), "{message}");
        let message = function_deck(&setup(), Path::new("n.sp"), &nand2(), "N", &ports(&["VSS", "VDD", "A", "B", "C", "Y"])).unwrap_err().to_string();
        assert!(message.contains("port C is neither"), "{message}");
        let message = function_deck(&setup(), Path::new("n.sp"), &nand2(), "N", &ports(&["VSS", "A", "B", "Y"])).unwrap_err().to_string();
        assert!(message.contains("no port VDD"), "{message}");
    }
}
