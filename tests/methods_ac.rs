use ledger_farad::project::{project_setup, shipped_header};
use ledger_farad::files::write_netlist;
use ledger_farad::kit::{cell_name, Flavour, Kit};
use ledger_farad::methods::ac::{self, AcJob, Curve};
use ledger_farad::methods::{fixtures, Mode, PinCircuit};
use ledger_farad::netlist::{extract, CellNetlist, KitNetlist};
use ledger_farad::pool::Pool;
use ledger_farad::sim::Setup;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

mod common;
use common::{root, work};

/// Pools of every test here share the two slots of the temp folder.
const JOBS: usize = 2;

fn setup() -> Setup {
    let kit = Kit::from_env().unwrap();
    let header = shipped_header(&kit, Flavour::R, &cell_name("INVx1", Flavour::R)).unwrap();
    project_setup(&kit, &header).unwrap()
}

fn pin_a(cell: &str, netlist: &Path, ports: Vec<String>) -> PinCircuit {
    PinCircuit {
        cell: cell.to_string(),
        netlist: netlist.to_path_buf(),
        subckt: cell.to_string(),
        ports,
        pin: "A".into(),
        state: BTreeMap::new(),
        outputs: vec!["Y".into()],
        load_ff: 1.0,
        held: vec!["Y".into()],
    }
}

/// The RVT cell of a kind, rewritten from the kit netlist.
fn kit_cell(kind: &str) -> (String, CellNetlist) {
    let kit = Kit::from_env().unwrap();
    let cell = cell_name(kind, Flavour::R);
    let net = extract(&KitNetlist::read(kit.netlist(Flavour::R).unwrap()).unwrap(), &cell).unwrap();
    (cell, net)
}

fn capacitor() -> PinCircuit {
    fixtures::fixture(&root(), "methods/capacitor.sp", "CAPACITOR_1F").unwrap()
}

