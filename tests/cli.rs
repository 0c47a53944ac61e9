// ------------------------------------------------------------------
// cli.rs: selection errors of the anvil commands
// ------------------------------------------------------------------

use std::process::{Command, Output};

fn anvil(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_anvil"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("anvil runs")
}

// The error must come before any simulation, so no run folder may appear.
fn refused(arguments: &[&str], message: &str) {
    let output = anvil(arguments);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{arguments:?} passed");
    assert!(stderr.contains(message), "{arguments:?}: {stderr}");
    assert!(!stderr.contains("ngspice"), "{arguments:?} started a simulation: {stderr}");
}

#[test]
fn unknown_buffer_is_named() {
    refused(&["characterize", "--buffer", "gpiov2", "--buffer", "nobuf"], "unknown buffer nobuf");
}

#[test]
fn unknown_corner_is_named() {
    refused(&["characterize", "--corner", "nocorner"], "unknown corner nocorner");
    refused(&["verify", "--corner", "typ", "--corner", "nocorner"], "unknown corner nocorner");
}

#[test]
fn wrong_kit_is_named() {
    refused(&["characterize", "--kit", "nokit"], "nokit");
}

#[test]
fn cost_of_a_folder_without_logs_fails() {
    let output = anvil(&["cost", "tests/cases/buffer"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no ngspice run log"));
}
