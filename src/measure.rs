use crate::deck::{Expect, ECHO_REL};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

pub type Results = BTreeMap<String, f64>;

/// Read results.txt, one `key = number` a line. A line that does not parse, a number that is
/// not finite and a key given twice are errors that name the line.
pub fn parse_results(text: &str) -> Result<Results> {
    let mut out = Results::new();
    for (n, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.is_empty() {
            bail!("results line {}: empty line", n + 1);
        }
        let (k, v) = l
            .split_once(" = ")
            .ok_or_else(|| anyhow!("results line {}: not 'key = number': '{l}'", n + 1))?;
        let k = k.trim();
        if k.is_empty() || !k.bytes().all(|c| c.is_ascii_alphanumeric() || c == b'_') {
            bail!("results line {}: bad key '{k}'", n + 1);
        }
        let v: f64 = v
            .trim()
            .parse()
            .map_err(|_| anyhow!("results line {}: '{}' is not a number (key {k})", n + 1, v.trim()))?;
        if !v.is_finite() {
            bail!("results line {}: {k} is not finite", n + 1);
        }
        if out.insert(k.to_string(), v).is_some() {
            bail!("results line {}: key {k} twice", n + 1);
        }
    }
    Ok(out)
}

/// Check results against the deck's request. Every expected key must be there, each echo must
/// equal what was asked, each last time point must reach its stop, and no other key may appear.
pub fn check(results: &Results, expect: &[Expect]) -> Result<()> {
    let mut seen = 0;
    for e in expect {
        match e {
            Expect::Key(k) => {
                results.get(k).ok_or_else(|| anyhow!("results lack {k}"))?;
            }
            Expect::Echo { key, value } => {
                let got = *results.get(key).ok_or_else(|| anyhow!("results lack echoed {key}"))?;
                let scale = value.abs().max(1e-30);
                if ((got - value) / scale).abs() > ECHO_REL {
                    bail!("echoed {key} = {got:e}, but {value:e} was asked");
                }
            }
            Expect::LastTime { key, stop } => {
                let got = *results.get(key).ok_or_else(|| anyhow!("results lack last time point {key}"))?;
                if got < stop * (1.0 - ECHO_REL) {
                    bail!("transient stopped at {got:e} s, short of the requested {stop:e} s ({key})");
                }
            }
        }
        seen += 1;
    }
    if results.len() != seen {
        let known: Vec<&str> = expect
            .iter()
            .map(|e| match e {
                Expect::Key(k) => k.as_str(),
                Expect::Echo { key, .. } | Expect::LastTime { key, .. } => key.as_str(),
            })
            .collect();
        let extra: Vec<&String> = results.keys().filter(|k| !known.contains(&k.as_str())).collect();
        bail!("results hold keys nobody asked for: {extra:?}");
    }
    Ok(())
}

/// Text that voids a run wherever it appears in the log, in lower case.
pub const FAILING: [&str; 8] = [
    "error",
    "aborted",
    "timestep too small",
    "ignored",
    "undefined parameter",
    "too few parameters",
    "too many parameters",
    "singular matrix",
];

/// The kit's model cards set four parameters that the BSIM-CMG OSDI build does not know; ngspice
/// says so once per model card and ignores them. These lines, and only these, are let through:
/// they name the kit's card parameters, not anything of ours. The test
/// `kit_model_card_lines_are_the_known_ones` loads the card alone and checks that this list is
/// exactly what it prints.
pub const KNOWN_MODEL_CARD_LINES: [&str; 4] = [
    "unrecognized parameter (version) - ignored",
    "unrecognized parameter (nseg) - ignored",
    "unrecognized parameter (coremod) - ignored",
    "unrecognized parameter (capmod) - ignored",
];

