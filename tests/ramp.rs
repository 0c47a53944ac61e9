// ------------------------------------------------------------------
// ramp.rs: slow-ramp runs against hand calculations and plain decks
// ------------------------------------------------------------------

use anvil::buffer::State;
use anvil::iv::{self, Direction};
use anvil::{ramp, surrogate};

mod common;

use common::{context, plain_dut, root, runner, scratch};

fn case(name: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases/ramp").join(name)).unwrap()
}

// Finding R1: the end rows -VDD and 2 VDD are read on both halves
#[test]
fn ramp_reads_both_end_rows() {
    let folder = scratch("ends");
    let runner = runner(&folder);
    let context = context(&runner, "ends");
    let (runs, simulated) = ramp::run_states(&context, &plain_dut("R1 pad 0 1k", None), 3.3, false, &ramp::Steps::default()).unwrap();
    assert_eq!(simulated, 1);
    let voltages = [-3.3, 0.5, 6.6];
    let (up, down) = ramp::read_at(&context, &runs[0], &voltages).unwrap();
    for (index, voltage) in voltages.iter().enumerate() {
        assert!((up[index] - voltage / 1e3).abs() < 1e-8, "up at {voltage} V: {}", up[index]);
        assert!((down[index] - voltage / 1e3).abs() < 1e-8, "down at {voltage} V: {}", down[index]);
    }
    assert!(runs[0].largest_step <= ramp::DEFAULT_STEP * (1.0 + 1e-6), "{} V between samples", runs[0].largest_step);
    ramp::check_samples(&runs[0]).unwrap();
    let (_, again) = ramp::run_states(&context, &plain_dut("R1 pad 0 1k", None), 3.3, false, &ramp::Steps::default()).unwrap();
    assert_eq!(again, 0, "the second run comes from the cache with its files");
}

// 10 pF on the pad: i = C dV/dt, positive going up and negative coming down
#[test]
fn capacitive_current_matches_hand_calculation() {
    let folder = scratch("capacitor");
    let runner = runner(&folder);
    let context = context(&runner, "capacitor");
    let (runs, _) = ramp::run_states(&context, &plain_dut("C1 pad 0 10p", None), 3.3, false, &ramp::Steps::default()).unwrap();
    let slope = 1.04 * 9.9 / 1e-3;
    assert!((runs[0].slope_up - slope).abs() < 1e-3 * slope && (runs[0].slope_down - slope).abs() < 1e-3 * slope, "{} and {} V/s", runs[0].slope_up, runs[0].slope_down);
    let hand = 10e-12 * slope;
    let (up, down) = ramp::read_at(&context, &runs[0], &[0.0, 3.3]).unwrap();
    for index in 0..2 {
        assert!((up[index] - hand).abs() < 0.01 * hand, "up {} A against {hand} A", up[index]);
        assert!((down[index] + hand).abs() < 0.01 * hand, "down {} A against {} A", down[index], -hand);
    }
    let current = ramp::capacitive_ua(10e-12, runs[0].slope()).unwrap();
    println!("10 pF on the ramp: {current:.5} uA against {:.5} uA by hand", hand * 1e6);
    assert!((current - hand * 1e6).abs() < 0.01 * hand * 1e6);
}

// Vinh on the way up at 1.4 V, Vinl on the way down at 1.0 V, on the
// threshold deck of its own (ground to VDD and back, 2 mV samples)
#[test]
fn schmitt_trigger_thresholds() {
    let folder = scratch("schmitt");
    let runner = runner(&folder);
    let context = context(&runner, "schmitt");
    let probe = ("out".to_string(), 0.9);
    let (found, _) = ramp::run_thresholds(&context, &plain_dut(&case("schmitt.sp"), None), 1.8, &probe).unwrap();
    let thresholds = found.thresholds;
    println!("Schmitt trigger: Vinh {:.4} V, Vinl {:.4} V, largest step {:.4} mV", thresholds.vinh, thresholds.vinl, found.largest_step * 1e3);
    assert!((thresholds.vinh - 1.4).abs() < 5e-3, "Vinh {}", thresholds.vinh);
    assert!((thresholds.vinl - 1.0).abs() < 5e-3, "Vinl {}", thresholds.vinl);
    ramp::check_threshold_ramp(&found).unwrap();

    let mut swapped = found.clone();
    swapped.thresholds = anvil::ramp::Thresholds { vinh: thresholds.vinl, vinl: thresholds.vinh };
    assert!(ramp::check_threshold_ramp(&swapped).is_err(), "Vinh read on the downward half");
}

// A table ramp at 10 mV samples keeps every step within 10 mV
#[test]
fn table_ramp_at_ten_millivolts() {
    let folder = scratch("coarse");
    let runner = runner(&folder);
    let context = context(&runner, "coarse");
    let steps = ramp::Steps { high: 10e-3, low: 10e-3, z: 10e-3 };
    let (runs, _) = ramp::run_states(&context, &plain_dut("R1 pad 0 1k", None), 3.6, false, &steps).unwrap();
    println!("10 mV ramp at VDD 3.6 V: largest step {:.4} mV", runs[0].largest_step * 1e3);
    assert!(runs[0].largest_step <= 10e-3 * (1.0 + 1e-6) && runs[0].largest_step > 8e-3, "{} V between samples", runs[0].largest_step);
    ramp::check_samples(&runs[0]).unwrap();
}

// Finding R2 and the direction check: a window where the two halves of the
// ramp follow different branches. The table is still written, and the
// window is listed with its range. DC points, each solved afresh, cannot see it.
#[test]
fn window_of_two_states_is_a_finding_and_the_table_is_written() {
    let folder = scratch("window");
    let runner = runner(&folder);
    let context = context(&runner, "window");
    let dut = plain_dut(&case("window.sp"), None);
    let vdd = 1.8;
    let (runs, _) = ramp::run_states(&context, &dut, vdd, false, &ramp::Steps::default()).unwrap();
    let guide = ramp::guide(&runs[0].up, None, -vdd, 2.0 * vdd).unwrap();
    let extraction = iv::extract(&context, &dut, vdd, false, Some(vec![guide]), "", &[]).unwrap();
    assert!(extraction.gnd_clamp.len() >= 2 && extraction.power_clamp.len() == extraction.gnd_clamp.len());
    let curves = anvil::characterize::dc_curves(&extraction, false);
    let differences = ramp::agreement(&context, &runs, &curves).unwrap();
    for difference in &differences {
        println!("{}", ramp::describe(difference));
    }
    let window: Vec<&ramp::Difference> = differences.iter().filter(|difference| difference.pair == ramp::Pair::UpDown).collect();
    assert_eq!(window.len(), 1, "{differences:?}");
    assert!(window[0].low > 0.75 && window[0].low < 0.9 && window[0].high > 1.1 && window[0].high < 1.25, "{:?}", window[0]);
    assert!(window[0].second > window[0].first, "the downward half carries the closed switch");

    let (sweep, _) = iv::run_sweep(&context, &dut, "dc_both", &[0.9, 1.0, 1.1], &[State::Z], &[Direction::Up, Direction::Down]).unwrap();
    let up = sweep.get(State::Z, Direction::Up).unwrap();
    let down = sweep.get(State::Z, Direction::Down).unwrap();
    for ((voltage, up), down) in [0.9, 1.0, 1.1].iter().zip(up).zip(down) {
        assert!((up - down).abs() <= surrogate::tolerance(*up), "each DC point is solved afresh, so both sweeps agree: {voltage} V gave {up} and {down} A");
    }
}
