use crate::cells::{self, CellDef, Edge};
use crate::kit::{self, Flavour};
use crate::measure::Results;
use crate::netlist::subckt_ports;
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// One cell of a bench path: the pin it is entered by, the output it is left by, and the
/// levels of its other inputs.
#[derive(Debug, Clone, Copy)]
pub struct Stage<'a> {
    /// Cell kind of cells.toml, e.g. NAND2xp33.
    pub kind: &'a str,
    /// The pin the path enters by.
    pub input: &'a str,
    /// The output the path leaves by.
    pub output: &'a str,
    /// Every other input and its value (true = VDD).
    pub side: &'a [(&'a str, bool)],
}

pub fn stage_def<'c>(cells: &'c [CellDef], st: &Stage) -> Result<&'c CellDef> {
    let def = cells::find(cells, st.kind)?;
    if !def.inputs.iter().any(|p| p == st.input) {
        bail!("stage: {} has no input {}", st.kind, st.input);
    }
    if !def.outputs.iter().any(|o| o.pin == st.output) {
        bail!("stage: {} has no output {}", st.kind, st.output);
    }
    let mut want: Vec<&str> = def.inputs.iter().map(|s| s.as_str()).filter(|p| *p != st.input).collect();
    let mut have: Vec<&str> = st.side.iter().map(|(p, _)| *p).collect();
    want.sort();
    have.sort();
    if want != have {
        bail!("stage: {} pin {}: side inputs {have:?} must be exactly {want:?}", st.kind, st.input);
    }
    Ok(def)
}

fn side_state(st: &Stage) -> cells::State {
    st.side.iter().map(|(p, v)| (p.to_string(), *v)).collect()
}

/// The edge at each node from..=stages.len() (node k is stage k's input, the last node the
/// chain's output) for an edge `edge` at node `from`. A stage whose output does not follow its
/// input in the given side state is an error.
pub fn node_edges(cells: &[CellDef], stages: &[Stage], from: usize, edge: Edge) -> Result<Vec<Edge>> {
    if from >= stages.len() {
        bail!("chain: no stage {from}");
    }
    let mut out = vec![edge];
    let mut e = edge;
    for (k, st) in stages.iter().enumerate().skip(from) {
        let def = stage_def(cells, st)?;
        let r = cells::responses(def, st.input, &side_state(st), e)?;
        let o = r
            .iter()
            .find(|r| r.output == st.output)
            .ok_or_else(|| anyhow!("chain stage {k}: {} has no output {}", st.kind, st.output))?;
        e = o.edge.ok_or_else(|| {
            anyhow!(
                "chain stage {k}: {}.{} holds when {} moves with {}",
                st.kind,
                st.output,
                st.input,
                cells::state_label(&side_state(st))
            )
        })?;
        out.push(e);
    }
    Ok(out)
}

/// One cell of a bench deck: instance `x<tag>` with the path's input pin on `in_net` and its
/// output on `out_net`, each side input on a source of its own (`vs<tag>_<pin>` on
/// `ns<tag>_<pin>`), every other output free (`no<tag>_<pin>`), in the port order of the cell's
/// `.subckt` line. Returns the instance line and the side sources.
#[allow(clippy::too_many_arguments)]
pub fn spice_instance(
    netlist: &Path,
    netlist_text: &str,
    cells: &[CellDef],
    st: &Stage,
    fl: Flavour,
    tag: &str,
    in_net: &str,
    out_net: &str,
) -> Result<(String, String)> {
    let def = stage_def(cells, st)?;
    let cell = kit::cell_name(st.kind, fl);
    let ports = subckt_ports(netlist_text, &cell).with_context(|| format!("in {}", netlist.display()))?;
    let mut side = String::new();
    let mut nets = Vec::new();
    for p in &ports {
        let net = if p == "VDD" {
            "n_vdd".to_string()
        } else if p == "VSS" {
            "n_vss".to_string()
        } else if p == st.input {
            in_net.to_string()
        } else if p == st.output {
            out_net.to_string()
        } else if let Some((_, val)) = st.side.iter().find(|(s, _)| s == p) {
            let net = format!("ns{tag}_{p}");
            side.push_str(&format!("vs{tag}_{p} {net} 0 {}\n", if *val { "'vdd'" } else { "0" }));
            net
        } else if def.outputs.iter().any(|o| &o.pin == p) {
            format!("no{tag}_{p}")
        } else {
            bail!("{cell}: port {p} of the .subckt line is neither a supply nor a pin of cells.toml");
        };
        nets.push(net);
    }
    for p in def.inputs.iter().chain(def.outputs.iter().map(|o| &o.pin)) {
        if !ports.contains(p) {
            bail!("{cell}: pin {p} is not a port of its .subckt line");
        }
    }
    Ok((format!("x{tag} {} {cell}\n", nets.join(" ")), side))
}

/// A measured value of a bench deck, in s.
pub fn result(r: &Results, k: &str) -> Result<f64> {
    r.get(k).copied().ok_or_else(|| anyhow!("bench results lack {k}"))
}

/// 100 * |sta - spice| / spice.
pub fn pct(sta: f64, spice: f64) -> Result<f64> {
    if !(sta.is_finite() && spice.is_finite() && spice > 0.0) {
        bail!("cannot compare OpenSTA {sta} ps with SPICE {spice} ps");
    }
    Ok(100.0 * (sta - spice).abs() / spice)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pct_both_ways_and_garbled() {
        assert!((pct(110.0, 100.0).unwrap() - 10.0).abs() < 1e-12);
        assert!((pct(90.0, 100.0).unwrap() - 10.0).abs() < 1e-12);
        assert!(pct(1.0, 0.0).is_err());
        assert!(pct(f64::NAN, 1.0).is_err());
    }
}
