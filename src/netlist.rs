// ------------------------------------------------------------------
// netlist.rs: kit netlist preparation from the edit list
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

pub const EDITS_FILE: &str = "kit/sky130_fd_io.edits.toml";
pub const NETLIST_DIR: &str = "build/netlist";

// The prepared netlist of one cell
pub fn cell_netlist(root: &Path, cell: &str) -> PathBuf {
    root.join(NETLIST_DIR).join(format!("{cell}.spice"))
}

// What anvil netlist wrote for one cell, and the edits and meters inside it
#[derive(Debug, Clone)]
pub struct CellNetlist {
    pub cell: String,
    pub path: PathBuf,
    pub edits: Vec<String>,
    // The file's text as written
    pub text: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Edit {
    pub subckt: String,
    pub instance: String,
    #[serde(default)]
    pub set: BTreeMap<String, String>,
    // New first letter of the instance, to make an X call of a device model a primitive element
    #[serde(default)]
    pub element: Option<String>,
    pub reason: String,
}

// A zero-volt source placed on one net of a subcircuit, between the net and
// the listed instances, so that their current can be read
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Meter {
    pub name: String,
    pub subckt: String,
    pub net: String,
    pub instances: Vec<String>,
    pub reason: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EditFile {
    #[serde(default)]
    edit: Vec<Edit>,
    #[serde(default)]
    meter: Vec<Meter>,
}

#[derive(Debug)]
pub struct Edits {
    pub edits: Vec<Edit>,
    pub meters: Vec<Meter>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Applied {
    pub subckt: String,
    pub instance: String,
    pub changes: Vec<(String, String, String)>,
    pub reason: String,
}

pub fn parse_edits(text: &str) -> Result<Edits> {
    let file: EditFile = toml::from_str(text).context("edit list")?;
    for edit in &file.edit {
        if edit.set.is_empty() && edit.element.is_none() {
            bail!("edit of {}/{} changes nothing", edit.subckt, edit.instance);
        }
        if let Some(letter) = &edit.element {
            if letter.len() != 1 || !letter.chars().all(|c| c.is_ascii_alphabetic()) {
                bail!("edit of {}/{}: element {letter} must be one letter", edit.subckt, edit.instance);
            }
        }
        if edit.reason.split_whitespace().count() < 3 {
            bail!("edit of {}/{} needs a written reason", edit.subckt, edit.instance);
        }
    }
    for (index, meter) in file.meter.iter().enumerate() {
        if !meter.name.to_ascii_lowercase().starts_with('v') || !meter.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("meter {} must be named as a voltage source, a V and then letters, digits or _", meter.name);
        }
        if meter.instances.is_empty() {
            bail!("meter {} lists no instance", meter.name);
        }
        if meter.reason.split_whitespace().count() < 3 {
            bail!("meter {} needs a written reason", meter.name);
        }
        if file.meter[..index].iter().any(|other| other.name.eq_ignore_ascii_case(&meter.name) && other.subckt.eq_ignore_ascii_case(&meter.subckt)) {
            bail!("meter {} is named twice in {}", meter.name, meter.subckt);
        }
    }
    Ok(Edits { edits: file.edit, meters: file.meter })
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
            if let Some(letter) = &edit.element {
                let line = &mut lines[first];
                let start = line.len() - line.trim_start().len();
                changes.push(("element".to_string(), line[start..start + 1].to_string(), letter.clone()));
                line.replace_range(start..start + 1, letter);
            }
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

// Each listed instance of the subcircuit takes the meter's side of the net;
// the meter's current flows from the net into those instances.
pub fn place_meters(text: &str, meters: &[Meter]) -> Result<(String, Vec<String>)> {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let mut placed = Vec::new();
    for meter in meters {
        if let Some((index, twice)) = meter.instances.iter().enumerate().find(|(index, name)| meter.instances[..*index].iter().any(|other| other.eq_ignore_ascii_case(name))) {
            bail!("meter {}: instance {twice} appears twice in its list (entry {})", meter.name, index + 1);
        }
        let side = format!("{}_{}", meter.net, meter.name.to_ascii_lowercase());
        let mut found: Vec<&str> = Vec::new();
        let mut header = None;
        let mut inside = false;
        for (first, last) in cards(&lines) {
            let head = first_word(&lines[first]).to_ascii_lowercase();
            if head == ".subckt" {
                inside = lines[first].split_whitespace().nth(1).is_some_and(|name| name.eq_ignore_ascii_case(&meter.subckt));
                if inside {
                    header = Some(last);
                }
                continue;
            }
            if head == ".ends" {
                inside = false;
                continue;
            }
            let Some(instance) = meter.instances.iter().find(|name| first_word(&lines[first]).eq_ignore_ascii_case(name)) else { continue };
            if !inside {
                continue;
            }
            if found.contains(&instance.as_str()) {
                bail!("meter {}: instance {instance} appears twice in {}", meter.name, meter.subckt);
            }
            let mut hits = 0;
            for line in &mut lines[first..=last] {
                let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                let rebuilt: Vec<String> = words
                    .into_iter()
                    .map(|word| {
                        if word.eq_ignore_ascii_case(&meter.net) {
                            hits += 1;
                            side.clone()
                        } else {
                            word
                        }
                    })
                    .collect();
                *line = rebuilt.join(" ");
            }
            if hits != 1 {
                bail!("meter {}: instance {instance} of {} has {hits} nodes named {}, not one", meter.name, meter.subckt, meter.net);
            }
            found.push(instance.as_str());
        }
        let header = header.ok_or_else(|| anyhow!("meter {}: the netlist has no .subckt {}", meter.name, meter.subckt))?;
        if let Some(missing) = meter.instances.iter().find(|name| !found.contains(&name.as_str())) {
            bail!("meter {}: {} has no instance {missing}", meter.name, meter.subckt);
        }
        lines.insert(header + 1, format!("{} {} {side} dc 0", meter.name, meter.net));
        placed.push(format!("{}/{}: {} on {} to {} ({})", meter.subckt, meter.name, meter.net, found.len(), found.join(" "), meter.reason));
    }
    Ok((lines.join("\n") + "\n", placed))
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

// Subcircuits and what they instantiate
// Each .subckt as (name, first line, last line) and the subcircuits that its
// X instances name, as the last word of the card that is no parameter.
struct Subckt {
    name: String,
    first: usize,
    last: usize,
    children: Vec<String>,
}

fn subckts(lines: &[String]) -> Result<Vec<Subckt>> {
    let mut found: Vec<Subckt> = Vec::new();
    let mut open: Option<Subckt> = None;
    for (first, last) in cards(lines) {
        let words: Vec<&str> = lines[first..=last].iter().flat_map(|line| line.trim_start_matches('+').split_whitespace()).collect();
        let head = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        if head == ".subckt" {
            let name = words.get(1).ok_or_else(|| anyhow!("line {}: .subckt without a name", first + 1))?;
            if let Some(inner) = &open {
                bail!("line {}: .subckt {name} opens inside .subckt {}", first + 1, inner.name);
            }
            open = Some(Subckt { name: name.to_string(), first, last, children: Vec::new() });
        } else if head == ".ends" {
            let mut done = open.take().ok_or_else(|| anyhow!("line {}: .ends outside any .subckt", first + 1))?;
            done.last = last;
            found.push(done);
        } else if head.starts_with('x') {
            if let Some(inner) = &mut open {
                if let Some(child) = words.iter().rev().find(|word| !word.contains('=')) {
                    inner.children.push(child.to_ascii_lowercase());
                }
            }
        }
    }
    if let Some(inner) = open {
        bail!(".subckt {} has no .ends", inner.name);
    }
    Ok(found)
}

// The names (lower case) of a cell's subcircuit and every subcircuit below it
fn below(all: &[Subckt], cell: &str) -> Result<BTreeSet<String>> {
    let known: BTreeMap<String, &Subckt> = all.iter().map(|subckt| (subckt.name.to_ascii_lowercase(), subckt)).collect();
    let top = cell.to_ascii_lowercase();
    if !known.contains_key(&top) {
        bail!("the netlist has no .subckt {cell}");
    }
    let mut held = BTreeSet::new();
    let mut waiting = vec![top];
    while let Some(name) = waiting.pop() {
        if let Some(subckt) = known.get(&name) {
            if held.insert(name) {
                waiting.extend(subckt.children.iter().cloned());
            }
        }
    }
    Ok(held)
}

// One cell's subcircuit and every subcircuit below it, in the netlist's
// order, and nothing else. An instance of a name that the netlist does not
// define is a device of the model library.
pub fn extract(text: &str, cell: &str) -> Result<String> {
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    let all = subckts(&lines)?;
    Ok(held_text(&lines, &all, &below(&all, cell)?))
}

fn held_text(lines: &[String], all: &[Subckt], held: &BTreeSet<String>) -> String {
    let mut out = String::new();
    for subckt in all.iter().filter(|subckt| held.contains(&subckt.name.to_ascii_lowercase())) {
        for line in &lines[subckt.first..=subckt.last] {
            out += line;
            out.push('\n');
        }
    }
    out
}

// Writes build/netlist/CELL.spice for each cell from the kit netlist with
// the edits and meters applied. An edit or meter in no subcircuit of any
// cell is an error, as is one that matches no instance.
pub fn prepare(root: &Path, kit_netlist: &Path, cells: &[String]) -> Result<Vec<CellNetlist>> {
    let edits_path = root.join(EDITS_FILE);
    let edits = parse_edits(&std::fs::read_to_string(&edits_path).with_context(|| format!("reading {}", edits_path.display()))?)
        .with_context(|| edits_path.display().to_string())?;
    let kit_text = std::fs::read_to_string(kit_netlist).with_context(|| format!("reading {}", kit_netlist.display()))?;
    let (text, applied) = apply(&kit_text, &edits.edits)?;
    let (text, placed) = place_meters(&text, &edits.meters)?;
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    let all = subckts(&lines)?;
    let mut held = Vec::new();
    for cell in cells {
        held.push(below(&all, cell).with_context(|| format!("cell {cell}"))?);
    }
    let inside = |subckt: &str| held.iter().map(|names| names.contains(&subckt.to_ascii_lowercase())).collect::<Vec<bool>>();
    let mut done: Vec<(Vec<bool>, String)> = Vec::new();
    for (edit, line) in applied.iter().zip(describe(&applied)) {
        done.push((inside(&edit.subckt), line));
    }
    for (meter, line) in edits.meters.iter().zip(placed) {
        done.push((inside(&meter.subckt), format!("meter {line}")));
    }
    if let Some((_, line)) = done.iter().find(|(within, _)| !within.contains(&true)) {
        bail!("{}: {line} lies in no subcircuit of the declared cells ({})", edits_path.display(), cells.join(", "));
    }
    let mut written = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let mine: Vec<String> = done.iter().filter(|(within, _)| within[index]).map(|(_, line)| line.clone()).collect();
        let mut banner = format!("* {cell}.spice: generated by anvil netlist from the kit netlist, the cell and every subcircuit below it\n");
        banner += &format!("* source {}\n", kit_netlist.display());
        for line in &mine {
            banner += &format!("* edit {line}\n");
        }
        let target = cell_netlist(root, cell);
        std::fs::create_dir_all(target.parent().unwrap())?;
        let fresh = banner + &held_text(&lines, &all, &held[index]);
        // Written aside and renamed, because characterisations of several
        // corners side by side prepare the same file.
        if std::fs::read_to_string(&target).ok().as_deref() != Some(fresh.as_str()) {
            let aside = target.with_extension(format!("spice.{}", std::process::id()));
            std::fs::write(&aside, &fresh)?;
            std::fs::rename(&aside, &target)?;
        }
        written.push(CellNetlist { cell: cell.clone(), path: target, edits: mine, text: fresh });
    }
    Ok(written)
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
            element: None,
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

    // An X call of a resistor model becomes an R element, its values kept
    #[test]
    fn edit_changes_the_element() {
        let kit = ".SUBCKT cell_r A B\nXRI26 A B sky130_fd_pr__res_generic_m1 W=0.4 L=0.01\n.ENDS cell_r\n";
        let mut change = edit("cell_r", "XRI26", &[]);
        change.element = Some("R".into());
        let (text, applied) = apply(kit, &[change.clone()]).unwrap();
        assert!(text.contains("\nRRI26 A B sky130_fd_pr__res_generic_m1 W=0.4 L=0.01\n"), "{text}");
        assert_eq!(applied[0].changes, vec![("element".into(), "X".into(), "R".into())]);
        change.set.insert("W".into(), "0.5".into());
        let (text, _) = apply(kit, &[change]).unwrap();
        assert!(text.contains("\nRRI26 A B sky130_fd_pr__res_generic_m1 W=0.5 L=0.01\n"), "{text}");
    }

    #[test]
    fn edit_element_must_be_one_letter() {
        let text = |element: &str| format!("[[edit]]\nsubckt = \"cell_r\"\ninstance = \"XRI26\"\nelement = \"{element}\"\nreason = \"a resistor model, not a subcircuit\"\n");
        assert!(parse_edits(&text("R")).is_ok());
        assert!(parse_edits(&text("RR")).is_err());
        assert!(parse_edits(&text("1")).is_err());
        assert!(parse_edits(&text("")).is_err());
        assert!(parse_edits("[[edit]]\nsubckt = \"cell_r\"\ninstance = \"XRI26\"\nreason = \"a resistor model, not a subcircuit\"\n").unwrap_err().to_string().contains("changes nothing"));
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
    fn ovtv2_edit_matching_nothing_fails_with_its_name() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join(EDITS_FILE)).unwrap();
        let wrong = text.replace("instance = \"XRI26\"", "instance = \"XRI96\"");
        assert_ne!(wrong, text);
        let edits = parse_edits(&wrong).unwrap();
        let Ok(kit) = crate::kit::Kit::open(crate::kit::DEFAULT_KIT) else { panic!("the default kit is not installed") };
        let error = apply(&std::fs::read_to_string(kit.io_netlist()).unwrap(), &edits.edits).unwrap_err().to_string();
        assert!(error.contains("edit of sky130_fd_io__gpio_ovtv2_hotswap_i2c_fix_leak_fix/XRI96 matches no instance"), "{error}");
    }

    #[test]
    fn project_edit_list_applies_to_kit() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let edits = parse_edits(&std::fs::read_to_string(root.join(EDITS_FILE)).unwrap()).unwrap();
        let Ok(kit) = crate::kit::Kit::open(crate::kit::DEFAULT_KIT) else { panic!("the default kit is not installed") };
        let (text, applied) = apply(&std::fs::read_to_string(kit.io_netlist()).unwrap(), &edits.edits).unwrap();
        assert_eq!(applied.len(), edits.edits.len());
        let (_, placed) = place_meters(&text, &edits.meters).unwrap();
        assert_eq!(placed.len(), edits.meters.len());
    }

    fn meter(net: &str, instances: &[&str]) -> Meter {
        Meter { name: "Vmeter_a".into(), subckt: "cell_a".into(), net: net.into(), instances: instances.iter().map(|name| name.to_string()).collect(), reason: "to read the device current".into() }
    }

    const DRIVERS: &str = "\
.SUBCKT cell_a PAD G1 G2
+ VSS
X1 PAD G1 VSS VSS nfet w=1
X2 PAD G2 VSS VSS nfet w=1
X3 PAD G2 VSS VSS nfet w=1
.ENDS cell_a
.SUBCKT cell_b PAD G1
X1 PAD G1 0 0 nfet w=1
.ENDS cell_b
";

    // The meter sits after the header's continuation, and only the listed
    // instances of its own subcircuit move onto its side
    #[test]
    fn meter_splits_the_net() {
        let (text, placed) = place_meters(DRIVERS, &[meter("PAD", &["X2", "X3"])]).unwrap();
        assert!(text.contains(".SUBCKT cell_a PAD G1 G2\n+ VSS\nVmeter_a PAD PAD_vmeter_a dc 0\nX1 PAD G1"), "{text}");
        assert!(text.contains("X2 PAD_vmeter_a G2 VSS VSS nfet w=1\nX3 PAD_vmeter_a G2"));
        assert!(text.contains(".SUBCKT cell_b PAD G1\nX1 PAD G1 0 0 nfet w=1"));
        assert!(placed[0].contains("2 to X2 X3"), "{placed:?}");
    }

    #[test]
    fn meter_matching_nothing_fails() {
        assert!(place_meters(DRIVERS, &[meter("PAD", &["X4"])]).unwrap_err().to_string().contains("no instance X4"));
        assert!(place_meters(DRIVERS, &[meter("OUT", &["X1"])]).unwrap_err().to_string().contains("0 nodes named OUT"));
        let mut elsewhere = meter("PAD", &["X1"]);
        elsewhere.subckt = "nokit_cell".into();
        assert!(place_meters(DRIVERS, &[elsewhere]).unwrap_err().to_string().contains("no .subckt nokit_cell"));
        assert!(place_meters(DRIVERS, &[meter("PAD", &["X2", "X2"])]).unwrap_err().to_string().contains("appears twice"));
    }

    #[test]
    fn meter_without_name_or_reason_fails() {
        let text = |name: &str, reason: &str| format!("[[meter]]\nname = \"{name}\"\nsubckt = \"cell_a\"\nnet = \"PAD\"\ninstances = [\"X1\"]\nreason = \"{reason}\"\n");
        assert!(parse_edits(&text("Vmeter_a", "to read the current")).is_ok());
        assert!(parse_edits(&text("Rmeter_a", "to read the current")).is_err());
        assert!(parse_edits(&text("Vmeter a", "to read the current")).is_err());
        assert!(parse_edits(&text("Vmeter_a", "")).is_err());
        let twice = text("Vmeter_a", "to read the current") + &text("VMETER_A", "to read it again");
        assert!(parse_edits(&twice).unwrap_err().to_string().contains("named twice"));
    }

    // Two cells that share one subcircuit; cell_b's own child sits between
    // them in the file, and nfet is a device of the model library.
    const HIERARCHY: &str = "\
* kit netlist
.SUBCKT shared A B
X1 A B 0 0 nfet w=1
.ENDS shared
.SUBCKT only_b A
Xs A 0
+ shared m=2
.ENDS only_b
.SUBCKT cell_a A B
Xs A B shared
.ENDS cell_a
.SUBCKT cell_b A
Xo A only_b
.ENDS cell_b
";

    #[test]
    fn cell_netlist_holds_its_subcircuits_in_order() {
        assert_eq!(extract(HIERARCHY, "cell_a").unwrap(), ".SUBCKT shared A B\nX1 A B 0 0 nfet w=1\n.ENDS shared\n.SUBCKT cell_a A B\nXs A B shared\n.ENDS cell_a\n");
        let b = extract(HIERARCHY, "CELL_B").unwrap();
        assert!(b.starts_with(".SUBCKT shared A B\n") && b.contains(".SUBCKT only_b A\nXs A 0\n+ shared m=2\n.ENDS only_b\n.SUBCKT cell_b"), "{b}");
        assert!(!b.contains("cell_a") && !b.contains("kit netlist"), "{b}");
    }

    #[test]
    fn cell_netlist_of_a_missing_or_broken_netlist_fails() {
        assert!(extract(HIERARCHY, "nokit_cell").unwrap_err().to_string().contains("no .subckt nokit_cell"));
        assert!(extract(".SUBCKT cell_a A\nX1 A nfet\n", "cell_a").unwrap_err().to_string().contains("has no .ends"));
        assert!(extract(".SUBCKT cell_a A\n.SUBCKT cell_b A\n.ENDS cell_b\n.ENDS cell_a\n", "cell_a").unwrap_err().to_string().contains("opens inside"));
        assert!(extract(".ENDS cell_a\n", "cell_a").unwrap_err().to_string().contains("outside any .subckt"));
    }

    fn project(name: &str, edits: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("anvil-netlist-test-{name}-{}", std::process::id()));
        std::fs::create_dir_all(root.join("kit")).unwrap();
        std::fs::write(root.join(EDITS_FILE), edits).unwrap();
        std::fs::write(root.join("kit/kit.spice"), HIERARCHY).unwrap();
        root
    }

