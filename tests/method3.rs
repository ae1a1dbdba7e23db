//! Own tests of method 3, the delay-matched capacitance (architecture, sections 5.8 and 6;
//! DR-2, DR-8, DR-10). The driver is the kit's INVx1_ASAP7_75t_R, extracted and rewritten by the
//! project; the cells under test are the fixtures in tests/cases/method3/. Every test works in
//! its own folder under the system temp folder, with its own cache.

use ledger_farad::app::{project_setup, shipped_header};
use ledger_farad::build::write_netlist;
use ledger_farad::cells::Edge;
use ledger_farad::methods::delay_match::{self, MatchCtx, PinCase};
use ledger_farad::kit::{Flavour, Kit};
use ledger_farad::netlist::{extract, KitNetlist};
use ledger_farad::pool::Pool;
use ledger_farad::sim::{match_deck, read_steps, MatchLoad, MatchPoint, Setup, Steps};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::time::Instant;

const DRIVER: &str = "INVx1_ASAP7_75t_R";
/// Load on the fixtures' output Y (fF); Y is a resistor to VSS, so it does not matter.
const CL_FF: f64 = 1.0;

mod common;
use common::{root, work};

struct Bench {
    dir: PathBuf,
    setup: Setup,
    steps: Steps,
    pool: Pool,
    netlist: PathBuf,
}

impl Bench {
    /// The project's TT set-up of the RVT header, the calibrated steps, a pool of `jobs` with
    /// its own cache, and a netlist file holding the driver and the fixture `fixture`.
    fn new(name: &str, fixture: &str, jobs: usize) -> Bench {
        let dir = work(name);
        let kit = Kit::from_env().unwrap();
        let h = shipped_header(&kit, Flavour::R, DRIVER).unwrap();
        let setup = project_setup(&kit, &h).unwrap();
        let steps = read_steps(&root().join("decks/steps.toml")).unwrap();
        let pool = Pool::new(&dir, jobs).unwrap();
        let drv = extract(&KitNetlist::read(kit.netlist(Flavour::R).unwrap()).unwrap(), DRIVER).unwrap();
        let fx = std::fs::read_to_string(root().join("tests/cases/method3").join(fixture)).unwrap();
        let netlist = write_netlist(&dir.join("netlists"), name, &[&drv.text, &fx]).unwrap();
        Bench { dir, setup, steps, pool, netlist }
    }
    fn ctx(&self) -> MatchCtx<'_> {
        MatchCtx {
            setup: &self.setup,
            steps: &self.steps.match_,
            pool: &self.pool,
            netlist: self.netlist.clone(),
            driver: DRIVER.to_string(),
        }
    }
    fn done(self) {
        std::fs::remove_dir_all(&self.dir).unwrap();
    }
}

/// Pin A of a fixture cell (ports VSS VDD A Y), no side inputs, output Y.
fn case(cell: &str, edge: Edge) -> PinCase {
    PinCase {
        cell: cell.to_string(),
        ports: ["VSS", "VDD", "A", "Y"].iter().map(|s| s.to_string()).collect(),
        pin: "A".to_string(),
        state: BTreeMap::new(),
        outputs: vec!["Y".to_string()],
        edge,
    }
}

/// The bisection's later-level decks filed in a pool's cache (capacitor decks of fewer points
/// than the shared ladder): per deck, its distinct slews (ps) and capacitors (fF).
fn level_decks(pool: &Pool) -> Vec<(Vec<f64>, Vec<f64>)> {
    let ladder = 1 + delay_match::ladder(delay_match::BRACKET_FF, delay_match::SHARED_LEVELS).len();
    let mut out = Vec::new();
    for e in std::fs::read_dir(&pool.cache.dir).unwrap() {
        let p = e.unwrap().path().join("deck.sp");
        let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
        if !text.lines().next().unwrap().contains("load cx") {
            continue;
        }
        let values = |name: &str, scale: f64| -> Vec<f64> {
            let mut v: Vec<f64> = text
                .lines()
                .filter_map(|l| l.strip_prefix(&format!("alterparam {name} = ")))
                .map(|x| x.trim().parse::<f64>().unwrap() * scale)
                .collect();
            v.sort_by(f64::total_cmp);
            v.dedup();
            v
        };
        let points = text.lines().filter(|l| l.starts_with("tran ")).count();
        if points < ladder {
            out.push((values("slew", 1e12), values("cx", 1e15)));
        }
    }
    out
}

