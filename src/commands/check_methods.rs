use super::characterise::{cell_circuits, cell_methods};
use crate::cells;
use crate::files::write_netlist;
use crate::kit::{cell_name, Flavour, FLAVOURS};
use crate::methods::findings::{listed_checks, unlisted_misses, Finding};
use crate::methods::{ac, checks, fixtures, junction, pins, PinCircuit};
use crate::netlist::{extract, CellNetlist};
use crate::pool::Pool;
use crate::project::{project_setup, shipped_header, FlavourKit, Project, DRIVER_KIND};
use crate::records::take_record;
use anyhow::{bail, Context, Result};

/// The cells whose methods `check-methods` runs: the CI sample for the quasi-static check, and
/// BUFx8, whose Miller part must be above zero.
pub const QUASI_STATIC_KINDS: [&str; 2] = ["NAND2xp33", "INVx1"];
pub const MILLER_KIND: &str = "BUFx8";

/// The pin of the frequency check: NAND2xp33_R A with B = 1, whose stack node is slow.
pub const FREQUENCY_KIND: &str = "NAND2xp33";

/// The checks of methods 1 and 2: the fixtures, the junction form, the frequency of method 1,
/// the quasi-static agreement on the CI sample in every flavour, the inverter pair, BUFx8's
/// Miller part, and every curve of method 1 in the committed records resolved. The lecture notes'
/// example is printed and gates nothing.
pub fn check_methods(p: &Project, jobs: usize, say: &mut dyn FnMut(&str)) -> Result<Vec<Finding>> {
    let pool = Pool::new(&p.build(), jobs)?;
    let mut findings = Vec::new();
    let mut note = |found: Vec<Finding>, say: &mut dyn FnMut(&str)| {
        for f in &found {
            say(&format!("check-methods: {} {}: {}", if f.pass { "pass" } else { "MISS" }, f.check, f.detail));
        }
        findings.extend(found);
    };

    note(fixture_findings(p, &pool)?, say);
    for line in junction::lecture_example()? {
        say(&format!("check-methods: lecture example (gates nothing): {line}"));
    }
    for fl in FLAVOURS {
        note(cell_findings(p, &pool, fl)?, say);
    }
    note(record_findings(p)?, say);
    Ok(findings)
}

/// The fixtures and the junction form, on the RVT corner set-up.
fn fixture_findings(p: &Project, pool: &Pool) -> Result<Vec<Finding>> {
    let steps = &p.steps()?.arc;
    let header = shipped_header(&p.kit, Flavour::R, &cell_name(DRIVER_KIND, Flavour::R))?;
    let setup = project_setup(&p.kit, &header)?;
    Ok(vec![
        fixtures::capacitor(pool, &setup, steps, &p.root)?,
        fixtures::leaky(pool, &setup, steps, &p.root)?,
        fixtures::junction(pool, &setup, steps, &p.root)?,
        fixtures::edges(pool, &setup, steps, &p.root)?,
        fixtures::miller(pool, &setup, steps, &p.root)?,
        checks::ac_capacitor(pool, &setup, &p.root)?,
        junction::keq_check(),
    ])
}

/// The checks on cells of one flavour: the quasi-static agreement and BUFx8's Miller part, and
/// in R method 1's frequency and the inverter pair.
fn cell_findings(p: &Project, pool: &Pool, fl: Flavour) -> Result<Vec<Finding>> {
    let steps = &p.steps()?.arc;
    let fk = FlavourKit::read(&p.kit, fl)?;
    let mut found = Vec::new();
    for kind in QUASI_STATIC_KINDS.iter().chain([&MILLER_KIND]) {
        let def = cells::find(&p.cells, kind)?;
        let full = cell_name(kind, fl);
        let header = shipped_header(&p.kit, fl, &full)?;
        let setup = project_setup(&p.kit, &header)?;
        let dut = extract(&fk.netlist, &full)?;
        if fl == Flavour::R && *kind == FREQUENCY_KIND {
            let circuit = cell_circuits(p, def, &full, &dut)?.remove(0);
            let unloaded = PinCircuit { load_ff: 0.0, ..circuit };
            found.push(ac::frequency_check(pool, &setup, &unloaded)?);
        }
        let methods = cell_methods(p, pool, &setup, def, &full, &dut)?;
        if fl == Flavour::R && *kind == DRIVER_KIND {
            let pair = inverter_pair(p, &dut, pins::LOAD_UNITS * def.unit_load_ff)?;
            found.extend(checks::inverter_pair(pool, &setup, steps, &pair, &methods[0])?);
        }
        for m in methods {
            if *kind == MILLER_KIND {
                found.push(checks::miller_above_zero(&full, &m)?);
            } else {
                found.extend(checks::quasi_static(&full, &m)?);
            }
        }
    }
    Ok(found)
}

/// The committed records: every sensitizing state measured, every curve of method 1 resolved.
fn record_findings(p: &Project) -> Result<Vec<Finding>> {
    let mut found = Vec::new();
    for fl in FLAVOURS {
        for def in p.cells.iter().filter(|c| c.built) {
            let full = cell_name(&def.kind, fl);
            let rec = take_record(&p.committed_dir().join(format!("{full}.json")), &full)?;
            checks::methods_cover(def, &full, &rec.methods)?;
            for m in &rec.methods {
                found.extend(checks::curves_resolved(&full, m));
            }
        }
    }
    Ok(found)
}

/// Pin A of tests/cases/methods/invpair.sp, two of `inverter` in a row, on a netlist that holds
/// both; Y and the inner node M are clamped when held.
fn inverter_pair(p: &Project, inverter: &CellNetlist, load_ff: f64) -> Result<PinCircuit> {
    let fixture = p.root.join("tests/cases/methods/invpair.sp");
    let text = std::fs::read_to_string(&fixture).with_context(|| format!("reading {}", fixture.display()))?;
    let netlist = write_netlist(&p.build().join("netlists"), "INVPAIR", &[&inverter.text, &text])?;
    Ok(PinCircuit {
        cell: "INVPAIR".to_string(),
        netlist,
        subckt: "INVPAIR".to_string(),
        ports: ["VSS", "VDD", "A", "Y", "M"].iter().map(|s| s.to_string()).collect(),
        pin: "A".to_string(),
        state: Default::default(),
        outputs: vec!["Y".to_string()],
        load_ff,
        held: vec!["Y".to_string(), "M".to_string()],
    })
}

/// `ledger-farad check-methods`: every finding printed, then the misses against signoff/pending.
/// A miss not listed there fails, and so does a listed row whose check passes.
pub fn run(p: &Project, jobs: usize) -> Result<()> {
    let started = std::time::Instant::now();
    let findings = check_methods(p, jobs, &mut |line| println!("{line}"))?;
    let path = p.root.join("signoff/pending");
    let pending = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let missed = unlisted_misses(&findings, &listed_checks(&pending))?;
    let passed = findings.iter().filter(|f| f.pass).count();
    println!(
        "check-methods: {passed} of {} checks pass, {} missed and listed in signoff/pending ({:.0} s)",
        findings.len(),
        findings.len() - passed - missed.len(),
        started.elapsed().as_secs_f64()
    );
    if !missed.is_empty() {
        let names: Vec<&str> = missed.iter().map(|f| f.check.as_str()).collect();
        bail!("check-methods: {} missed and not listed in signoff/pending: {}", missed.len(), names.join("; "));
    }
    Ok(())
}
