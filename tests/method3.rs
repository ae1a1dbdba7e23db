use ledger_farad::project::{project_setup, shipped_header};
use ledger_farad::files::write_netlist;
use ledger_farad::cells::Edge;
use ledger_farad::methods::delay_match::{self, MatchContext, PinCase, Target};
use ledger_farad::kit::{cell_name, Flavour, Kit};
use ledger_farad::netlist::{extract, KitNetlist};
use ledger_farad::pool::Pool;
use ledger_farad::sim::{match_deck, read_steps, MatchLoad, MatchPoint, Setup, Steps};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::time::Instant;

/// Load on the fixtures' output Y (fF); Y is a resistor to VSS, so it does not matter.
const CL_FF: f64 = 1.0;

mod common;
use common::{root, work};

/// The driver, the cells under test and a pool, in a folder of the test's own under the system
/// temp folder, with its own cache.
struct Bench {
    dir: PathBuf,
    setup: Setup,
    steps: Steps,
    pool: Pool,
    netlist: PathBuf,
    driver_netlist: PathBuf,
    driver: String,
    /// Ports of the kit cells, in their order.
    ports: Vec<Vec<String>>,
}

impl Bench {
    /// The project's TT set-up of the RVT header, the calibrated steps, a pool of `jobs`, and a
    /// netlist file holding the driver and the fixture `fixture`.
    fn new(name: &str, fixture: &str, jobs: usize) -> Bench {
        let fixture_text = std::fs::read_to_string(root().join("tests/cases/method3").join(fixture)).unwrap();
        Bench::with(name, Flavour::R, &[], &fixture_text, jobs)
    }

    /// The same in `flavour`, the netlist holding the driver and the kit cells `cells`.
    fn kit(name: &str, flavour: Flavour, cells: &[&str], jobs: usize) -> Bench {
        Bench::with(name, flavour, cells, "", jobs)
    }

    fn with(name: &str, flavour: Flavour, cells: &[&str], fixture: &str, jobs: usize) -> Bench {
        let dir = work(name);
        let kit = Kit::from_env().unwrap();
        let driver = cell_name("INVx1", flavour);
        let header = shipped_header(&kit, flavour, &driver).unwrap();
        let setup = project_setup(&kit, &header).unwrap();
        let steps = read_steps(&root().join("decks/steps.toml")).unwrap();
        let pool = Pool::new(&dir, jobs).unwrap();

        // netlists: the driver with the cells, and the driver alone
        let kit_netlist = KitNetlist::read(kit.netlist(flavour).unwrap()).unwrap();
        let driver_net = extract(&kit_netlist, &driver).unwrap();
        let mut texts = vec![driver_net.text.clone()];
        let mut ports = Vec::new();
        for c in cells {
            let net = extract(&kit_netlist, c).unwrap();
            texts.push(net.text);
            ports.push(net.ports);
        }
        texts.push(fixture.to_string());
        let refs: Vec<&str> = texts.iter().map(|t| t.as_str()).collect();
        let netlist = write_netlist(&dir.join("netlists"), name, &refs).unwrap();
        let driver_netlist = write_netlist(&dir.join("netlists"), &driver, &[&driver_net.text]).unwrap();
        Bench { dir, setup, steps, pool, netlist, driver_netlist, driver, ports }
    }


