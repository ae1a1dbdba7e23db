use ledger_farad::project::{project_setup, shipped_header};
use ledger_farad::deck::{fill, num, Deck, Expect};
use ledger_farad::kit::{Flavour, Kit};
use ledger_farad::pool::{Pool, Progress, Span};
use ledger_farad::sim::Setup;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Barrier;
use std::time::{Duration, Instant};

const DRIVER: &str = "INVx1_ASAP7_75t_R";

// transient: 0.1 ps step to 100 ps, 5 ps full ramp from 10 ps
const TSTEP: f64 = 0.1e-12;
const TSTOP: f64 = 100e-12;
const TD: f64 = 10e-12;
const RAMP: f64 = 5e-12;
/// An RC's 50 % delay in these decks agrees with the closed form within this share.
const RC_REL: f64 = 2e-3;

mod common;
use common::{root, work};

/// The project's TT set-up (supply, temperature, thresholds of the shipped RVT header), with
/// the model card at `model`.
fn setup_with_model(model: &Path) -> Setup {
    let kit = Kit::from_env().unwrap();
    let h = shipped_header(&kit, Flavour::R, DRIVER).unwrap();
    let s = project_setup(&kit, &h).unwrap();
    Setup::project(model, &kit.osdi().unwrap(), h.nom_temperature, s.vdd, s.th)
}

fn kit_setup() -> Setup {
    let kit = Kit::from_env().unwrap();
    setup_with_model(&kit.model("tt").unwrap())
}

fn template(name: &str) -> String {
    let p = root().join("tests/cases/pool").join(name);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("reading {}: {e}", p.display()))
}

fn common_fields(setup: &Setup, title: &str) -> BTreeMap<&'static str, String> {
    let mut v = BTreeMap::new();
    v.insert("title", title.to_string());
    v.insert("setup", setup.text.clone());
    v.insert("td", num(TD));
    v.insert("ramp", num(RAMP));
    v.insert("tstep", num(TSTEP));
    v.insert("tstop", num(TSTOP));
    v.insert("v_mid", num(setup.vdd / 2.0));
    v
}

fn deck(setup: &Setup, name: &str, text: String, expect: Vec<Expect>) -> Deck {
    Deck { name: name.to_string(), text, spiceinit: setup.spiceinit.clone(), files: setup.files.clone(), expect, waves: vec![] }
}

/// The RC deck (tests/cases/pool/rc.sp): keys d_0, c_0 (echo), tlast_0 (last time point).
/// Its text names R and C, never `name`, so decks of other names can share a cache entry.
fn rc_deck(setup: &Setup, name: &str, r: f64, c: f64) -> Deck {
    let mut v = common_fields(setup, &format!("RC charging, R {r:.0} ohm, C {:.4} fF", c * 1e15));
    v.insert("r", num(r));
    v.insert("c", num(c));
    let text = fill(&template("rc.sp"), &v).unwrap();
    deck(
        setup,
        name,
        text,
        vec![
            Expect::Key("d_0".into()),
            Expect::Echo { key: "c_0".into(), value: c },
            Expect::LastTime { key: "tlast_0".into(), stop: TSTOP },
        ],
    )
}

/// 50 % delay of an RC fed a linear ramp of full time `t` (input 50 % to output 50 %), for an
/// output crossing after the ramp's end: v(s) = 1 - (tau/t) exp(-s/tau) (exp(t/tau) - 1).
fn rc_delay(r: f64, c: f64, t: f64) -> f64 {
    let tau = r * c;
    let t50 = tau * (2.0 * tau / t * ((t / tau).exp() - 1.0)).ln();
    assert!(t50 > t, "closed form holds only for a crossing after the ramp");
    t50 - t / 2.0
}

fn assert_rc(name: &str, got: f64, r: f64, c: f64) {
    let want = rc_delay(r, c, RAMP);
    let rel = (got - want) / want;
    eprintln!("{name}: RC delay {:.5} ps, closed form {:.5} ps, {:+.4} %", got * 1e12, want * 1e12, rel * 100.0);
    assert!(rel.abs() < RC_REL, "{name}: delay {got:e} s against {want:e} s, beyond {RC_REL}");
}

/// Nothing filed in a test's cache folder: no entry, no temporary folder.
fn cache_is_empty(pool: &Pool) -> bool {
    std::fs::read_dir(&pool.cache.dir).unwrap().next().is_none()
}