    #[test]
    fn each_cell_gets_its_own_file_with_its_own_edits() {
        let root = project("split", "[[edit]]\nsubckt = \"only_b\"\ninstance = \"Xs\"\nset = { m = \"3\" }\nreason = \"a test of the split\"\n");
        let written = prepare(&root, &root.join("kit/kit.spice"), &["cell_a".into(), "cell_b".into()]).unwrap();
        assert_eq!(written.iter().map(|cell| cell.path.clone()).collect::<Vec<_>>(), vec![cell_netlist(&root, "cell_a"), cell_netlist(&root, "cell_b")]);
        assert!(written[0].edits.is_empty() && written[1].edits.len() == 1, "{written:?}");
        let b = std::fs::read_to_string(cell_netlist(&root, "cell_b")).unwrap();
        assert_eq!(b, written[1].text);
        assert!(written[0].text.ends_with(&extract(HIERARCHY, "cell_a").unwrap()));
        assert!(b.contains("* edit only_b/Xs: m 2 -> 3") && b.contains("+ shared m=3"), "{b}");
        assert!(!std::fs::read_to_string(cell_netlist(&root, "cell_a")).unwrap().contains("only_b"));
        std::fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn edit_outside_the_declared_cells_fails() {
        let root = project("outside", "[[edit]]\nsubckt = \"only_b\"\ninstance = \"Xs\"\nset = { m = \"3\" }\nreason = \"a test of the split\"\n");
        let error = prepare(&root, &root.join("kit/kit.spice"), &["cell_a".into()]).unwrap_err().to_string();
        assert!(error.contains("only_b/Xs") && error.contains("lies in no subcircuit of the declared cells (cell_a)"), "{error}");
        let error = prepare(&root, &root.join("kit/kit.spice"), &["nokit_cell".into()]).unwrap_err();
        assert!(format!("{error:#}").contains("no .subckt nokit_cell"), "{error:#}");
        std::fs::remove_dir_all(root).unwrap();
    }
}
