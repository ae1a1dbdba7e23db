use super::ac::{self, AcJob, Summary};
use super::charge::{self, ChargeJob};
use super::held::{held_nodes, levels};
use super::{Mode, PinCircuit};
use crate::cells::{self, side_states, CellDef, Edge, EDGES};
use crate::netlist::CellNetlist;
use crate::pool::Pool;
use crate::sim::{Setup, StepTable};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// Method 2's slews: the driver slews of method 3's grid, as ramps at the pin.
pub const CHARGE_SLEWS_PS: [f64; 4] = super::delay_match::M3_SLEWS_PS;

/// The free outputs carry the middle load of method 3's grid, in unit loads.
pub const LOAD_UNITS: f64 = 2.0;

/// Room after the ramp of a charge transient before the first extension, besides the
/// cell's settle_ps_per_ff times the load.
pub const SETTLE_BASE_PS: f64 = 100.0;

/// Method 2 of one edge at one slew: switching, held, and the Miller part between them, fF.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ChargeRow {
    pub edge: Edge,
    pub slew_ps: f64,
    pub switching_ff: f64,
    pub held_ff: f64,
    pub miller_ff: f64,
}

/// Methods 1 and 2 of one pin in one sensitizing state.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinMethods {
    pub pin: String,
    pub state: String,
    /// The ports and inner nodes clamped in the held runs.
    pub held_nodes: Vec<String>,
    /// Method 1 with the outputs free, and held at their levels before each edge.
    pub ac_free: Summary,
    pub ac_held_rise: Summary,
    pub ac_held_fall: Summary,
    pub charge: Vec<ChargeRow>,
}

/// The circuit of every input pin in each of its sensitizing states, on the netlist whose cell
/// subcircuit `subckt` has `ports` (the cell's, then the exposed inner nodes).
pub fn circuits(cell: &CellDef, full: &str, net: &CellNetlist, netlist: &Path, subckt: &str, ports: &[String]) -> Result<Vec<PinCircuit>> {
    let mut out = Vec::new();
    for pin in &cell.inputs {
        let held = held_nodes(net, cell, pin)?;
        for state in side_states(cell, pin) {
            if !cells::is_sensitizing(cell, pin, &state)? {
                continue;
            }
            out.push(PinCircuit {
                cell: full.to_string(),
                netlist: netlist.to_path_buf(),
                subckt: subckt.to_string(),
                ports: ports.to_vec(),
                pin: pin.clone(),
                state,
                outputs: cell.outputs.iter().map(|o| o.pin.clone()).collect(),
                load_ff: LOAD_UNITS * cell.unit_load_ff,
                held: held.clone(),
            });
        }
    }
    if out.is_empty() {
        bail!("{full}: no pin has a sensitizing state");
    }
    Ok(out)
}

/// The inner nodes that any pin's held runs clamp, in order of first use.
pub fn inner_nodes(cell: &CellDef, net: &CellNetlist) -> Result<Vec<String>> {
    let mut out: Vec<String> = Vec::new();
    for pin in &cell.inputs {
        for node in held_nodes(net, cell, pin)? {
            if !net.ports.contains(&node) && !out.contains(&node) {
                out.push(node);
            }
        }
    }
    Ok(out)
}

fn curve_name(c: &PinCircuit, mode: &str) -> String {
    let state: String = c.state_label().chars().filter(|ch| ch.is_ascii_alphanumeric()).collect();
    format!("{}_{}_{}_{mode}.csv", c.cell, c.pin, if state.is_empty() { "none".to_string() } else { state })
}

/// Methods 1 and 2, switching and held, of every circuit. Method 1's curves go to `curves_dir`
/// when it is given.
pub fn pin_methods(
    pool: &Pool,
    setup: &Setup,
    steps: &StepTable,
    circuits: &[PinCircuit],
    settle_ps_per_ff: f64,
    curves_dir: Option<&Path>,
) -> Result<Vec<PinMethods>> {
    let levels = levels(pool, setup, circuits)?;

    // method 1: free, held before a rise, held before a fall
    let mut ac_jobs = Vec::new();
    for (c, l) in circuits.iter().zip(&levels) {
        // unloaded outputs put their pole furthest above the AC frequency
        let unloaded = PinCircuit { load_ff: 0.0, ..c.clone() };
        for mode in [Mode::Switching, l.held(Edge::Rise), l.held(Edge::Fall)] {
            ac_jobs.push(AcJob { circuit: unloaded.clone(), mode, frequency_hz: ac::FREQUENCY_HZ });
        }
    }
    let curves = ac::curves(pool, setup, &ac_jobs)?;
    if let Some(dir) = curves_dir {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        for (k, curve) in curves.iter().enumerate() {
            let mode = ["free", "held_rise", "held_fall"][k % 3];
            let path: PathBuf = dir.join(curve_name(&circuits[k / 3], mode));
            ac::write_csv(&path, curve)?;
        }
    }
    let summaries = curves.iter().map(|c| ac::summary(c, setup.vdd)).collect::<Result<Vec<_>>>()?;

    // method 2: each edge switching and held
    let mut charge_jobs = Vec::new();
    for (c, l) in circuits.iter().zip(&levels) {
        for edge in EDGES {
            for mode in [Mode::Switching, l.held(edge)] {
                charge_jobs.push(ChargeJob {
                    circuit: c.clone(),
                    mode,
                    edge,
                    slews_ps: CHARGE_SLEWS_PS.to_vec(),
                    settle_ps: SETTLE_BASE_PS + settle_ps_per_ff * c.load_ff,
                });
            }
        }
    }
    let charges = charge::charges(pool, setup, steps, &charge_jobs)?;

    // one entry a circuit
    let mut out = Vec::new();
    for (k, c) in circuits.iter().enumerate() {
        let mut rows = Vec::new();
        for (e, edge) in EDGES.iter().enumerate() {
            let switching = &charges[k * 4 + e * 2];
            let held = &charges[k * 4 + e * 2 + 1];
            for (s, h) in switching.iter().zip(held) {
                if s.slew_ps != h.slew_ps || s.edge != *edge || h.edge != *edge {
                    bail!("{} {}: charge results out of order", c.cell, c.pin);
                }
                rows.push(ChargeRow { edge: *edge, slew_ps: s.slew_ps, switching_ff: s.cap_ff, held_ff: h.cap_ff, miller_ff: s.cap_ff - h.cap_ff });
            }
        }
        out.push(PinMethods {
            pin: c.pin.clone(),
            state: c.state_label(),
            held_nodes: c.held.clone(),
            ac_free: summaries[k * 3].clone(),
            ac_held_rise: summaries[k * 3 + 1].clone(),
            ac_held_fall: summaries[k * 3 + 2].clone(),
            charge: rows,
        });
    }
    Ok(out)
}
