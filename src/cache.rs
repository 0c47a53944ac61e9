// ------------------------------------------------------------------
// cache.rs: measured results keyed by the expanded deck
// ------------------------------------------------------------------

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub type Measures = BTreeMap<String, f64>;

#[derive(Debug, Clone)]
pub struct Cache {
    pub folder: PathBuf,
}

// Deck expansion
// Every file that a deck includes is written in place, except the kit's own
// model files, which are named by path (and section) only.
pub fn expand(deck: &str, kit_root: &Path, depth: usize) -> Result<String> {
    anyhow::ensure!(depth < 16, "includes nest more than 16 deep");
    let mut text = String::new();
    for line in deck.lines() {
        match include_target(line) {
            Some(path) if !Path::new(&path).starts_with(kit_root) => {
                let inner = std::fs::read_to_string(&path).with_context(|| format!("deck includes {path}, which cannot be read"))?;
                text += &format!("* begin {}\n", Path::new(&path).file_name().and_then(|name| name.to_str()).unwrap_or(""));
                text += &expand(&inner, kit_root, depth + 1)?;
                text += "* end\n";
            }
            _ => {
                text += line;
                text.push('\n');
            }
        }
    }
    Ok(text)
}

fn include_target(line: &str) -> Option<String> {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    let rest = ["include ", "inc ", "lib "].iter().find_map(|word| lower.strip_prefix('.')?.strip_prefix(word).map(|_| &trimmed[word.len() + 1..]))?;
    let rest = rest.trim();
    let path = if let Some(quoted) = rest.strip_prefix('"') {
        quoted.split('"').next()?.to_string()
    } else if let Some(quoted) = rest.strip_prefix('\'') {
        quoted.split('\'').next()?.to_string()
    } else {
        rest.split_whitespace().next()?.to_string()
    };
    Some(path)
}

pub fn key(expanded: &str, spiceinit: &str, version: &str) -> String {
    let mut hasher = Sha256::new();
    for part in [expanded, "\n* spiceinit\n", spiceinit, "\n* ngspice\n", version] {
        hasher.update(part.as_bytes());
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

impl Cache {
    pub fn new(folder: PathBuf) -> Cache {
        Cache { folder }
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(format!("{key}.json"))
    }

    // A garbled entry is treated as absent, so the deck is simulated again.
    pub fn get(&self, key: &str) -> Option<Measures> {
        let text = std::fs::read_to_string(self.path(key)).ok()?;
        let measures: Measures = serde_json::from_str(&text).ok()?;
        measures.values().all(|value| value.is_finite()).then_some(measures)
    }

    pub fn put(&self, key: &str, measures: &Measures) -> Result<()> {
        std::fs::create_dir_all(&self.folder)?;
        let temporary = self.folder.join(format!("{key}.json.{}", std::process::id()));
        std::fs::write(&temporary, serde_json::to_string(measures)?)?;
        std::fs::rename(&temporary, self.path(key))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("anvil-cache-test-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn include_is_expanded_and_kit_is_not() {
        let folder = scratch("expand");
        std::fs::write(folder.join("inner.spice"), "R1 a b 1k\n").unwrap();
        let deck = format!(".include \"{}\"\n.lib /kit/models.spice tt\nV1 a 0 1\n", folder.join("inner.spice").display());
        let expanded = expand(&deck, Path::new("/kit"), 0).unwrap();
        assert!(expanded.contains("R1 a b 1k"));
        assert!(expanded.contains(".lib /kit/models.spice tt"));
        std::fs::write(folder.join("inner.spice"), "R1 a b 2k\n").unwrap();
        let changed = expand(&deck, Path::new("/kit"), 0).unwrap();
        assert_ne!(key(&expanded, "", ""), key(&changed, "", ""));
    }

    #[test]
    fn missing_include_fails() {
        assert!(expand(".include /nonexistent/file.spice\n", Path::new("/kit"), 0).is_err());
    }

    #[test]
    fn key_covers_settings_and_version() {
        let base = key("deck", "set ngbehavior=hsa", "ngspice-45");
        assert_ne!(base, key("deck", "set ngbehavior=hs", "ngspice-45"));
        assert_ne!(base, key("deck", "set ngbehavior=hsa", "ngspice-44"));
        assert_eq!(base.len(), 64);
    }

    #[test]
    fn garbled_entry_is_absent() {
        let cache = Cache::new(scratch("garbled"));
        let mut measures = Measures::new();
        measures.insert("a".into(), 1.5);
        cache.put("k1", &measures).unwrap();
        assert_eq!(cache.get("k1"), Some(measures));
        std::fs::write(cache.folder.join("k2.json"), "{\"a\": ").unwrap();
        assert_eq!(cache.get("k2"), None);
        assert_eq!(cache.get("k3"), None);
    }
}
