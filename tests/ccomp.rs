// ------------------------------------------------------------------
// ccomp.rs: C_comp by ramp charge against plain decks
// ------------------------------------------------------------------

use anvil::ccomp;

mod common;

use common::{context, plain_dut, runner, scratch};

fn within(measured: f64, expected: f64, fraction: f64) -> bool {
    (measured - expected).abs() < fraction * expected.abs()
}

// ------------------------------------------------------------------
// Plain decks
// ------------------------------------------------------------------

#[test]
fn charge_of_plain_capacitor() {
    let folder = scratch("capacitor");
    let runner = runner(&folder);
    let context = context(&runner, "capacitor");
    let (farads, simulated) = ccomp::measure_charge(&context, &plain_dut("C1 pad 0 4.7p", None), 3.3).unwrap();
    assert!(simulated);
    assert!(within(farads, 4.7e-12, 0.005), "{farads}");
}

// With tau = 4.7 ns the capacitor is still charging when the window closes
// 3 ns after the ramp, so the reading is the charge delivered by then,
// C (0.5 V - d) / 0.5 V, where d is the lag of the capacitor voltage at the
// window's end. The window is sized for the pad, whose drawn charge settles
// within about 1.5 ns; a window long enough for this tau would cost 5 times
// the run time.
#[test]
fn charge_behind_resistor_reads_what_the_window_holds() {
    let folder = scratch("series");
    let runner = runner(&folder);
    let context = context(&runner, "series");
    let (farads, _) = ccomp::measure_charge(&context, &plain_dut("R1 pad mid 1k\nC1 mid 0 4.7p", None), 3.3).unwrap();
    let tau = 1e3 * 4.7e-12;
    let slope = ccomp::SWING / ccomp::RAMP_TIME;
    let lag = slope * tau * (1.0 - (-ccomp::RAMP_TIME / tau).exp()) * (-ccomp::SETTLE / tau).exp();
    let hand = 4.7e-12 * (ccomp::SWING - lag) / ccomp::SWING;
    println!("4.7 pF behind 1 kohm reads {:.4} pF, by hand {:.4} pF", farads * 1e12, hand * 1e12);
    assert!(within(farads, hand, 0.01), "{farads} against {hand}");
    assert!(farads < 0.6 * 4.7e-12);
}

// Untreated, the 1 Mohm leak would add 0.3 % and the 10 kohm leak 28 %; taking
// off only the current before the ramp would leave 7 % of the latter.
#[test]
fn leak_to_ground_is_not_counted() {
    let folder = scratch("leak");
    let runner = runner(&folder);
    for resistance in ["1meg", "10k"] {
        let context = context(&runner, &format!("leak_{resistance}"));
        let dut = plain_dut(&format!("C1 pad 0 4.7p\nR1 pad 0 {resistance}"), None);
        let (farads, _) = ccomp::measure_charge(&context, &dut, 3.3).unwrap();
        assert!(within(farads, 4.7e-12, 0.01), "{resistance}: {farads}");
    }
}

// A negative capacitor stands for a swapped sign, which the plausibility check refuses.
#[test]
fn swapped_sign_fails() {
    let folder = scratch("negative");
    let runner = runner(&folder);
    let context = context(&runner, "negative");
    assert!(ccomp::measure_charge(&context, &plain_dut("C1 pad 0 -4.7p", None), 3.3).is_err());
}

#[test]
fn tolerances_catch_a_factor_of_two_and_a_swapped_sign() {
    for fraction in [0.005, 0.01] {
        assert!(within(4.7e-12 * (1.0 + 0.9 * fraction), 4.7e-12, fraction));
        for wrong in [2.0 * 4.7e-12, 0.5 * 4.7e-12, -4.7e-12] {
            assert!(!within(wrong, 4.7e-12, fraction), "{wrong} within {fraction}");
        }
    }
}

#[test]
fn missing_subcircuit_fails() {
    let folder = scratch("missing");
    let runner = runner(&folder);
    let context = context(&runner, "missing");
    assert!(ccomp::measure_charge(&context, &plain_dut("X1 pad 0 no_such_subcircuit", None), 3.3).is_err());
    assert!(std::fs::read_dir(folder.join("cache")).map_or(true, |mut entries| entries.next().is_none()));
}
