use crate::build::{characterise, model_of, read_record, write_netlist, Characterisation, Record, RULE_VERSION, WRITER_VERSION};
use crate::cells::{self, CellDef};
use crate::kit::{cell_name, lef_area, Flavour, Kit};
use crate::liberty::{header, merge, reader, writer};
use crate::methods::checks::{self, Finding};
use crate::methods::{fixtures, held, pins, METHODS_VERSION};
use crate::netlist::{extract, CellNetlist, KitNetlist};
use crate::pool::{Pool, Progress};
use crate::sim::{read_steps, Setup, Steps, Thresholds};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const DRIVER_KIND: &str = "INVx1";

pub const CORNER: &str = "tt";

pub struct Project {
    pub root: PathBuf,
    pub kit: Kit,
    pub cells: Vec<CellDef>,
    steps: Option<Steps>,
}

impl Project {
    pub fn open(root: &Path) -> Result<Project> {
        let kit = Kit::from_env()?;
        crate::kit::need_tool("ngspice")?;
        Ok(Project {
            root: root.to_path_buf(),
            kit,
            cells: cells::read_cells(&root.join("cells.toml"))?,
            steps: {
                let f = root.join("decks/steps.toml");
                if f.is_file() { Some(read_steps(&f)?) } else { None }
            },
        })
    }

    pub fn steps(&self) -> Result<&Steps> {
        self.steps.as_ref().ok_or_else(|| anyhow!("decks/steps.toml is missing: run `make calibrate`"))
    }

    pub fn build(&self) -> PathBuf {
        self.root.join("build")
    }

    pub fn built_dir(&self) -> PathBuf {
        self.build().join("lib").join(CORNER).join("cells")
    }

    pub fn committed_dir(&self) -> PathBuf {
        self.root.join("lib").join(CORNER).join("cells")
    }

    pub fn merged(&self, fl: Flavour) -> PathBuf {
        self.build().join("lib").join(CORNER).join(format!("ledger_farad_{}_{CORNER}.lib", fl.suffix()))
    }
}

pub fn lib_name(fl: Flavour) -> String {
    format!("ledger_farad_{}_{CORNER}", fl.suffix())
}

/// The header of the shipped Liberty that holds a cell, checked to be one we support.
pub fn shipped_header(kit: &Kit, fl: Flavour, cell: &str) -> Result<header::Header> {
    let p = header::find_cell_lib(kit, fl, CORNER, cell)?;
    let g = reader::read_file(&p)?;
    let h = header::header_of(&g).with_context(|| format!("header of {}", p.display()))?;
    h.check_supported().with_context(|| format!("header of {}", p.display()))?;
    Ok(h)
}

pub fn thresholds(h: &header::Header) -> Thresholds {
    Thresholds {
        input_rise: h.input_threshold_pct_rise,
        input_fall: h.input_threshold_pct_fall,
        output_rise: h.output_threshold_pct_rise,
        output_fall: h.output_threshold_pct_fall,
        slew_lower_rise: h.slew_lower_threshold_pct_rise,
        slew_upper_rise: h.slew_upper_threshold_pct_rise,
        slew_lower_fall: h.slew_lower_threshold_pct_fall,
        slew_upper_fall: h.slew_upper_threshold_pct_fall,
    }
}

/// The project's set-up of the corner from a shipped header: its nominal voltage and temperature.
pub fn project_setup(kit: &Kit, h: &header::Header) -> Result<Setup> {
    let vdd = h.voltage_of("VDD")?;
    if (vdd - h.nom_voltage).abs() > 1e-9 {
        bail!("{}: voltage_map VDD {vdd} differs from nom_voltage {}", h.library, h.nom_voltage);
    }
    Ok(Setup::project(&kit.model(CORNER)?, &kit.osdi()?, h.nom_temperature, vdd, thresholds(h)))
}

/// What `lib` characterises.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    /// Tables and pin capacitances: build/lib/tt/cells/<cell>.lib and its record .json.
    Whole,
    /// The pin capacitances alone, the tables kept from the committed record
    /// lib/tt/cells/<cell>.json: for a fault that must not rebuild a whole cell.
    CapsOnly,
}

impl Part {
    pub fn name(self) -> &'static str {
        match self {
            Part::Whole => "whole",
            Part::CapsOnly => "caps-only",
        }
    }

    pub fn parse(s: &str) -> Result<Part> {
        match s {
            "whole" => Ok(Part::Whole),
            "caps-only" => Ok(Part::CapsOnly),
            _ => bail!("unknown part '{s}' (whole or caps-only)"),
        }
    }
}

/// The deck templates a record's decks are filled from: the function check, the tables, method 3,
/// the held levels, method 1 and method 2.
pub const TEMPLATES: [&str; 12] = [
    "function.sp",
    "arc.sp",
    "arc-point.sp",
    "match.sp",
    "match-point.sp",
    "levels.sp",
    "cv.sp",
    "cv-point.sp",
    "confirm.sp",
    "confirm-point.sp",
    "charge.sp",
    "charge-point.sp",
];

/// One input of a record and the blake3 of its bytes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Input {
    pub name: String,
    pub blake3: String,
}

