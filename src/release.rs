// ------------------------------------------------------------------
// release.rs: Markdown report of a release sign-off run
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context as _, Result};
use serde_json::Value;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

const VERDICTS: [&str; 5] = ["PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"];

pub struct Run {
    pub version: String,
    pub name: String,
    pub verdict: String,
    pub figures: Vec<(String, String)>,
    pub printed: Vec<Printed>,
}

// One figure that a bench printed for one model
pub struct Printed {
    pub short: String,
    pub corner: String,
    pub figure: String,
    pub value: String,
}

// ------------------------------------------------------------------
// Reading
// ------------------------------------------------------------------

// The figures of each model are not in report.json. They are read from the
// log of each bench and corner that signoff keeps beside it, spec/BENCH/CORNER/command.log.
pub fn read(report: &Path, shorts: &[String], corners: &[String]) -> Result<Run> {
    let label = report.display().to_string();
    let text = std::fs::read_to_string(report).with_context(|| format!("reading {label}"))?;
    let json: Value = serde_json::from_str(&text).with_context(|| format!("{label}: not a JSON report"))?;

    let field = |key: &str| json.get(key).ok_or_else(|| anyhow!("{label}: no \"{key}\" key"));
    let words = |key: &str| -> Result<String> {
        field(key)?.as_str().map(str::to_string).ok_or_else(|| anyhow!("{label}: \"{key}\" is not a string"))
    };
    let verdict = words("verdict")?;
    if !VERDICTS.contains(&verdict.as_str()) {
        bail!("{label}: unknown verdict {verdict}; signoff gives {}", VERDICTS.join(", "));
    }
    let version = words("version")?;
    let name = words("name")?;

    let mut figures = Vec::new();
    for (figure, value) in field("figures")?.as_object().ok_or_else(|| anyhow!("{label}: \"figures\" is not an object"))? {
        match value {
            Value::Number(number) => figures.push((figure.clone(), number.to_string())),
            other => bail!("{label}: figure {figure} is not a number ({other})"),
        }
    }

    let folder = report.parent().unwrap_or(Path::new(".")).join("spec");
    let printed = bench_logs(&folder, shorts, corners)?;
    Ok(Run { version, name, verdict, figures, printed })
}

fn folders(parent: &Path) -> Result<Vec<PathBuf>> {
    let mut folders: Vec<PathBuf> = std::fs::read_dir(parent)
        .with_context(|| format!("reading {}", parent.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.is_dir())
        .collect();
    folders.sort();
    Ok(folders)
}

fn bench_logs(spec: &Path, shorts: &[String], corners: &[String]) -> Result<Vec<Printed>> {
    let mut printed: Vec<Printed> = Vec::new();
    if !spec.is_dir() {
        return Ok(printed);
    }
    for bench_folder in folders(spec)? {
        let bench = file_name(&bench_folder);
        for corner_folder in folders(&bench_folder)? {
            let log = corner_folder.join("command.log");
            if !log.is_file() {
                continue;
            }
            let corner = file_name(&corner_folder);
            if !corners.contains(&corner) {
                bail!("{}: {corner} is no corner of the limits file", log.display());
            }
            let text = std::fs::read_to_string(&log).with_context(|| format!("reading {}", log.display()))?;
            for (index, line) in text.lines().enumerate() {
                let Some((name, value)) = figure_line(line) else { continue };
                let Some(short) = owner(name, shorts) else { continue };
                if !value.parse::<f64>().is_ok_and(f64::is_finite) {
                    bail!("{}: line {}: figure {name} is not a number ({value})", log.display(), index + 1);
                }
                let figure = format!("{bench}.{}", &name[short.len() + 1..]);
                if printed.iter().any(|seen| seen.short == short && seen.corner == corner && seen.figure == figure) {
                    bail!("{}: line {}: figure {name} is printed twice", log.display(), index + 1);
                }
                printed.push(Printed { short: short.to_string(), corner: corner.clone(), figure, value: value.to_string() });
            }
        }
    }
    Ok(printed)
}

fn file_name(path: &Path) -> String {
    path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default()
}

// A line "name = value" whose name is one word
fn figure_line(line: &str) -> Option<(&str, &str)> {
    let (name, value) = line.split_once('=')?;
    let (name, value) = (name.trim(), value.trim());
    let word = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.');
    word.then_some((name, value))
}

// The longest short name that starts the figure's name, followed by _
fn owner<'a>(name: &str, shorts: &'a [String]) -> Option<&'a str> {
    shorts
        .iter()
        .filter(|short| name.len() > short.len() + 1 && name.starts_with(short.as_str()) && name.as_bytes()[short.len()] == b'_')
        .max_by_key(|short| short.len())
        .map(String::as_str)
}