fn results_kept(pool: &Pool, deck: &Deck, key: &str) -> String {
    let name: String =
        deck.name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect();
    let p = pool.failed.join(format!("{name}-{}", &key[..12]));
    assert!(p.join("deck.sp").is_file() && p.join("ngspice.log").is_file(), "no deck and log kept in {}", p.display());
    std::fs::read_to_string(p.join("results.txt")).unwrap_or_else(|e| panic!("no results.txt kept in {}: {e}", p.display()))
}

/// The key hashes the model's bytes, not its path: one appended comment byte misses, the same
/// bytes at another path hit.
#[test]
fn changed_model_byte_misses_the_cache() {
    let started = Instant::now();
    let dir = work("cache-model-byte");
    let kit = Kit::from_env().unwrap();
    let card = kit.model("tt").unwrap();
    let a = dir.join("models-a").join("7nm_TT.pm");
    std::fs::create_dir_all(a.parent().unwrap()).unwrap();
    std::fs::copy(&card, &a).unwrap();
    let pool = Pool::new(&dir, 1).unwrap();
    let (r, c) = (10e3, 1e-15);

    let sa = setup_with_model(&a);
    let d = rc_deck(&sa, "rc model a", r, c);
    let (res, counts) = pool.run(std::slice::from_ref(&d)).unwrap();
    assert_eq!((counts.run, counts.cached), (1, 0), "first run");
    assert_rc("first run", res[0]["d_0"], r, c);
    let first = res[0]["d_0"];

    let (res, counts) = pool.run(std::slice::from_ref(&d)).unwrap();
    assert_eq!((counts.run, counts.cached), (0, 1), "same deck, same model: a hit");
    assert_eq!(res[0]["d_0"], first, "a hit returns the filed value");

    // one comment byte: the card ends in a newline, so '*' is a comment line of its own
    let before = std::fs::metadata(&a).unwrap().len();
    assert!(std::fs::read(&a).unwrap().ends_with(b"\n"));
    {
        use std::io::Write;
        let mut f = std::fs::OpenOptions::new().append(true).open(&a).unwrap();
        f.write_all(b"*").unwrap();
    }
    assert_eq!(std::fs::metadata(&a).unwrap().len(), before + 1);
    let (res, counts) = pool.run(std::slice::from_ref(&d)).unwrap();
    eprintln!("after one appended byte: run {}, cached {}", counts.run, counts.cached);
    assert_eq!((counts.run, counts.cached), (1, 0), "a changed model byte must miss the cache");
    assert_rc("after the byte", res[0]["d_0"], r, c);

    // the kit's bytes at a second path: the first run's entry
    let b = dir.join("models-b").join("7nm_TT.pm");
    std::fs::create_dir_all(b.parent().unwrap()).unwrap();
    std::fs::copy(&card, &b).unwrap();
    let db = rc_deck(&setup_with_model(&b), "rc model b", r, c);
    assert_ne!(db.text, d.text, "the decks name different paths");
    let (res, counts) = pool.run(std::slice::from_ref(&db)).unwrap();
    assert_eq!((counts.run, counts.cached), (0, 1), "the same model at another path must hit");
    assert_eq!(res[0]["d_0"], first);
    eprintln!("changed_model_byte_misses_the_cache: {:.2} s", started.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A pool made after the change, as the next process would be, misses too, and the old bytes at
/// another path hit in that pool.
#[test]
fn changed_model_byte_misses_the_cache_of_a_new_pool() {
    let started = Instant::now();
    let dir = work("cache-model-byte-new-pool");
    let kit = Kit::from_env().unwrap();
    let card = kit.model("tt").unwrap();
    let a = dir.join("models-a").join("7nm_TT.pm");
    std::fs::create_dir_all(a.parent().unwrap()).unwrap();
    std::fs::copy(&card, &a).unwrap();
    let (r, c) = (5e3, 2e-15);
    let d = rc_deck(&setup_with_model(&a), "rc model a", r, c);
    let (_, counts) = Pool::new(&dir, 1).unwrap().run(std::slice::from_ref(&d)).unwrap();
    assert_eq!((counts.run, counts.cached), (1, 0));
    {
        use std::io::Write;
        let mut f = std::fs::OpenOptions::new().append(true).open(&a).unwrap();
        f.write_all(b"*").unwrap();
    }
    let pool = Pool::new(&dir, 1).unwrap();
    let (res, counts) = pool.run(std::slice::from_ref(&d)).unwrap();
    assert_eq!((counts.run, counts.cached), (1, 0), "a changed model byte must miss the cache");
    assert_rc("new pool, changed byte", res[0]["d_0"], r, c);
    let b = dir.join("models-b").join("7nm_TT.pm");
    std::fs::create_dir_all(b.parent().unwrap()).unwrap();
    std::fs::copy(&card, &b).unwrap();
    let (_, counts) = pool.run(&[rc_deck(&setup_with_model(&b), "rc model b", r, c)]).unwrap();
    assert_eq!((counts.run, counts.cached), (0, 1), "the same model at another path must hit");
    eprintln!("changed_model_byte_misses_the_cache_of_a_new_pool: {:.2} s", started.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A transient that aborts with "Timestep too small" while ngspice exits 0 and the partial plot
/// yields a delay is rejected, kept for reading, and never cached.
#[test]
fn aborted_transient_is_rejected_and_not_cached() {
    let started = Instant::now();
    let dir = work("abort");
    let setup = kit_setup();
    let pool = Pool::new(&dir, 1).unwrap();

    // a deck whose first transient aborts at the switch time
    let switch_time = 50e-12;
    let mut v = common_fields(&setup, "aborting transient");
    v.insert("tsw", num(switch_time));
    let text = fill(&template("abort.sp"), &v).unwrap();
    let d = deck(
        &setup,
        "aborting transient",
        text,
        vec![
            Expect::Key("d_0".into()),
            Expect::LastTime { key: "tlast_0".into(), stop: TSTOP },
            Expect::Key("d_1".into()),
            Expect::LastTime { key: "tlast_1".into(), stop: TSTOP },
        ],
    );

    // refused, and nothing filed
    let key = pool.cache.key(&d).unwrap();
    let err = format!("{:#}", pool.run(std::slice::from_ref(&d)).unwrap_err());
    eprintln!("aborting deck: {err}");
    assert!(err.to_lowercase().contains("timestep too small"), "the log rule names the abort: {err}");
    assert!(pool.cache.get(&key).unwrap().is_none(), "an aborted run is never cached");
    assert!(!pool.cache.dir.join(&key).exists());
    assert!(cache_is_empty(&pool));

    // what ngspice wrote: a plausible delay from the partial plot, and a last time point at
    // the abort, short of the stop
    let kept = ledger_farad::measure::parse_results(&results_kept(&pool, &d, &key)).unwrap();
    eprintln!(
        "kept results: d_0 {:.4} ps, tlast_0 {:.3} ps (stop {:.0} ps), tlast_1 {:.3} ps",
        kept["d_0"] * 1e12,
        kept["tlast_0"] * 1e12,
        TSTOP * 1e12,
        kept["tlast_1"] * 1e12
    );
    assert!((kept["tlast_0"] - switch_time).abs() < 1e-3 * switch_time, "the transient stopped at the switch time");
    assert!((kept["tlast_1"] - TSTOP).abs() < 1e-6 * TSTOP, "the second analysis ran to its stop");

    // a second try runs again, because nothing was filed
    assert!(pool.run(std::slice::from_ref(&d)).is_err());
    assert!(cache_is_empty(&pool));
    eprintln!("aborted_transient_is_rejected_and_not_cached: {:.2} s", started.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// `alter` then `reset` runs the netlist's capacitor, not the asked one. The echo shows it, and
/// the run is rejected and not cached.
#[test]
fn echo_differing_from_the_request_is_rejected_and_not_cached() {
    let started = Instant::now();
    let dir = work("echo");
    let setup = kit_setup();
    let pool = Pool::new(&dir, 1).unwrap();
    let (r, c, c_alter) = (10e3, 1e-15, 2e-15);
    let mut v = common_fields(&setup, "alter then reset");
    v.insert("r", num(r));
    v.insert("c", num(c));
    v.insert("c_alter", num(c_alter));
    let text = fill(&template("alter.sp"), &v).unwrap();
    let d = deck(
        &setup,
        "alter then reset",
        text,
        vec![
            Expect::Key("d_0".into()),
            Expect::Echo { key: "c_0".into(), value: c_alter },
            Expect::LastTime { key: "tlast_0".into(), stop: TSTOP },
        ],
    );
    let key = pool.cache.key(&d).unwrap();
    let err = format!("{:#}", pool.run(std::slice::from_ref(&d)).unwrap_err());
    eprintln!("alter deck: {err}");
    assert!(err.contains("echoed c_0"), "{err}");
    assert!(pool.cache.get(&key).unwrap().is_none());
    assert!(cache_is_empty(&pool));
    let kept = ledger_farad::measure::parse_results(&results_kept(&pool, &d, &key)).unwrap();
    eprintln!("kept results: c_0 {:e} F (asked {c_alter:e}), d_0 {:.4} ps", kept["c_0"], kept["d_0"] * 1e12);
    assert!(((kept["c_0"] - c) / c).abs() < 2e-5, "reset restored the netlist's capacitor");
    assert_rc("alter then reset", kept["d_0"], r, c);
    eprintln!("echo_differing_from_the_request_is_rejected_and_not_cached: {:.2} s", started.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// An expected key the results lack fails the run, which is then not cached.
#[test]
fn missing_expected_key_is_rejected_and_not_cached() {
    let started = Instant::now();
    let dir = work("missing-key");
    let setup = kit_setup();
    let pool = Pool::new(&dir, 1).unwrap();
    let (r, c) = (10e3, 1e-15);
    let mut d = rc_deck(&setup, "rc missing t_0", r, c);
    d.expect.push(Expect::Key("t_0".into()));
    let key = pool.cache.key(&d).unwrap();
    let err = format!("{:#}", pool.run(std::slice::from_ref(&d)).unwrap_err());
    eprintln!("missing key: {err}");
    assert!(err.contains("results lack t_0"), "{err}");
    assert!(pool.cache.get(&key).unwrap().is_none());
    assert!(cache_is_empty(&pool));
    let kept = ledger_farad::measure::parse_results(&results_kept(&pool, &d, &key)).unwrap();
    assert_rc("missing key, kept", kept["d_0"], r, c);
    // the same deck with what it does measure runs and is filed
    let good = rc_deck(&setup, "rc", r, c);
    let (res, counts) = pool.run(std::slice::from_ref(&good)).unwrap();
    assert_eq!((counts.run, counts.cached), (1, 0));
    assert_rc("control", res[0]["d_0"], r, c);
    assert!(pool.cache.get(&pool.cache.key(&good).unwrap()).unwrap().is_some());
    eprintln!("missing_expected_key_is_rejected_and_not_cached: {:.2} s", started.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A pool of `jobs` whose slot files lie in `slots`, with its cache and run folders in `dir`.
fn pool_on_slots(dir: &Path, jobs: usize, slots: &Path) -> Pool {
    Pool::with_slots(dir, jobs, &dir.join("cache"), slots).unwrap()
}

fn overlap(a: &Span, b: &Span) -> bool {
    a.start < b.end && b.start < a.end
}

/// Two pools of one job each run four decks each at the same time, with their slot files in one
/// folder or in two; the answer is each pool's run spans.
fn two_pools_at_once(setup: &Setup, name: &str, shared: bool) -> [Vec<Span>; 2] {
    let dirs = [work(&format!("{name}-pool-0")), work(&format!("{name}-pool-1"))];
    let slots = [dirs[0].join("slots"), dirs[if shared { 0 } else { 1 }].join("slots")];
    let rs = [4e3, 8e3, 12e3, 16e3];
    let start = Barrier::new(2);
    let spans = std::thread::scope(|s| {
        let handles: Vec<_> = (0..2)
            .map(|p| {
                let (dir, slots, start) = (&dirs[p], &slots[p], &start);
                s.spawn(move || {
                    let pool = pool_on_slots(dir, 1, slots);
                    let c = (2 + p) as f64 * 0.5e-15;
                    let decks: Vec<Deck> =
                        rs.iter().map(|r| rc_deck(setup, &format!("rc pool {p} r {r}"), *r, c)).collect();
                    start.wait();
                    let (res, counts) = pool.run(&decks).unwrap();
                    assert_eq!((counts.run, counts.cached), (4, 0));
                    for (r, x) in rs.iter().zip(&res) {
                        assert_rc(&format!("pool {p}, R {r:.0} ohm, C {:.2} fF", c * 1e15), x["d_0"], *r, c);
                    }
                    pool.take_spans()
                })
            })
            .collect();
        let mut out = handles.into_iter().map(|h| h.join().unwrap());
        [out.next().unwrap(), out.next().unwrap()]
    });
    for d in dirs {
        std::fs::remove_dir_all(d).unwrap();
    }
    spans
}

/// Two pools of one job on one slot file take turns: no run of one overlaps a run of the other.
/// On two slot files, as a control, they do overlap.
#[test]
fn two_pools_contend_for_one_slot() {
    let started = Instant::now();
    let setup = kit_setup();

    let [a, b] = two_pools_at_once(&setup, "one-slot", true);
    assert_eq!((a.len(), b.len()), (4, 4));
    let crossed: Vec<_> =
        a.iter().flat_map(|x| b.iter().filter(move |y| overlap(x, y)).map(move |y| (&x.deck, &y.deck))).collect();
    assert!(crossed.is_empty(), "runs of two pools overlapped on one slot: {crossed:?}");
    let first = a.iter().chain(&b).map(|s| s.start).min().unwrap();
    let last = a.iter().chain(&b).map(|s| s.end).max().unwrap();
    let busy: Duration = a.iter().chain(&b).map(|s| s.end - s.start).sum();
    eprintln!("one slot: 8 runs, {:.3} s of ngspice in {:.3} s", busy.as_secs_f64(), (last - first).as_secs_f64());

    let [a, b] = two_pools_at_once(&setup, "two-slots", false);
    assert!(
        a.iter().any(|x| b.iter().any(|y| overlap(x, y))),
        "the pools never ran side by side on two slots, so the contention above shows nothing"
    );
    eprintln!("two_pools_contend_for_one_slot: {:.2} s", started.elapsed().as_secs_f64());
}

/// A pool of two jobs runs two decks at a time: its runs overlap, on slot files 0 and 1.
#[test]
fn two_jobs_run_side_by_side() {
    let setup = kit_setup();
    let dir = work("two-jobs");
    let slots = dir.join("slots");
    let pool = pool_on_slots(&dir, 2, &slots);
    let rs = [4e3, 6e3, 8e3, 10e3, 12e3, 14e3];
    let decks: Vec<Deck> = rs.iter().map(|r| rc_deck(&setup, &format!("rc r {r}"), *r, 1e-15)).collect();
    let (res, _) = pool.run(&decks).unwrap();
    for (r, x) in rs.iter().zip(&res) {
        assert_rc(&format!("two jobs, R {r:.0} ohm"), x["d_0"], *r, 1e-15);
    }
    let spans = pool.take_spans();
    assert_eq!(spans.len(), 6);
    assert!(spans.iter().enumerate().any(|(i, x)| spans[i + 1..].iter().any(|y| overlap(x, y))), "no two runs overlapped");
    for k in 0..2 {
        assert!(slots.join(format!("slot{k}.lock")).is_file(), "no slot file {k}");
    }
    assert!(!slots.join("slot2.lock").exists(), "a pool of two jobs used a third slot");
    drop(pool);
    std::fs::remove_dir_all(&dir).unwrap();
}

fn hold_slot(slots: &Path, k: usize) -> std::fs::File {
    std::fs::create_dir_all(slots).unwrap();
    let f = std::fs::File::options().create(true).truncate(false).write(true).open(slots.join(format!("slot{k}.lock"))).unwrap();
    f.lock().unwrap();
    f
}

/// A slot held elsewhere (here by this test, as by another process) makes a pool of one slot
/// wait: its one deck takes at least as long as the slot is held.
#[test]
fn a_held_slot_makes_the_pool_wait() {
    const HOLD: Duration = Duration::from_millis(1500);
    let setup = kit_setup();
    let dir = work("slots-held");
    let slots = dir.join("slots");
    let pool = pool_on_slots(&dir, 1, &slots);
    let d = rc_deck(&setup, "rc behind a held slot", 10e3, 1e-15);
    let f = hold_slot(&slots, 0);
    let took = std::thread::scope(|s| {
        let h = s.spawn(|| {
            let t = Instant::now();
            let (res, counts) = pool.run(std::slice::from_ref(&d)).unwrap();
            assert_eq!(counts.run, 1);
            assert_rc("behind a held slot", res[0]["d_0"], 10e3, 1e-15);
            t.elapsed()
        });
        std::thread::sleep(HOLD);
        f.unlock().unwrap();
        h.join().unwrap()
    });
    eprintln!("a_held_slot_makes_the_pool_wait: slot held {:.2} s, the pool's run took {:.2} s", HOLD.as_secs_f64(), took.as_secs_f64());
    // the thread starts a few ms after the lock is taken
    assert!(took >= HOLD - Duration::from_millis(100), "the pool ran while its slot was held");
    drop(pool);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A pool of two jobs whose slot 0 is held runs at once on slot 1.
#[test]
fn a_pool_takes_a_free_slot_past_a_held_one() {
    const HOLD: Duration = Duration::from_secs(5);
    let setup = kit_setup();
    let dir = work("slots-free");
    let slots = dir.join("slots");
    let pool = pool_on_slots(&dir, 2, &slots);
    let d = rc_deck(&setup, "rc past a held slot", 10e3, 1e-15);
    let f = hold_slot(&slots, 0);
    let took = std::thread::scope(|s| {
        let h = s.spawn(|| {
            let t = Instant::now();
            let (res, _) = pool.run(std::slice::from_ref(&d)).unwrap();
            assert_rc("past a held slot", res[0]["d_0"], 10e3, 1e-15);
            t.elapsed()
        });
        // released after HOLD at the latest, so that a wrong pool ends too
        let t = Instant::now();
        while !h.is_finished() && t.elapsed() < HOLD {
            std::thread::sleep(Duration::from_millis(10));
        }
        f.unlock().unwrap();
        h.join().unwrap()
    });
    eprintln!("a_pool_takes_a_free_slot_past_a_held_one: {:.2} s with slot 0 held", took.as_secs_f64());
    assert!(took < HOLD, "the pool waited for the held slot with another free");
    drop(pool);
    std::fs::remove_dir_all(&dir).unwrap();
}

fn run_folders(pool: &Pool) -> Vec<PathBuf> {
    match std::fs::read_dir(&pool.runs) {
        Ok(entries) => entries.map(|e| e.unwrap().path()).collect(),
        Err(_) => Vec::new(),
    }
}

/// A run that ends well leaves no folder, and the pool's own folder goes with the pool.
#[test]
fn good_runs_leave_no_run_folder() {
    let setup = kit_setup();
    let dir = work("runs-good");
    let pool = pool_on_slots(&dir, 2, &dir.join("slots"));
    let decks: Vec<Deck> = (1..=3).map(|k| rc_deck(&setup, &format!("rc {k}"), k as f64 * 3e3, 1e-15)).collect();
    pool.run(&decks).unwrap();
    assert_eq!(run_folders(&pool), Vec::<PathBuf>::new());
    let runs = pool.runs.clone();
    drop(pool);
    assert!(!runs.exists(), "{} outlived its pool", runs.display());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A failed run's folder is kept, named in the error, beside no folder of the good run before it,
/// and the pool's folder outlives the pool.
#[test]
fn a_failed_run_keeps_its_folder() {
    let setup = kit_setup();
    let dir = work("runs-failed");
    let pool = pool_on_slots(&dir, 1, &dir.join("slots"));
    let good = rc_deck(&setup, "rc", 10e3, 1e-15);
    let mut bad = rc_deck(&setup, "rc missing t_0", 20e3, 1e-15);
    bad.expect.push(Expect::Key("t_0".into()));
    let err = format!("{:#}", pool.run(&[good, bad]).unwrap_err());
    eprintln!("failed run: {err}");

    let kept = run_folders(&pool);
    assert_eq!(kept.len(), 1, "one run folder kept: {kept:?}");
    assert!(kept[0].join("deck.sp").is_file() && kept[0].join("ngspice.log").is_file());
    assert!(err.contains(&kept[0].display().to_string()), "the error names {}: {err}", kept[0].display());
    let runs = pool.runs.clone();
    drop(pool);
    assert!(runs.join(kept[0].file_name().unwrap()).is_dir(), "the failed run's folder went with the pool");
    std::fs::remove_dir_all(&dir).unwrap();
}

/// Every deck passed counts in the progress: planned when its batch arrives, done when it is run
/// or found in the cache, hits apart. The pool lists the keys of every deck passed, in order.
#[test]
fn progress_and_keys_of_hits_and_runs() {
    let setup = kit_setup();
    let dir = work("progress");
    let pool = pool_on_slots(&dir, 2, &dir.join("slots"));
    let progress = Progress::with_target(1, indicatif::ProgressDrawTarget::hidden());
    pool.set_progress(Some(&progress));
    progress.cell_started("rc");
    let a = rc_deck(&setup, "rc a", 3e3, 1e-15);
    let b = rc_deck(&setup, "rc b", 6e3, 1e-15);
    let (key_a, key_b) = (pool.cache.key(&a).unwrap(), pool.cache.key(&b).unwrap());
    assert_ne!(key_a, key_b);

    pool.run(std::slice::from_ref(&a)).unwrap();
    let t = progress.tally();
    assert_eq!((t.decks_planned, t.decks_done, t.hits), (1, 1, 0));

    let (_, counts) = pool.run(&[b.clone(), a.clone()]).unwrap();
    assert_eq!((counts.run, counts.cached), (1, 1));
    let t = progress.tally();
    assert_eq!((t.decks_planned, t.decks_done, t.hits), (3, 3, 1));
    assert_eq!(pool.take_keys(), vec![key_a.clone(), key_b.clone(), key_a.clone()]);
    assert_eq!(pool.take_keys(), Vec::<String>::new(), "taken keys are gone");

    // a failing batch: its keys are listed, its planned decks are not all done
    let mut bad = rc_deck(&setup, "rc missing t_0", 9e3, 1e-15);
    bad.expect.push(Expect::Key("t_0".into()));
    let key_bad = pool.cache.key(&bad).unwrap();
    assert!(pool.run(&[b, bad]).is_err());
    let t = progress.tally();
    assert_eq!((t.decks_planned, t.decks_done, t.hits), (5, 4, 2));
    assert_eq!(pool.take_keys(), vec![key_b, key_bad]);

    progress.finish();
    assert_eq!(progress.tally().cells_done, 1);
    pool.set_progress(None);
    drop(pool);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn a_replaying_pool_answers_hits_and_fails_on_a_miss() {
    let setup = kit_setup();
    let dir = work("replay");
    let filed = rc_deck(&setup, "rc filed", 3e3, 1e-15);
    let unfiled = rc_deck(&setup, "rc unfiled", 5e3, 1e-15);
    let pool = pool_on_slots(&dir, 1, &dir.join("slots"));
    let (first, _) = pool.run(std::slice::from_ref(&filed)).unwrap();
    drop(pool);

    // the filed deck comes back whole, the unfiled one fails by name and is not run
    let replay = pool_on_slots(&dir, 1, &dir.join("slots")).replaying();
    let (again, counts) = replay.run(std::slice::from_ref(&filed)).unwrap();
    assert_eq!((counts.run, counts.cached), (0, 1));
    assert_eq!(again[0].get("d_0"), first[0].get("d_0"));
    let e = format!("{:#}", replay.run(&[filed.clone(), unfiled.clone()]).unwrap_err());
    assert!(e.contains("rc unfiled") && e.contains("not in the cache"), "{e}");
    assert!(replay.cache.get(&replay.cache.key(&unfiled).unwrap()).unwrap().is_none());
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A deck's wave file is filed with its results and read back from the cache, by a replaying
/// pool too; a wave the deck does not write fails the run and files nothing.
#[test]
fn waves_are_filed_with_the_results() {
    let dir = work("waves");
    let setup = kit_setup();
    let with_wave = |name: &str, written: &str, declared: &str| {
        let mut d = rc_deck(&setup, name, 1e3, 1e-15);
        d.text = d.text.replace(".endc", &format!("wrdata {written} v(b)\n.endc"));
        d.waves = vec![declared.to_string()];
        d
    };

    // written and declared
    let good = with_wave("wave", "wave_0.txt", "wave_0.txt");
    let pool = Pool::new(&dir, 1).unwrap();
    pool.run(std::slice::from_ref(&good)).unwrap();
    let text = pool.wave(&good, "wave_0.txt").unwrap();
    assert!(text.lines().count() > 10, "{text}");
    assert!(pool.wave(&good, "wave_1.txt").unwrap_err().to_string().contains("writes no wave_1.txt"));
    let replay = Pool::new(&dir, 1).unwrap().replaying();
    replay.run(std::slice::from_ref(&good)).unwrap();
    assert_eq!(replay.wave(&good, "wave_0.txt").unwrap(), text);
    drop((pool, replay));

    // declared, not written
    let other = work("waves-missing");
    let pool = Pool::new(&other, 1).unwrap();
    let bad = with_wave("no wave", "wave_0.txt", "wave_1.txt");
    let e = pool.run(std::slice::from_ref(&bad)).unwrap_err();
    assert!(format!("{e:#}").contains("no wave_1.txt"), "{e:#}");
    assert!(cache_is_empty(&pool));
    drop(pool);
    std::fs::remove_dir_all(&dir).unwrap();
    std::fs::remove_dir_all(&other).unwrap();
}
