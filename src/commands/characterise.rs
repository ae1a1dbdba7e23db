use crate::build::{characterise, pin_caps, read_record, record_json, Characterisation, Record, RULE_VERSION, WRITER_VERSION};
use crate::cells::{self, CellDef};
use crate::files::{write_file, write_netlist};
use crate::function;
use crate::kit::{cell_name, ngspice_release, ngspice_version, Flavour};
use crate::liberty::header;
use crate::methods::{held, pins, PinCircuit};
use crate::netlist::{extract, CellNetlist};
use crate::pool::{Pool, Progress};
use crate::project::{project_setup, shipped_header, FlavourKit, Project, CORNER};
use crate::records::{cell_entry, cell_liberty, header_values, manifest_json, manifest_path, record_inputs, Input, Part, Sources};
use crate::sim::Setup;
use anyhow::{bail, Context, Result};

#[allow(clippy::too_many_arguments)]
pub fn inputs_now(p: &Project, fk: &FlavourKit, def: &CellDef, full: &str, netlist_text: &str, h: &header::Header, ngspice: &str, part: Part) -> Result<Vec<Input>> {
    let committed = p.committed_dir().join(format!("{full}.json"));
    record_inputs(&Sources {
        netlist: netlist_text,
        driver_netlist: &fk.driver_text,
        model: &p.kit.model(CORNER)?,
        osdi: &p.kit.osdi()?,
        decks: &p.root.join("decks"),
        cell_entry: cell_entry(def)?,
        header: header_values(h)?,
        area_um2: fk.area(full)?,
        ngspice,
        rule: RULE_VERSION,
        writer: WRITER_VERSION,
        tables_from: (part == Part::CapsOnly).then_some(committed.as_path()),
    })
}

/// A cell's record as this version makes it, with the keys of every deck that made it.
pub struct Made {
    pub record: Record,
    pub header: header::Header,
    pub inputs: Vec<Input>,
    pub deck_keys: Vec<String>,
}

/// Characterise one cell through `pool`: with a replaying pool, every deck must come from the cache.
pub fn make_record(p: &Project, fk: &FlavourKit, pool: &Pool, def: &CellDef, fl: Flavour, part: Part) -> Result<Made> {
    // the cell, its header and netlists
    let full = cell_name(&def.kind, fl);
    let driver = fk.driver.clone();
    let header = shipped_header(&p.kit, fl, &full)?;
    let setup = project_setup(&p.kit, &header)?;
    let dut = extract(&fk.netlist, &full).with_context(|| format!("cells.toml kind {}", def.kind))?;
    let texts: Vec<&str> = if full == driver { vec![&dut.text] } else { vec![&dut.text, &fk.driver_text] };
    let netlist = write_netlist(&p.build().join("netlists"), &full, &texts)?;
    let driver_netlist = write_netlist(&p.build().join("netlists"), &driver, &[&fk.driver_text])?;
    let context = Characterisation { pool, setup: &setup, steps: p.steps()?, netlist, driver_netlist, driver: driver.clone() };
    let area = fk.area(&full)?;
    let ngspice = ngspice_version()?;
    let inputs = inputs_now(p, fk, def, &full, &dut.text, &header, &ngspice, part)?;
    let note = format!(
        "{full}: characterised by ledger-farad ({}), kit netlist asap7sc7p5t_28_{}.sp, model 7nm_TT.pm, driver {driver}",
        ngspice_release()?,
        fl.suffix()
    );

    // function, then tables and pin capacitances
    pool.take_keys();
    function::check(pool, &setup, &context.netlist, def, &full, &dut.ports)?;
    let record = match part {
        Part::Whole => {
            let methods = cell_methods(p, pool, &setup, def, &full, &dut)?;
            characterise(&context, def, &full, &dut.ports, area, &note, methods)?.1
        }
        Part::CapsOnly => {
            let committed = p.committed_dir().join(format!("{full}.json"));
            let mut rec = read_record(&committed)?;
            if rec.cell != full {
                bail!("{} holds the record of {}, not of {full}", committed.display(), rec.cell);
            }
            let (_, grid, rows, fits) = pin_caps(&context, def, &full, &dut.ports)?;
            rec.m3_grid = grid;
            rec.m3 = rows;
            rec.written = fits;
            rec.rule = RULE_VERSION.to_string();
            rec.writer = WRITER_VERSION.to_string();
            rec.comments = vec![format!("{note}; pin capacitances only, tables from lib/tt/cells/{full}.json")];
            rec
        }
    };
    let deck_keys = pool.take_keys();
    Ok(Made { record, header, inputs, deck_keys })
}

