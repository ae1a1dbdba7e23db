//! ngspice pool (architecture, section 5.3; DR-13). Slots are machine-wide: a worker holds an
//! flock on a slot file in the system temp folder while its ngspice runs, so benches and fault
//! copies that run side by side share the same slots. Each pool of each process runs in its own
//! folders, `<runs>/<pid>-<n>/w<worker>`, emptied before each deck. A job is one deck:
//! `ngspice -b deck.sp`. There is no wall-clock limit (limits are by count); a deck that never
//! ends holds its slot.

use crate::cache::Cache;
use crate::deck::Deck;
use crate::measure::{check, check_log, parse_results, Results};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::VecDeque;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

pub struct Pool {
    pub jobs: usize,
    pub runs: PathBuf,
    pub failed: PathBuf,
    pub cache: Cache,
    slots_dir: PathBuf,
    pub quiet: bool,
}

/// Counts of what a pool did, for reports and budgets.
#[derive(Debug, Default, Clone, Copy)]
pub struct Counts {
    pub run: usize,
    pub cached: usize,
}

impl Pool {
    /// `build` is the project's build folder; runs go under $SIGNOFF_DIR when it is set.
    pub fn new(build: &Path, jobs: usize) -> Result<Pool> {
        Pool::with_cache(build, jobs, &build.join("cache"))
    }

    /// A pool whose cache lies in `cache`.
    pub fn with_cache(build: &Path, jobs: usize, cache: &Path) -> Result<Pool> {
        if jobs == 0 {
            bail!("--jobs must be at least 1");
        }
        let version = crate::kit::ngspice_version()?;
        // run folders per process and per pool: <runs>/<pid>-<n>/w<slot>
        static POOLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let n = POOLS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let runs = match std::env::var_os("SIGNOFF_DIR") {
            Some(d) => PathBuf::from(d).join("runs"),
            None => build.join("runs"),
        }
        .join(format!("{}-{n}", std::process::id()));
        let slots_dir = std::env::temp_dir().join("ledger-farad-slots");
        std::fs::create_dir_all(&slots_dir).with_context(|| format!("creating {}", slots_dir.display()))?;
        Ok(Pool {
            jobs,
            runs,
            failed: build.join("failed"),
            cache: Cache::new(cache, &version)?,
            slots_dir,
            quiet: false,
        })
    }

    /// Run decks, in order of the answer; cached decks are not run again. The first failure
    /// stops the batch: it names the deck and its log, and nothing of it is cached.
    pub fn run(&self, decks: &[Deck]) -> Result<(Vec<Results>, Counts)> {
        let (res, cached) = self.run_marked(decks)?;
        let hits = cached.iter().filter(|c| **c).count();
        Ok((res, Counts { run: decks.len() - hits, cached: hits }))
    }