/// What a built record was made from, written beside it as <cell>.manifest.json.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Manifest {
    pub cell: String,
    pub part: String,
    /// blake3 of the record file the manifest describes.
    pub record: String,
    /// blake3 over every input below, names and hashes in order.
    pub fingerprint: String,
    pub inputs: Vec<Input>,
    /// ngspice slots of the run: method 3 shares its points among that many decks.
    pub jobs: usize,
    /// Cache keys of every deck that made the record, in the order they were run.
    pub deck_keys: Vec<String>,
}

/// The inputs of a record that can be read again without simulation.
pub struct Sources<'a> {
    pub netlist: &'a str,
    pub driver_netlist: &'a str,
    pub model: &'a Path,
    pub osdi: &'a Path,
    /// The folder of the deck templates and steps.toml.
    pub decks: &'a Path,
    pub cell_entry: String,
    pub header: String,
    pub area_um2: f64,
    pub ngspice: &'a str,
    pub rule: &'a str,
    pub writer: &'a str,
    /// The committed record whose tables a caps-only record keeps.
    pub tables_from: Option<&'a Path>,
}

fn blake3_hex(bytes: &[u8]) -> String {
    blake3::hash(bytes).to_hex().to_string()
}

fn file_input(name: &str, path: &Path) -> Result<Input> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {} for the record's manifest", path.display()))?;
    Ok(Input { name: name.to_string(), blake3: blake3_hex(&bytes) })
}

fn text_input(name: &str, text: &str) -> Input {
    Input { name: name.to_string(), blake3: blake3_hex(text.as_bytes()) }
}

/// Every input of a record, in a fixed order; the merge names the first that changed.
pub fn record_inputs(s: &Sources) -> Result<Vec<Input>> {
    let mut v = vec![
        text_input("netlist", s.netlist),
        text_input("driver netlist", s.driver_netlist),
        file_input("model", s.model)?,
        file_input("OSDI library", s.osdi)?,
    ];
    for t in TEMPLATES {
        v.push(file_input(&format!("template decks/{t}"), &s.decks.join(t))?);
    }
    v.push(file_input("decks/steps.toml", &s.decks.join("steps.toml"))?);
    v.push(text_input("cells.toml entry", &s.cell_entry));
    v.push(text_input("Liberty header", &s.header));
    v.push(text_input("LEF area", &format!("{}", s.area_um2)));
    v.push(text_input("ngspice version", s.ngspice));
    v.push(text_input("rule", s.rule));
    v.push(text_input("writer", s.writer));
    if let Some(p) = s.tables_from {
        v.push(file_input("committed record", p)?);
    }
    Ok(v)
}

pub fn fingerprint(inputs: &[Input]) -> String {
    let mut h = blake3::Hasher::new();
    for i in inputs {
        h.update(i.name.as_bytes());
        h.update(b"\t");
        h.update(i.blake3.as_bytes());
        h.update(b"\n");
    }
    h.finalize().to_hex().to_string()
}

/// A cell's cells.toml entry as fixed text, every field in the order of `CellDef`.
pub fn cell_entry(def: &CellDef) -> Result<String> {
    serde_json::to_string(def).map_err(|e| anyhow!("cells.toml entry of {}: {e}", def.kind))
}

/// The shipped header's values that a record depends on: thresholds, VDD and temperature.
pub fn header_values(h: &header::Header) -> Result<String> {
    let t = thresholds(h);
    Ok(format!(
        "input {} {}, output {} {}, slew rise {} {}, slew fall {} {}, VDD {}, temperature {}",
        t.input_rise,
        t.input_fall,
        t.output_rise,
        t.output_fall,
        t.slew_lower_rise,
        t.slew_upper_rise,
        t.slew_lower_fall,
        t.slew_upper_fall,
        h.voltage_of("VDD")?,
        h.nom_temperature
    ))
}

pub fn manifest_path(record: &Path) -> PathBuf {
    let stem = record.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
    record.with_file_name(format!("{stem}.manifest.json"))
}

pub fn manifest_json(cell: &str, part: Part, record_text: &str, inputs: Vec<Input>, jobs: usize, deck_keys: Vec<String>) -> Result<String> {
    let m = Manifest {
        cell: cell.to_string(),
        part: part.name().to_string(),
        record: blake3_hex(record_text.as_bytes()),
        fingerprint: fingerprint(&inputs),
        inputs,
        jobs,
        deck_keys,
    };
    Ok(serde_json::to_string_pretty(&m)? + "\n")
}

