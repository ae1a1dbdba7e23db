use crate::cache::Cache;
use crate::deck::Deck;
use crate::measure::{check, check_log, parse_results, Results};
use crate::signals::{name_runs_in_notice, Running};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeSet, VecDeque};
use std::ffi::OsStr;
use std::fs::{File, TryLockError};
use std::os::unix::fs::FileExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};
use std::time::Instant;

pub use crate::progress::{Progress, Tally};

/// Runs decks through ngspice (`ngspice -b deck.sp`), one run a worker thread, `jobs` workers.
/// A worker holds an flock on a slot file while its ngspice runs, so that pools of every process
/// on the machine share the same `jobs` slots; the holder writes its pid and project folder into
/// the slot file, and a pool that finds every slot taken names that holder once. Each deck runs
/// in a folder of its own, `<runs>/d<n>`, removed when the run ends well and kept when it fails.
/// A new pool clears the run folders of processes that have ended. There is no wall-clock limit:
/// a deck that never ends holds its slot.
pub struct Pool {
    pub jobs: usize,
    pub runs: PathBuf,
    pub failed: PathBuf,
    pub cache: Cache,
    slots: PathBuf,
    holder: String,
    waiting: OnceLock<String>,
    cleared: Mutex<Option<String>>,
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
        let all_runs = match std::env::var_os("SIGNOFF_DIR") {
            Some(d) => PathBuf::from(d).join("runs"),
            None => build.join("runs"),
        };
        let runs = all_runs.join(format!("{}-{n}", std::process::id()));
        let cleared = clear_stale_runs(&all_runs)?;
        name_runs_in_notice(&all_runs);

        // slot holder
        let project = match std::env::current_dir() {
            Ok(d) => d.display().to_string(),
            Err(_) => "unknown".to_string(),
        };
        let holder = format!("pid {}\nproject {project}\n", std::process::id());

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
            holder,
            waiting: OnceLock::new(),
            cleared: Mutex::new(cleared),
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
        self.tell_cleared();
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

    /// The line on stale run folders cleared when the pool was made, once.
    fn tell_cleared(&self) {
        if let Some(line) = self.cleared.lock().expect("cleared").take() {
            self.println(&line);
        }
    }

    /// A free slot, the worker's own first, else a wait for the worker's own. The slot taken
    /// names this process as its holder.
    fn slot(&self, worker: usize) -> Result<File> {
        let open = |k: usize| -> Result<(File, PathBuf)> {
            let path = self.slots.join(format!("slot{k}.lock"));
            let file = File::options()
                .create(true)
                .truncate(false)
                .read(true)
                .write(true)
                .open(&path)
                .with_context(|| format!("opening slot file {}", path.display()))?;
            Ok((file, path))
        };
        for k in (0..self.jobs).map(|k| (worker + k) % self.jobs) {
            let (file, path) = open(k)?;
            match file.try_lock() {
                Ok(()) => return self.hold(file, &path),
                Err(TryLockError::WouldBlock) => continue,
                Err(TryLockError::Error(e)) => {
                    return Err(e).with_context(|| format!("locking slot file {}", path.display()))
                }
            }
        }

        // every slot taken
        let k = worker % self.jobs;
        let (file, path) = open(k)?;
        if self.waiting.get().is_none() {
            let text = std::fs::read_to_string(&path).unwrap_or_default();
            if self.waiting.set(wait_line(self.jobs, &self.slots, k, &text)).is_ok() {
                self.println(self.waiting.get().expect("wait line"));
            }
        }
        file.lock().with_context(|| format!("locking slot file {}", path.display()))?;
        self.hold(file, &path)
    }

    fn hold(&self, file: File, path: &Path) -> Result<File> {
        file.set_len(0).with_context(|| format!("emptying slot file {}", path.display()))?;
        file.write_all_at(self.holder.as_bytes(), 0).with_context(|| format!("writing slot file {}", path.display()))?;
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
            let mut child = Command::new("ngspice")
                .args(["-b", "deck.sp", "-o", "ngspice.log"])
                .current_dir(dir)
                .env("OMP_NUM_THREADS", "1")
                .stdin(Stdio::null())
                .stdout(Stdio::null())
                .stderr(Stdio::null())
                .spawn()
                .context("starting ngspice")?;
            let running = Running::enter(child.id());
            let status = child.wait().context("waiting for ngspice")?;
            drop(running);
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
        self.tell_cleared();
        let _ = std::fs::remove_dir(&self.runs);
    }
}