fn rel(got: f64, want: f64) -> f64 {
    (got - want) / want
}

/// DR-2: one deck per pin-edge holds both slews, and the later levels put the four open
/// bisections of an edge (two capacitors, two slews) in one deck (one slot): each returns its
/// plain capacitor within 0.5 %.
#[test]
fn two_bisections_in_one_deck_return_plain_capacitors() {
    const TOL: f64 = 0.005;
    let t0 = Instant::now();
    let b = Bench::new("m3-plain", "capcells.sp", 1);
    let ctx = b.ctx();
    let cells = [("CAPCELL_0P3", 0.3), ("CAPCELL_0P9", 0.9)];
    let points = [(5.0, CL_FF), (80.0, CL_FF)];
    let mut cases = Vec::new();
    for (cell, _) in cells {
        for e in [Edge::Rise, Edge::Fall] {
            cases.push(case(cell, e));
        }
    }
    let caps = delay_match::method3(&ctx, &cases, &points).unwrap();
    let mut worst: f64 = 0.0;
    for (c, row) in cases.iter().zip(&caps) {
        let want = cells.iter().find(|x| x.0 == c.cell).unwrap().1;
        for ((s, _), got) in points.iter().zip(row) {
            let r = rel(*got, want);
            worst = worst.max(r.abs());
            eprintln!("{} {} slew {s} ps: method 3 {got:.5} fF, plain {want} fF, {:+.3} %", c.cell, c.edge.name(), r * 100.0);
            assert!(r.abs() < TOL, "{} {} slew {s} ps: {got} fF against {want} fF", c.cell, c.edge.name());
        }
    }
    // pin_delays: one deck per case holds both slews; they are filed, so the same decks hit
    let decks: Vec<_> = cases
        .iter()
        .map(|c| {
            let load = MatchLoad::Pin {
                cell: c.cell.clone(),
                ports: c.ports.clone(),
                pin: c.pin.clone(),
                state: c.state.clone(),
                outputs: c.outputs.clone(),
            };
            let pts: Vec<MatchPoint> = points.iter().map(|(s, v)| MatchPoint { slew_ps: *s, value_ff: *v }).collect();
            match_deck(&b.setup, &b.steps.match_, &b.netlist, DRIVER, &load, c.edge, &pts).unwrap()
        })
        .collect();
    for d in &decks {
        assert_eq!(d.text.lines().filter(|l| l.starts_with("tran ")).count(), points.len(), "{}", d.name);
    }
    let (res, counts) = b.pool.run(&decks).unwrap();
    assert_eq!((counts.run, counts.cached), (0, cases.len()), "pin_delays ran one deck per case");
    for (c, r) in cases.iter().zip(&res) {
        eprintln!("{} {}: pin delay {:.3} ps at 5 ps, {:.3} ps at 80 ps", c.cell, c.edge.name(), r["d_0"] * 1e12, r["d_1"] * 1e12);
        assert!(r["d_1"] > r["d_0"], "the slower ramp gives the longer delay");
    }
    // the later levels' decks, as filed: with one slot, one deck per edge and level holds the
    // four open bisections, two slews and two capacitors, each set by alterparam then reset
    let levels = level_decks(&b.pool);
    for (slews, cxs) in &levels {
        eprintln!("level deck: slews {slews:?} ps, cx {cxs:?} fF");
        assert_eq!(slews.len(), 2, "a level deck holds both slews");
        assert!(cxs.len() >= 2, "a level deck holds both capacitors' midpoints");
    }
    assert_eq!(levels.len(), 2 * (delay_match::HALVINGS - delay_match::SHARED_LEVELS), "one level deck per edge and level");
    eprintln!(
        "two_bisections_in_one_deck_return_plain_capacitors: worst {:.3} % (tolerance {} %), {:.2} s",
        worst * 100.0,
        TOL * 100.0,
        t0.elapsed().as_secs_f64()
    );
    b.done();
}