/// Why a built record is not current, or None when its manifest matches the inputs now.
/// `now` gives the inputs of a part as they are now; an error there is the merge's error.
pub fn staleness(cell: &str, record: &Path, now: &mut dyn FnMut(Part) -> Result<Vec<Input>>) -> Result<Option<String>> {
    let Ok(text) = std::fs::read_to_string(manifest_path(record)) else {
        return Ok(Some("no manifest".to_string()));
    };
    let m: Manifest = match serde_json::from_str(&text) {
        Ok(m) => m,
        Err(e) => return Ok(Some(format!("its manifest is garbled ({e})"))),
    };
    if m.cell != cell {
        return Ok(Some(format!("its manifest is of {}", m.cell)));
    }
    let Ok(part) = Part::parse(&m.part) else {
        return Ok(Some(format!("its manifest names an unknown part '{}'", m.part)));
    };
    if m.fingerprint != fingerprint(&m.inputs) {
        return Ok(Some("its manifest is garbled (the fingerprint is not that of its inputs)".to_string()));
    }
    let record_bytes = std::fs::read(record).with_context(|| format!("reading {}", record.display()))?;
    if m.record != blake3_hex(&record_bytes) {
        return Ok(Some("the record changed after its manifest was written".to_string()));
    }

    // the first input that differs, in the order of record_inputs
    let inputs = now(part)?;
    for i in &inputs {
        match m.inputs.iter().find(|x| x.name == i.name) {
            None => return Ok(Some(format!("its manifest lacks the input {}", i.name))),
            Some(x) if x.blake3 != i.blake3 => return Ok(Some(format!("{} changed", i.name))),
            Some(_) => {}
        }
    }
    if let Some(x) = m.inputs.iter().find(|x| !inputs.iter().any(|i| i.name == x.name)) {
        return Ok(Some(format!("its manifest holds an input this version does not read, {}", x.name)));
    }
    if fingerprint(&inputs) != m.fingerprint {
        return Ok(Some("its manifest lists the inputs in another order".to_string()));
    }
    Ok(None)
}

fn shown(root: &Path, p: &Path) -> String {
    p.strip_prefix(root).unwrap_or(p).display().to_string()
}

/// The record of a cell for the merge, and why: the built one when its manifest is current,
/// else the committed one.
pub fn choose_record(
    root: &Path,
    cell: &str,
    built: &Path,
    committed: &Path,
    now: &mut dyn FnMut(Part) -> Result<Vec<Input>>,
) -> Result<(PathBuf, String)> {
    let why = if built.is_file() {
        match staleness(cell, built, now)? {
            None => return Ok((built.to_path_buf(), "current".to_string())),
            Some(reason) => format!("{} is stale: {reason}", shown(root, built)),
        }
    } else {
        format!("{} does not exist", shown(root, built))
    };
    if !committed.is_file() {
        bail!("{cell}: {why}, and {} does not exist", shown(root, committed));
    }
    Ok((committed.to_path_buf(), why))
}

/// A record for the merge: of this cell, and made by this version's written-value rule.
pub fn take_record(path: &Path, cell: &str) -> Result<Record> {
    let rec = read_record(path)?;
    if rec.cell != cell {
        bail!("{} holds the record of {}, not of {cell}", path.display(), rec.cell);
    }
    if rec.rule != RULE_VERSION {
        bail!(
            "{} was written by another rule ({}, this version's is {RULE_VERSION}): run make lib",
            path.display(),
            rec.rule
        );
    }
    if rec.methods_version != METHODS_VERSION {
        bail!(
            "{} holds methods 1 and 2 of another version ({}, this version's is {METHODS_VERSION}): run make lib",
            path.display(),
            rec.methods_version
        );
    }
    Ok(rec)
}

/// The kit netlist, LEF and driver of a flavour, read once for every cell.
pub struct FlavourKit {
    pub netlist: KitNetlist,
    pub lef: String,
    pub lef_path: PathBuf,
    pub driver: String,
    pub driver_text: String,
}

impl FlavourKit {
    pub fn read(kit: &Kit, fl: Flavour) -> Result<FlavourKit> {
        let netlist = KitNetlist::read(kit.netlist(fl)?)?;
        let lef_path = kit.lef(fl)?;
        let lef = std::fs::read_to_string(&lef_path).with_context(|| format!("reading {}", lef_path.display()))?;
        let driver = cell_name(DRIVER_KIND, fl);
        let driver_text = extract(&netlist, &driver)?.text;
        Ok(FlavourKit { netlist, lef, lef_path, driver, driver_text })
    }