pub fn check_log(log: &str) -> Result<()> {
    for (n, line) in log.lines().enumerate() {
        let l = line.trim();
        if KNOWN_MODEL_CARD_LINES.contains(&l) {
            continue;
        }
        let low = l.to_lowercase();
        for f in FAILING {
            if low.contains(f) {
                bail!("log line {}: '{l}'", n + 1);
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_and_refuses_garble() {
        let r = parse_results("d_0 = 4.69784E-12\ncx_0 = 2.5E-16\n").unwrap();
        assert_eq!(r["d_0"], 4.69784e-12);
        assert!(parse_results("d_0 = \n").is_err());
        assert!(parse_results("d_0 = abc\n").is_err());
        assert!(parse_results("d_0 4\n").is_err());
        assert!(parse_results("d_0 = 1\nd_0 = 2\n").is_err());
        assert!(parse_results("d_0 = nan\n").is_err());
        assert!(parse_results("d_0 = 1\n\nx = 2\n").is_err());
        assert!(parse_results("d 0 = 1\n").is_err());
    }

    fn message(text: &str) -> String {
        format!("{:#}", parse_results(text).unwrap_err())
    }

    #[test]
    fn errors_name_the_line() {
        assert_eq!(message("d_0 = inf\n"), "results line 1: d_0 is not finite");
        assert_eq!(message("d_0 = 1\nd_1 = NaN\n"), "results line 2: d_1 is not finite");
        assert_eq!(message("d_0 = 1\nd_0 = 1\n"), "results line 2: key d_0 twice");
        assert_eq!(message("d_0 = 1\nd_1 = 2\nd_2 = 3\nd_1 = 2\n"), "results line 4: key d_1 twice");
        assert!(message("d_0 = 1\n\n").starts_with("results line 2: "));
        assert!(message("d_0 = 1\nd_1 2\n").starts_with("results line 2: "));
        assert!(message("d_0 = 1\nd-1 = 2\n").starts_with("results line 2: "));
        assert!(message("d_0 = 1\nd_1 = 2\nd_2 = x\n").starts_with("results line 3: "));
    }

    #[test]
    fn echo_and_last_time_limits() {
        let r = parse_results("c = 1.00001E-15\nt = 2.0E-10\nd = 1\n").unwrap();
        let ok = [
            Expect::Echo { key: "c".into(), value: 1e-15 },
            Expect::LastTime { key: "t".into(), stop: 2e-10 },
            Expect::Key("d".into()),
        ];
        check(&r, &ok).unwrap();
        // just past the echo tolerance
        let off = [
            Expect::Echo { key: "c".into(), value: 1e-15 * (1.0 - 3e-5) },
            Expect::LastTime { key: "t".into(), stop: 2e-10 },
            Expect::Key("d".into()),
        ];
        assert!(check(&r, &off).is_err());
        // a transient that stopped short
        let short = [
            Expect::Echo { key: "c".into(), value: 1e-15 },
            Expect::LastTime { key: "t".into(), stop: 2.0e-10 * (1.0 + 3e-5) },
            Expect::Key("d".into()),
        ];
        assert!(check(&r, &short).is_err());
        // a missing key, and a key nobody asked for
        assert!(check(&r, &[Expect::Key("e".into())]).is_err());
        assert!(check(&r, &ok[..2]).is_err());
    }

    #[test]
    fn kit_model_card_lines_are_the_known_ones() {
        let kit = crate::kit::Kit::from_env().unwrap();
        let dir = std::env::temp_dir().join(format!("ledger-farad-card-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let deck = format!(
            "card\n.include {}\nvdd d 0 0.7\nNM0 d d 0 0 nmos_rvt l=2e-08 nfin=2\nNM1 0 d d d pmos_rvt l=2e-08 nfin=2\n.control\nop\n.endc\n.end\n",
            kit.model("tt").unwrap().display()
        );
        std::fs::write(dir.join("deck.sp"), deck).unwrap();
        std::fs::write(dir.join(".spiceinit"), crate::deck::spiceinit(&kit.osdi().unwrap())).unwrap();
        let st = std::process::Command::new("ngspice")
            .args(["-b", "deck.sp", "-o", "log"])
            .current_dir(&dir)
            .status()
            .unwrap();
        assert!(st.success());
        let log = std::fs::read_to_string(dir.join("log")).unwrap();
        let mut seen: Vec<&str> = log.lines().map(str::trim).filter(|l| l.contains("ignored")).collect();
        seen.sort();
        seen.dedup();
        let mut known = KNOWN_MODEL_CARD_LINES.to_vec();
        known.sort();
        assert_eq!(seen, known);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn log_rules() {
        check_log("Warning: Model issue on line 99 :\nunrecognized parameter (version) - ignored\n").unwrap();
        assert!(check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-11\n").is_err());
        assert!(check_log("tran simulation(s) aborted\n").is_err());
        assert!(check_log("unrecognized parameter (nfin2) - ignored\n").is_err());
        assert!(check_log("Error: no such vector d_0\n").is_err());
        assert!(check_log("Warning: singular matrix:  check node a\n").is_err());
    }
}
