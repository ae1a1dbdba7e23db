use crate::cache::Cache;
use crate::deck::Deck;
use crate::measure::{check, check_log, parse_results, Results};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::VecDeque;
use std::fs::{File, TryLockError};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

pub use crate::progress::{Progress, Tally};

/// Runs decks through ngspice (`ngspice -b deck.sp`), one run a worker thread, `jobs` workers.
/// A worker holds an flock on a slot file while its ngspice runs, so that pools of every process
/// on the machine share the same `jobs` slots. Each deck runs in a folder of its own,
/// `<runs>/d<n>`, removed when the run ends well and kept when it fails. There is no wall-clock
/// limit: a deck that never ends holds its slot.
pub struct Pool {
    pub jobs: usize,
    pub runs: PathBuf,
    pub failed: PathBuf,
    pub cache: Cache,
    slots: PathBuf,
    workers: rayon::ThreadPool,
    started: AtomicUsize,
    keys: Mutex<Vec<String>>,
    spans: Mutex<Vec<Span>>,
    progress: Mutex<Option<Progress>>,
    replay: bool,
}

/// Counts of what a pool did, for reports and budgets.
#[derive(Debug, Default, Clone, Copy)]
pub struct Counts {
    pub run: usize,
    pub cached: usize,
}

/// When one ngspice run held its slot.
#[derive(Debug, Clone)]
pub struct Span {
    pub deck: String,
    pub start: Instant,
    pub end: Instant,
}

/// The machine-wide slot folder in the system temp folder.
pub fn machine_slots() -> PathBuf {
    std::env::temp_dir().join("ledger-farad-slots")
}

impl Pool {
    /// `build` is the project's build folder; runs go under $SIGNOFF_DIR when it is set.
    pub fn new(build: &Path, jobs: usize) -> Result<Pool> {
        Pool::with_cache(build, jobs, &build.join("cache"))
    }

    pub fn with_cache(build: &Path, jobs: usize, cache: &Path) -> Result<Pool> {
        Pool::with_slots(build, jobs, cache, &machine_slots())
    }

    /// A pool whose slot files lie in `slots`: only pools given the same folder share slots.
    pub fn with_slots(build: &Path, jobs: usize, cache: &Path, slots: &Path) -> Result<Pool> {
        if jobs == 0 {
            bail!("--jobs must be at least 1");
        }
        let version = crate::kit::ngspice_version()?;

        // run folders per process and per pool
        static POOLS: AtomicUsize = AtomicUsize::new(0);
        let n = POOLS.fetch_add(1, Ordering::SeqCst);
        let runs = match std::env::var_os("SIGNOFF_DIR") {
            Some(d) => PathBuf::from(d).join("runs"),
            None => build.join("runs"),
        }
        .join(format!("{}-{n}", std::process::id()));

        std::fs::create_dir_all(slots).with_context(|| format!("creating {}", slots.display()))?;
        let workers = rayon::ThreadPoolBuilder::new()
            .num_threads(jobs)
            .thread_name(|k| format!("ngspice-{k}"))
            .build()
            .context("starting the pool's worker threads")?;
        Ok(Pool {
            jobs,
            runs,
            failed: build.join("failed"),
            cache: Cache::new(cache, &version)?,
            slots: slots.to_path_buf(),
            workers,
            started: AtomicUsize::new(0),
            keys: Mutex::new(Vec::new()),
            spans: Mutex::new(Vec::new()),
            progress: Mutex::new(None),
            replay: false,
        })
    }

    pub fn is_replaying(&self) -> bool {
        self.replay
    }

    /// A line on stderr, above the progress bar when there is one.
    pub fn println(&self, line: &str) {
        match self.progress.lock().expect("progress").as_ref() {
            Some(progress) => progress.println(line),
            None => eprintln!("{line}"),
        }
    }

    /// A pool that answers from the cache alone and fails on the first deck it would have to run.
    pub fn replaying(mut self) -> Pool {
        self.replay = true;
        self
    }

    /// Decks planned, run and cached from now on count in `progress`.
    pub fn set_progress(&self, progress: Option<&Progress>) {
        *self.progress.lock().expect("progress") = progress.cloned();
    }

