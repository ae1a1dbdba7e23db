use super::env::{included_files, lib_dir, library_thresholds, merged_lib, SignoffEnv};
use super::library::{same_cells, written_pins, WrittenPin};
use super::worst;
use crate::project::{merged_cells, merged_flavours, DRIVER_KIND};
use crate::methods::delay_match::m3_grid;
use crate::tables::{load_axis, slew_axis};
use crate::tolerance::{cap_band, ratio, CAP_FF, CAP_PCT, DELAY_PCT, DELAY_PS};
use crate::cells::{self, CellDef, Edge, EDGES};
use crate::kit::{cell_name, kind_of, Kit};
use crate::liberty::reader;
use crate::methods::delay_match::{invert, pin_delays, MatchContext, PinCase, Target};
use crate::netlist::subckt_ports;
use crate::pool::Pool;
use crate::sim::{Setup, Steps};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Unseen points (s ps, load as a multiple of the unit load): off the grid in both axes and
/// inside its span, the last in the grid's last interval of slew (80 to 320 ps).
pub const UNSEEN: [(f64, f64); 3] = [(10.0, 1.0), (40.0, 3.0), (200.0, 5.0)];

/// The corners of a cell's written tables (slew ps, load fF): the first and the last load, each
/// with the fastest and the slowest slew.
pub fn table_ends(def: &CellDef) -> Result<Vec<(f64, f64)>> {
    let slews = slew_axis();
    let loads = load_axis(def.load_max_ff)?;
    let (fast, slow) = (slews[0], slews[slews.len() - 1]);
    let (first, last) = (loads[0], loads[loads.len() - 1]);
    Ok(vec![(fast, first), (slow, first), (fast, last), (slow, last)])
}

/// The points a cell is checked at, the unseen points then the table ends, and the points that
/// method 3 runs: the grid, then each checked point that the grid does not hold. Answer: the
/// points run, and each checked point with its index among them.
pub fn bench_points(grid: &[(f64, f64)], unseen: &[(f64, f64)], ends: &[(f64, f64)]) -> (Vec<(f64, f64)>, Vec<((f64, f64), usize)>) {
    let mut run = grid.to_vec();
    let mut checked = Vec::new();
    for p in unseen.iter().chain(ends) {
        if checked.iter().any(|(q, _)| q == p) {
            continue;
        }
        let column = match run.iter().position(|q| q == p) {
            Some(k) => k,
            None => {
                run.push(*p);
                run.len() - 1
            }
        };
        checked.push((*p, column));
    }
    (run, checked)
}

/// Excess of x outside [lo, hi], 0 inside.
pub fn excess(x: f64, lo: f64, hi: f64) -> f64 {
    if x < lo {
        lo - x
    } else if x > hi {
        x - hi
    } else {
        0.0
    }
}

/// A state's method 3 capacitance x (fF) outside a written range, over max(5 % of x, 0.05 fF).
pub fn range_excess(x: f64, range: (f64, f64)) -> f64 {
    excess(x, range.0, range.1) / cap_band(x)
}

/// Index of the heaviest sensitizing state among (sensitizing, capacitance) pairs, the first on
/// a tie; no sensitizing state fails.
pub fn heaviest_sensitizing(states: &[(bool, f64)]) -> Result<usize> {
    let sensitizing: Vec<usize> = (0..states.len()).filter(|i| states[*i].0).collect();
    if sensitizing.is_empty() {
        bail!("no sensitizing state");
    }
    let caps: Vec<f64> = sensitizing.iter().map(|i| states[*i].1).collect();
    Ok(sensitizing[cells::argmax(&caps)?])
}

/// The labelled ratios of each row, before the worst is taken.
#[derive(Default)]
struct Rows {
    delay: Vec<(String, f64)>,
    cap: Vec<(String, f64)>,
    range: Vec<(String, f64)>,
    ends: Vec<(String, f64)>,
}

/// One side-input state of a pin and an edge, as method 3 measures it.
struct StateCase {
    pin: String,
    edge: Edge,
    label: String,
    sensitizing: bool,
    case: PinCase,
}