    pub fn area(&self, cell: &str) -> Result<f64> {
        lef_area(&self.lef, cell).with_context(|| self.lef_path.display().to_string())
    }
}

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
    let dut = extract(&fk.netlist, &full)?;
    let texts: Vec<&str> = if full == driver { vec![&dut.text] } else { vec![&dut.text, &fk.driver_text] };
    let netlist = write_netlist(&p.build().join("netlists"), &full, &texts)?;
    let driver_netlist = write_netlist(&p.build().join("netlists"), &driver, &[&fk.driver_text])?;
    let context = Characterisation { pool, setup: &setup, steps: p.steps()?, netlist, driver_netlist, driver: driver.clone() };
    let area = fk.area(&full)?;
    let ngspice = crate::kit::ngspice_version()?;
    let inputs = inputs_now(p, fk, def, &full, &dut.text, &header, &ngspice, part)?;
    let note = format!(
        "{full}: characterised by ledger-farad ({}), kit netlist asap7sc7p5t_28_{}.sp, model 7nm_TT.pm, driver {driver}",
        crate::kit::ngspice_release()?,
        fl.suffix()
    );

    // function, then tables and pin capacitances
    pool.take_keys();
    crate::function::check(pool, &setup, &context.netlist, def, &full, &dut.ports)?;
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
            let (_, grid, rows, fits) = crate::build::pin_caps(&context, def, &full, &dut.ports)?;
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
fn cell_circuits(p: &Project, def: &CellDef, full: &str, dut: &CellNetlist) -> Result<Vec<crate::methods::PinCircuit>> {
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

/// The cells whose methods `check-methods` runs: the CI sample for the quasi-static check, and
/// BUFx8, whose Miller part must be above zero.
pub const QUASI_STATIC_KINDS: [&str; 2] = ["NAND2xp33", "INVx1"];
pub const MILLER_KIND: &str = "BUFx8";

/// The pin of the frequency check: NAND2xp33_R A with B = 1, whose stack node is slow.
pub const FREQUENCY_KIND: &str = "NAND2xp33";

/// The checks of methods 1 and 2: the fixtures, the junction form, the frequency of method 1,
/// the quasi-static agreement on the CI sample in every flavour, the inverter pair, BUFx8's
/// Miller part, and every curve of method 1 in the committed records resolved. The lecture notes'
/// example is printed and gates nothing.
pub fn check_methods(p: &Project, jobs: usize, say: &mut dyn FnMut(&str)) -> Result<Vec<Finding>> {
    let pool = Pool::new(&p.build(), jobs)?;
    let steps = &p.steps()?.arc;
    let mut findings = Vec::new();
    let mut note = |f: Finding, say: &mut dyn FnMut(&str)| {
        say(&format!("check-methods: {} {}: {}", if f.pass { "pass" } else { "MISS" }, f.check, f.detail));
        findings.push(f);
    };

    // fixtures on the RVT corner set-up
    let header = shipped_header(&p.kit, Flavour::R, &cell_name(DRIVER_KIND, Flavour::R))?;
    let setup = project_setup(&p.kit, &header)?;
    for f in [
        fixtures::capacitor(&pool, &setup, steps, &p.root)?,
        fixtures::leaky(&pool, &setup, steps, &p.root)?,
        fixtures::junction(&pool, &setup, steps, &p.root)?,
        fixtures::edges(&pool, &setup, steps, &p.root)?,
        fixtures::miller(&pool, &setup, steps, &p.root)?,
        checks::ac_capacitor(&pool, &setup, &p.root)?,
        crate::methods::junction::keq_check(),
    ] {
        note(f, say);
    }
    for line in crate::methods::junction::lecture_example()? {
        say(&format!("check-methods: lecture example (gates nothing): {line}"));
    }

    // cells of every flavour
    for fl in crate::kit::FLAVOURS {
        let fk = FlavourKit::read(&p.kit, fl)?;
        for kind in QUASI_STATIC_KINDS.iter().chain([&MILLER_KIND]) {
            let def = cells::find(&p.cells, kind)?;
            let full = cell_name(kind, fl);
            let header = shipped_header(&p.kit, fl, &full)?;
            let setup = project_setup(&p.kit, &header)?;
            let dut = extract(&fk.netlist, &full)?;
            if fl == Flavour::R && *kind == FREQUENCY_KIND {
                let circuit = cell_circuits(p, def, &full, &dut)?.remove(0);
                let unloaded = crate::methods::PinCircuit { load_ff: 0.0, ..circuit };
                note(crate::methods::ac::frequency_check(&pool, &setup, &unloaded)?, say);
            }
            let methods = cell_methods(p, &pool, &setup, def, &full, &dut)?;
            if fl == Flavour::R && *kind == DRIVER_KIND {
                let pair = inverter_pair(p, &dut, pins::LOAD_UNITS * def.unit_load_ff)?;
                for f in checks::inverter_pair(&pool, &setup, steps, &pair, &methods[0])? {
                    note(f, say);
                }
            }
            for m in methods {
                if *kind == MILLER_KIND {
                    note(checks::miller_above_zero(&full, &m)?, say);
                } else {
                    for f in checks::quasi_static(&full, &m)? {
                        note(f, say);
                    }
                }
            }
        }
    }

    // the records: every sensitizing state measured, every curve of method 1 resolved
    for fl in crate::kit::FLAVOURS {
        for def in p.cells.iter().filter(|c| c.built) {
            let full = cell_name(&def.kind, fl);
            let rec = take_record(&p.committed_dir().join(format!("{full}.json")), &full)?;
            checks::methods_cover(def, &full, &rec.methods)?;
            for m in &rec.methods {
                for f in checks::curves_resolved(&full, m) {
                    note(f, say);
                }
            }
        }
    }
    drop(note);
    Ok(findings)
}

/// Pin A of tests/cases/methods/invpair.sp, two of `inverter` in a row, on a netlist that holds
/// both; Y and the inner node M are clamped when held.
fn inverter_pair(p: &Project, inverter: &CellNetlist, load_ff: f64) -> Result<crate::methods::PinCircuit> {
    let fixture = p.root.join("tests/cases/methods/invpair.sp");
    let text = std::fs::read_to_string(&fixture).with_context(|| format!("reading {}", fixture.display()))?;
    let netlist = write_netlist(&p.build().join("netlists"), "INVPAIR", &[&inverter.text, &text])?;
    Ok(crate::methods::PinCircuit {
        cell: "INVPAIR".to_string(),
        netlist,
        subckt: "INVPAIR".to_string(),
        ports: ["VSS", "VDD", "A", "Y", "M"].iter().map(|s| s.to_string()).collect(),
        pin: "A".to_string(),
        state: Default::default(),
        outputs: vec!["Y".to_string()],
        load_ff,
        held: vec!["Y".to_string(), "M".to_string()],
    })
}

/// Characterise cells of one flavour into build/lib/tt/cells/: each cell's record, its Liberty
/// and the manifest of what made the record.
pub fn lib(p: &Project, kinds: &[String], fl: Flavour, jobs: usize, part: Part, progress: &Progress) -> Result<Vec<String>> {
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
        let record_text = crate::build::record_json(&made.record)?;
        write_file(&record_path, &record_text)?;
        write_file(&p.built_dir().join(format!("{full}.lib")), &cell_liberty(&made.header, fl, &made.record, def)?)?;
        write_file(&manifest, &manifest_json(&full, part, &record_text, made.inputs, pool.jobs, made.deck_keys)?)?;
        progress.println(&format!("{full}: characterised in {:.1} s", started.elapsed().as_secs_f64()));
        out.push(full);
    }
    Ok(out)
}