    /// The cache keys of every deck passed to `run` or `run_marked` since the last call, in
    /// order, hits and runs alike.
    pub fn take_keys(&self) -> Vec<String> {
        std::mem::take(&mut *self.keys.lock().expect("keys"))
    }

    /// A file that `deck` wrote beside its results (one of `deck.waves`), from the cache, where
    /// `run` filed it.
    pub fn wave(&self, deck: &Deck, name: &str) -> Result<String> {
        if !deck.waves.iter().any(|w| w == name) {
            bail!("deck {} writes no {name}", deck.name);
        }
        let key = self.cache.key(deck)?;
        self.cache.wave(&key, name).with_context(|| format!("deck {}", deck.name))
    }

    /// The slot time of every ngspice run since the last call, in the order the runs ended.
    pub fn take_spans(&self) -> Vec<Span> {
        std::mem::take(&mut *self.spans.lock().expect("spans"))
    }

    /// Run decks, in order of the answer; cached decks are not run again. The first failure
    /// stops the batch: it names the deck and its log, and nothing of it is cached.
    pub fn run(&self, decks: &[Deck]) -> Result<(Vec<Results>, Counts)> {
        let (results, cached) = self.run_marked(decks)?;
        let hits = cached.iter().filter(|c| **c).count();
        Ok((results, Counts { run: decks.len() - hits, cached: hits }))
    }

    /// As `run`, with each deck marked true where its results came from the cache.
    pub fn run_marked(&self, decks: &[Deck]) -> Result<(Vec<Results>, Vec<bool>)> {
        let mut out: Vec<Option<Results>> = vec![None; decks.len()];
        let mut cached = vec![false; decks.len()];
        let mut keys = Vec::with_capacity(decks.len());
        let mut todo = VecDeque::new();

        // cache look-ups
        for (i, deck) in decks.iter().enumerate() {
            let key = self.cache.key(deck)?;
            match self.cache.get(&key)? {
                Some(r) => {
                    check(&r, &deck.expect).with_context(|| format!("cached deck {} ({key})", deck.name))?;
                    out[i] = Some(r);
                    cached[i] = true;
                }
                None => todo.push_back(i),
            }
            keys.push(key);
        }
        self.keys.lock().expect("keys").extend(keys.iter().cloned());
        if self.replay {
            if let Some(&i) = todo.front() {
                bail!("deck {} ({}) is not in the cache", decks[i].name, keys[i]);
            }
        }

        let progress = self.progress.lock().expect("progress").clone();
        if let Some(p) = &progress {
            p.decks_planned(decks.len());
            p.decks_cached(decks.len() - todo.len());
        }

        // ngspice runs, in the order asked, until the first failure
        let workers = self.jobs.min(todo.len());
        let queue = Mutex::new(todo);
        let finished: Mutex<Vec<(usize, Result<Results>)>> = Mutex::new(Vec::new());
        let stop = AtomicBool::new(false);
        self.workers.scope(|scope| {
            for _ in 0..workers {
                let (queue, finished, stop, keys, progress) = (&queue, &finished, &stop, &keys, &progress);
                scope.spawn(move |_| loop {
                    if stop.load(Ordering::SeqCst) {
                        break;
                    }
                    let Some(i) = queue.lock().expect("queue").pop_front() else { break };
                    let result = self.run_one(&decks[i], &keys[i]);
                    match (&result, progress) {
                        (Err(_), _) => stop.store(true, Ordering::SeqCst),
                        (Ok(_), Some(p)) => p.deck_run(),
                        (Ok(_), None) => {}
                    }
                    finished.lock().expect("finished").push((i, result));
                });
            }
        });

        // the first failure in time is the answer, the others are printed
        let mut first = None;
        for (i, result) in finished.into_inner().expect("finished") {
            match result {
                Ok(r) => out[i] = Some(r),
                Err(e) if first.is_none() => first = Some(e),
                Err(e) => self.println(&format!("also failed: {e:#}")),
            }
        }
        if let Some(e) = first {
            return Err(e);
        }
        let mut done = Vec::with_capacity(out.len());
        for (i, r) in out.into_iter().enumerate() {
            done.push(r.ok_or_else(|| anyhow!("deck {} was not run", decks[i].name))?);
        }
        Ok((done, cached))
    }

