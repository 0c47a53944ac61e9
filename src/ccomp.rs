// ------------------------------------------------------------------
// ccomp.rs: pad capacitance by AC admittance and by ramp charge
// ------------------------------------------------------------------

use anyhow::{bail, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::spice::Job;

// Ramp timing
pub const SWING: f64       = 0.5;
pub const RAMP_START: f64  = 1e-9;
pub const RAMP_TIME: f64   = 0.5e-9;
pub const SETTLE: f64      = 3e-9;
pub const STEP: f64        = 10e-12;
pub const STATIC_SPAN: f64 = 0.5e-9;

// ------------------------------------------------------------------
// AC admittance
// ------------------------------------------------------------------

// The pad's admittance, and the part of it that flows through each meter
pub fn ac_deck(context: &Context, dut: &Dut, bias: f64, meters: &[String]) -> Result<Job> {
    let mut lines = String::new();
    let mut expect = vec!["ccomp_ac".to_string()];
    for (index, meter) in meters.iter().enumerate() {
        lines += &format!("let cmeter{index} = imag({meter}) / (2 * pi * frequency)\nmeas ac cmeter{index}_ac find cmeter{index} at=10meg\n");
        expect.push(format!("cmeter{index}_ac"));
    }
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(State::Z));
    values.insert("bias", number(bias));
    values.insert("dut", dut.instance.clone());
    values.insert("meters", lines);
    let deck = context.render("ccomp.sp", "C_comp by AC admittance", values)?;
    Ok(Job { label: context.job_label("ccomp_ac"), deck, expect })
}

// C_comp, and the capacitance behind each meter
pub fn measure(context: &Context, dut: &Dut, vdd: f64, meters: &[String]) -> Result<(f64, Vec<f64>, bool)> {
    let (measures, simulated) = context.runner.run_counted(&ac_deck(context, dut, vdd / 2.0, meters)?)?;
    let behind = (0..meters.len()).map(|index| measures[&format!("cmeter{index}_ac")]).collect::<Vec<f64>>();
    if let Some(odd) = behind.iter().find(|&&farads| !(farads >= 0.0 && farads < measures["ccomp_ac"])) {
        bail!("{}: a meter reads {odd:e} F of the pad's {:e} F", context.label, measures["ccomp_ac"]);
    }
    Ok((plausible(context, measures["ccomp_ac"])?, behind, simulated))
}

fn plausible(context: &Context, farads: f64) -> Result<f64> {
    if !(farads > 0.0 && farads < 1e-9) {
        bail!("{}: C_comp of {farads:e} F is not a pad capacitance", context.label);
    }
    Ok(farads)
}

// ------------------------------------------------------------------
// Ramp charge
// ------------------------------------------------------------------

pub fn stop_time() -> f64 {
    RAMP_START + RAMP_TIME + SETTLE
}

fn nanoseconds(seconds: f64) -> String {
    format!("{}n", number(seconds * 1e9))
}

pub fn charge_deck(context: &Context, dut: &Dut, vdd: f64) -> Result<Job> {
    let stop = stop_time();
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(State::Z));
    values.insert("low", number(vdd / 2.0 - SWING / 2.0));
    values.insert("high", number(vdd / 2.0 + SWING / 2.0));
    values.insert("start", nanoseconds(RAMP_START));
    values.insert("end", nanoseconds(RAMP_START + RAMP_TIME));
    values.insert("stop", nanoseconds(stop));
    values.insert("step", format!("{}p", number(STEP * 1e12)));
    values.insert("before", nanoseconds(RAMP_START - STATIC_SPAN));
    values.insert("dut", dut.instance.clone());
    let deck = context.render("ccomp_charge.sp", "C_comp by ramp charge", values)?;
    let expect = ["i_before", "charge", "i_after"].map(String::from).to_vec();
    Ok(Job { label: context.job_label("ccomp_charge"), deck, expect })
}

// Leakage flows through the whole window and is no charge on C_comp, so it is
// taken off, following the pad voltage in a straight line from the current
// before the ramp to the operating point at the end level. The end value is
// not read from the transient, whose tail may still carry charging current.
pub fn net_charge(charge: f64, before: f64, after: f64) -> f64 {
    let stop = stop_time();
    let window = stop - RAMP_START;
    let from_middle = stop - (RAMP_START + RAMP_TIME / 2.0);
    charge - before * window - (after - before) * from_middle
}

pub fn measure_charge(context: &Context, dut: &Dut, vdd: f64) -> Result<(f64, bool)> {
    let (measures, simulated) = context.runner.run_counted(&charge_deck(context, dut, vdd)?)?;
    let charge = net_charge(measures["charge"], measures["i_before"], measures["i_after"]);
    Ok((plausible(context, charge / SWING)?, simulated))
}

// Difference of the charge value from the AC value, in % of the AC value
pub fn compare(ac: f64, charge: f64) -> Result<f64> {
    for (name, value) in [("AC", ac), ("charge", charge)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("the {name} C_comp of {value:e} F is not a capacitance");
        }
    }
    Ok((charge - ac).abs() / ac * 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_past_ten_percent_either_way() {
        assert!(compare(1e-12, 1.1001e-12).unwrap() > 10.0);
        assert!(compare(1e-12, 1.0999e-12).unwrap() < 10.0);
        assert!(compare(1e-12, 0.8999e-12).unwrap() > 10.0);
        assert!(compare(1e-12, 0.9001e-12).unwrap() < 10.0);
    }

    // The difference is a share of the AC value, so the order matters.
    #[test]
    fn unequal_values_in_both_orders() {
        assert!((compare(1e-12, 1.2e-12).unwrap() - 20.0).abs() < 1e-9);
        assert!((compare(1.2e-12, 1e-12).unwrap() - 100.0 / 6.0).abs() < 1e-9);
        assert_eq!(compare(0.6e-12, 0.6e-12).unwrap(), 0.0);
    }

    #[test]
    fn bad_inputs_fail() {
        for bad in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            assert!(compare(bad, 1e-12).is_err(), "AC {bad}");
            assert!(compare(1e-12, bad).is_err(), "charge {bad}");
        }
    }

    // A leak of 1 uS: the pad sits at 1.4 V, then ramps by 0.5 V.
    #[test]
    fn linear_leak_is_taken_off_exactly() {
        let (farads, siemens, low) = (1e-12, 1e-6, 1.4);
        let stop = stop_time();
        let area = low * (stop - RAMP_START) + SWING * (stop - RAMP_START - RAMP_TIME / 2.0);
        let charge = farads * SWING + siemens * area;
        let net = net_charge(charge, siemens * low, siemens * (low + SWING));
        assert!((net - farads * SWING).abs() < 1e-9 * farads * SWING, "{net}");
        assert_eq!(net_charge(farads * SWING, 0.0, 0.0), farads * SWING);
    }
}