    fn context(&self) -> MatchContext<'_> {
        MatchContext {
            setup: &self.setup,
            steps: &self.steps.match_,
            pool: &self.pool,
            netlist: self.netlist.clone(),
            driver_netlist: self.driver_netlist.clone(),
            driver: self.driver.clone(),
            counts: Default::default(),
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

/// A capacitor deck filed in a pool's cache.
struct CapDeck {
    edge: String,
    /// Distinct slews (ps) and capacitors (fF).
    slews: Vec<f64>,
    caps: Vec<f64>,
    points: usize,
}

/// Every capacitor deck filed in a pool's cache.
fn cap_decks(pool: &Pool) -> Vec<CapDeck> {
    let mut out = Vec::new();
    for e in std::fs::read_dir(&pool.cache.dir).unwrap() {
        let p = e.unwrap().path().join("deck.sp");
        let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
        let title = text.lines().next().unwrap();
        if !title.contains("load cx") {
            continue;
        }
        let edge = title.split("pin edge ").nth(1).and_then(|x| x.split(',').next()).unwrap_or_else(|| panic!("{title}"));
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
        out.push(CapDeck { edge: edge.to_string(), slews: values("slew", 1e12), caps: values("cx", 1e15), points });
    }
    out
}

fn relative(got: f64, want: f64) -> f64 {
    (got - want) / want
}

/// One deck per pin-edge holds both slews, and the confirmations of an edge (two
/// capacitors, two slews) share one deck (one slot): each returns its plain capacitor within
/// 0.5 %.
#[test]
fn two_slews_in_one_deck_return_plain_capacitors() {
    const TOLERANCE: f64 = 0.005;
    let started = Instant::now();
    let bench = Bench::new("m3-plain", "capcells.sp", 1);
    let context = bench.context();
    let cells = [("CAPCELL_0P3", 0.3), ("CAPCELL_0P9", 0.9)];
    let points = [(5.0, CL_FF), (80.0, CL_FF)];
    let mut cases = Vec::new();
    for (cell, _) in cells {
        for e in [Edge::Rise, Edge::Fall] {
            cases.push(case(cell, e));
        }
    }

    // each value against its plain capacitor
    let caps = delay_match::method3(&context, &cases, &points).unwrap();
    let counts = context.counts.take();
    eprintln!("{counts}");
    let mut worst: f64 = 0.0;
    for (c, row) in cases.iter().zip(&caps) {
        let want = cells.iter().find(|x| x.0 == c.cell).unwrap().1;
        for ((s, _), got) in points.iter().zip(row) {
            let r = relative(*got, want);
            worst = worst.max(r.abs());
            eprintln!("{} {} slew {s} ps: method 3 {got:.5} fF, plain {want} fF, {:+.3} %", c.cell, c.edge.name(), r * 100.0);
            assert!(r.abs() < TOLERANCE, "{} {} slew {s} ps: {got} fF against {want} fF", c.cell, c.edge.name());
        }
    }

    // analyses by kind
    let values = cases.len() * points.len();
    let rungs = delay_match::rungs();
    assert_eq!(counts.values, values);
    assert_eq!((counts.pins.simulated, counts.pins.cached), (values, 0));
    assert_eq!((counts.curve.simulated, counts.curve.cached), (2 * points.len() * rungs.len(), 0));
    assert_eq!((counts.confirmations.simulated, counts.confirmations.cached), (values, 0));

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
            let match_points: Vec<MatchPoint> = points.iter().map(|(s, v)| MatchPoint { slew_ps: *s, value_ff: *v }).collect();
            match_deck(&bench.setup, &bench.steps.match_, &bench.netlist, &bench.driver, &load, c.edge, &match_points).unwrap()
        })
        .collect();
    for d in &decks {
        assert_eq!(d.text.lines().filter(|l| l.starts_with("tran ")).count(), points.len(), "{}", d.name);
    }
    let (results, pool_counts) = bench.pool.run(&decks).unwrap();
    assert_eq!((pool_counts.run, pool_counts.cached), (0, cases.len()), "pin_delays ran one deck per case");
    for (c, r) in cases.iter().zip(&results) {
        eprintln!("{} {}: pin delay {:.3} ps at 5 ps, {:.3} ps at 80 ps", c.cell, c.edge.name(), r["d_0"] * 1e12, r["d_1"] * 1e12);
        assert!(r["d_1"] > r["d_0"], "the slower ramp gives the longer delay");
    }

    // the capacitor decks, as filed: one curve per slew and edge over the rungs; with one slot,
    // one confirmation deck per edge holds the four targets, two slews and two capacitors, each
    // set by alterparam then reset
    let filed = cap_decks(&bench.pool);
    let (curves, rest): (Vec<&CapDeck>, Vec<&CapDeck>) = filed.iter().partition(|d| d.caps == rungs);
    for d in &curves {
        assert_eq!((d.slews.len(), d.points), (1, rungs.len()), "a curve deck holds one slew over the rungs");
    }
    assert_eq!(curves.len(), 2 * points.len(), "one curve deck per slew and edge");
    for d in &rest {
        eprintln!("{} deck: slews {:?} ps, cx {:?} fF", d.edge, d.slews, d.caps);
    }
    for e in [Edge::Rise, Edge::Fall] {
        let full: Vec<&&CapDeck> = rest.iter().filter(|d| d.edge == e.name() && d.points == 4).collect();
        assert!(!full.is_empty(), "no {} deck holds the four targets", e.name());
        for d in full {
            assert_eq!(d.slews.len(), 2, "a confirmation deck holds both slews");
            assert!(d.caps.len() >= 2, "a confirmation deck holds both capacitors");
        }
    }

