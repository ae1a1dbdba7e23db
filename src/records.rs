use crate::build::{model_of, read_record, Record, RULE_VERSION};
use crate::cells::CellDef;
use crate::kit::Flavour;
use crate::liberty::{header, writer};
use crate::methods::METHODS_VERSION;
use crate::project::{lib_name, thresholds};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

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

pub fn shown(root: &Path, p: &Path) -> String {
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

pub fn generated_by(cell: &str) -> Vec<String> {
    vec![
        format!("Generated by `ledger-farad merge` from the record {cell}.json (make lib, make sample, make merge); do not edit."),
        "Every number below comes from ngspice runs of the kit netlist; the header is the shipped one's.".to_string(),
    ]
}

/// A cell's Liberty, a library of one cell, from its record through the writer.
pub fn cell_liberty(h: &header::Header, fl: Flavour, rec: &Record, def: &CellDef) -> Result<String> {
    let (model, _) = model_of(rec, def)?;
    writer::write_library(&lib_name(fl), h, &[model], &generated_by(&rec.cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::build::WRITER_VERSION;
    use crate::cells;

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
}