/// The line of a pool about to wait for `slot`, whose slot file holds `text`.
fn wait_line(jobs: usize, slots: &Path, slot: usize, text: &str) -> String {
    let taken = match jobs {
        1 => format!("the one ngspice slot in {} is taken", slots.display()),
        _ => format!("all {jobs} ngspice slots in {} are taken", slots.display()),
    };
    let holder = match slot_holder(text) {
        Some((pid, project)) => format!("pid {pid}, {project}"),
        None => "holder unknown".to_string(),
    };
    format!("ledger-farad: {taken}; waiting for slot {slot} ({holder})")
}

/// Pid and project folder of a slot file's text: `pid <pid>`, then `project <folder>`.
fn slot_holder(text: &str) -> Option<(u32, &str)> {
    let (pid, rest) = text.strip_prefix("pid ")?.split_once('\n')?;
    let project = rest.strip_prefix("project ")?.strip_suffix('\n')?;
    if project.is_empty() || pid.is_empty() || !pid.bytes().all(|b| b.is_ascii_digit()) {
        return None;
    }
    Some((pid.parse().ok()?, project))
}

/// Removes the run folders `<pid>-<n>` under `runs` whose process has ended, and answers the
/// line that says so when there were any. A folder of a live pid or of another name stays.
fn clear_stale_runs(runs: &Path) -> Result<Option<String>> {
    let entries = match std::fs::read_dir(runs) {
        Ok(entries) => entries,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => return Err(e).with_context(|| format!("reading {}", runs.display())),
    };
    let mut pids = BTreeSet::new();
    let mut cleared = 0;
    for entry in entries {
        let entry = entry.with_context(|| format!("reading {}", runs.display()))?;
        let Some(pid) = run_pid(&entry.file_name()) else { continue };
        if !entry.file_type()?.is_dir() || is_alive(pid) {
            continue;
        }
        let path = entry.path();
        match std::fs::remove_dir_all(&path) {
            Ok(()) => {
                cleared += 1;
                pids.insert(pid);
            }
            // another run cleared it first
            Err(_) if !path.exists() => {}
            Err(e) => return Err(e).with_context(|| format!("clearing stale run folder {}", path.display())),
        }
    }
    if cleared == 0 {
        return Ok(None);
    }
    let folders = if cleared == 1 { "folder" } else { "folders" };
    let of = if pids.len() == 1 { "pid" } else { "pids" };
    let list: Vec<String> = pids.iter().map(|p| p.to_string()).collect();
    Ok(Some(format!(
        "ledger-farad: cleared {cleared} stale run {folders} of ended processes under {} ({of} {})",
        runs.display(),
        list.join(", ")
    )))
}

/// The pid of a run folder named `<pid>-<n>`.
fn run_pid(name: &OsStr) -> Option<i32> {
    let (pid, n) = name.to_str()?.split_once('-')?;
    let digits = |s: &str| !s.is_empty() && s.bytes().all(|b| b.is_ascii_digit());
    if !digits(pid) || !digits(n) {
        return None;
    }
    pid.parse().ok().filter(|p| *p > 0)
}

fn is_alive(pid: i32) -> bool {
    // signal 0 checks the pid alone; EPERM means a live process of another user
    let answer = unsafe { libc::kill(pid, 0) };
    let exists = answer == 0 || std::io::Error::last_os_error().raw_os_error() == Some(libc::EPERM);

    // a zombie has ended: an init that reaps no orphans keeps them
    let zombie = std::fs::read_to_string(format!("/proc/{pid}/stat"))
        .ok()
        .and_then(|stat| stat.rsplit_once(')').map(|(_, rest)| rest.trim_start().starts_with('Z')))
        .unwrap_or(false);
    exists && !zombie
}

