use std::fs::File;
use std::io::{BufRead, BufReader, Lines};
use std::os::unix::process::CommandExt;
use std::path::Path;
use std::process::{Child, ChildStderr, Command, Stdio};

mod common;
use common::{root, work};

/// `ledger-farad --jobs 1 lib` of one cell in `project`, with its slot folder in `tmp`.
fn start(project: &Path, tmp: &Path) -> Child {
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_ledger-farad"));
    cmd.args(["--jobs", "1", "lib", "--cells", "INVx1", "--flavour", "R"])
        .current_dir(project)
        .env("TMPDIR", tmp)
        .env_remove("SIGNOFF_DIR")
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(Stdio::piped());

    // restore the default action: a test started in the background inherits SIGINT ignored
    unsafe {
        cmd.pre_exec(|| {
            libc::signal(libc::SIGINT, libc::SIG_DFL);
            Ok(())
        });
    }
    cmd.spawn().expect("starting ledger-farad")
}

/// Lines of stderr up to the wait for a slot, which the held slot makes certain.
fn until_waiting(lines: &mut Lines<BufReader<ChildStderr>>) -> Vec<String> {
    let mut seen = Vec::new();
    for line in lines.by_ref() {
        let line = line.unwrap();
        let waiting = line.contains("ngspice slot") && line.contains("waiting for slot");
        seen.push(line);
        if waiting {
            return seen;
        }
    }
    panic!("ledger-farad ended without waiting for a slot:\n{}", seen.join("\n"));
}

/// SIGINT, then the status and the rest of stderr.
fn interrupt(mut child: Child, mut lines: Lines<BufReader<ChildStderr>>) -> (Option<i32>, Vec<String>) {
    let sent = Command::new("kill").args(["-INT", &child.id().to_string()]).status().unwrap();
    assert!(sent.success(), "kill -INT failed");
    let rest: Vec<String> = lines.by_ref().map(|l| l.unwrap()).collect();
    (child.wait().unwrap().code(), rest)
}

fn run_folders_of(runs: &Path, pid: u32) -> usize {
    let prefix = format!("{pid}-");
    let Ok(entries) = std::fs::read_dir(runs) else { return 0 };
    entries.filter(|e| e.as_ref().unwrap().file_name().to_string_lossy().starts_with(&prefix)).count()
}

/// An interrupted run says so and exits with 130; the next run clears its run folder and says so.
/// The one slot is held by the test throughout, so both runs wait before their first ngspice run.
#[test]
fn an_interrupted_run_says_so_and_the_next_clears_its_folders() {
    let dir = work("interrupt");
    let (project, tmp) = (dir.join("project"), dir.join("tmp"));
    std::fs::create_dir_all(project.join("decks")).unwrap();
    std::fs::copy(root().join("cells.toml"), project.join("cells.toml")).unwrap();
    for entry in std::fs::read_dir(root().join("decks")).unwrap() {
        let from = entry.unwrap().path();
        std::fs::copy(&from, project.join("decks").join(from.file_name().unwrap())).unwrap();
    }

    // the slot held and named by the test
    let slots = tmp.join("ledger-farad-slots");
    std::fs::create_dir_all(&slots).unwrap();
    let slot = slots.join("slot0.lock");
    let held = File::options().create(true).truncate(false).write(true).open(&slot).unwrap();
    held.lock().unwrap();
    let here = std::env::current_dir().unwrap();
    std::fs::write(&slot, format!("pid {}\nproject {}\n", std::process::id(), here.display())).unwrap();
    let wait = format!(
        "ledger-farad: the one ngspice slot in {} is taken; waiting for slot 0 (pid {}, {})",
        slots.display(),
        std::process::id(),
        here.display()
    );
    let runs = project.join("build").join("runs");
    let interrupted =
        format!("ledger-farad: interrupted by SIGINT; its run folders under {} are cleared by the next run", runs.display());

    // first run
    let mut first = start(&project, &tmp);
    let first_pid = first.id();
    let mut lines = BufReader::new(first.stderr.take().unwrap()).lines();
    let before = until_waiting(&mut lines);
    let (status, after) = interrupt(first, lines);
    eprintln!("first run:\n{}\n{}", before.join("\n"), after.join("\n"));
    assert_eq!(before, vec![wait.clone()]);
    assert_eq!(after, vec![interrupted.clone()]);
    assert_eq!(status, Some(130));
    assert_eq!(run_folders_of(&runs, first_pid), 1, "the interrupted run left no folder to clear");

    // second run
    let mut second = start(&project, &tmp);
    let second_pid = second.id();
    let mut lines = BufReader::new(second.stderr.take().unwrap()).lines();
    let before = until_waiting(&mut lines);
    let (status, after) = interrupt(second, lines);
    eprintln!("second run:\n{}\n{}", before.join("\n"), after.join("\n"));
    let cleared =
        format!("ledger-farad: cleared 1 stale run folder of ended processes under {} (pid {first_pid})", runs.display());
    assert_eq!(before, vec![cleared, wait]);
    assert_eq!(after, vec![interrupted]);
    assert_eq!(status, Some(130));
    assert_eq!(run_folders_of(&runs, first_pid), 0, "the first run's folder was not cleared");
    assert_eq!(run_folders_of(&runs, second_pid), 1);

    held.unlock().unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
}
