use anyhow::{bail, Result};
use clap::{Parser, Subcommand};
use ledger_farad::files::write_file;
use ledger_farad::project::Project;
use ledger_farad::records::Part;
use ledger_farad::{commands, kit};
use std::path::PathBuf;
use std::process::ExitCode;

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
        /// Cell kinds, separated by commas; default: every cell with built = true in cells.toml.
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// R, L or SL, several separated by commas (R,L), or all.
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
    /// Calibrate the time step per slew: writes decks/steps.toml and prints it.
    Calibrate,
    /// The checks of methods 1 and 2 against closed forms, fixtures and each other; exits
    /// non-zero when one misses.
    CheckMethods,
    /// The pin capacitance report: reports/pin-capacitance-tt.md and its figures, from the
    /// committed records, the shipped Liberty and the driver runs of its part 3.
    Report,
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
    let mut out: Vec<kit::Flavour> = Vec::new();
    for name in s.split(',') {
        let fl = kit::Flavour::parse(name.trim())?;
        if out.contains(&fl) {
            bail!("--flavour names {} twice", fl.suffix());
        }
        out.push(fl);
    }
    Ok(out)
}

fn cell_kinds(given: Vec<String>) -> Result<Vec<String>> {
    let mut out: Vec<String> = Vec::new();
    for k in given {
        let k = k.trim().to_string();
        if k.is_empty() {
            bail!("--cells holds an empty name");
        }
        if out.contains(&k) {
            bail!("--cells names {k} twice");
        }
        out.push(k);
    }
    Ok(out)
}

// Print the error chain alone, never a backtrace or debug text, even with RUST_BACKTRACE set.
// Continuation lines are indented by the prefix's width, so a caret stays under its character.
fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            let prefix = "ledger-farad: ";
            let text = format!("{e:#}").replace('\n', &format!("\n{}", " ".repeat(prefix.len())));
            eprintln!("{prefix}{text}");
            ExitCode::FAILURE
        }
    }
}

/// The project root: the current folder, which must hold cells.toml.
fn project_root() -> Result<PathBuf> {
    let root = std::env::current_dir()?;
    if !root.join("cells.toml").is_file() {
        bail!("{} holds no cells.toml: run ledger-farad from the project root", root.display());
    }
    Ok(root)
}

fn run() -> Result<()> {
    ledger_farad::signals::exit_on_signals()?;
    let cli = Cli::parse();
    let root = project_root()?;
    match cli.cmd {
        Cmd::Lib { cells, flavour, caps_only } => {
            let part = if caps_only { Part::CapsOnly } else { Part::Whole };
            commands::characterise::run(&Project::open(&root)?, &cell_kinds(cells)?, &flavours(&flavour)?, cli.jobs, part)?;
        }

        Cmd::Merge => {
            for f in commands::merge::run(&Project::open(&root)?)? {
                println!("{}", f.display());
            }
        }

        Cmd::CheckNetlist => {
            let p = Project::open(&root)?;
            let mut names = Vec::new();
            for c in &p.cells {
                for fl in kit::FLAVOURS {
                    names.push(kit::cell_name(&c.kind, fl));
                }
            }
            let started = std::time::Instant::now();
            let n = ledger_farad::netlist::check_all(&p.kit, &names)?;
            println!("check-netlist: {} cells, {n} devices rewritten and equal to the kit lines ({:.1} s)", names.len(), started.elapsed().as_secs_f64());
        }

        Cmd::CheckMethods => commands::check_methods::run(&Project::open(&root)?, cli.jobs)?,

        Cmd::Report => ledger_farad::report::run(&Project::open(&root)?, cli.jobs)?,

        Cmd::Calibrate => {
            let text = commands::calibrate::run(&Project::open(&root)?, cli.jobs)?;
            write_file(&root.join("decks/steps.toml"), &text)?;
            print!("{text}");
        }

        Cmd::Bench { which } => match which {
            Bench::Unseen => {
                let p = Project::open(&root)?;
                print_figures(&ledger_farad::bench::unseen::run(&root, &p.cells, p.steps()?, cli.jobs)?);
            }
            Bench::Kit => {
                let (f, lines) = ledger_farad::bench::kit_median::run(&root)?;
                for l in lines {
                    eprintln!("{l}");
                }
                print_figures(&f);
            }
            Bench::Chain => {
                let out = ledger_farad::bench::chain::run(&root, cli.jobs)?;
                print_figures(&out.figures);
                if !out.misses.is_empty() {
                    bail!("chain: the SDF read back misses in {} side-state chains:\n  {}", out.misses.len(), out.misses.join("\n  "));
                }
            }
            Bench::Map => print_figures(&ledger_farad::bench::map::run(&root)?),
        },
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn flavour_lists() {
        assert_eq!(flavours("all").unwrap(), kit::FLAVOURS.to_vec());
        assert_eq!(flavours("R,L").unwrap(), vec![kit::Flavour::R, kit::Flavour::L]);
        assert_eq!(flavours("SL").unwrap(), vec![kit::Flavour::SL]);
        assert!(flavours("").is_err());
        assert!(flavours("R,").is_err());
        assert!(flavours("R,R").unwrap_err().to_string().contains("twice"));
        assert!(flavours("nokit").unwrap_err().to_string().contains("nokit"));
    }

    #[test]
    fn cell_lists() {
        let v = |s: &[&str]| s.iter().map(|x| x.to_string()).collect::<Vec<_>>();
        assert_eq!(cell_kinds(v(&["INVx1", "NAND2xp33"])).unwrap(), v(&["INVx1", "NAND2xp33"]));
        assert!(cell_kinds(v(&[""])).unwrap_err().to_string().contains("empty"));
        assert!(cell_kinds(v(&["INVx1", " "])).is_err());
        assert!(cell_kinds(v(&["INVx1", "INVx1"])).unwrap_err().to_string().contains("twice"));
    }
}
