// ------------------------------------------------------------------
// playback.rs: the playback bench's model decks in ngspice
// ------------------------------------------------------------------

use anvil::verify::playback::{self, load};

mod common;

use common::{context, runner, scratch};

const TRIGGER: f64 = 1.4509e-9;
const STOP: f64 = 6e-9;

// A pad that follows a time table, whatever the data input does
fn scripted(points: &str) -> String {
    format!(".subckt scripted pad in vdd vss\nBpad pad vss V = pwl(time, {points})\n.ends scripted\n")
}

fn t50(label: &str, subckt: &str, rising: bool, v50: f64) -> anyhow::Result<f64> {
    let folder = scratch(label);
    let runner = runner(&folder);
    let context = context(&runner, label);
    let job = playback::model_job(&context, subckt, "scripted", &load("gate")?, 3.3, rising, v50, TRIGGER, STOP)?;
    Ok(runner.run(&job)?["t50"])
}

// Down through 1 V at 1.7 ns first, then up through it at 3 ns: each measure
// takes the crossing in its own direction
#[test]
fn crossing_is_taken_in_the_expected_direction() {
    let points = "0, 1.5, 1.4e-9, 1.5, 2e-9, 0.5, 2.5e-9, 0.5, 3.5e-9, 1.5, 6e-9, 1.5";
    let rising = t50("direction_rise", &scripted(points), true, 1.0).unwrap();
    assert!((rising - 3e-9).abs() < 2e-12, "{rising:e}");
    let falling = t50("direction_fall", &scripted(points), false, 1.0).unwrap();
    assert!((falling - 1.7e-9).abs() < 2e-12, "{falling:e}");
}

// A waveform that never crosses in the expected direction is measured at the
// window's end, within one step
#[test]
fn waveform_that_never_crosses_scores_the_window_end() {
    let flat = scripted("0, 0.2, 6e-9, 0.2");
    let rising = t50("never_rise", &flat, true, 1.0).unwrap();
    assert!((rising - STOP).abs() <= 1.01 * playback::MODEL_STEP, "{rising:e}");
    let high = scripted("0, 2.0, 6e-9, 2.0");
    let falling = t50("never_fall", &high, false, 1.0).unwrap();
    assert!((falling - STOP).abs() <= 1.01 * playback::MODEL_STEP, "{falling:e}");
}

#[test]
fn failed_run_fails() {
    let garbled = ".subckt scripted pad in vdd vss\nXnothing pad vss no_such_subcircuit\n.ends scripted\n";
    assert!(t50("garbled", garbled, true, 1.0).is_err());
}
