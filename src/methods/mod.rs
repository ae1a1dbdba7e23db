pub mod ac;
pub mod charge;
pub mod checks;
pub mod delay_match;
pub mod findings;
pub mod fixtures;
pub mod held;
pub mod junction;
pub mod pins;

use crate::deck::num;
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Version of methods 1 and 2 (decks, refinement, integration), stamped in every record; a change
/// to what they give for the same cell must bump it.
pub const METHODS_VERSION: &str = "methods-2";

/// How far a node of an operating point may lie outside the rails, and how far method 1's
/// confirming solve may move it.
pub const NODE_TOLERANCE_V: f64 = 1e-3;

/// The circuit around a pin under methods 1 and 2. Every port p other than VDD and VSS is the
/// deck's net `n_p`; the deck drives the pin itself.
#[derive(Debug, Clone, PartialEq)]
pub struct PinCircuit {
    /// Cell or fixture name, for deck names and messages.
    pub cell: String,
    /// The file that holds `subckt`.
    pub netlist: PathBuf,
    pub subckt: String,
    /// Port order of `subckt`.
    pub ports: Vec<String>,
    pub pin: String,
    /// Side inputs and their levels.
    pub state: BTreeMap<String, bool>,
    pub outputs: Vec<String>,
    /// Load on each output while it is free, fF.
    pub load_ff: f64,
    /// Ports clamped when held: the outputs, then the inner nodes of the devices the pin gates.
    pub held: Vec<String>,
}

/// Outputs free, or each port of `PinCircuit::held` clamped at its level in volts.
#[derive(Debug, Clone, PartialEq)]
pub enum Mode {
    Switching,
    Held(Vec<f64>),
}

impl Mode {
    pub fn name(&self) -> &'static str {
        match self {
            Mode::Switching => "switching",
            Mode::Held(_) => "held",
        }
    }
}

impl PinCircuit {
    /// The side state as A=1,B=0, or "-" when there is none.
    pub fn state_label(&self) -> String {
        crate::cells::state_label(&self.state)
    }

    /// Supplies, side inputs, the instance, and the loads (switching) or clamps (held). The
    /// pin's own source is the deck's.
    pub fn lines(&self, mode: &Mode) -> Result<String> {
        if !self.ports.iter().any(|p| *p == self.pin) {
            bail!("{}: pin {} is not a port ({})", self.cell, self.pin, self.ports.join(" "));
        }
        for p in self.state.keys().chain(&self.outputs).chain(&self.held) {
            if !self.ports.iter().any(|q| q == p) || *p == self.pin {
                bail!("{}: {p} is not a port other than the pin {}", self.cell, self.pin);
            }
        }
        if !(self.load_ff >= 0.0 && self.load_ff.is_finite()) {
            bail!("{}: output load {} fF", self.cell, self.load_ff);
        }

        let mut s = String::from("vdd n_vdd 0 'vdd'\nvss n_vss 0 0\n");
        for (p, high) in &self.state {
            s.push_str(&format!("vside_{p} n_{p} 0 {}\n", if *high { "'vdd'" } else { "0" }));
        }
        let nets: Vec<String> = self
            .ports
            .iter()
            .map(|p| match p.as_str() {
                "VDD" => "n_vdd".to_string(),
                "VSS" => "n_vss".to_string(),
                _ => format!("n_{p}"),
            })
            .collect();
        s.push_str(&format!("xdut {} {}\n", nets.join(" "), self.subckt));

        match mode {
            // An unloaded output gets no element: under the gmin stepping of the first methods, a
            // 0 F capacitor on NAND2xp33_R's Y turned the operating point at a pin bias of
            // 0.321875 V into nodes of 4e41 V.
            Mode::Switching if self.load_ff > 0.0 => {
                for o in &self.outputs {
                    s.push_str(&format!("cl_{o} n_{o} 0 {}\n", num(self.load_ff * 1e-15)));
                }
            }
            Mode::Switching => {}
            Mode::Held(levels) => {
                if levels.len() != self.held.len() {
                    bail!("{}: {} clamp levels for {} held ports", self.cell, levels.len(), self.held.len());
                }
                for (k, (p, v)) in self.held.iter().zip(levels).enumerate() {
                    if !v.is_finite() {
                        bail!("{}: clamp level of {p} is not finite", self.cell);
                    }
                    s.push_str(&format!("vhold_{k} n_{p} 0 {}\n", num(*v)));
                }
            }
        }
        Ok(s)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn circuit() -> PinCircuit {
        PinCircuit {
            cell: "NAND2xp33_ASAP7_75t_R".into(),
            netlist: PathBuf::from("n.sp"),
            subckt: "NAND2xp33_ASAP7_75t_R_nodes".into(),
            ports: ["VSS", "VDD", "A", "B", "Y", "N_M0_d"].iter().map(|s| s.to_string()).collect(),
            pin: "A".into(),
            state: [("B".to_string(), true)].into_iter().collect(),
            outputs: vec!["Y".into()],
            load_ff: 2.0,
            held: vec!["Y".into(), "N_M0_d".into()],
        }
    }

    #[test]
    fn switching_loads_and_held_clamps() {
        let c = circuit();
        let s = c.lines(&Mode::Switching).unwrap();
        assert!(s.contains("vside_B n_B 0 'vdd'\n"));
        assert!(s.contains("xdut n_vss n_vdd n_A n_B n_Y n_N_M0_d NAND2xp33_ASAP7_75t_R_nodes\n"));
        assert!(s.contains("cl_Y n_Y 0 2.000000000e-15\n"));
        assert!(!s.contains("vhold"));
        let h = c.lines(&Mode::Held(vec![0.7, 0.25])).unwrap();
        assert!(h.contains("vhold_0 n_Y 0 7.000000000e-1\n"));
        assert!(h.contains("vhold_1 n_N_M0_d 0 2.500000000e-1\n"));
        assert!(!h.contains("cl_Y"));
    }

    #[test]
    fn bad_circuits_fail() {
        let c = circuit();
        assert!(c.lines(&Mode::Held(vec![0.7])).is_err());
        assert!(c.lines(&Mode::Held(vec![0.7, f64::NAN])).is_err());
        let mut d = c.clone();
        d.held.push("A".into());
        assert!(d.lines(&Mode::Switching).is_err());
        let mut d = c.clone();
        d.outputs = vec!["Z".into()];
        assert!(d.lines(&Mode::Switching).is_err());
        let mut d = c;
        d.load_ff = -1.0;
        assert!(d.lines(&Mode::Switching).is_err());
    }
}