/// The unseen-point bench. Returns the figures to print.
pub fn run(root: &Path, cells_def: &[CellDef], steps: &Steps, jobs: usize) -> Result<Vec<(String, f64)>> {
    let env = SignoffEnv::from_env()?;
    let dir = lib_dir(root, &env.corner)?;
    if std::env::var_os("SIGNOFF_DIR").is_none() {
        bail!("$SIGNOFF_DIR is not set");
    }
    let kit = Kit::from_env()?;
    let osdi = kit.osdi()?;
    // The project's cache, keyed by content: a fault copy of the project simulates only the
    // decks its patch changes.
    let pool = Pool::new(&root.join("build"), jobs)?;
    let header_files = included_files(&env.header)?;
    let netlist_text = std::fs::read_to_string(&env.netlist).with_context(|| format!("reading {}", env.netlist.display()))?;

    let mut rows = Rows::default();
    for fl in merged_flavours(root)? {
        let path = merged_lib(&dir, &env.corner, fl)?;
        let lib = reader::read_file(&path)?;
        same_cells(&lib, &merged_cells(root, fl)?)?;
        let th = library_thresholds(&path, &lib, &env)?;
        let mut setup = Setup::signoff_header(&env.header, &osdi, env.vdd, th);
        setup.files.extend(header_files.iter().cloned());
        let driver = cell_name(DRIVER_KIND, fl);
        subckt_ports(&netlist_text, &driver).with_context(|| format!("the driver {driver} in $SIGNOFF_NETLIST"))?;

        // $SIGNOFF_NETLIST is one file for every cell, so capacitor decks that include it are shared
        let context = MatchContext {
            setup: &setup,
            steps: &steps.match_,
            pool: &pool,
            netlist: env.netlist.clone(),
            driver_netlist: env.netlist.clone(),
            driver: driver.clone(),
            counts: Default::default(),
        };
        let pins = written_pins(&lib)?;
        let mut cells_seen: Vec<String> = pins.iter().map(|p| p.cell.clone()).collect();
        cells_seen.dedup();
        for cell in cells_seen {
            let mine: Vec<&WrittenPin> = pins.iter().filter(|p| p.cell == cell).collect();
            bench_cell(&context, cells_def, &netlist_text, &cell, &mine, &mut rows)?;
        }
    }

    let mut out = Vec::new();
    for (name, v) in [("unseen_delay", &rows.delay), ("unseen_cap", &rows.cap), ("unseen_range", &rows.range), ("range_ends", &rows.ends)] {
        let (w, x) = worst(v)?;
        eprintln!("{name}: worst {x:.4} at {w}");
        // the worst of each cell beside it, for the pending list; these gate nothing
        let mut cells_in: Vec<&str> = v.iter().map(|(l, _)| l.split('.').next().unwrap_or("")).collect();
        cells_in.dedup();
        for c in cells_in {
            let mine: Vec<(String, f64)> = v.iter().filter(|(l, _)| l.starts_with(&format!("{c}."))).cloned().collect();
            let (w, x) = worst(&mine)?;
            eprintln!("  {name} {c}: {x:.4} at {w}");
        }
        out.push((name.to_string(), x));
    }
    Ok(out)
}

