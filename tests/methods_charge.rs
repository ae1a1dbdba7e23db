use ledger_farad::app::{project_setup, shipped_header};
use ledger_farad::cells::Edge;
use ledger_farad::kit::{cell_name, Flavour, Kit};
use ledger_farad::methods::charge::{charges, ChargeJob, EXTENSIONS};
use ledger_farad::methods::{fixtures, Mode};
use ledger_farad::pool::Pool;
use ledger_farad::sim::{read_steps, Setup, StepTable};
use std::path::PathBuf;
use std::time::Instant;

mod common;
use common::{root, work};

/// The project's TT set-up of the RVT header, the arc steps and a pool of two, in a folder of
/// the test's own.
struct Bench {
    dir: PathBuf,
    setup: Setup,
    steps: StepTable,
    pool: Pool,
}

impl Bench {
    fn new(name: &str) -> Bench {
        let dir = work(name);
        let kit = Kit::from_env().unwrap();
        let header = shipped_header(&kit, Flavour::R, &cell_name("INVx1", Flavour::R)).unwrap();
        let setup = project_setup(&kit, &header).unwrap();
        let steps = read_steps(&root().join("decks/steps.toml")).unwrap().arc;
        let pool = Pool::new(&dir, 2).unwrap();
        Bench { dir, setup, steps, pool }
    }

    fn done(self) {
        let dir = self.dir.clone();
        drop(self);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}

#[test]
fn fixtures_pass() {
    let started = Instant::now();
    let bench = Bench::new("charge-fixtures");
    let (pool, setup, steps, root) = (&bench.pool, &bench.setup, &bench.steps, root());
    let findings = [
        fixtures::capacitor(pool, setup, steps, &root).unwrap(),
        fixtures::junction(pool, setup, steps, &root).unwrap(),
        fixtures::edges(pool, setup, steps, &root).unwrap(),
        fixtures::miller(pool, setup, steps, &root).unwrap(),
    ];
    for f in &findings {
        eprintln!("{} {}: {}", if f.pass { "pass" } else { "MISS" }, f.check, f.detail);
    }
    for f in &findings {
        assert!(f.pass, "{}: {}", f.check, f.detail);
    }
    eprintln!("fixtures_pass: {:.2} s", started.elapsed().as_secs_f64());
    bench.done();
}

/// A window too short for a 320 ps ramp (400 ps at 10 % to 90 %) is doubled until the quiet tail
/// is a quarter of it: 20 ps needs all three extensions, 10 ps runs out of them.
#[test]
fn short_windows_are_extended_then_fail() {
    let bench = Bench::new("charge-extensions");
    let circuit = fixtures::fixture(&root(), "methods/capacitor.sp", "CAPACITOR_1F").unwrap();
    let job = |settle_ps| ChargeJob { circuit: circuit.clone(), mode: Mode::Switching, edge: Edge::Fall, slews_ps: vec![5.0, 320.0], settle_ps };

    let answers = charges(&bench.pool, &bench.setup, &bench.steps, &[job(20.0)]).unwrap();
    let (fast, slow) = (&answers[0][0], &answers[0][1]);
    eprintln!("{fast:?}\n{slow:?}");
    assert_eq!((fast.slew_ps, fast.extensions), (5.0, 0));
    assert_eq!((slow.slew_ps, slow.extensions), (320.0, EXTENSIONS));
    assert!((slow.window_ps - 560.0).abs() < 1e-6, "{}", slow.window_ps);
    assert!(slow.charge_fc < 0.0 && (slow.cap_ff - 1.0).abs() < 0.005, "{slow:?}");

    let message = format!("{:#}", charges(&bench.pool, &bench.setup, &bench.steps, &[job(10.0)]).unwrap_err());
    eprintln!("{message}");
    for word in ["CAPACITOR_1F", "pin A", "side -", "switching", "fall", "slew 320 ps"] {
        assert!(message.contains(word), "{word} missing: {message}");
    }
    bench.done();
}
