// ------------------------------------------------------------------
// ramp_edge.rs: the ramp bench's edges against a first-order driver
// ------------------------------------------------------------------

use anvil::spice::RUN_LOG;
use anvil::verify::ramp;
use anvil::vt::T_IN;

mod common;

use common::{context, plain_dut, root, runner, scratch};

const VDD: f64 = 3.3;
const STOP: f64 = T_IN + 125e-9;

fn driver() -> String {
    std::fs::read_to_string(root().join("tests/cases/ramp/rc_driver.sp")).unwrap()
}

#[test]
fn first_order_edges_match_hand_calculation() {
    let folder = scratch("first_order");
    let runner = runner(&folder);
    let context = context(&runner, "rc");
    let (rising, falling) = ramp::measure_pad(&context, &plain_dut(&driver(), Some((0.0, 1.8))), 50.0, VDD, STOP).unwrap();

    // settled levels
    assert!(rising.start.abs() < 1e-6 && (rising.end - 0.6).abs() < 1e-6, "{rising:?}");
    assert!((falling.start - 2.8).abs() < 1e-6 && (falling.end - 2.2).abs() < 1e-6, "{falling:?}");

    // 0.36 V over tau ln 4
    let tau = 100.0 * 50.0 / 150.0 * 10e-12;
    let hand = 0.36 / (tau * 4f64.ln());
    for (name, edge) in [("rising", rising), ("falling", falling)] {
        println!("{name}: {:.5} V/ns, by hand {:.5} V/ns", edge.slope() * 1e-9, hand * 1e-9);
        assert!((edge.slope() - hand).abs() < 0.01 * hand, "{name}: {} V/s against {hand} V/s", edge.slope());
        let log = std::fs::read_to_string(runner.runs.join(format!("rc_edge_{name}")).join(RUN_LOG)).unwrap();
        assert!(log.contains("Autostop after"), "{name} ran to the stop time");
    }
}

// With the pad tied to ground the levels give no swing, and the edge is refused before it is run.
#[test]
fn pad_without_swing_is_refused() {
    let folder = scratch("no_swing");
    let runner = runner(&folder);
    let context = context(&runner, "tied");
    let error = ramp::measure_pad(&context, &plain_dut("Rtie pad 0 1", Some((0.0, 1.8))), 50.0, VDD, STOP).unwrap_err();
    assert!(format!("{error:#}").contains("no swing"), "{error:#}");
    assert!(!runner.runs.join("tied_edge_rising").exists());
}

// An inverting driver: its high state pulls the pad below its low state, so
// the levels run against each edge and both are refused before they are run
#[test]
fn levels_against_the_edge_are_refused() {
    let folder = scratch("inverted");
    let runner = runner(&folder);
    let context = context(&runner, "inverted");
    let dut = plain_dut("Einv drive 0 n_out 0 -1\nRdrive drive pad 100", Some((0.0, 1.8)));
    let error = ramp::measure_pad(&context, &dut, 50.0, VDD, STOP).unwrap_err();
    assert!(format!("{error:#}").contains("against the edge"), "{error:#}");
    assert!(!runner.runs.join("inverted_edge_rising").exists() && !runner.runs.join("inverted_edge_falling").exists());
}
