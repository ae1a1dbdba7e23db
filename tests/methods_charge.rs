use ledger_farad::project::{project_setup, shipped_header};
use ledger_farad::cells::Edge;
use ledger_farad::kit::{cell_name, Flavour, Kit};
use ledger_farad::methods::charge::{charges, ChargeJob, EXTENSIONS};
use ledger_farad::methods::{fixtures, Mode, PinCircuit};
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

/// The room after a ramp includes half the ramp, so a plain capacitor at 320 ps settles in the
/// first window even with 20 ps of room. A window too short for the 100 ps tail of SLOW_1F (1 fF
/// behind 100 kohm) is doubled until the quiet tail is a quarter of it: 150 ps of room needs all
/// three extensions at 5 ps, and 100 ps runs out of them.
#[test]
fn short_windows_are_extended_then_fail() {
    let bench = Bench::new("charge-extensions");
    let capacitor = fixtures::fixture(&root(), "methods/capacitor.sp", "CAPACITOR_1F").unwrap();
    let slow = fixtures::fixture(&root(), "methods/slow.sp", "SLOW_1F").unwrap();
    let job = |circuit: &PinCircuit, slew_ps: f64, settle_ps: f64| ChargeJob { circuit: circuit.clone(), mode: Mode::Switching, edge: Edge::Fall, slews_ps: vec![slew_ps], settle_ps };

    let answers = charges(&bench.pool, &bench.setup, &bench.steps, &[job(&capacitor, 320.0, 20.0), job(&slow, 5.0, 150.0)]).unwrap();
    let (plain, tail) = (&answers[0][0], &answers[1][0]);
    eprintln!("{plain:?}\n{tail:?}");
    assert_eq!(plain.extensions, 0);
    assert!((plain.cap_ff - 1.0).abs() < 0.005, "{plain:?}");
    assert_eq!(tail.extensions, EXTENSIONS);
    assert!((tail.window_ps - (6.25 + 1200.0 + 3.125)).abs() < 1e-6, "{}", tail.window_ps);
    assert!(tail.charge_fc < 0.0 && (tail.cap_ff - 1.0).abs() < 0.005, "{tail:?}");

    let message = format!("{:#}", charges(&bench.pool, &bench.setup, &bench.steps, &[job(&slow, 5.0, 100.0)]).unwrap_err());
    eprintln!("{message}");
    for word in ["SLOW_1F", "pin A", "side -", "switching", "fall", "slew 5 ps"] {
        assert!(message.contains(word), "{word} missing: {message}");
    }
    bench.done();
}
