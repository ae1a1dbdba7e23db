use ledger_farad::cells::{self, Edge};
use ledger_farad::kit::{Flavour, Kit};
use ledger_farad::netlist::extract;
use ledger_farad::pool::Pool;
use ledger_farad::project::{shipped_header, FlavourKit, Project, CORNER};
use ledger_farad::report::cell_study;
use ledger_farad::report::delays::{cell_delays, DelayRow, KINDS};
use ledger_farad::tolerance::{DELAY_PCT, DELAY_PS};
use std::path::Path;
use std::process::Command;
use std::time::Instant;

mod common;
use common::{root, work};

const DRIVER: &str = "INVx1_ASAP7_75t_R";
const CELL: &str = "NAND2xp33_ASAP7_75t_R";
const SLEW_PS: f64 = 20.0;
const WRITTEN: usize = 3;
const TOLERANCE_PCT: f64 = 0.5;
const STEP_PS: f64 = 0.05;
const START_PS: f64 = 10.0;
const SETTLE_PS: f64 = 200.0;

/// The corner of the direct decks, from the shipped header.
struct Corner {
    model: String,
    netlist: String,
    vdd: f64,
    temperature: f64,
}

fn fill(template: &str, values: &[(&str, String)]) -> String {
    let mut text = template.to_string();
    for (key, value) in values {
        let mark = format!("{{{key}}}");
        assert!(text.contains(&mark), "the template has no {mark}");
        text = text.replace(&mark, value);
    }
    assert!(!text.contains('{') && !text.contains('}'), "a mark is left unfilled:\n{text}");
    text
}

/// A deck of a template in `tests/cases/report`, the driver's input a straight ramp whose
/// 10-90 % time is the slew; `pin_edge` is the edge at the driver's output.
fn deck(template: &str, corner: &Corner, pin_edge: Edge, load: (&str, f64)) -> String {
    let text = std::fs::read_to_string(root().join("tests/cases/report").join(template)).unwrap();
    let (v_start, v_end) = match pin_edge {
        Edge::Rise => (corner.vdd, 0.0),
        Edge::Fall => (0.0, corner.vdd),
    };
    let ramp_ps = SLEW_PS / 0.8;
    fill(
        &text,
        &[
            ("pin_edge", pin_edge.name().to_string()),
            ("in_edge", pin_edge.other().name().to_string()),
            ("model", corner.model.clone()),
            ("netlist", corner.netlist.clone()),
            ("temperature", format!("{}", corner.temperature)),
            ("vdd", format!("{}", corner.vdd)),
            ("v_mid", format!("{}", corner.vdd / 2.0)),
            ("v_start", format!("{v_start}")),
            ("v_end", format!("{v_end}")),
            ("t_start", format!("{:e}", START_PS * 1e-12)),
            ("t_end", format!("{:e}", (START_PS + ramp_ps) * 1e-12)),
            ("step", format!("{:e}", STEP_PS * 1e-12)),
            ("stop", format!("{:e}", (START_PS + ramp_ps + SETTLE_PS) * 1e-12)),
            (load.0, format!("{:e}", load.1 * 1e-15)),
        ],
    )
}

/// The delay of `.measure` delay in ps, from one `ngspice -b` run of `text` in `dir`.
fn simulate(dir: &Path, name: &str, text: &str) -> f64 {
    let deck = dir.join(format!("{name}.sp"));
    std::fs::write(&deck, text).unwrap();
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|e| panic!("{name}: starting ngspice: {e}"));
    let stdout = String::from_utf8_lossy(&out.stdout);
    std::fs::write(dir.join(format!("{name}.log")), format!("{stdout}\n{}", String::from_utf8_lossy(&out.stderr))).unwrap();
    assert!(out.status.success(), "{name}: ngspice ended with {}; log in {}", out.status, dir.display());
    let value = stdout
        .lines()
        .filter_map(|l| l.trim_start().strip_prefix("delay"))
        .filter_map(|l| l.trim_start().strip_prefix('='))
        .filter_map(|l| l.split_whitespace().next())
        .map(|x| x.parse::<f64>())
        .next();
    match value {
        Some(Ok(d)) if d.is_finite() && d > 0.0 => d * 1e12,
        _ => panic!("{name}: no delay measured; log in {}", dir.display()),
    }
}

fn error_pct(direct: f64, report: f64) -> f64 {
    100.0 * (direct - report) / report
}

