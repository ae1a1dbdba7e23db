use anyhow::{bail, Result};

/// One check of `ledger-farad check-methods`: what it compared, and whether it met its limit.
#[derive(Debug, Clone, PartialEq)]
pub struct Finding {
    pub check: String,
    pub detail: String,
    pub pass: bool,
}

/// The key of a check's own row in signoff/pending: `methods:` and its name, words joined by `/`.
pub fn pending_key(check: &str) -> String {
    format!("methods:{}", check.split_whitespace().collect::<Vec<_>>().join("/"))
}

/// The keys of signoff/pending's rows that stand for single checks of `check-methods`: those
/// under `methods:` whose key holds a `/`.
pub fn listed_checks(pending: &str) -> Vec<String> {
    pending
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .filter_map(|l| l.split_whitespace().next())
        .filter(|k| k.starts_with("methods:") && k.contains('/'))
        .map(String::from)
        .collect()
}

/// The misses that fail the run: every miss not listed in signoff/pending. A listed row whose
/// check passes, or that names no check, is an error: it must go.
pub fn unlisted_misses<'a>(findings: &'a [Finding], listed: &[String]) -> Result<Vec<&'a Finding>> {
    for key in listed {
        match findings.iter().find(|f| pending_key(&f.check) == *key) {
            None => bail!("signoff/pending row {key} names no check of check-methods"),
            Some(f) if f.pass => bail!("signoff/pending row {key} stands under a check that passes; remove it"),
            Some(_) => {}
        }
    }
    Ok(findings.iter().filter(|f| !f.pass && !listed.contains(&pending_key(&f.check))).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn finding(check: &str, pass: bool) -> Finding {
        Finding { check: check.into(), detail: String::new(), pass }
    }

    #[test]
    fn pending_rows_list_misses() {
        let pending = "# comment\nmethods:ac  not built\nmethods:quasi-static/X/A/B=1/fall  2.46 %\nother:row  x\n";
        let listed = listed_checks(pending);
        assert_eq!(listed, ["methods:quasi-static/X/A/B=1/fall"]);
        let listed_miss = finding("quasi-static X A B=1 fall", false);
        let other_miss = finding("quasi-static X A B=1 rise", false);
        let pass = finding("miller above zero BUF A -", true);

        let all = [listed_miss.clone(), pass.clone()];
        assert!(unlisted_misses(&all, &listed).unwrap().is_empty());
        let all = [listed_miss.clone(), other_miss.clone(), pass.clone()];
        assert_eq!(unlisted_misses(&all, &listed).unwrap(), [&other_miss]);
        assert_eq!(unlisted_misses(&all, &[]).unwrap(), [&listed_miss, &other_miss]);

        // a listed row over a pass, or over no check, must go
        let healed = [finding("quasi-static X A B=1 fall", true)];
        assert!(unlisted_misses(&healed, &listed).unwrap_err().to_string().contains("remove it"));
        assert!(unlisted_misses(&[pass], &listed).unwrap_err().to_string().contains("names no check"));
    }
}