/// Method 3 at the grid and the unseen points for every state of every written pin of one cell,
/// and the driver's delay into each written value; adds the cell's ratios to `rows`.
fn bench_cell(context: &MatchContext, cells_def: &[CellDef], netlist_text: &str, cell: &str, pins: &[&WrittenPin], rows: &mut Rows) -> Result<()> {
    let def = cells::find(cells_def, kind_of(cell)?)?;
    let ports = subckt_ports(netlist_text, cell).with_context(|| format!("{cell} in $SIGNOFF_NETLIST"))?;
    let outputs: Vec<String> = def.outputs.iter().map(|o| o.pin.clone()).collect();
    let unseen_points: Vec<(f64, f64)> = UNSEEN.iter().map(|(s, u)| (*s, u * def.unit_load_ff)).collect();
    let grid = m3_grid(def);
    let (points, checked) = bench_points(&grid, &unseen_points, &table_ends(def)?);

    // every state of every pin and edge
    let mut cases = Vec::new();
    for p in pins {
        for e in EDGES {
            for st in cells::side_states(def, &p.pin) {
                cases.push(StateCase {
                    pin: p.pin.clone(),
                    edge: e,
                    label: cells::state_label(&st),
                    sensitizing: cells::is_sensitizing(def, &p.pin, &st)?,
                    case: PinCase {
                        cell: cell.to_string(),
                        ports: ports.clone(),
                        pin: p.pin.clone(),
                        state: st,
                        outputs: outputs.clone(),
                        edge: e,
                    },
                });
            }
        }
    }

    // method 3
    let pin_cases: Vec<PinCase> = cases.iter().map(|c| c.case.clone()).collect();
    let delays = pin_delays(context, &pin_cases, &points)?;
    let mut targets = Vec::new();
    for (c, row) in pin_cases.iter().zip(&delays) {
        for ((s, _), (delay, _)) in points.iter().zip(row) {
            targets.push(Target { slew_ps: *s, edge: c.edge, delay_s: *delay });
        }
    }

    // the driver with each written value, at the slews of the checked points
    let mut slews: Vec<f64> = checked.iter().map(|((s, _), _)| *s).collect();
    slews.sort_by(f64::total_cmp);
    slews.dedup();
    let mut written_targets = Vec::new();
    for p in pins {
        for e in EDGES {
            for s in &slews {
                written_targets.push((p.pin.clone(), e, *s, p.value(e)));
            }
        }
    }
    let caps = invert(context, &targets)?;
    eprintln!("{cell}: {}", context.counts.take());
    let caps: Vec<&[f64]> = caps.chunks(points.len()).collect();
    let written_delay = written_delays(context, &written_targets)?;

    // the rows
    let grid_count = grid.len();
    for p in pins {
        for e in EDGES {
            let mine: Vec<usize> = (0..cases.len()).filter(|i| cases[*i].pin == p.pin && cases[*i].edge == e).collect();
            let label = format!("{cell}.{}.{}", p.pin, e.name());

            // two-sided range over the written grid and every state
            let all: Vec<f64> = mine.iter().flat_map(|i| caps[*i][..grid_count].iter().copied()).collect();
            let (lo, hi) = cells::least_and_greatest(&all)?;
            let (written_lo, written_hi) = p.range(e);
            rows.ends.push((format!("{label} low"), ratio(written_lo, lo, lo, CAP_PCT, CAP_FF)));
            rows.ends.push((format!("{label} high"), ratio(written_hi, hi, hi, CAP_PCT, CAP_FF)));

            for ((s, l), column) in &checked {
                let column = *column;
                let states: Vec<(bool, f64)> = mine.iter().map(|i| (cases[*i].sensitizing, caps[*i][column])).collect();
                let heaviest = mine[heaviest_sensitizing(&states).with_context(|| format!("{label} @{s}ps/{l}fF"))?];
                let m3 = caps[heaviest][column];
                rows.cap.push((
                    format!("{label} @{s}ps/{l}fF (written {:.4} fF, method 3 {m3:.4} fF)", p.value(e)),
                    ratio(p.value(e), m3, m3, CAP_PCT, CAP_FF),
                ));
                for i in &mine {
                    rows.range.push((format!("{label} {} @{s}ps/{l}fF", cases[*i].label), range_excess(caps[*i][column], p.range(e))));
                }
                let delay_pin = delays[heaviest][column].0 * 1e12;
                let delay_written = written_delay[&(p.pin.clone(), e, s.to_bits())] * 1e12;
                rows.delay.push((format!("{label} @{s}ps/{l}fF"), ratio(delay_written, delay_pin, delay_pin, DELAY_PCT, DELAY_PS)));
            }
        }
    }
    Ok(())
}