/// At 20 ps on a rise at pin A of NAND2xp33_ASAP7_75t_R, part 3's delays into the pin and into
/// its written value are those of decks written apart and run directly, within 0.5 %.
#[test]
fn part_3_delays_at_nand2_pin_a_rise_agree_with_direct_decks() {
    let started = Instant::now();
    let dir = work("report-delays");
    let p = Project::open(&root()).unwrap();
    let def = cells::find(&p.cells, "NAND2xp33").unwrap();
    let left_out = cells::read_left_out(&p.root.join("cells.toml")).unwrap();

    // part 3, simulated in a pool of the test's own
    let study = cell_study(&p, def, Flavour::R, &left_out).unwrap();
    let fk = FlavourKit::read(&p.kit, Flavour::R).unwrap();
    let pool = Pool::new(&dir.join("pool"), 2).unwrap();
    let (rows, counts) = cell_delays(&p, &pool, &fk, &study).unwrap();
    eprintln!("{CELL}: {} rows of part 3; {counts}", rows.len());
    let found: Vec<&DelayRow> = rows.iter().filter(|r| r.ask.pin == "A" && r.ask.edge == Edge::Rise && r.ask.slew_ps == SLEW_PS).collect();
    assert_eq!(found.len(), 1, "rows of A rise at {SLEW_PS} ps");
    let row = found[0];
    assert_eq!(row.ask.state, "B=1", "the direct pin deck ties B to VDD");
    assert_eq!(KINDS[WRITTEN], "written");
    let written_ff = row.ask.caps_ff[WRITTEN];
    eprintln!("{}: state {}, load {} fF on Y, written {written_ff:.5} fF", row.label(), row.ask.state, row.load_ff);

    // corner and thresholds
    let kit = Kit::from_env().unwrap();
    let h = shipped_header(&kit, Flavour::R, DRIVER).unwrap();
    for t in [h.input_threshold_pct_rise, h.input_threshold_pct_fall, h.output_threshold_pct_rise, h.output_threshold_pct_fall] {
        assert_eq!(t, 50.0, "the direct decks measure at 50 %");
    }
    for (lower, upper) in [(h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise), (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall)] {
        assert_eq!((lower, upper), (10.0, 90.0), "the direct decks ramp over slew / 0.8");
    }
    let driver = extract(&fk.netlist, DRIVER).unwrap();
    let cell = extract(&fk.netlist, CELL).unwrap();
    assert_eq!(driver.ports, ["VSS", "VDD", "A", "Y"], "{DRIVER} ports");
    assert_eq!(cell.ports, ["VSS", "VDD", "A", "B", "Y"], "{CELL} ports");
    let netlist = dir.join("cells.sp");
    std::fs::write(&netlist, format!("{}\n{}\n", driver.text, cell.text)).unwrap();
    std::fs::write(dir.join(".spiceinit"), format!("osdi {}\n", kit.osdi().unwrap().display())).unwrap();
    let corner = Corner {
        model: kit.model(CORNER).unwrap().display().to_string(),
        netlist: netlist.display().to_string(),
        vdd: h.nom_voltage,
        temperature: h.nom_temperature,
    };

    // direct runs
    let pin_ps = simulate(&dir, "pin-rise", &deck("pin.sp", &corner, Edge::Rise, ("load", row.load_ff)));
    let cap_ps = simulate(&dir, "cap-rise", &deck("cap.sp", &corner, Edge::Rise, ("cap", written_ff)));
    let other_ps = simulate(&dir, "pin-fall", &deck("pin.sp", &corner, Edge::Fall, ("load", row.load_ff)));

    let pin_error = error_pct(pin_ps, row.pin_ps);
    let cap_error = error_pct(cap_ps, row.run_ps[WRITTEN]);
    let other_error = error_pct(other_ps, row.pin_ps);
    eprintln!("into the pin: direct {pin_ps:.4} ps, report {:.4} ps, {pin_error:+.3} %", row.pin_ps);
    eprintln!("into {written_ff:.5} fF: direct {cap_ps:.4} ps, report {:.4} ps, {cap_error:+.3} %", row.run_ps[WRITTEN]);
    eprintln!("into the pin, falling: direct {other_ps:.4} ps, {other_error:+.3} % from the report's rise");
    eprintln!("capacitor against pin, direct: {:+.3} % ({:+.4} ps)", error_pct(cap_ps, pin_ps), cap_ps - pin_ps);

    assert!(pin_error.abs() < TOLERANCE_PCT, "into the pin: direct {pin_ps} ps against the report's {} ps", row.pin_ps);
    assert!(cap_error.abs() < TOLERANCE_PCT, "into {written_ff} fF: direct {cap_ps} ps against the report's {} ps", row.run_ps[WRITTEN]);
    let band_ps = (DELAY_PCT / 100.0 * pin_ps).max(DELAY_PS);
    assert!((cap_ps - pin_ps).abs() < band_ps, "the written value's delay {cap_ps} ps is not within {band_ps} ps of the pin's {pin_ps} ps");

    // the opposite edge lies outside the tolerance, so the comparison can fail
    assert!(other_error.abs() > TOLERANCE_PCT, "the falling pin's {other_ps} ps is within {TOLERANCE_PCT} % of the report's rise");

    eprintln!("part_3_delays_at_nand2_pin_a_rise_agree_with_direct_decks: {:.1} s", started.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&dir).unwrap();
}
