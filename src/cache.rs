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

pub fn include_target(line: &str) -> Option<String> {
    include_parts(line).map(|(path, _)| path)
}

// The path of an include or lib line, and the words after it
fn include_parts(line: &str) -> Option<(String, Vec<String>)> {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    let rest = ["include ", "inc ", "lib "].iter().find_map(|word| lower.strip_prefix('.')?.strip_prefix(word).map(|_| &trimmed[word.len() + 1..]))?;
    let rest = rest.trim();
    let (path, after) = if let Some(quoted) = rest.strip_prefix('"') {
        let end = quoted.find('"')?;
        (&quoted[..end], &quoted[end + 1..])
    } else if let Some(quoted) = rest.strip_prefix('\'') {
        let end = quoted.find('\'')?;
        (&quoted[..end], &quoted[end + 1..])
    } else {
        let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
        (&rest[..end], &rest[end..])
    };
    if path.is_empty() {
        return None;
    }
    Some((path.to_string(), after.split_whitespace().map(str::to_string).collect()))
}

// ------------------------------------------------------------------
// Canonical form
// ------------------------------------------------------------------

// The key is taken over what ngspice reads, not over how it was written:
// comments and blank lines are dropped, a kit `.lib FILE SECTION` is written
// out as the lines of that section with absolute include paths, and a
// `.param` line of several assignments becomes one line each. A header that
// signoff writes with the section inlined therefore keys like the
// characteriser's own `.lib` header, and a bench that renders the same deck
// reuses the characteriser's run.
pub fn canonical(expanded: &str) -> Result<String> {
    let mut text = String::new();
    canonical_lines(expanded, None, 0, &mut text)?;
    Ok(text)
}

fn canonical_lines(input: &str, base: Option<&Path>, depth: usize, text: &mut String) -> Result<()> {
    anyhow::ensure!(depth < 8, "kit libraries nest more than 8 deep");
    for raw in input.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let mut words = line.split_whitespace();
        let directive = words.next().unwrap_or("").to_ascii_lowercase();
        match directive.as_str() {
            ".lib" | ".include" | ".inc" => {
                let (target, after) = include_parts(line).with_context(|| format!("unreadable line '{line}'"))?;
                let mut path = PathBuf::from(&target);
                if path.is_relative() {
                    if let Some(base) = base {
                        path = base.join(path);
                    }
                }
                if directive == ".lib" && after.len() == 1 {
                    let library = std::fs::read_to_string(&path).with_context(|| format!("library {} cannot be read", path.display()))?;
                    let section = lib_section(&library, &after[0]).with_context(|| format!("library {} has no section {}", path.display(), after[0]))?;
                    canonical_lines(&section, path.parent(), depth + 1, text)?;
                } else {
                    *text += &format!(".include {}\n", path.display());
                }
            }
            ".param" => {
                let assignments: Vec<&str> = words.collect();
                if assignments.iter().all(|item| item.contains('=') && !item.contains('{') && !item.ends_with('=') && !item.starts_with('=')) {
                    for item in assignments {
                        let (name, value) = item.split_once('=').expect("every item holds =");
                        *text += &format!(".param {name}={}\n", plain_number(value));
                    }
                } else {
                    *text += line;
                    text.push('\n');
                }
            }
            ".temp" if line.split_whitespace().count() == 2 => {
                *text += &format!(".temp {}\n", plain_number(line.split_whitespace().nth(1).expect("two words")));
            }
            _ => {
                *text += line;
                text.push('\n');
            }
        }
    }
    Ok(())
}

// 3.0 and 3 are one value to ngspice; a word that is no plain number stays as written
fn plain_number(word: &str) -> String {
    match word.parse::<f64>() {
        Ok(value) if value.is_finite() => format!("{value}"),
        _ => word.to_string(),
    }
}

fn lib_section(library: &str, name: &str) -> Option<String> {
    let mut inside = false;
    let mut lines = String::new();
    for line in library.lines() {
        let words: Vec<String> = line.split_whitespace().map(|word| word.to_ascii_lowercase()).collect();
        if !inside && words.len() == 2 && words[0] == ".lib" && words[1] == name.to_ascii_lowercase() {
            inside = true;
        } else if inside && words.first().is_some_and(|word| word == ".endl") {
            return Some(lines);
        } else if inside {
            lines += line;
            lines.push('\n');
        }
    }
    None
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

    // A file that a run wrote, kept under its key; it is written before the
    // measures, so an entry with measures has its files.
    pub fn product(&self, key: &str, name: &str) -> PathBuf {
        self.folder.join(format!("{key}.{name}"))
    }

    pub fn put_product(&self, written: &Path, kept: &Path) -> Result<()> {
        std::fs::create_dir_all(&self.folder)?;
        let temporary = kept.with_extension(format!("part{}", std::process::id()));
        std::fs::copy(written, &temporary).with_context(|| format!("copying {}", written.display()))?;
        std::fs::rename(&temporary, kept)?;
        Ok(())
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

    fn fake_kit(name: &str) -> PathBuf {
        let folder = scratch(name);
        std::fs::create_dir_all(folder.join("models")).unwrap();
        std::fs::write(folder.join("models/fet_tt.spice"), ".model n nmos\n").unwrap();
        std::fs::write(folder.join("all.lib.spice"), "* library\n.lib tt\n.param mc=0\n\n.include models/fet_tt.spice\n.endl tt\n.lib ss\n.param mc=1\n.endl ss\n").unwrap();
        folder
    }

    // The characteriser's .lib header and signoff's inlined header read the same
    #[test]
    fn inlined_section_keys_like_lib_line() {
        let kit = fake_kit("canonical");
        let own = format!("* deck\n* models for corner typ\n.lib \"{}\" tt\n.option seed=1 reltol=1e-4\n.temp 25\n.param vdd=3.3 vccd=1.8\nR1 a 0 1k\n", kit.join("all.lib.spice").display());
        let inlined = format!("* deck\n* typ\n.param mc=0\n.include {}\n.option seed=1 reltol=1e-4\n.temp 25\n.param vdd=3.3\n.param vccd=1.8\n\nR1 a 0 1k\n", kit.join("models/fet_tt.spice").display());
        assert_eq!(canonical(&own).unwrap(), canonical(&inlined).unwrap());
        assert!(canonical(&own).unwrap().contains(".param mc=0\n"));
        let slow = own.replace("\" tt", "\" ss");
        assert_ne!(canonical(&own).unwrap(), canonical(&slow).unwrap());
        let warmer = inlined.replace(".temp 25", ".temp 26");
        assert_ne!(canonical(&own).unwrap(), canonical(&warmer).unwrap());
    }

    #[test]
    fn missing_section_or_library_fails() {
        let kit = fake_kit("nosection");
        assert!(canonical(&format!(".lib \"{}\" ff\n", kit.join("all.lib.spice").display())).is_err());
        assert!(canonical(".lib /nonexistent/models.lib tt\n").is_err());
    }

    #[test]
    fn param_with_expression_stays_whole() {
        assert_eq!(canonical(".param a={b * 2} c=1\n").unwrap(), ".param a={b * 2} c=1\n");
        assert_eq!(canonical(".PARAM a=1 c=2\n").unwrap(), ".param a=1\n.param c=2\n");
        assert_eq!(canonical(".param vdd=3.0 w=1u\n.temp 100.0\n").unwrap(), ".param vdd=3\n.param w=1u\n.temp 100\n");
        assert_ne!(canonical(".param vdd=3.0\n").unwrap(), canonical(".param vdd=3.01\n").unwrap());
    }
}
