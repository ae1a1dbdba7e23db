//! ledger-farad: characterise ASAP7 input pin capacitance and write Liberty.

use anyhow::{bail, Result};
use clap::{Parser, Subcommand};
use ledger_farad::{app, calibrate, kit};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "ledger-farad", version, about = "Input pin capacitance of ASAP7 cells, written as Liberty and proved against ngspice")]
struct Cli {
    /// ngspice slots, machine-wide (flock in the system temp folder).
    #[arg(long, default_value_t = 2, global = true)]
    jobs: usize,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Characterise cells into their records build/lib/tt/cells/<cell>.json, and their Liberty.
    Lib {
        /// Cell kinds; default: every cell with built = true in cells.toml.
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// R, L, SL or all.
        #[arg(long, default_value = "all")]
        flavour: String,
        /// Pin capacitances only; the tables come from the committed record lib/tt/cells/<cell>.json.
        #[arg(long)]
        caps_only: bool,
    },
    /// Write every characterised cell's Liberty from its record, and merge per flavour into
    /// build/lib/tt/ledger_farad_<fl>_tt.lib.
    Merge,
    /// Rewrite every cell of cells.toml in every flavour and check the rewrite against the kit.
    CheckNetlist,
    /// Calibrate the time step per slew and print decks/steps.toml.
    Calibrate,
    /// A signoff bench: prints `name = number` figures; exits non-zero when anything fails.
    Bench {
        #[command(subcommand)]
        which: Bench,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// unseen_delay, unseen_cap, unseen_range and range_ends at the unseen points and the grid.
    Unseen,
    /// kit_median: written capacitance against the shipped one, per input pin.
    Kit,
    /// chain: OpenSTA against SPICE on a chain of the written cells.
    Chain,
    /// map: Yosys maps a small design on each merged library.
    Map,
}

fn print_figures(f: &[(String, f64)]) {
    for (k, v) in f {
        println!("{k} = {v}");
    }
}

fn flavours(s: &str) -> Result<Vec<kit::Flavour>> {
    if s == "all" {
        return Ok(kit::FLAVOURS.to_vec());
    }
    s.split(',').map(kit::Flavour::parse).collect()
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let root = std::env::current_dir()?;
    match cli.cmd {
        Cmd::Lib { cells, flavour, caps_only } => {
            let p = app::Project::open(&root)?;
            let kinds: Vec<String> = if cells.is_empty() {
                p.cells.iter().filter(|c| c.built).map(|c| c.kind.clone()).collect()
            } else {
                cells
            };
            for k in &kinds {
                let def = ledger_farad::cells::find(&p.cells, k)?;
                if !def.built {
                    bail!("{k} has built = false in cells.toml");
                }
            }
            for fl in flavours(&flavour)? {
                let part = if caps_only { app::Part::CapsOnly } else { app::Part::Whole };
                app::lib(&p, &kinds, fl, cli.jobs, part)?;
            }
        }
        Cmd::Merge => {
            let p = app::Project::open(&root)?;
            for f in app::merge_all(&p)? {
                println!("{}", f.display());
            }
        }
        Cmd::CheckNetlist => {
            let p = app::Project::open(&root)?;
            let mut names = Vec::new();
            for c in &p.cells {
                for fl in kit::FLAVOURS {
                    names.push(kit::cell_name(&c.kind, fl));
                }
            }
            let t0 = std::time::Instant::now();
            let n = ledger_farad::netlist::check_all(&p.kit, &names)?;
            println!("check-netlist: {} cells, {n} devices rewritten and equal to the kit lines ({:.1} s)", names.len(), t0.elapsed().as_secs_f64());
        }
        Cmd::Calibrate => {
            let p = app::Project::open(&root)?;
            let text = calibrate::run(&p, cli.jobs)?;
            let out = PathBuf::from("decks/steps.toml");
            std::fs::write(&out, &text)?;
            print!("{text}");
        }
        Cmd::Bench { which } => match which {
            Bench::Unseen => {
                let p = app::Project::open(&root)?;
                print_figures(&ledger_farad::verify::unseen(&root, &p.cells, p.steps()?, cli.jobs)?);
            }
            Bench::Kit => {
                let (f, lines) = ledger_farad::verify::kit_median(&root)?;
                for l in lines {
                    eprintln!("{l}");
                }
                print_figures(&f);
            }
            Bench::Chain => print_figures(&ledger_farad::chain::run(&root, cli.jobs)?),
            Bench::Map => print_figures(&ledger_farad::mapbench::run(&root)?),
        },
    }
    Ok(())
}