/// The circuit of every pin of a cell in each sensitizing state, on a netlist whose cell
/// subcircuit also has the held inner nodes as ports.
pub fn cell_circuits(p: &Project, def: &CellDef, full: &str, dut: &CellNetlist) -> Result<Vec<PinCircuit>> {
    let nodes = pins::inner_nodes(def, dut)?;
    let (text, subckt, ports) = held::exposed(dut, &nodes)?;
    let netlist = write_netlist(&p.build().join("netlists"), &subckt, &[&text])?;
    pins::circuits(def, full, dut, &netlist, &subckt, &ports)
}

/// Methods 1 and 2 of every pin of a cell in each sensitizing state, switching and held.
/// Method 1's curves go to build/report/cv/.
pub fn cell_methods(p: &Project, pool: &Pool, setup: &Setup, def: &CellDef, full: &str, dut: &CellNetlist) -> Result<Vec<pins::PinMethods>> {
    let circuits = cell_circuits(p, def, full, dut)?;
    pins::pin_methods(pool, setup, &p.steps()?.arc, &circuits, def.settle_ps_per_ff, Some(&p.build().join("report").join("cv")))
        .with_context(|| format!("{full}: methods 1 and 2"))
}

/// Characterise cells of one flavour into build/lib/tt/cells/: each cell's record, its Liberty
/// and the manifest of what made the record.
pub fn characterise_flavour(p: &Project, kinds: &[String], fl: Flavour, jobs: usize, part: Part, progress: &Progress) -> Result<Vec<String>> {
    let fk = FlavourKit::read(&p.kit, fl)?;
    let pool = Pool::new(&p.build(), jobs)?;
    pool.set_progress(Some(progress));
    let mut out = Vec::new();
    std::fs::create_dir_all(p.built_dir())?;
    for kind in kinds {
        let def = cells::find(&p.cells, kind)?;
        let full = cell_name(kind, fl);
        progress.cell_started(&full);

        // remove the last run's manifest first: a run that fails must not leave it beside a new record
        let record_path = p.built_dir().join(format!("{full}.json"));
        let manifest = manifest_path(&record_path);
        if manifest.exists() {
            std::fs::remove_file(&manifest).with_context(|| format!("removing {}", manifest.display()))?;
        }

        let started = std::time::Instant::now();
        let made = make_record(p, &fk, &pool, def, fl, part)?;

        // record, Liberty, then the manifest last
        let record_text = record_json(&made.record)?;
        write_file(&record_path, &record_text)?;
        write_file(&p.built_dir().join(format!("{full}.lib")), &cell_liberty(&made.header, fl, &made.record, def)?)?;
        write_file(&manifest, &manifest_json(&full, part, &record_text, made.inputs, pool.jobs, made.deck_keys)?)?;
        progress.println(&format!("{full}: characterised in {:.1} s", started.elapsed().as_secs_f64()));
        out.push(full);
    }
    Ok(out)
}

/// `ledger-farad lib`: the kinds asked for, or every built kind of cells.toml, in each flavour
/// under one progress bar.
pub fn run(p: &Project, asked: &[String], flavours: &[Flavour], jobs: usize, part: Part) -> Result<()> {
    let kinds: Vec<String> = if asked.is_empty() { p.cells.iter().filter(|c| c.built).map(|c| c.kind.clone()).collect() } else { asked.to_vec() };
    for k in &kinds {
        if !cells::find(&p.cells, k)?.built {
            bail!("{k} has built = false in cells.toml");
        }
    }
    let progress = Progress::new(kinds.len() * flavours.len());
    for fl in flavours {
        characterise_flavour(p, &kinds, *fl, jobs, part, &progress)?;
    }
    progress.finish();
    Ok(())
}
