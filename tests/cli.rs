use std::process::Command;

fn run_in(dir: &std::path::Path, args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_ledger-farad"))
        .args(args)
        .current_dir(dir)
        .env("RUST_BACKTRACE", "1")
        .output()
        .expect("starting ledger-farad");
    (out.status.success(), String::from_utf8_lossy(&out.stderr).into_owned())
}

fn scratch(name: &str) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("lf-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

// errors are plain lines even with RUST_BACKTRACE set
#[test]
fn errors_are_plain_lines() {
    let garbled = scratch("garbled");
    std::fs::write(garbled.join("cells.toml"), "[[cell]]\nkind = 'INVx1'\n").unwrap();
    let good = scratch("good");
    std::fs::copy(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml"), good.join("cells.toml")).unwrap();
    let cases: [(&std::path::Path, &[&str]); 4] = [
        (&garbled, &["merge"]),
        (&good, &["lib", "--cells", ""]),
        (&good, &["lib", "--cells", "INVx1,"]),
        (&good, &["lib", "--flavour", "nokit"]),
    ];
    for (d, args) in cases {
        let (ok, err) = run_in(d, args);
        assert!(!ok, "{args:?} passed");
        assert!(!err.contains("backtrace") && !err.contains("Backtrace"), "{args:?}: {err}");
        assert!(!err.contains(" { ") && !err.contains("Simple"), "{args:?}: {err}");
        assert!(err.trim_end().lines().count() <= 2, "{args:?}: {err}");
        assert!(err.starts_with("ledger-farad: ") || err.starts_with("error: "), "{args:?}: {err}");
    }
    let _ = std::fs::remove_dir_all(&garbled);
    let _ = std::fs::remove_dir_all(&good);
}