    /// A free slot, the worker's own first, else a wait for the worker's own.
    fn slot(&self, worker: usize) -> Result<File> {
        let open = |k: usize| -> Result<(File, PathBuf)> {
            let path = self.slots.join(format!("slot{k}.lock"));
            let file = File::options()
                .create(true)
                .truncate(false)
                .write(true)
                .open(&path)
                .with_context(|| format!("opening slot file {}", path.display()))?;
            Ok((file, path))
        };
        for k in (0..self.jobs).map(|k| (worker + k) % self.jobs) {
            let (file, path) = open(k)?;
            match file.try_lock() {
                Ok(()) => return Ok(file),
                Err(TryLockError::WouldBlock) => continue,
                Err(TryLockError::Error(e)) => {
                    return Err(e).with_context(|| format!("locking slot file {}", path.display()))
                }
            }
        }
        let (file, path) = open(worker % self.jobs)?;
        file.lock().with_context(|| format!("locking slot file {}", path.display()))?;
        Ok(file)
    }

    fn run_one(&self, deck: &Deck, key: &str) -> Result<Results> {
        let dir = self.runs.join(format!("d{}", self.started.fetch_add(1, Ordering::SeqCst)));
        if dir.exists() {
            std::fs::remove_dir_all(&dir).with_context(|| format!("emptying {}", dir.display()))?;
        }
        std::fs::create_dir_all(&dir).with_context(|| format!("creating {}", dir.display()))?;

        match self.simulate(&dir, deck) {
            Ok((r, text, waves)) => {
                self.cache.put(key, deck, &text, &waves)?;
                std::fs::remove_dir_all(&dir).with_context(|| format!("removing {}", dir.display()))?;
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
                    "deck {} failed; deck and log kept in {}, the run in {}",
                    deck.name,
                    keep.display(),
                    dir.display()
                )))
            }
        }
    }

    fn simulate(&self, dir: &Path, deck: &Deck) -> Result<(Results, String, Vec<(String, String)>)> {
        std::fs::write(dir.join("deck.sp"), &deck.text)?;
        std::fs::write(dir.join(".spiceinit"), &deck.spiceinit)?;

        // ngspice under a slot
        let worker = rayon::current_thread_index().unwrap_or(0);
        let (status, start, end) = {
            let _slot = self.slot(worker)?;
            let start = Instant::now();
            let status = Command::new("ngspice")
                .args(["-b", "deck.sp", "-o", "ngspice.log"])
                .current_dir(dir)
                .env("OMP_NUM_THREADS", "1")
                .stdin(Stdio::null())
                .stdout(Stdio::null())
                .stderr(Stdio::null())
                .status()
                .context("starting ngspice")?;
            (status, start, Instant::now())
        };
        self.spans.lock().expect("spans").push(Span { deck: deck.name.clone(), start, end });

        // verdict
        if !status.success() {
            bail!("ngspice exited with {status}");
        }
        let log = std::fs::read_to_string(dir.join("ngspice.log")).context("no ngspice.log")?;
        check_log(&log)?;
        let text = std::fs::read_to_string(dir.join("results.txt")).context("no results.txt")?;
        let r = parse_results(&text)?;
        check(&r, &deck.expect)?;
        let mut waves = Vec::new();
        for name in &deck.waves {
            let wave = std::fs::read_to_string(dir.join(name)).with_context(|| format!("no {name}"))?;
            if wave.trim().is_empty() {
                bail!("{name} is empty");
            }
            waves.push((name.clone(), wave));
        }
        Ok((r, text, waves))
    }
}

impl Drop for Pool {
    /// The pool's run folder goes when no failed run is kept in it.
    fn drop(&mut self) {
        let _ = std::fs::remove_dir(&self.runs);
    }
}

fn sanitize(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect()
}
