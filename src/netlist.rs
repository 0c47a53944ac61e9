// ------------------------------------------------------------------
// netlist.rs: kit netlist preparation from the edit list
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

pub const EDITS_FILE: &str = "kit/sky130_fd_io.edits.toml";
pub const PREPARED: &str = "build/netlist/sky130_fd_io.spice";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Edit {
    pub subckt: String,
    pub instance: String,
    pub set: BTreeMap<String, String>,
    pub reason: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EditFile {
    #[serde(default)]
    edit: Vec<Edit>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Applied {
    pub subckt: String,
    pub instance: String,
    pub changes: Vec<(String, String, String)>,
    pub reason: String,
}

pub fn parse_edits(text: &str) -> Result<Vec<Edit>> {
    let file: EditFile = toml::from_str(text).context("edit list")?;
    for edit in &file.edit {
        if edit.set.is_empty() {
            bail!("edit of {}/{} changes nothing", edit.subckt, edit.instance);
        }
        if edit.reason.split_whitespace().count() < 3 {
            bail!("edit of {}/{} needs a written reason", edit.subckt, edit.instance);
        }
    }
    Ok(file.edit)
}

// Logical lines
// A SPICE card with its '+' continuations, as (first line index, last line index).
fn cards(lines: &[String]) -> Vec<(usize, usize)> {
    let mut found: Vec<(usize, usize)> = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        if line.starts_with('+') {
            if let Some(last) = found.last_mut() {
                last.1 = index;
                continue;
            }
        }
        found.push((index, index));
    }
    found
}

fn first_word(line: &str) -> &str {
    line.split_whitespace().next().unwrap_or("")
}

pub fn apply(kit_text: &str, edits: &[Edit]) -> Result<(String, Vec<Applied>)> {
    let mut lines: Vec<String> = kit_text.lines().map(str::to_string).collect();
    let mut applied = Vec::new();
    for edit in edits {
        let mut matches = 0;
        let mut changes = Vec::new();
        let mut inside = false;
        for (first, last) in cards(&lines) {
            let head = first_word(&lines[first]).to_ascii_lowercase();
            if head == ".subckt" {
                let name = lines[first].split_whitespace().nth(1).unwrap_or("");
                inside = name.eq_ignore_ascii_case(&edit.subckt);
                continue;
            }
            if head == ".ends" {
                inside = false;
                continue;
            }
            if !inside || !first_word(&lines[first]).eq_ignore_ascii_case(&edit.instance) {
                continue;
            }
            matches += 1;
            for (key, value) in &edit.set {
                let mut found = false;
                for line in &mut lines[first..=last] {
                    let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                    let mut rebuilt = Vec::with_capacity(words.len());
                    for word in words {
                        match word.split_once('=') {
                            Some((name, old)) if name.eq_ignore_ascii_case(key) && !found => {
                                changes.push((key.clone(), old.to_string(), value.clone()));
                                rebuilt.push(format!("{name}={value}"));
                                found = true;
                            }
                            _ => rebuilt.push(word),
                        }
                    }
                    *line = rebuilt.join(" ");
                }
                if !found {
                    bail!("edit of {}/{}: the instance has no parameter {key}", edit.subckt, edit.instance);
                }
            }
        }
        if matches == 0 {
            bail!("edit of {}/{} matches no instance in the kit netlist", edit.subckt, edit.instance);
        }
        applied.push(Applied { subckt: edit.subckt.clone(), instance: edit.instance.clone(), changes, reason: edit.reason.clone() });
    }
    Ok((lines.join("\n") + "\n", applied))
}

pub fn describe(applied: &[Applied]) -> Vec<String> {
    applied
        .iter()
        .map(|edit| {
            let changes: Vec<String> = edit.changes.iter().map(|(key, old, new)| format!("{key} {old} -> {new}")).collect();
            format!("{}/{}: {} ({})", edit.subckt, edit.instance, changes.join(", "), edit.reason)
        })
        .collect()
}

pub fn prepare(root: &Path, kit_netlist: &Path) -> Result<Vec<Applied>> {
    let edits_path = root.join(EDITS_FILE);
    let edits = parse_edits(&std::fs::read_to_string(&edits_path).with_context(|| format!("reading {}", edits_path.display()))?)
        .with_context(|| edits_path.display().to_string())?;
    let kit_text = std::fs::read_to_string(kit_netlist).with_context(|| format!("reading {}", kit_netlist.display()))?;
    let (text, applied) = apply(&kit_text, &edits)?;
    let mut banner = String::from("* sky130_fd_io.spice: generated by anvil netlist from the kit netlist\n");
    banner += &format!("* source {}\n", kit_netlist.display());
    for line in describe(&applied) {
        banner += &format!("* edit {line}\n");
    }
    let target = root.join(PREPARED);
    std::fs::create_dir_all(target.parent().unwrap())?;
    let fresh = banner + &text;
    // Written aside and renamed, because characterisations of several
    // corners side by side prepare the same file.
    if std::fs::read_to_string(&target).ok().as_deref() != Some(fresh.as_str()) {
        let aside = target.with_extension(format!("spice.{}", std::process::id()));
        std::fs::write(&aside, fresh)?;
        std::fs::rename(&aside, &target)?;
    }
    Ok(applied)
}

// Subcircuit ports
pub fn ports(netlist_text: &str, subckt: &str) -> Result<Vec<String>> {
    let lines: Vec<String> = netlist_text.lines().map(str::to_string).collect();
    for (first, last) in cards(&lines) {
        let mut words = lines[first..=last].iter().flat_map(|line| line.trim_start_matches('+').split_whitespace());
        if !words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) {
            continue;
        }
        if words.next().is_some_and(|name| name.eq_ignore_ascii_case(subckt)) {
            return Ok(words.take_while(|word| !word.contains('=')).map(str::to_string).collect());
        }
    }
    Err(anyhow!("the netlist has no .subckt {subckt}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = "\
.SUBCKT cell_a A B
XI1 A B 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
+ mult=1 sa=0.265
.ENDS cell_a
.SUBCKT cell_b A B
XI1 A B 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
.ENDS cell_b
";

    fn edit(subckt: &str, instance: &str, set: &[(&str, &str)]) -> Edit {
        Edit {
            subckt: subckt.into(),
            instance: instance.into(),
            set: set.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect(),
            reason: "the model has no bin here".into(),
        }
    }

    #[test]
    fn edit_changes_only_its_subcircuit() {
        let (text, applied) = apply(KIT, &[edit("cell_a", "XI1", &[("w", "17.5"), ("sa", "0.3")])]).unwrap();
        assert!(text.contains("XI1 A B 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=17.5 l=0.6\n+ mult=1 sa=0.3"));
        assert!(text.contains(".SUBCKT cell_b A B\nXI1 A B 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6"));
        assert_eq!(applied[0].changes, vec![("sa".into(), "0.265".into(), "0.3".into()), ("w".into(), "5.4".into(), "17.5".into())]);
    }

    #[test]
    fn edit_matching_nothing_fails() {
        assert!(apply(KIT, &[edit("cell_c", "XI1", &[("w", "17.5")])]).is_err());
        assert!(apply(KIT, &[edit("cell_a", "XI2", &[("w", "17.5")])]).is_err());
    }

    #[test]
    fn edit_of_missing_parameter_fails() {
        assert!(apply(KIT, &[edit("cell_b", "XI1", &[("nf", "2")])]).is_err());
    }

    #[test]
    fn edit_without_reason_fails() {
        let text = "[[edit]]\nsubckt = \"cell_a\"\ninstance = \"XI1\"\nset = { w = \"17.5\" }\nreason = \"\"\n";
        assert!(parse_edits(text).is_err());
        assert!(parse_edits("[[edit]]\nsubckt = \"cell_a\"\n").is_err());
    }

    #[test]
    fn ports_across_continuations() {
        let text = ".SUBCKT top A B\n+ C D\n*.PININFO A:I\n.ENDS\n";
        assert_eq!(ports(text, "TOP").unwrap(), ["A", "B", "C", "D"]);
        assert!(ports(text, "other").is_err());
    }

    #[test]
    fn project_edit_list_applies_to_kit() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let edits = parse_edits(&std::fs::read_to_string(root.join(EDITS_FILE)).unwrap()).unwrap();
        let Ok(kit) = crate::kit::Kit::open(crate::kit::DEFAULT_KIT) else { panic!("the default kit is not installed") };
        let (_, applied) = apply(&std::fs::read_to_string(kit.io_netlist()).unwrap(), &edits).unwrap();
        assert_eq!(applied.len(), edits.len());
    }
}
