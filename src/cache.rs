use crate::deck::Deck;
use crate::measure::{parse_results, Results};
use anyhow::{Context, Result};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// Entries filed so far by this process, to give each temporary folder a name of its own.
static FILED: AtomicUsize = AtomicUsize::new(0);

/// Results of ngspice runs, one folder a deck, keyed by the blake3 of the deck text and
/// .spiceinit with every named file's path replaced by the blake3 of its bytes, and the ngspice
/// version. An entry is written whole to a temporary folder and renamed into place; a failed run
/// is never filed.
pub struct Cache {
    pub dir: PathBuf,
    version: String,
    /// Hash of each file's bytes, remembered with the length and modification time it had, so
    /// that a file rewritten in place is hashed again.
    file_hashes: Mutex<HashMap<PathBuf, (u64, std::time::SystemTime, String)>>,
}

impl Cache {
    pub fn new(dir: &Path, ngspice_version: &str) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        Ok(Cache { dir: dir.to_path_buf(), version: ngspice_version.to_string(), file_hashes: Mutex::new(HashMap::new()) })
    }

    fn file_hash(&self, p: &Path) -> Result<String> {
        let meta = std::fs::metadata(p).with_context(|| format!("reading {} for the cache key", p.display()))?;
        let stamp = (meta.len(), meta.modified().with_context(|| format!("modification time of {}", p.display()))?);
        if let Some((len, time, h)) = self.file_hashes.lock().expect("hash table lock").get(p) {
            if (*len, *time) == stamp {
                return Ok(h.clone());
            }
        }
        let bytes = std::fs::read(p).with_context(|| format!("reading {} for the cache key", p.display()))?;
        let h = blake3::hash(&bytes).to_hex().to_string();
        self.file_hashes.lock().expect("hash table lock").insert(p.to_path_buf(), (stamp.0, stamp.1, h.clone()));
        Ok(h)
    }

    pub fn key(&self, deck: &Deck) -> Result<String> {
        let mut text = deck.text.clone();
        let mut init = deck.spiceinit.clone();
        // longest paths first, so that a path that is a prefix of another is not replaced inside it
        let mut files = deck.files.clone();
        files.sort_by_key(|p| std::cmp::Reverse(p.as_os_str().len()));
        for f in &files {
            let h = format!("blake3:{}", self.file_hash(f)?);
            let s = f.to_string_lossy();
            text = text.replace(s.as_ref(), &h);
            init = init.replace(s.as_ref(), &h);
        }
        let mut hasher = blake3::Hasher::new();
        hasher.update(self.version.as_bytes());
        hasher.update(b"\n--deck--\n");
        hasher.update(text.as_bytes());
        hasher.update(b"\n--spiceinit--\n");
        hasher.update(init.as_bytes());
        Ok(hasher.finalize().to_hex().to_string())
    }

    pub fn get(&self, key: &str) -> Result<Option<Results>> {
        let p = self.dir.join(key).join("results.txt");
        if !p.is_file() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&p)?;
        Ok(Some(parse_results(&text).with_context(|| format!("cache entry {}", p.display()))?))
    }

    /// A file the deck wrote beside results.txt, from the entry of `key`.
    pub fn wave(&self, key: &str, name: &str) -> Result<String> {
        let p = self.dir.join(key).join(name);
        std::fs::read_to_string(&p).with_context(|| format!("reading {} of cache entry {key}", name))
    }

    /// The entry appears whole or not at all, also when threads or processes file it at once.
    pub fn put(&self, key: &str, deck: &Deck, results_text: &str, waves: &[(String, String)]) -> Result<()> {
        let dst = self.dir.join(key);
        if dst.exists() {
            return Ok(());
        }
        let filed = FILED.fetch_add(1, Ordering::Relaxed);
        let tmp = self.dir.join(format!(".tmp-{}-{filed}-{key}", std::process::id()));
        if tmp.exists() {
            std::fs::remove_dir_all(&tmp)?;
        }
        std::fs::create_dir_all(&tmp)?;
        std::fs::write(tmp.join("deck.sp"), &deck.text)?;
        std::fs::write(tmp.join("results.txt"), results_text)?;
        for (name, text) in waves {
            std::fs::write(tmp.join(name), text)?;
        }
        match std::fs::rename(&tmp, &dst) {
            Ok(()) => Ok(()),
            Err(_) if dst.exists() => {
                // another thread or process filed the same entry first
                std::fs::remove_dir_all(&tmp)?;
                Ok(())
            }
            Err(e) => Err(e).with_context(|| format!("filing cache entry {}", dst.display())),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("ledger-farad-cache-{}-{name}", std::process::id()));
        if d.exists() {
            std::fs::remove_dir_all(&d).unwrap();
        }
        d
    }

    fn deck(text: &str) -> Deck {
        Deck { name: "rc".into(), text: text.into(), spiceinit: String::new(), files: vec![], expect: vec![], waves: vec![] }
    }

    #[test]
    fn same_entry_filed_by_threads_at_once() {
        let dir = scratch("same-entry");
        let cache = Cache::new(&dir, "ngspice-45").unwrap();
        let threads = 8;
        for n in 0..100 {
            let d = deck(&format!("deck {n}"));
            let key = cache.key(&d).unwrap();
            let text = format!("d_0 = {n}\n");
            let start = std::sync::Barrier::new(threads);
            let failures: Vec<String> = std::thread::scope(|s| {
                let handles: Vec<_> = (0..threads)
                    .map(|_| s.spawn(|| {
                        start.wait();
                        cache.put(&key, &d, &text, &[])
                    }))
                    .collect();
                handles.into_iter().filter_map(|h| h.join().unwrap().err()).map(|e| format!("{e:#}")).collect()
            });
            assert!(failures.is_empty(), "entry {n}: {failures:?}");
            assert_eq!(cache.get(&key).unwrap().unwrap()["d_0"], n as f64);
        }
        let left: Vec<_> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).filter(|n| n.to_string_lossy().starts_with(".tmp")).collect();
        assert!(left.is_empty(), "temporary folders left: {left:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
