// ------------------------------------------------------------------
// release.rs: the Markdown report of a release run
// ------------------------------------------------------------------

use std::process::{Command, Output};

const COMMIT: &str = "0123456789abcdef0123456789abcdef01234567";

fn release_report(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_anvil"))
        .arg("release-report")
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("anvil runs")
}

// Nothing may reach stdout, so a redirected report is never left half written.
fn refused(report: &str, message: &str) {
    let output = release_report(&[report, "--commit", COMMIT, "--date", "2027-01-15"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{report} passed");
    assert!(stderr.contains(message), "{report}: {stderr}");
    assert!(output.stdout.is_empty(), "{report} printed part of a report: {}", String::from_utf8_lossy(&output.stdout));
}

#[test]
fn report_of_two_corners() {
    let output = release_report(&["tests/cases/release/two_corners/report.json", "--commit", COMMIT, "--date", "2027-01-15"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let expected = [
        "# ANVIL release run",
        "",
        "The release run of signoff gave the following verdict.",
        "",
        "| item | value |",
        "|---|---|",
        "| verdict | SIGNOFF OPEN |",
        "| signoff | 1.6c |",
        "| configuration | anvil-release |",
        "| commit | 0123456789abcdef0123456789abcdef01234567 |",
        "| date | 2027-01-15 |",
        "",
        "## Specification figures",
        "",
        "Each figure is the worst value of its row over every corner.",
        "",
        "| figure | value |",
        "|---|---|",
        "| spec.iv_unseen | 0.40164 |",
        "| spec.loadline_points | 0 |",
        "| spec.ramp_edge | 0.231104 |",
        "",
        "## Figures per model",
        "",
        "### gpiov2",
        "",
        "The benches printed the following figures for gpiov2.",
        "",
        "| figure | typ | min |",
        "|---|---|---|",
        "| iv.pulldown_ratio | 0.247381 | 0.246202 |",
        "| iv.pullup_ratio | 0.242663 | 0.401640 |",
        "| iv.worst_ratio | 0.247381 | 0.401640 |",
        "| ramp.rising_pct | 0.231104 | - |",
        "",
        "### ovtv2",
        "",
        "The benches printed the following figures for ovtv2.",
        "",
        "| figure | typ |",
        "|---|---|",
        "| iv.pulldown_ratio | 0.118000 |",
        "| iv.worst_ratio | 0.118000 |",
    ];
    let lines: Vec<&str> = text.lines().collect();
    for (number, (line, want)) in lines.iter().zip(expected.iter()).enumerate() {
        assert_eq!(line, want, "line {}", number + 1);
    }
    assert_eq!(lines.len(), expected.len(), "{text}");
}

#[test]
fn commit_defaults_to_head() {
    let head = Command::new("git").args(["rev-parse", "HEAD"]).current_dir(env!("CARGO_MANIFEST_DIR")).output().expect("git runs");
    assert!(head.status.success(), "{}", String::from_utf8_lossy(&head.stderr));
    let head = String::from_utf8_lossy(&head.stdout).trim().to_string();
    let output = release_report(&["tests/cases/release/two_corners/report.json", "--date", "2027-01-15"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains(&format!("\n| commit | {head} |\n")));
}

#[test]
fn bad_commit_fails() {
    let output = release_report(&["tests/cases/release/two_corners/report.json", "--commit", "HEAD", "--date", "2027-01-15"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("commit \"HEAD\" is not a hexadecimal hash"));
    assert!(output.stdout.is_empty());
}

#[test]
fn missing_report_fails() {
    refused("tests/cases/release/no_such_run/report.json", "reading tests/cases/release/no_such_run/report.json");
}

#[test]
fn garbled_report_fails() {
    refused("tests/cases/release/garbled.json", "garbled.json: not a JSON report");
}

#[test]
fn report_without_verdict_fails() {
    refused("tests/cases/release/no_verdict.json", "no_verdict.json: no \"verdict\" key");
}

#[test]
fn report_without_figures_fails() {
    refused("tests/cases/release/no_figures.json", "no_figures.json: no \"figures\" key");
}

#[test]
fn unknown_verdict_fails() {
    refused("tests/cases/release/unknown_verdict.json", "unknown verdict SIGNOFF PASS");
}

#[test]
fn figure_as_text_fails() {
    refused("tests/cases/release/figure_text.json", "figure spec.ramp_edge is not a number (\"0.231104\")");
    refused("tests/cases/release/figures_list.json", "\"figures\" is not an object");
}

#[test]
fn garbled_bench_figure_fails() {
    refused("tests/cases/release/log_garbled/report.json", "line 2: figure gpiov2_pullup_ratio is not a number (0.24 2663)");
    refused("tests/cases/release/log_nan/report.json", "line 1: figure gpiov2_pulldown_ratio is not a number (nan)");
}

#[test]
fn figure_printed_twice_fails() {
    refused("tests/cases/release/log_twice/report.json", "line 2: figure gpiov2_pulldown_ratio is printed twice");
}

#[test]
fn unknown_corner_folder_fails() {
    refused("tests/cases/release/unknown_corner/report.json", "fast is no corner of the limits file");
}