    let steps: usize = rest.iter().map(|d| d.points).sum::<usize>() - values;
    assert_eq!(steps, counts.secants.simulated, "secant steps filed and counted");
    eprintln!(
        "two_slews_in_one_deck_return_plain_capacitors: worst {:.3} % (tolerance {} %), {:.2} s",
        worst * 100.0,
        TOLERANCE * 100.0,
        started.elapsed().as_secs_f64()
    );
    bench.done();
}

/// C1 to ground and C2 to a node that steps from VDD to 0 only on the pin's rising
/// edge. Rise and fall are named at the pin: method 3 gives rise above fall by at least C2/2;
/// on the fall run C2's far side stays put, so fall is the plain C1 + C2 within 2 %. The
/// fall fixture's rising edge is the control: C1 + C2 too.
#[test]
fn edge_asymmetric_fixture_gives_rise_above_fall() {
    const C1: f64 = 0.3;
    const C2: f64 = 0.2;
    const TOLERANCE: f64 = 0.02;
    let started = Instant::now();
    let bench = Bench::new("m3-edges", "edges.sp", 2);
    let context = bench.context();
    let points = [(20.0, CL_FF)];
    let cases = [case("EDGECELL_RISE", Edge::Rise), case("EDGECELL_FALL", Edge::Fall), case("EDGECELL_FALL", Edge::Rise)];
    let caps = delay_match::method3(&context, &cases, &points).unwrap();
    for (i, (s, _)) in points.iter().enumerate() {
        let (rise, fall, control) = (caps[0][i], caps[1][i], caps[2][i]);
        eprintln!(
            "slew {s} ps: rise {rise:.4} fF, fall {fall:.4} fF, rise - fall {:.4} fF (C2/2 = {:.3}); fixed-node rise {control:.4} fF; C1 + C2 = {:.3}, C1 + 2 C2 = {:.3}",
            rise - fall,
            C2 / 2.0,
            C1 + C2,
            C1 + 2.0 * C2
        );
        assert!(rise - fall >= C2 / 2.0, "slew {s} ps: rise {rise} fF not above fall {fall} fF by C2/2");
        assert!(relative(fall, C1 + C2).abs() < TOLERANCE, "slew {s} ps: fall {fall} fF against C1 + C2");
        assert!(relative(control, C1 + C2).abs() < TOLERANCE, "slew {s} ps: fixed-node rise {control} fF against C1 + C2");
    }
    eprintln!("edge_asymmetric_fixture_gives_rise_above_fall: {:.2} s", started.elapsed().as_secs_f64());
    bench.done();
}

