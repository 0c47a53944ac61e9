// ------------------------------------------------------------------
// ccomp.rs: pad capacitance from the 10 MHz admittance
// ------------------------------------------------------------------

use anyhow::{bail, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::spice::Job;

pub fn ac_deck(context: &Context, dut: &Dut, bias: f64) -> Result<Job> {
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(State::Z));
    values.insert("bias", number(bias));
    values.insert("dut", dut.instance.clone());
    let deck = context.render("ccomp.sp", "C_comp by AC admittance", values)?;
    Ok(Job { label: context.job_label("ccomp_ac"), deck, expect: vec!["ccomp_ac".into()] })
}

pub fn measure(context: &Context, dut: &Dut, vdd: f64) -> Result<(f64, bool)> {
    let (measures, simulated) = context.runner.run_counted(&ac_deck(context, dut, vdd / 2.0)?)?;
    let farads = measures["ccomp_ac"];
    if !(farads > 0.0 && farads < 1e-9) {
        bail!("{}: C_comp of {farads:e} F is not a pad capacitance", context.label);
    }
    Ok((farads, simulated))
}