    /// As `run`, with each deck marked true where its results came from the cache.
    pub fn run_marked(&self, decks: &[Deck]) -> Result<(Vec<Results>, Vec<bool>)> {
        let mut out: Vec<Option<Results>> = vec![None; decks.len()];
        let mut cached = vec![false; decks.len()];
        let mut keys = Vec::with_capacity(decks.len());
        let mut todo = VecDeque::new();
        for (i, d) in decks.iter().enumerate() {
            let k = self.cache.key(d)?;
            match self.cache.get(&k)? {
                Some(r) => {
                    check(&r, &d.expect).with_context(|| format!("cached deck {} ({k})", d.name))?;
                    out[i] = Some(r);
                    cached[i] = true;
                }
                None => todo.push_back(i),
            }
            keys.push(k);
        }
        if todo.is_empty() {
            return Ok((out.into_iter().map(|r| r.expect("filled")).collect(), cached));
        }
        let bar = if todo.len() > 20 && !self.quiet {
            let b = indicatif::ProgressBar::new(todo.len() as u64);
            b.set_style(
                indicatif::ProgressStyle::with_template("{msg} [{bar:30}] {pos}/{len} decks, {elapsed}")
                    .expect("progress template"),
            );
            b.set_message(decks[todo[0]].name.clone());
            Some(b)
        } else {
            None
        };
        let queue = Mutex::new(todo);
        let results: Mutex<Vec<(usize, Result<Results>)>> = Mutex::new(Vec::new());
        let stop = std::sync::atomic::AtomicBool::new(false);
        let workers = self.jobs.min(queue.lock().expect("queue").len());
        std::thread::scope(|s| {
            for w in 0..workers {
                let queue = &queue;
                let results = &results;
                let stop = &stop;
                let keys = &keys;
                let bar = &bar;
                s.spawn(move || loop {
                    if stop.load(std::sync::atomic::Ordering::SeqCst) {
                        break;
                    }
                    let Some(i) = queue.lock().expect("queue").pop_front() else { break };
                    let r = self.run_one(w, &decks[i], &keys[i]);
                    if r.is_err() {
                        stop.store(true, std::sync::atomic::Ordering::SeqCst);
                    }
                    if let Some(b) = bar {
                        b.inc(1);
                    }
                    results.lock().expect("results").push((i, r));
                });
            }
        });
        if let Some(b) = bar {
            b.finish_and_clear();
        }
        let mut first_err = None;
        for (i, r) in results.into_inner().expect("results") {
            match r {
                Ok(r) => out[i] = Some(r),
                Err(e) => {
                    if first_err.is_none() {
                        first_err = Some(e)
                    }
                }
            }
        }
        if let Some(e) = first_err {
            return Err(e);
        }
        let mut done = Vec::with_capacity(out.len());
        for (i, r) in out.into_iter().enumerate() {
            done.push(r.ok_or_else(|| anyhow!("deck {} was not run", decks[i].name))?);
        }
        Ok((done, cached))
    }

    fn slot_lock(&self, worker: usize) -> Result<File> {
        let p = self.slots_dir.join(format!("slot{}.lock", worker % self.jobs));
        let f = File::options().create(true).truncate(false).write(true).open(&p)
            .with_context(|| format!("opening slot file {}", p.display()))?;
        f.lock().with_context(|| format!("locking slot file {}", p.display()))?;
        Ok(f)
    }

    fn run_one(&self, worker: usize, deck: &Deck, key: &str) -> Result<Results> {
        let dir = self.runs.join(format!("w{worker}"));
        if dir.exists() {
            std::fs::remove_dir_all(&dir).with_context(|| format!("emptying {}", dir.display()))?;
        }
        std::fs::create_dir_all(&dir)?;
        std::fs::write(dir.join("deck.sp"), &deck.text)?;
        std::fs::write(dir.join(".spiceinit"), &deck.spiceinit)?;
        let status = {
            let _slot = self.slot_lock(worker)?;
            Command::new("ngspice")
                .args(["-b", "deck.sp", "-o", "ngspice.log"])
                .current_dir(&dir)
                .env("OMP_NUM_THREADS", "1")
                .stdin(std::process::Stdio::null())
                .stdout(std::process::Stdio::null())
                .stderr(std::process::Stdio::null())
                .status()
                .context("starting ngspice")?
        };
        let verdict = (|| -> Result<(Results, String)> {
            if !status.success() {
                bail!("ngspice exited with {status}");
            }
            let log = std::fs::read_to_string(dir.join("ngspice.log")).context("no ngspice.log")?;
            check_log(&log)?;
            let text = std::fs::read_to_string(dir.join("results.txt")).context("no results.txt")?;
            let r = parse_results(&text)?;
            check(&r, &deck.expect)?;
            Ok((r, text))
        })();
        match verdict {
            Ok((r, text)) => {
                self.cache.put(key, deck, &text)?;
                Ok(r)
            }
            Err(e) => {
                let keep = self.failed.join(format!("{}-{}", sanitize(&deck.name), &key[..12]));
                std::fs::create_dir_all(&keep)?;
                for f in ["deck.sp", ".spiceinit", "ngspice.log", "results.txt"] {
                    if dir.join(f).exists() {
                        std::fs::copy(dir.join(f), keep.join(f))?;
                    }
                }
                Err(e.context(format!(
                    "deck {} failed; deck and log kept in {}",
                    deck.name,
                    keep.display()
                )))
            }
        }
    }
}

fn sanitize(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect()
}