/// The bracket's ends and the resolution, at 20 ps on the rising edge. Inside:
/// 7.5 fF returns itself within 0.5 %, 1 aF within the settling step (0.2 aF). Past the ends:
/// 8.5 fF is an error that names the bracket; 1e-21 F (below the smallest rung, 0.244 aF) and
/// -0.01 fF (faster than no capacitor) are errors at the lower end.
#[test]
fn bracket_ends_and_resolution() {
    let started = Instant::now();
    let bench = Bench::new("m3-limits", "limits.sp", 2);
    let context = bench.context();
    let points = [(20.0, CL_FF)];
    let caps = delay_match::method3(&context, &[case("CAPCELL_7P5", Edge::Rise), case("CAPCELL_1AF", Edge::Rise)], &points).unwrap();
    eprintln!("{}", context.counts.take());
    let (at_7p5, at_1af) = (caps[0][0], caps[1][0]);
    eprintln!("7.5 fF: method 3 {at_7p5:.5} fF ({:+.4} %)", relative(at_7p5, 7.5) * 100.0);
    eprintln!("1 aF: method 3 {:.4} aF (settling step {:.4} aF)", at_1af * 1e3, delay_match::SETTLE_FF * 1e3);
    assert!(relative(at_7p5, 7.5).abs() < 0.005, "7.5 fF: {at_7p5}");
    assert!((at_1af - 1e-3).abs() <= delay_match::SETTLE_FF, "1 aF: {at_1af} fF");

    // past the upper end
    let message = format!("{:#}", delay_match::method3(&context, &[case("CAPCELL_8P5", Edge::Rise)], &points).unwrap_err());
    eprintln!("8.5 fF: {message}");
    assert!(message.contains(&format!("{} fF gives", delay_match::BRACKET_FF)) && message.contains("not above"), "{message}");

    // past the lower end
    for cell in ["CAPCELL_1E21", "CAPCELL_NEG"] {
        let r = delay_match::method3(&context, &[case(cell, Edge::Rise)], &points);
        if let Ok(c) = &r {
            eprintln!("{cell}: method 3 returned {:e} fF", c[0][0]);
        }
        let message = format!("{:#}", r.unwrap_err());
        eprintln!("{cell}: {message}");
        assert!(message.contains("lower end"), "{cell}: {message}");
    }
    eprintln!("bracket_ends_and_resolution: {:.2} s", started.elapsed().as_secs_f64());
    bench.done();
}

/// `invert` against the 15-halving `bisect` on real targets: the driver's delay into pin A of
/// NAND2xp33 with B = 1, at 5 and 320 ps on both edges, in the R and SL flavours. The two agree
/// within 1 aF.
#[test]
fn invert_matches_bisection() {
    const TOLERANCE_FF: f64 = 0.001;
    let started = Instant::now();
    let mut worst: (f64, String) = (0.0, String::new());
    let mut n = 0;
    for flavour in [Flavour::R, Flavour::SL] {
        let cell = cell_name("NAND2xp33", flavour);
        let bench = Bench::kit(&format!("m3-invert-{}", flavour.suffix()), flavour, &[&cell], 2);
        let context = bench.context();
        let points = [(5.0, CL_FF), (320.0, CL_FF)];
        let cases: Vec<PinCase> = [Edge::Rise, Edge::Fall]
            .into_iter()
            .map(|edge| PinCase {
                cell: cell.clone(),
                ports: bench.ports[0].clone(),
                pin: "A".to_string(),
                state: [("B".to_string(), true)].into_iter().collect(),
                outputs: vec!["Y".to_string()],
                edge,
            })
            .collect();
        let delays = delay_match::pin_delays(&context, &cases, &points).unwrap();
        let mut targets = Vec::new();
        for (c, row) in cases.iter().zip(&delays) {
            for ((s, _), (delay, _)) in points.iter().zip(row) {
                targets.push(Target { slew_ps: *s, edge: c.edge, delay_s: *delay });
            }
        }
        context.counts.take();

        let inverted = delay_match::invert(&context, &targets).unwrap();
        eprintln!("{cell} invert: {}", context.counts.take());
        let bisected = delay_match::bisect(&context, &targets).unwrap();
        eprintln!("{cell} bisect: {}", context.counts.take());
        for ((t, by_invert), by_bisect) in targets.iter().zip(&inverted).zip(&bisected) {
            let label = format!("{cell} A {} slew {} ps", t.edge.name(), t.slew_ps);
            let difference = by_invert - by_bisect;
            eprintln!(
                "{label}: pin delay {:.4} ps, invert {by_invert:.5} fF, bisect {by_bisect:.5} fF, difference {:+.4} aF",
                t.delay_s * 1e12,
                difference * 1e3
            );
            if difference.abs() >= worst.0 {
                worst = (difference.abs(), label.clone());
            }
            assert!(difference.abs() <= TOLERANCE_FF, "{label}: invert {by_invert} fF against bisect {by_bisect} fF");
            n += 1;
        }
        bench.done();
    }
    assert!(n >= 6, "only {n} targets");
    eprintln!(
        "invert_matches_bisection: {n} targets, largest difference {:.4} aF at {} (tolerance {} aF), {:.2} s",
        worst.0 * 1e3,
        worst.1,
        TOLERANCE_FF * 1e3,
        started.elapsed().as_secs_f64()
    );
}