/// Driver delays (s) into the written capacitances: keyed by (pin, edge, slew bits).
fn written_delays(context: &MatchContext, w: &[(String, Edge, f64, f64)]) -> Result<BTreeMap<(String, Edge, u64), f64>> {
    use crate::sim::{match_deck, MatchLoad, MatchPoint};
    let mut decks = Vec::new();
    let mut keys = Vec::new();
    for e in EDGES {
        let mine: Vec<&(String, Edge, f64, f64)> = w.iter().filter(|x| x.1 == e).collect();
        if mine.is_empty() {
            continue;
        }
        let points: Vec<MatchPoint> = mine.iter().map(|x| MatchPoint { slew_ps: x.2, value_ff: x.3 }).collect();
        decks.push(match_deck(context.setup, context.steps, &context.netlist, &context.driver, &MatchLoad::Cap, e, &points)?);
        keys.push(mine.iter().map(|x| (x.0.clone(), x.1, x.2.to_bits())).collect::<Vec<_>>());
    }
    let (results, _) = context.pool.run(&decks)?;
    let mut m = BTreeMap::new();
    for (r, ks) in results.iter().zip(keys) {
        for (i, k) in ks.into_iter().enumerate() {
            m.insert(k, r[&format!("d_{i}")]);
        }
    }
    Ok(m)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(unit: f64, max: f64) -> CellDef {
        cells::parse_cells(&format!(
            "[[cell]]\nkind='X'\ninputs=['A']\noutputs=[{{pin='Y',function='!A'}}]\nload_max_ff={max}\nunit_load_ff={unit}\nsettle_ps_per_ff=60.0\nbuilt=true\n"
        ))
        .unwrap()
        .remove(0)
    }

    #[test]
    fn table_ends_are_the_corners_of_the_axes() {
        assert_eq!(table_ends(&cell(1.0, 64.0)).unwrap(), vec![(5.0, 0.25), (320.0, 0.25), (5.0, 64.0), (320.0, 64.0)]);
        assert_eq!(table_ends(&cell(8.0, 23.04)).unwrap(), vec![(5.0, 0.25), (320.0, 0.25), (5.0, 23.04), (320.0, 23.04)]);
    }

    #[test]
    fn checked_points_take_a_grid_column_or_a_new_one_once() {
        let grid = [(5.0, 0.5), (5.0, 2.0), (320.0, 0.5), (320.0, 2.0)];
        let unseen = [(10.0, 1.0), (5.0, 2.0)];
        let ends = [(5.0, 0.25), (320.0, 2.0), (10.0, 1.0)];
        let (run, checked) = bench_points(&grid, &unseen, &ends);
        assert_eq!(run, vec![(5.0, 0.5), (5.0, 2.0), (320.0, 0.5), (320.0, 2.0), (10.0, 1.0), (5.0, 0.25)]);
        assert_eq!(checked, vec![((10.0, 1.0), 4), ((5.0, 2.0), 1), ((5.0, 0.25), 5), ((320.0, 2.0), 3)]);
        // the method 3 grid of a cell holds its table ends
        let c = cell(1.0, 32.0);
        let (run, checked) = bench_points(&m3_grid(&c), &[], &table_ends(&c).unwrap());
        assert_eq!(run, m3_grid(&c));
        assert_eq!(checked.len(), 4);
    }

    #[test]
    fn excess_both_sides() {
        assert!((excess(0.5, 0.2, 0.4) - 0.1).abs() < 1e-12);
        assert!((excess(0.1, 0.2, 0.4) - 0.1).abs() < 1e-12);
        assert_eq!(excess(0.3, 0.2, 0.4), 0.0);
    }

    #[test]
    fn range_excess_denominator_just_past_its_limit() {
        // 2 fF: 5 % of the state's own value, 0.1 fF, governs
        assert!(range_excess(2.0, (1.0, 1.901)) < 1.0);
        assert!(range_excess(2.0, (1.0, 1.899)) > 1.0);
        assert!((range_excess(2.0, (1.0, 1.9)) - 1.0).abs() < 1e-9);
        assert!(range_excess(1.0, (1.049, 1.5)) < 1.0);
        assert!(range_excess(1.0, (1.051, 1.5)) > 1.0);
        // 0.5 fF: the 0.05 fF floor governs, not 5 % (0.025 fF)
        assert!((range_excess(0.5, (0.6, 0.9)) - 2.0).abs() < 1e-9);
        assert!(range_excess(0.5, (0.2, 0.451)) < 1.0);
        assert!(range_excess(0.5, (0.2, 0.449)) > 1.0);
        // the floor and 5 % meet at 1 fF
        assert!((range_excess(1.0, (0.5, 0.95)) - 1.0).abs() < 1e-9);
        assert_eq!(range_excess(0.3, (0.2, 0.4)), 0.0);
    }

    #[test]
    fn heaviest_sensitizing_state_in_both_orders() {
        assert_eq!(heaviest_sensitizing(&[(true, 0.30), (true, 0.34)]).unwrap(), 1);
        assert_eq!(heaviest_sensitizing(&[(true, 0.34), (true, 0.30)]).unwrap(), 0);
        // a heavier state that does not sensitize is passed over, either way round
        assert_eq!(heaviest_sensitizing(&[(false, 0.50), (true, 0.30), (true, 0.34)]).unwrap(), 2);
        assert_eq!(heaviest_sensitizing(&[(true, 0.34), (true, 0.30), (false, 0.50)]).unwrap(), 0);
        assert!(heaviest_sensitizing(&[(false, 0.30), (false, 0.34)]).unwrap_err().to_string().contains("no sensitizing"));
        assert!(heaviest_sensitizing(&[]).is_err());
        assert!(heaviest_sensitizing(&[(true, 0.3), (true, f64::NAN)]).is_err());
    }
}
