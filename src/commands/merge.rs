use super::characterise::{inputs_now, make_record};
use crate::build::{admit, record_json, Record};
use crate::cells::CellDef;
use crate::files::write_file;
use crate::kit::{cell_name, ngspice_version, Flavour, FLAVOURS};
use crate::liberty::header::Header;
use crate::liberty::merge;
use crate::netlist::extract;
use crate::pool::Pool;
use crate::project::{lib_name, merged_cells, shipped_header, FlavourKit, Project};
use crate::records::{cell_liberty, choose_record, manifest_path, shown, take_record, Input, Manifest, Part};
use anyhow::{bail, Context, Result};
use std::collections::btree_map::Entry;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
    let pool = match pools.entry(manifest.jobs) {
        Entry::Occupied(e) => e.into_mut(),
        Entry::Vacant(e) => e.insert(Pool::new(&p.build(), manifest.jobs)?.replaying()),
    };
    let made = match make_record(p, fk, pool, def, fl, part) {
        Ok(m) => m,
        Err(e) => return Ok(Some(format!("this version cannot make it again from the cache ({e:#})"))),
    };
    if made.deck_keys != manifest.deck_keys {
        return Ok(Some("this version makes other decks for it".to_string()));
    }
    let text = std::fs::read_to_string(record).with_context(|| format!("reading {}", record.display()))?;
    if record_json(&made.record)? != text {
        return Ok(Some("this version makes another record from the same decks".to_string()));
    }
    Ok(None)
}

/// Every characterised cell's Liberty from its record into build/lib/tt/cells/, then per
/// flavour the merged library of the cells not left out, each of which `admit` must pass. A
/// flavour with none left has no library. A built record is taken only when its manifest matches
/// the inputs now; each cell says on stderr which record it took and why.
pub fn run(p: &Project) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(p.built_dir())?;
    let mut choice = Choice { p, ngspice: ngspice_version()?, pools: BTreeMap::new(), kit: None };
    let mut written = Vec::new();
    for fl in FLAVOURS {
        choice.kit = None;
        let merged = merged_cells(&p.root, fl)?;
        for def in p.cells.iter().filter(|c| c.built) {
            let full = cell_name(&def.kind, fl);
            let h = shipped_header(&p.kit, fl, &full)?;
            let (from, why) = choice.record(def, fl, &full, &h)?;
            let rec = write_cell(p, def, fl, &h, &from, &why)?;
            if merged.contains(&full) {
                admit(&full, &rec.m3_grid, &rec.written).with_context(|| format!("the merge of {}", shown(&p.root, &from)))?;
            }
        }
        written.extend(merge_flavour(p, fl)?);
    }
    Ok(written)
}

/// What the merge needs to judge a built record: the ngspice version, the replaying pools by
/// slot count, and the flavour's kit, read only when a built record is to be judged.
struct Choice<'a> {
    p: &'a Project,
    ngspice: String,
    pools: BTreeMap<usize, Pool>,
    kit: Option<FlavourKit>,
}

impl Choice<'_> {
    /// The record of a cell for the merge and why: the built one when its inputs are current
    /// and this version makes it again from the cached decks, else the committed one.
    fn record(&mut self, def: &CellDef, fl: Flavour, full: &str, h: &Header) -> Result<(PathBuf, String)> {
        let p = self.p;
        let built = p.built_dir().join(format!("{full}.json"));
        let committed = p.committed_dir().join(format!("{full}.json"));

        // inputs now against the manifest
        let (kit, ngspice) = (&mut self.kit, &self.ngspice);
        let mut now = |part: Part| -> Result<Vec<Input>> {
            let fk = flavour_kit(kit, p, fl)?;
            let dut = extract(&fk.netlist, full)?;
            inputs_now(p, fk, def, full, &dut.text, h, ngspice, part)
        };
        let (from, why) = choose_record(&p.root, full, &built, &committed, &mut now)?;
        if from != built {
            return Ok((from, why));
        }

        // the same record from the cached decks
        let fk = flavour_kit(&mut self.kit, p, fl)?;
        match replay_difference(p, fk, &mut self.pools, def, fl, &built)? {
            None => Ok((from, why)),
            Some(reason) if committed.is_file() => Ok((committed, format!("{} is stale: {reason}", shown(&p.root, &built)))),
            Some(reason) => bail!("{full}: {} is stale: {reason}, and {} does not exist", shown(&p.root, &built), shown(&p.root, &committed)),
        }
    }
}

fn flavour_kit<'k>(kit: &'k mut Option<FlavourKit>, p: &Project, fl: Flavour) -> Result<&'k FlavourKit> {
    if kit.is_none() {
        *kit = Some(FlavourKit::read(&p.kit, fl)?);
    }
    Ok(kit.as_ref().expect("read above"))
}

/// A cell's Liberty from the record taken, and the line that says which and why.
fn write_cell(p: &Project, def: &CellDef, fl: Flavour, h: &Header, from: &Path, why: &str) -> Result<Record> {
    let full = cell_name(&def.kind, fl);
    let rec = take_record(from, &full).with_context(|| format!("{full}: the merge cannot take {} (taken since {why})", shown(&p.root, from)))?;
    let liberty = cell_liberty(h, fl, &rec, def).with_context(|| format!("{full}: the merge cannot write the Liberty of {}", shown(&p.root, from)))?;
    write_file(&p.built_dir().join(format!("{full}.lib")), &liberty)?;
    eprintln!("merge: {full} from {} ({why})", shown(&p.root, from));
    Ok(rec)
}

/// The merged library of a flavour from the cells not left out, or none, removing an old one.
fn merge_flavour(p: &Project, fl: Flavour) -> Result<Option<PathBuf>> {
    let names = merged_cells(&p.root, fl)?;
    let out = p.merged(fl);
    if names.is_empty() {
        if out.exists() {
            std::fs::remove_file(&out).with_context(|| format!("removing {}", out.display()))?;
        }
        return Ok(None);
    }
    let files: Vec<PathBuf> = names.iter().map(|n| p.built_dir().join(format!("{n}.lib"))).collect();
    write_file(&out, &merge::merge(&lib_name(fl), &files)?)?;
    Ok(Some(out))
}