// ------------------------------------------------------------------
// Commit
// ------------------------------------------------------------------

pub fn head_commit(root: &Path) -> Result<String> {
    let output = std::process::Command::new("git")
        .args(["rev-parse", "HEAD"])
        .current_dir(root)
        .output()
        .context("running git rev-parse HEAD")?;
    if !output.status.success() {
        bail!("git rev-parse HEAD failed: {}", String::from_utf8_lossy(&output.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

pub fn check_commit(commit: &str) -> Result<()> {
    if commit.len() < 7 || !commit.chars().all(|c| c.is_ascii_hexdigit()) {
        bail!("commit {commit:?} is not a hexadecimal hash of at least 7 digits");
    }
    Ok(())
}

// ------------------------------------------------------------------
// Markdown
// ------------------------------------------------------------------

pub fn markdown(run: &Run, corners: &[String], commit: &str, date: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# ANVIL release run\n");
    let _ = writeln!(text, "Generated by anvil release-report from signoff's report.json and the bench logs of the run.\n");
    let _ = writeln!(text, "The release run of signoff gave the following verdict.\n");
    let _ = writeln!(text, "| item | value |");
    let _ = writeln!(text, "|---|---|");
    let _ = writeln!(text, "| verdict | SIGNOFF {} |", run.verdict);
    let _ = writeln!(text, "| signoff | {} |", run.version);
    let _ = writeln!(text, "| configuration | {} |", run.name);
    let _ = writeln!(text, "| commit | {commit} |");
    let _ = writeln!(text, "| date | {date} |");

    let _ = writeln!(text, "\n## Specification figures\n");
    if run.figures.is_empty() {
        let _ = writeln!(text, "The run gave no figure of a [[spec]] row.");
    } else {
        let _ = writeln!(text, "Each figure is the worst value of its row over every corner.\n");
        let _ = writeln!(text, "| figure | value |");
        let _ = writeln!(text, "|---|---|");
        for (figure, value) in &run.figures {
            let _ = writeln!(text, "| {figure} | {value} |");
        }
    }

    let _ = writeln!(text, "\n## Figures per model");
    let mut shorts: Vec<&str> = Vec::new();
    for printed in &run.printed {
        if !shorts.contains(&printed.short.as_str()) {
            shorts.push(&printed.short);
        }
    }
    if shorts.is_empty() {
        let _ = writeln!(text, "\nNo bench log holds a figure of a model.");
    }
    for short in shorts {
        let own: Vec<&Printed> = run.printed.iter().filter(|printed| printed.short == short).collect();
        let columns: Vec<&String> = corners.iter().filter(|corner| own.iter().any(|printed| &printed.corner == *corner)).collect();
        let mut figures: Vec<&str> = Vec::new();
        for printed in &own {
            if !figures.contains(&printed.figure.as_str()) {
                figures.push(&printed.figure);
            }
        }

        let _ = writeln!(text, "\n### {short}\n");
        let _ = writeln!(text, "The benches printed the following figures for {short}.\n");
        let _ = writeln!(text, "| figure | {} |", columns.iter().map(|corner| corner.as_str()).collect::<Vec<_>>().join(" | "));
        let _ = writeln!(text, "|---|{}", "---|".repeat(columns.len()));
        for figure in figures {
            let values: Vec<&str> = columns
                .iter()
                .map(|corner| {
                    own.iter()
                        .find(|printed| printed.figure == figure && &printed.corner == *corner)
                        .map_or("-", |printed| printed.value.as_str())
                })
                .collect();
            let _ = writeln!(text, "| {figure} | {} |", values.join(" | "));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn longest_short_name_owns_the_figure() {
        let shorts = vec!["gpio".to_string(), "gpio_ovtv2".to_string()];
        assert_eq!(owner("gpio_ovtv2_worst_ratio", &shorts), Some("gpio_ovtv2"));
        assert_eq!(owner("gpio_worst_ratio", &shorts), Some("gpio"));
        assert_eq!(owner("gpiov2_worst_ratio", &shorts), None);
        assert_eq!(owner("gpio_", &shorts), None);
        assert_eq!(owner("worst_ratio", &shorts), None);
    }

    #[test]
    fn only_one_word_names_are_figures() {
        assert_eq!(figure_line("gpiov2_pct = 0.679033"), Some(("gpiov2_pct", "0.679033")));
        assert_eq!(figure_line("[iv] gpiov2 at typ: 225 fresh voltages"), None);
        assert_eq!(figure_line("  edit x1 l = 1.2"), None);
    }

    #[test]
    fn commit_must_be_hexadecimal() {
        assert!(check_commit("b73bb7d").is_ok());
        assert!(check_commit("b73bb7").is_err());
        assert!(check_commit("HEAD~1x").is_err());
    }
}
