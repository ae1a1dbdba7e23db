use anyhow::{Context, Result};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicI32, AtomicPtr, Ordering};

/// What the signal handler writes, made in advance: a handler may not allocate.
struct Notice {
    runs: Option<PathBuf>,
    interrupt: Box<[u8]>,
    terminate: Box<[u8]>,
}

static NOTICE: AtomicPtr<Notice> = AtomicPtr::new(std::ptr::null_mut());
static ENDING: AtomicBool = AtomicBool::new(false);

/// Process ids of the ngspice runs under way, for the signal handler to pass the signal on.
static RUNNING: [AtomicI32; 64] = [const { AtomicI32::new(0) }; 64];

/// An ngspice run listed in `RUNNING` until dropped; past 64 runs at once a run is not listed.
pub struct Running(Option<usize>);

impl Running {
    pub fn enter(pid: u32) -> Running {
        let pid = pid as i32;
        let k = RUNNING.iter().position(|e| e.compare_exchange(0, pid, Ordering::SeqCst, Ordering::SeqCst).is_ok());
        Running(k)
    }
}

impl Drop for Running {
    fn drop(&mut self) {
        if let Some(k) = self.0 {
            RUNNING[k].store(0, Ordering::SeqCst);
        }
    }
}

fn interrupted_line(signal: &str, runs: Option<&Path>) -> String {
    match runs {
        Some(r) => format!(
            "ledger-farad: interrupted by {signal}; its run folders under {} are cleared by the next run",
            r.display()
        ),
        None => format!("ledger-farad: interrupted by {signal}"),
    }
}

fn set_notice(runs: Option<&Path>) {
    // a new line first, so that the notice does not run on after a progress bar or ^C
    let start = if std::io::stderr().is_terminal() { "\n" } else { "" };
    let text = |signal: &str| format!("{start}{}\n", interrupted_line(signal, runs)).into_bytes().into_boxed_slice();
    let notice = Notice { runs: runs.map(Path::to_path_buf), interrupt: text("SIGINT"), terminate: text("SIGTERM") };

    // the notice replaced is leaked: a handler running now may be reading it
    NOTICE.store(Box::into_raw(Box::new(notice)), Ordering::SeqCst);
}

pub fn name_runs_in_notice(runs: &Path) {
    let current = NOTICE.load(Ordering::SeqCst);
    if current.is_null() || unsafe { (*current).runs.as_deref() } != Some(runs) {
        set_notice(Some(runs));
    }
}

/// SIGINT and SIGTERM end the process at once with status 128 + the signal's number: the
/// signal goes on to every ngspice run under way and a line goes to stderr, naming the run
/// folders that the next run clears. A signal ignored when the process started stays ignored.
pub fn exit_on_signals() -> Result<()> {
    if NOTICE.load(Ordering::SeqCst).is_null() {
        set_notice(None);
    }
    for signal in [libc::SIGINT, libc::SIGTERM] {
        unsafe {
            let mut old: libc::sigaction = std::mem::zeroed();
            if libc::sigaction(signal, std::ptr::null(), &mut old) != 0 {
                return Err(std::io::Error::last_os_error()).context("reading a signal's action");
            }
            if old.sa_sigaction == libc::SIG_IGN {
                continue;
            }
            let mut action: libc::sigaction = std::mem::zeroed();
            action.sa_sigaction = on_signal as extern "C" fn(libc::c_int) as libc::sighandler_t;
            libc::sigemptyset(&mut action.sa_mask);
            libc::sigaddset(&mut action.sa_mask, libc::SIGINT);
            libc::sigaddset(&mut action.sa_mask, libc::SIGTERM);
            if libc::sigaction(signal, &action, std::ptr::null_mut()) != 0 {
                return Err(std::io::Error::last_os_error()).context("setting a signal's action");
            }
        }
    }
    Ok(())
}

/// Async-signal-safe only: atomics, kill(2), write(2) and _exit(2).
extern "C" fn on_signal(signal: libc::c_int) {
    // a second signal on another thread leaves the ending to the first
    if ENDING.swap(true, Ordering::SeqCst) {
        return;
    }
    for entry in &RUNNING {
        let pid = entry.load(Ordering::SeqCst);
        if pid > 0 {
            unsafe { libc::kill(pid, signal) };
        }
    }
    let notice = NOTICE.load(Ordering::SeqCst);
    if !notice.is_null() {
        let text = unsafe { if signal == libc::SIGINT { &(*notice).interrupt } else { &(*notice).terminate } };
        unsafe { libc::write(2, text.as_ptr().cast(), text.len()) };
    }
    unsafe { libc::_exit(128 + signal) };
}