/// Why a built record whose inputs are current still differs from what this version makes:
/// the cell is made again from the cache alone, and its deck keys and record must be the same.
/// The replaying pool has the run's slots, because method 3 shares its points among that many decks.
pub fn replay_difference(
    p: &Project,
    fk: &FlavourKit,
    pools: &mut BTreeMap<usize, Pool>,
    def: &CellDef,
    fl: Flavour,
    record: &Path,
) -> Result<Option<String>> {
    let manifest: Manifest = serde_json::from_str(&std::fs::read_to_string(manifest_path(record))?)?;
    let part = Part::parse(&manifest.part)?;
    if !pools.contains_key(&manifest.jobs) {
        pools.insert(manifest.jobs, Pool::new(&p.build(), manifest.jobs)?.replaying());
    }
    let pool = &pools[&manifest.jobs];
    let made = match make_record(p, fk, pool, def, fl, part) {
        Ok(m) => m,
        Err(e) => return Ok(Some(format!("this version cannot make it again from the cache ({e:#})"))),
    };
    if made.deck_keys != manifest.deck_keys {
        return Ok(Some("this version makes other decks for it".to_string()));
    }
    let text = std::fs::read_to_string(record).with_context(|| format!("reading {}", record.display()))?;
    if crate::build::record_json(&made.record)? != text {
        return Ok(Some("this version makes another record from the same decks".to_string()));
    }
    Ok(None)
}

pub fn generated_by(cell: &str) -> Vec<String> {
    vec![
        format!("Generated by `ledger-farad merge` from the record {cell}.json (make lib, make sample, make merge); do not edit."),
        "Every number below comes from ngspice runs of the kit netlist; the header is the shipped one's.".to_string(),
    ]
}

/// Write through a temporary name, so that a file is whole or absent.
pub fn write_file(path: &Path, text: &str) -> Result<()> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let tmp = path.with_file_name(format!(".{}.tmp-{}", name.to_string_lossy(), std::process::id()));
    if let Err(e) = std::fs::write(&tmp, text) {
        let _ = std::fs::remove_file(&tmp);
        bail!("writing {}: {e}", tmp.display());
    }
    std::fs::rename(&tmp, path).map_err(|e| {
        let _ = std::fs::remove_file(&tmp);
        anyhow!("renaming {} to {}: {e}", tmp.display(), path.display())
    })
}

/// A cell's Liberty, a library of one cell, from its record through the writer.
pub fn cell_liberty(h: &header::Header, fl: Flavour, rec: &Record, def: &CellDef) -> Result<String> {
    let (model, _) = model_of(rec, def)?;
    writer::write_library(&lib_name(fl), h, &[model], &generated_by(&rec.cell))
}

/// The cells of a flavour that go into its merged library: built, and not left out.
pub fn merged_cells(root: &Path, fl: Flavour) -> Result<Vec<String>> {
    let path = root.join("cells.toml");
    let cells = cells::read_cells(&path)?;
    let left = cells::read_left_out(&path)?;
    Ok(cells
        .iter()
        .filter(|c| c.built)
        .map(|c| cell_name(&c.kind, fl))
        .filter(|n| !left.iter().any(|l| &l.cell == n))
        .collect())
}

/// The flavours that have a merged library: those with at least one merged cell.
pub fn merged_flavours(root: &Path) -> Result<Vec<Flavour>> {
    let mut v = Vec::new();
    for fl in crate::kit::FLAVOURS {
        if !merged_cells(root, fl)?.is_empty() {
            v.push(fl);
        }
    }
    if v.is_empty() {
        bail!("no flavour has a cell to merge: every built cell is left out");
    }
    Ok(v)
}

