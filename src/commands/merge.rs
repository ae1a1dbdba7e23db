use super::characterise::{inputs_now, make_record};
use crate::build::record_json;
use crate::cells::CellDef;
use crate::files::write_file;
use crate::kit::{cell_name, ngspice_version, Flavour, FLAVOURS};
use crate::liberty::merge;
use crate::netlist::extract;
use crate::pool::Pool;
use crate::project::{lib_name, merged_cells, shipped_header, FlavourKit, Project};
use crate::records::{cell_liberty, choose_record, manifest_path, shown, take_record, Input, Manifest, Part};
use anyhow::{bail, Context, Result};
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
    if record_json(&made.record)? != text {
        return Ok(Some("this version makes another record from the same decks".to_string()));
    }
    Ok(None)
}

/// Every characterised cell's Liberty from its record into build/lib/tt/cells/, then per
/// flavour the merged library of the cells not left out. A flavour with none left has no library.
/// A built record is taken only when its manifest matches the inputs now; each cell says on
/// stderr which record it took and why.
pub fn run(p: &Project) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(p.built_dir())?;
    let ngspice = ngspice_version()?;
    let mut written = Vec::new();
    let mut replay_pools: BTreeMap<usize, Pool> = BTreeMap::new();
    for fl in FLAVOURS {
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
            let rec = take_record(&from, &full).with_context(|| format!("{full}: the merge cannot take {} (taken since {why})", shown(&p.root, &from)))?;
            let liberty = cell_liberty(&h, fl, &rec, def).with_context(|| format!("{full}: the merge cannot write the Liberty of {}", shown(&p.root, &from)))?;
            write_file(&p.built_dir().join(format!("{full}.lib")), &liberty)?;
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