/// DR-8: C1 to ground and C2 to a node that steps from VDD to 0 only on the pin's rising
/// edge. Rise and fall are named at the pin: method 3 gives rise above fall by at least C2/2;
/// on the fall run C2's far side stays put, so fall is the plain C1 + C2 within 2 %. The
/// fall fixture's rising edge is the control: C1 + C2 too.
#[test]
fn edge_asymmetric_fixture_gives_rise_above_fall() {
    const C1: f64 = 0.3;
    const C2: f64 = 0.2;
    const TOL: f64 = 0.02;
    let t0 = Instant::now();
    let b = Bench::new("m3-edges", "edges.sp", 2);
    let ctx = b.ctx();
    let points = [(20.0, CL_FF)];
    let cases = [case("EDGECELL_RISE", Edge::Rise), case("EDGECELL_FALL", Edge::Fall), case("EDGECELL_FALL", Edge::Rise)];
    let caps = delay_match::method3(&ctx, &cases, &points).unwrap();
    for (i, (s, _)) in points.iter().enumerate() {
        let (rise, fall, ctrl) = (caps[0][i], caps[1][i], caps[2][i]);
        eprintln!(
            "slew {s} ps: rise {rise:.4} fF, fall {fall:.4} fF, rise - fall {:.4} fF (C2/2 = {:.3}); fixed-node rise {ctrl:.4} fF; C1 + C2 = {:.3}, C1 + 2 C2 = {:.3}",
            rise - fall,
            C2 / 2.0,
            C1 + C2,
            C1 + 2.0 * C2
        );
        assert!(rise - fall >= C2 / 2.0, "slew {s} ps: rise {rise} fF not above fall {fall} fF by C2/2");
        assert!(rel(fall, C1 + C2).abs() < TOL, "slew {s} ps: fall {fall} fF against C1 + C2");
        assert!(rel(ctrl, C1 + C2).abs() < TOL, "slew {s} ps: fixed-node rise {ctrl} fF against C1 + C2");
    }
    eprintln!("edge_asymmetric_fixture_gives_rise_above_fall: {:.2} s", t0.elapsed().as_secs_f64());
    b.done();
}

/// The bracket's ends and its resolution (section 5.8), at 20 ps on the rising edge. Inside:
/// 7.5 fF returns itself within 0.5 %, 1 aF within one halving's width (0.244 aF). Past the
/// ends: 8.5 fF is an error that names the bracket; 1e-21 F (below the last width) and
/// -0.01 fF (faster than no capacitor) are errors at the lower end.
#[test]
fn bracket_ends_and_resolution() {
    let t0 = Instant::now();
    let b = Bench::new("m3-limits", "limits.sp", 2);
    let ctx = b.ctx();
    let points = [(20.0, CL_FF)];
    let width = delay_match::BRACKET_FF / (1u64 << delay_match::HALVINGS) as f64;
    let caps = delay_match::method3(&ctx, &[case("CAPCELL_7P5", Edge::Rise), case("CAPCELL_1AF", Edge::Rise)], &points).unwrap();
    let (c75, c1a) = (caps[0][0], caps[1][0]);
    eprintln!("7.5 fF: method 3 {c75:.5} fF ({:+.4} %)", rel(c75, 7.5) * 100.0);
    eprintln!("1 aF: method 3 {:.4} aF (width {:.4} aF)", c1a * 1e3, width * 1e3);
    assert!(rel(c75, 7.5).abs() < 0.005, "7.5 fF: {c75}");
    assert!((c1a - 1e-3).abs() <= width, "1 aF: {c1a} fF");

    let msg = format!("{:#}", delay_match::method3(&ctx, &[case("CAPCELL_8P5", Edge::Rise)], &points).unwrap_err());
    eprintln!("8.5 fF: {msg}");
    assert!(msg.contains(&format!("{} fF gives", delay_match::BRACKET_FF)) && msg.contains("not above"), "{msg}");
    for cell in ["CAPCELL_1E21", "CAPCELL_NEG"] {
        let r = delay_match::method3(&ctx, &[case(cell, Edge::Rise)], &points);
        if let Ok(c) = &r {
            eprintln!("{cell}: method 3 returned {:e} fF", c[0][0]);
        }
        let msg = format!("{:#}", r.unwrap_err());
        eprintln!("{cell}: {msg}");
        assert!(msg.contains("lower end"), "{cell}: {msg}");
    }
    eprintln!("bracket_ends_and_resolution: {:.2} s", t0.elapsed().as_secs_f64());
    b.done();
}