/// Every characterised cell's Liberty from its record into build/lib/tt/cells/, then per
/// flavour the merged library of the cells not left out. A flavour with none left has no library.
/// A built record is taken only when its manifest matches the inputs now; each cell says on
/// stderr which record it took and why.
pub fn merge_all(p: &Project) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(p.built_dir())?;
    let ngspice = crate::kit::ngspice_version()?;
    let mut written = Vec::new();
    let mut replay_pools: BTreeMap<usize, Pool> = BTreeMap::new();
    for fl in crate::kit::FLAVOURS {
        // the kit is read only when a built record is to be judged
        let mut flavour_kit: Option<FlavourKit> = None;
        for def in p.cells.iter().filter(|c| c.built) {
            let full = cell_name(&def.kind, fl);
            let h = shipped_header(&p.kit, fl, &full)?;
            let built = p.built_dir().join(format!("{full}.json"));
            let committed = p.committed_dir().join(format!("{full}.json"));
            let mut now = |part: Part| -> Result<Vec<Input>> {
                if flavour_kit.is_none() {
                    flavour_kit = Some(FlavourKit::read(&p.kit, fl)?);
                }
                let fk = flavour_kit.as_ref().expect("read above");
                let dut = extract(&fk.netlist, &full)?;
                inputs_now(p, fk, def, &full, &dut.text, &h, &ngspice, part)
            };
            let (mut from, mut why) = choose_record(&p.root, &full, &built, &committed, &mut now)?;

            // current inputs: this version must make the same record from the cached decks
            if from == built {
                if flavour_kit.is_none() {
                    flavour_kit = Some(FlavourKit::read(&p.kit, fl)?);
                }
                let fk = flavour_kit.as_ref().expect("read above");
                if let Some(reason) = replay_difference(p, fk, &mut replay_pools, def, fl, &built)? {
                    if !committed.is_file() {
                        bail!("{full}: {} is stale: {reason}, and {} does not exist", shown(&p.root, &built), shown(&p.root, &committed));
                    }
                    why = format!("{} is stale: {reason}", shown(&p.root, &built));
                    from = committed.clone();
                }
            }
            let rec = take_record(&from, &full).with_context(|| format!("{full}: {why}"))?;
            write_file(&p.built_dir().join(format!("{full}.lib")), &cell_liberty(&h, fl, &rec, def)?)?;
            eprintln!("merge: {full} from {} ({why})", shown(&p.root, &from));
        }

        // the merged library of the flavour
        let names = merged_cells(&p.root, fl)?;
        let out = p.merged(fl);
        if names.is_empty() {
            if out.exists() {
                std::fs::remove_file(&out).with_context(|| format!("removing {}", out.display()))?;
            }
            continue;
        }
        let files: Vec<PathBuf> = names.iter().map(|n| p.built_dir().join(format!("{n}.lib"))).collect();
        let text = merge::merge(&lib_name(fl), &files)?;
        write_file(&out, &text)?;
        written.push(out);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    const RECORD: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/record/INVx1_nokit.json");
    const CELL: &str = "INVx1_nokit";

    // a project in a temporary folder: deck templates, a model, an OSDI file, a built and a
    // committed record
    struct Case {
        root: PathBuf,
    }

    impl Case {
        fn new(name: &str) -> Case {
            let root = std::env::temp_dir().join(format!("lf-merge-{name}-{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&root);
            for d in ["decks", "build", "lib"] {
                std::fs::create_dir_all(root.join(d)).unwrap();
            }
            for t in TEMPLATES {
                std::fs::write(root.join("decks").join(t), format!("* {t}\n")).unwrap();
            }
            std::fs::write(root.join("decks/steps.toml"), "arc = 1\n").unwrap();
            std::fs::write(root.join("model.pm"), "* model\n").unwrap();
            std::fs::write(root.join("bsimcmg.osdi"), "osdi").unwrap();
            std::fs::copy(RECORD, root.join("build").join(format!("{CELL}.json"))).unwrap();
            std::fs::copy(RECORD, root.join("lib").join(format!("{CELL}.json"))).unwrap();
            Case { root }
        }

        fn built(&self) -> PathBuf {
            self.root.join("build").join(format!("{CELL}.json"))
        }

        fn committed(&self) -> PathBuf {
            self.root.join("lib").join(format!("{CELL}.json"))
        }

        fn inputs(&self, part: Part, change: &dyn Fn(&mut Sources)) -> Vec<Input> {
            let (model, osdi, decks, committed) = (self.root.join("model.pm"), self.root.join("bsimcmg.osdi"), self.root.join("decks"), self.committed());
            let mut s = Sources {
                netlist: ".subckt INVx1_nokit A Y VDD VSS\n.ends\n",
                driver_netlist: ".subckt INVx1_driver A Y VDD VSS\n.ends\n",
                model: &model,
                osdi: &osdi,
                decks: &decks,
                cell_entry: "{\"kind\":\"INVx1\"}".to_string(),
                header: "input 50 50, output 50 50, slew rise 10 90, slew fall 10 90, VDD 0.7, temperature 25".to_string(),
                area_um2: 0.0437,
                ngspice: "** ngspice-45 : Circuit level simulation program",
                rule: RULE_VERSION,
                writer: WRITER_VERSION,
                tables_from: (part == Part::CapsOnly).then_some(committed.as_path()),
            };
            change(&mut s);
            record_inputs(&s).unwrap()
        }

        fn write_manifest(&self, part: Part) {
            let text = std::fs::read_to_string(self.built()).unwrap();
            let keys = vec!["key-1".to_string(), "key-2".to_string()];
            let m = manifest_json(CELL, part, &text, self.inputs(part, &|_| {}), 2, keys).unwrap();
            std::fs::write(manifest_path(&self.built()), m).unwrap();
        }

        fn choose(&self, change: &dyn Fn(&mut Sources)) -> Result<(PathBuf, String)> {
            let mut now = |part: Part| Ok(self.inputs(part, change));
            choose_record(&self.root, CELL, &self.built(), &self.committed(), &mut now)
        }
    }

    impl Drop for Case {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.root);
        }
    }

    type Change<'a> = &'a dyn Fn(&mut Sources);

    fn stale(why: &str) -> String {
        format!("build/{CELL}.json is stale: {why}")
    }

    #[test]
    fn templates_are_every_deck_but_the_benches() {
        let decks = concat!(env!("CARGO_MANIFEST_DIR"), "/decks");
        let mut found: Vec<String> = std::fs::read_dir(decks)
            .unwrap()
            .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
            .filter(|n| n.ends_with(".sp") && n != "chain.sp" && n != "fanout.sp")
            .collect();
        found.sort();
        let mut listed: Vec<String> = TEMPLATES.iter().map(|t| t.to_string()).collect();
        listed.sort();
        assert_eq!(found, listed);
    }

    #[test]
    fn current_manifest_is_taken() {
        let c = Case::new("current");
        c.write_manifest(Part::Whole);
        assert_eq!(c.choose(&|_| {}).unwrap(), (c.built(), "current".to_string()));
        let text = std::fs::read_to_string(manifest_path(&c.built())).unwrap();
        assert!(text.contains("\"key-1\""), "{text}");

        // a caps-only record also depends on the committed record whose tables it keeps
        c.write_manifest(Part::CapsOnly);
        assert_eq!(c.choose(&|_| {}).unwrap().1, "current");
        let committed = std::fs::read_to_string(c.committed()).unwrap();
        std::fs::write(c.committed(), committed.replace("\"test case\"", "\"test case, made again\"")).unwrap();
        assert_eq!(c.choose(&|_| {}).unwrap(), (c.committed(), stale("committed record changed")));
    }

    #[test]
    fn changed_input_makes_the_built_record_stale() {
        let c = Case::new("changed");
        c.write_manifest(Part::Whole);
        let changes: [(&str, Change); 4] = [
            ("netlist", &|s| s.netlist = ".subckt INVx1_nokit A Y VDD VSS\nR1 A Y 1\n.ends\n"),
            ("rule", &|s| s.rule = "minimax-worst-ratio-2"),
            ("writer", &|s| s.writer = "liberty-writer-2"),
            ("LEF area", &|s| s.area_um2 = 0.0438),
        ];
        for (name, change) in changes {
            assert_eq!(c.choose(change).unwrap(), (c.committed(), stale(&format!("{name} changed"))));
        }

        // files changed on disk after the build
        for (file, name) in [
            ("decks/match.sp", "template decks/match.sp"),
            ("decks/charge-point.sp", "template decks/charge-point.sp"),
            ("decks/steps.toml", "decks/steps.toml"),
        ] {
            let path = c.root.join(file);
            let before = std::fs::read_to_string(&path).unwrap();
            std::fs::write(&path, format!("{before}* edited\n")).unwrap();
            assert_eq!(c.choose(&|_| {}).unwrap(), (c.committed(), stale(&format!("{name} changed"))));
            std::fs::write(&path, before).unwrap();
        }
        assert_eq!(c.choose(&|_| {}).unwrap().1, "current");

        // the first input that differs is named
        let both: &dyn Fn(&mut Sources) = &|s| {
            s.rule = "minimax-worst-ratio-2";
            s.netlist = "* other\n";
        };
        assert_eq!(c.choose(both).unwrap().1, stale("netlist changed"));
    }

    #[test]
    fn missing_or_garbled_manifest_is_never_taken() {
        let c = Case::new("garbled");
        assert_eq!(c.choose(&|_| {}).unwrap(), (c.committed(), stale("no manifest")));

        c.write_manifest(Part::Whole);
        let good = std::fs::read_to_string(manifest_path(&c.built())).unwrap();
        let first_hash = good.split("\"blake3\": \"").nth(1).unwrap()[..64].to_string();
        let garbled = [
            (good[..good.len() / 2].to_string(), "its manifest is garbled"),
            ("".to_string(), "its manifest is garbled"),
            (good.replacen("\"part\": \"whole\"", "\"part\": \"half\"", 1), "its manifest names an unknown part 'half'"),
            (good.replacen(&first_hash, &"0".repeat(64), 1), "its manifest is garbled (the fingerprint is not that of its inputs)"),
            (good.replacen(&format!("\"cell\": \"{CELL}\""), "\"cell\": \"INVx2_nokit\"", 1), "its manifest is of INVx2_nokit"),
        ];
        for (text, why) in garbled {
            std::fs::write(manifest_path(&c.built()), text).unwrap();
            let (from, reason) = c.choose(&|_| {}).unwrap();
            assert_eq!(from, c.committed());
            assert!(reason.starts_with(&stale(why)), "{reason}");
        }

        // a record changed after its manifest was written
        std::fs::write(manifest_path(&c.built()), &good).unwrap();
        let record = std::fs::read_to_string(c.built()).unwrap();
        std::fs::write(c.built(), record.replace("\"test case\"", "\"test case, edited\"")).unwrap();
        assert_eq!(c.choose(&|_| {}).unwrap().1, stale("the record changed after its manifest was written"));
    }

    #[test]
    fn stale_or_missing_built_record_without_a_committed_one_fails() {
        let c = Case::new("nothing");
        std::fs::remove_file(c.committed()).unwrap();
        let e = c.choose(&|_| {}).unwrap_err().to_string();
        assert_eq!(e, format!("{CELL}: {}, and lib/{CELL}.json does not exist", stale("no manifest")));
        std::fs::remove_file(c.built()).unwrap();
        let e = c.choose(&|_| {}).unwrap_err().to_string();
        assert_eq!(e, format!("{CELL}: build/{CELL}.json does not exist, and lib/{CELL}.json does not exist"));

        // no built record: the committed one, saying so
        std::fs::copy(RECORD, c.committed()).unwrap();
        assert_eq!(c.choose(&|_| {}).unwrap(), (c.committed(), format!("build/{CELL}.json does not exist")));
    }

    #[test]
    fn missing_input_file_fails() {
        let c = Case::new("input");
        std::fs::remove_file(c.root.join("decks/arc-point.sp")).unwrap();
        let model = c.root.join("model.pm");
        let decks = c.root.join("decks");
        let s = Sources {
            netlist: "",
            driver_netlist: "",
            model: &model,
            osdi: &model,
            decks: &decks,
            cell_entry: String::new(),
            header: String::new(),
            area_um2: 1.0,
            ngspice: "",
            rule: RULE_VERSION,
            writer: WRITER_VERSION,
            tables_from: None,
        };
        let e = format!("{:#}", record_inputs(&s).unwrap_err());
        assert!(e.contains("arc-point.sp"), "{e}");
    }

    #[test]
    fn committed_record_of_another_rule_fails() {
        let c = Case::new("rule");
        assert!(take_record(&c.committed(), CELL).is_ok());
        let text = std::fs::read_to_string(c.committed()).unwrap();
        std::fs::write(c.committed(), text.replace(RULE_VERSION, "minimax-worst-ratio-0")).unwrap();
        let e = take_record(&c.committed(), CELL).unwrap_err().to_string();
        assert!(e.contains(&c.committed().display().to_string()) && e.contains("another rule (minimax-worst-ratio-0"), "{e}");

        // a record of another cell, and one made before the stamps
        std::fs::write(c.committed(), &text).unwrap();
        assert!(take_record(&c.committed(), "INVx2_nokit").unwrap_err().to_string().contains("not of INVx2_nokit"));
        std::fs::write(c.committed(), text.replace(&format!("  \"rule\": \"{RULE_VERSION}\",\n"), "")).unwrap();
        assert!(take_record(&c.committed(), CELL).unwrap_err().to_string().contains("run make lib"));

        // a record of other methods
        std::fs::write(c.committed(), text.replace(METHODS_VERSION, "methods-1")).unwrap();
        let e = take_record(&c.committed(), CELL).unwrap_err().to_string();
        assert!(e.contains(&c.committed().display().to_string()) && e.contains("another version (methods-1"), "{e}");
    }

    #[test]
    fn every_field_of_a_cell_entry_counts() {
        let cells = cells::parse_cells(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml")).unwrap()).unwrap();
        let base = cells.iter().find(|c| c.kind == "INVx1").unwrap().clone();
        let text = cell_entry(&base).unwrap();
        let changes: [fn(&mut CellDef); 7] = [
            |c| c.kind.push('x'),
            |c| c.inputs.push("B".into()),
            |c| c.outputs[0].function.push_str(" + A"),
            |c| c.load_max_ff *= 2.0,
            |c| c.unit_load_ff *= 2.0,
            |c| c.settle_ps_per_ff += 1.0,
            |c| c.built = !c.built,
        ];
        for change in changes {
            let mut changed = base.clone();
            change(&mut changed);
            assert_ne!(cell_entry(&changed).unwrap(), text);
        }
    }

    #[test]
    fn part_names_read_back() {
        for part in [Part::Whole, Part::CapsOnly] {
            assert_eq!(Part::parse(part.name()).unwrap(), part);
        }
        assert!(Part::parse("caps").is_err());
    }

    #[test]
    fn merged_cells_missing_or_garbled_cells_toml_fails() {
        let root = std::env::temp_dir().join(format!("lf-merged-cells-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        let _ = std::fs::remove_file(root.join("cells.toml"));
        assert!(merged_cells(&root, Flavour::R).is_err());

        let good = "[[cell]]\nkind = \"INVx1\"\ninputs = [\"A\"]\noutputs = [{ pin = \"Y\", function = \"!A\" }]\nload_max_ff = 64.0\nunit_load_ff = 1.0\nsettle_ps_per_ff = 60.0\nbuilt = true\n\n[[left_out]]\ncell = \"INVx1_ASAP7_75t_SL\"\nrow = \"unseen_cap\"\nmeasured = \"1.2\"\n";
        std::fs::write(root.join("cells.toml"), good).unwrap();
        assert_eq!(merged_cells(&root, Flavour::R).unwrap(), vec!["INVx1_ASAP7_75t_R"]);
        assert!(merged_cells(&root, Flavour::SL).unwrap().is_empty());

        for bad in [&good[..good.len() / 2], "[[cell]]\nkind = 3\n", "not toml at all ["] {
            std::fs::write(root.join("cells.toml"), bad).unwrap();
            assert!(merged_cells(&root, Flavour::R).is_err(), "{bad}");
        }
        std::fs::remove_dir_all(&root).unwrap();
    }
}