#[test]
fn capacitor_is_one_femtofarad_at_every_bias() {
    let dir = work("ac-capacitor");
    let setup = setup();
    let pool = Pool::new(&dir, JOBS).unwrap();
    let job = AcJob { circuit: capacitor(), mode: Mode::Switching, frequency_hz: ac::FREQUENCY_HZ };

    let curve = ac::curves(&pool, &setup, &[job]).unwrap().remove(0);
    assert_eq!(curve.bias_v.len(), 2 * ac::BIAS_POINTS - 1, "one midpoint an interval");
    assert!(curve.resolved);
    for (v, c) in curve.bias_v.iter().zip(&curve.cap_ff) {
        assert!((c - 1.0).abs() <= 0.005, "{c} fF at {v} V");
    }
    let s = ac::summary(&curve, setup.vdd).unwrap();
    assert!((s.average_ff - 1.0).abs() <= 0.005, "{s:?}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn missing_netlist_or_pin_fails() {
    let dir = work("ac-missing");
    let setup = setup();
    let pool = Pool::new(&dir, JOBS).unwrap();
    let mut circuit = capacitor();

    circuit.pin = "B".into();
    let job = AcJob { circuit: circuit.clone(), mode: Mode::Switching, frequency_hz: ac::FREQUENCY_HZ };
    assert!(ac::curves(&pool, &setup, &[job]).is_err());

    circuit.pin = "A".into();
    circuit.netlist = dir.join("netlists/none.sp");
    let job = AcJob { circuit, mode: Mode::Switching, frequency_hz: ac::FREQUENCY_HZ };
    assert!(ac::curves(&pool, &setup, &[job]).is_err());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn inverter_pin_a_outputs_free() {
    let dir = work("ac-inverter");
    let setup = setup();
    let pool = Pool::new(&dir, JOBS).unwrap();
    let (cell, net) = kit_cell("INVx1");
    let netlist: PathBuf = write_netlist(&dir.join("netlists"), &cell, &[&net.text]).unwrap();
    let circuit = pin_a(&cell, &netlist, net.ports.clone());

    // curve and summary
    let job = AcJob { circuit: circuit.clone(), mode: Mode::Switching, frequency_hz: ac::FREQUENCY_HZ };
    let curve: Curve = ac::curves(&pool, &setup, &[job]).unwrap().remove(0);
    let s = ac::summary(&curve, setup.vdd).unwrap();
    println!("{cell} pin A switching: {s:?}");
    assert!(s.points >= ac::BIAS_POINTS && s.points <= ac::MAX_POINTS, "{s:?}");
    assert!(s.min_ff > 0.0 && s.min_ff <= s.average_ff && s.average_ff <= s.max_ff, "{s:?}");

    // csv
    let csv = dir.join("INVx1_A.csv");
    ac::write_csv(&csv, &curve).unwrap();
    let text = std::fs::read_to_string(&csv).unwrap();
    assert_eq!(text.lines().count(), s.points + 1);
    assert!(text.starts_with("bias_v,cap_ff\n0,"));

    // frequency check
    let f = ac::frequency_check(&pool, &setup, &circuit).unwrap();
    println!("{} {}: {}", if f.pass { "pass" } else { "MISS" }, f.check, f.detail);
    std::fs::remove_dir_all(&dir).unwrap();
}

// NAND2xp33_R with a 0 F capacitor on Y: with dynamic gmin stepping the operating point at a pin
// bias of 0.321875 V held nodes of 4e41 V (tests/cases/methods/nand2-op-0.321875.txt, which the
// unit test of the rails check reads). This version's decks solve it within the rails and confirm
// it from the neighbour at 0.315625 V.
#[test]
fn nand2_case_bias_solves_and_is_confirmed() {
    let dir = work("ac-nand2-zero-load");
    let setup = setup();
    let pool = Pool::new(&dir, JOBS).unwrap();
    let (_, net) = kit_cell("NAND2xp33");
    let wrapper = std::fs::read_to_string(root().join("tests/cases/methods/nand2-zero-load.sp")).unwrap();
    let netlist = write_netlist(&dir.join("netlists"), "NAND2_ZERO_LOAD", &[&net.text, &wrapper]).unwrap();
    let circuit = PinCircuit {
        cell: "NAND2_ZERO_LOAD".into(),
        netlist,
        subckt: "NAND2_ZERO_LOAD".into(),
        ports: ["VSS", "VDD", "A", "B", "Y"].iter().map(|s| s.to_string()).collect(),
        pin: "A".into(),
        state: [("B".to_string(), true)].into_iter().collect(),
        outputs: vec!["Y".into()],
        load_ff: 0.0,
        held: vec!["Y".into()],
    };
    let job = AcJob { circuit, mode: Mode::Switching, frequency_hz: ac::FREQUENCY_HZ };

    // the first solves
    let biases = [0.315625, 0.321875];
    let deck = ac::cv_deck(&setup, &job, &biases).unwrap();
    let (results, _) = pool.run(std::slice::from_ref(&deck)).unwrap();
    let nodes = ac::operating_points(&pool.wave(&deck, ac::OPERATING_POINTS).unwrap(), &biases, setup.vdd, &deck.name).unwrap();
    let c = results[0]["c_1"] * 1e15;
    assert!(c > 0.5 && c < 0.6, "{c} fF at 0.321875 V");

    // the confirming solve
    let names = ac::start_nodes(&job, &nodes[1]);
    let confirm = ac::confirm_deck(&setup, &job, &[(biases[1], &nodes[0])], &names).unwrap();
    pool.run(std::slice::from_ref(&confirm)).unwrap();
    let point = ac::Point { bias_v: biases[1], neighbour_v: biases[0] };
    ac::check_confirmations(&pool.wave(&confirm, ac::OPERATING_POINTS).unwrap(), &[point], &[&nodes[1]], &confirm.name).unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
}
