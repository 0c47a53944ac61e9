// ------------------------------------------------------------------
// cli.rs: selection and input errors of the anvil commands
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

// The budget is read in CPU time: each corner's user and system time is
// summed, and a log that gives wall time alone fails
#[test]
fn cost_sums_cpu_time_and_refuses_a_log_without_it() {
    let output = anvil(&["cost", "tests/cases/cost/both"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("  typ        1       12.5       10.2\n"), "{text}");
    assert!(text.contains("  min        1        4.5        4.0\n"), "{text}");
    assert!(text.contains("  total      2       17.0       14.2\n"), "{text}");
    let output = anvil(&["cost", "tests/cases/cost/wall_only"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("wall_only/gpiov2_typ_ramp_high/ngspice.log: the log gives no CPU time"));
}

#[test]
fn subckt_of_a_missing_or_garbled_file_fails() {
    refused(&["subckt", "tests/cases/subckt/no_such_file.ibs"], "reading tests/cases/subckt/no_such_file.ibs");
    refused(&["subckt", "tests/cases/subckt/garbled.ibs"], "garbled.ibs: line 4: character U+0001 is not printable ASCII");
    refused(&["subckt", "tests/cases/subckt/rising_only.ibs"], "model linear_typ has 0 [Falling Waveform] tables");
    refused(&["subckt", "tests/cases/subckt/linear.ibs", "--model", "other"], "the file holds no model other; it holds linear_typ");
}

#[test]
fn subckt_goes_to_stdout() {
    let output = anvil(&["subckt", "tests/cases/subckt/linear.ibs", "--threshold", "0.9"]);
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("\n.subckt linear_typ pad in vdd vss\nBlevel level 0 V = v(in,vss) > 0.9 ? 1 : 0\n"), "{text}");
    assert!(text.ends_with("\n.ends linear_typ\n"));
}

#[test]
fn loadline_of_a_missing_or_garbled_file_fails() {
    refused(&["loadline", "tests/cases/loadline/no_such_file.ibs"], "reading tests/cases/loadline/no_such_file.ibs");
    refused(&["loadline", "tests/cases/subckt/garbled.ibs"], "garbled.ibs: line 4");
}

#[test]
fn loadline_lists_the_three_crossings() {
    let output = anvil(&["loadline", "tests/cases/loadline/s_shape.ibs"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("driven low into 50 ohm to VDD"), "{text}");
}

// The sample is checked against the project's own descriptions before any run
#[test]
fn sample_of_other_buffers_or_garbled_is_refused() {
    let other = "tests/cases/sample/good.toml: buffer drive is described by no buffers/*.toml; the buffers are: gpiov2, ovtv2";
    refused(&["characterize", "--sample", "tests/cases/sample/good.toml"], other);
    refused(&["verify", "--corner", "typ", "--sample", "tests/cases/sample/good.toml"], other);
    refused(&["bench", "iv", "--sample", "tests/cases/sample/garbled.toml"], "tests/cases/sample/garbled.toml: TOML parse error");
    refused(&["playback", "--corner", "typ", "--sample", "tests/cases/sample/good.toml"], other);
    refused(&["playback", "--corner", "typ", "--sample", "tests/cases/sample/garbled.toml"], "tests/cases/sample/garbled.toml: TOML parse error");
}