fn sanitize(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("ledger-farad-pool-{}-{name}", std::process::id()));
        if d.exists() {
            std::fs::remove_dir_all(&d).unwrap();
        }
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    /// The pid of a child that has ended and been reaped.
    fn ended_pid() -> u32 {
        let mut child = Command::new("true").spawn().unwrap();
        let pid = child.id();
        child.wait().unwrap();
        pid
    }

    #[test]
    fn stale_run_folders_of_ended_processes_are_cleared() {
        let runs = scratch("stale");
        let (ended, own) = (ended_pid(), std::process::id());
        let stale = [format!("{ended}-0"), format!("{ended}-3")];
        let kept = [format!("{own}-0"), "0-0".into(), "12x-0".into(), "junk".into()];
        for name in stale.iter().chain(&kept) {
            std::fs::create_dir_all(runs.join(name).join("d0")).unwrap();
            std::fs::write(runs.join(name).join("d0").join("results.txt"), "d_0 = 1e-12\n").unwrap();
        }

        let line = clear_stale_runs(&runs).unwrap().expect("a line on the cleared folders");
        let want = format!("ledger-farad: cleared 2 stale run folders of ended processes under {} (pid {ended})", runs.display());
        assert_eq!(line, want);
        let mut left: Vec<String> =
            std::fs::read_dir(&runs).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        left.sort();
        let mut kept = kept.to_vec();
        kept.sort();
        assert_eq!(left, kept);

        // nothing stale the second time, and no folder at all
        assert_eq!(clear_stale_runs(&runs).unwrap(), None);
        assert_eq!(clear_stale_runs(&runs.join("none")).unwrap(), None);
        std::fs::remove_dir_all(&runs).unwrap();
    }

    #[test]
    fn run_folder_names() {
        assert_eq!(run_pid(OsStr::new("1234-0")), Some(1234));
        assert_eq!(run_pid(OsStr::new("1234-17")), Some(1234));
        for name in ["1234", "1234-", "-0", "+12-0", "12-+0", "12-0-1", "0-0", "99999999999-0", "d0"] {
            assert_eq!(run_pid(OsStr::new(name)), None, "{name}");
        }
    }

    #[test]
    fn wait_line_names_the_holder() {
        let slots = Path::new("/tmp/ledger-farad-slots");
        let all = "ledger-farad: all 2 ngspice slots in /tmp/ledger-farad-slots are taken";
        let one = "ledger-farad: the one ngspice slot in /tmp/ledger-farad-slots is taken";
        assert_eq!(
            wait_line(2, slots, 0, "pid 1234\nproject /work/other\n"),
            format!("{all}; waiting for slot 0 (pid 1234, /work/other)")
        );
        assert_eq!(wait_line(1, slots, 0, "pid 1234\nproject /work/a b\n"), format!("{one}; waiting for slot 0 (pid 1234, /work/a b)"));

        // empty, cut short or garbled
        let unknown = format!("{all}; waiting for slot 1 (holder unknown)");
        for text in ["", "pid 1234\n", "pid \nproject /work\n", "pid x1\nproject /work\n", "pid 12\nproject \n", "pid 12\nproject /wo", "\u{0}\u{0}"] {
            assert_eq!(wait_line(2, slots, 1, text), unknown, "{text:?}");
        }
    }

    /// A pool of one slot held by another thread names that holder once, waits, and then names
    /// itself in the slot file.
    #[test]
    fn a_waiting_pool_names_the_holder_and_then_holds() {
        let dir = scratch("wait");
        let slots = dir.join("slots");
        let pool = Pool::with_slots(&dir, 1, &dir.join("cache"), &slots).unwrap();
        let path = slots.join("slot0.lock");
        let held = File::options().create(true).truncate(false).write(true).open(&path).unwrap();
        held.lock().unwrap();
        std::fs::write(&path, "pid 4242\nproject /work/other\n").unwrap();

        // released before any check, so that a failing check does not leave the waiter blocked
        let (line, early) = std::thread::scope(|s| {
            let waiter = s.spawn(|| pool.slot(0).map(|_| ()));
            let mut tries = 0;
            while pool.waiting.get().is_none() && tries < 2000 {
                std::thread::sleep(std::time::Duration::from_millis(5));
                tries += 1;
            }
            let seen = (pool.waiting.get().cloned(), waiter.is_finished());
            held.unlock().unwrap();
            waiter.join().unwrap().unwrap();
            seen
        });
        let want = format!(
            "ledger-farad: the one ngspice slot in {} is taken; waiting for slot 0 (pid 4242, /work/other)",
            slots.display()
        );
        assert_eq!(line, Some(want));
        assert!(!early, "the pool took a held slot");

        let own = std::env::current_dir().unwrap();
        let named = format!("pid {}\nproject {}\n", std::process::id(), own.display());
        assert_eq!(std::fs::read_to_string(&path).unwrap(), named);
        drop(pool);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
