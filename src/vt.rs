// ------------------------------------------------------------------
// vt.rs: settled levels and [Ramp] from one edge per direction
// ------------------------------------------------------------------

use anyhow::{bail, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::Ramp;
use crate::spice::Job;

pub const R_LOAD: f64 = 50.0;
pub const T_IN: f64 = 1e-9;
pub const EDGE: f64 = 10e-12;
pub const STEP: f64 = 20e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fixture {
    pub resistance: f64,
    pub voltage: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub to: State,
    pub start: f64,
    pub end: f64,
    pub t20: f64,
    pub t80: f64,
}

impl Edge {
    pub fn dv(&self) -> f64 {
        0.6 * (self.end - self.start).abs()
    }

    pub fn dt(&self) -> f64 {
        self.t80 - self.t20
    }
}

// 20 % and 80 % of the swing between the settled levels
pub fn thresholds(start: f64, end: f64) -> (f64, f64) {
    (start + 0.2 * (end - start), start + 0.8 * (end - start))
}

pub fn levels_job(context: &Context, dut: &Dut, fixture: Fixture, step: &str) -> Result<Job> {
    let mut levels = String::new();
    let mut expect = Vec::new();
    for state in [State::Low, State::High] {
        levels += &format!("* state {}\n{}dc vidx 0 1 1\nmeas dc level_{} find v(pad) at=0\n", state.name(), dut.alter_lines(state), state.name());
        expect.push(format!("level_{}", state.name()));
    }
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(State::Low));
    values.insert("r_fixture", number(fixture.resistance));
    values.insert("v_fixture", number(fixture.voltage));
    values.insert("dut", dut.instance.clone());
    values.insert("levels", levels);
    let deck = context.render("vt_level.sp", "settled levels with fixture", values)?;
    Ok(Job { label: context.job_label(step), deck, expect })
}

pub fn edge_job(context: &Context, dut: &Dut, fixture: Fixture, to: State, start: f64, end: f64, stop: f64, step: &str) -> Result<Job> {
    if (end - start).abs() < 1e-3 {
        bail!("{}: the settled levels {start} V and {end} V give no swing", context.label);
    }
    let (v20, v80) = thresholds(start, end);
    let mut values = BTreeMap::new();
    values.insert("sources", dut.edge_lines(to, T_IN, EDGE)?);
    values.insert("r_fixture", number(fixture.resistance));
    values.insert("v_fixture", number(fixture.voltage));
    values.insert("dut", dut.instance.clone());
    values.insert("step", format!("{STEP:e}"));
    values.insert("stop", format!("{stop:e}"));
    values.insert("v20", number(v20));
    values.insert("v80", number(v80));
    values.insert("edge", if end > start { "rise" } else { "fall" }.to_string());
    let deck = context.render("vt.sp", "edge into fixture", values)?;
    Ok(Job { label: context.job_label(step), deck, expect: vec!["t20".into(), "t80".into()] })
}

pub fn measure_edge(context: &Context, dut: &Dut, fixture: Fixture, to: State, stop: f64, name: &str) -> Result<(Edge, usize)> {
    let (levels, first) = context.runner.run_counted(&levels_job(context, dut, fixture, &format!("{name}_levels"))?)?;
    let (low, high) = (levels["level_low"], levels["level_high"]);
    let (start, end) = if to == State::High { (low, high) } else { (high, low) };
    let (times, second) = context.runner.run_counted(&edge_job(context, dut, fixture, to, start, end, stop, name)?)?;
    let edge = Edge { to, start, end, t20: times["t20"], t80: times["t80"] };
    if !(edge.t20 > T_IN && edge.dt() > 0.0) {
        bail!("{}: {name} crossed 20 % at {:e} s and 80 % at {:e} s, not in order after the data edge", context.label, edge.t20, edge.t80);
    }
    Ok((edge, usize::from(first) + usize::from(second)))
}

// Rising into 50 ohm to ground, falling into 50 ohm to VDD
pub fn ramp(rising: &Edge, falling: &Edge) -> Result<Ramp> {
    if rising.to != State::High || falling.to != State::Low {
        bail!("the ramp needs a rising and a falling edge, in that order");
    }
    Ok(Ramp { dv_r: rising.dv(), dt_r: rising.dt(), dv_f: falling.dv(), dt_f: falling.dt(), r_load: R_LOAD })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(to: State, start: f64, end: f64, t20: f64, t80: f64) -> Edge {
        Edge { to, start, end, t20, t80 }
    }

    #[test]
    fn thresholds_follow_the_swing() {
        assert_eq!(thresholds(0.0, 1.5), (0.30000000000000004, 1.2000000000000002));
        let (v20, v80) = thresholds(3.3, 0.3);
        assert!((v20 - 2.7).abs() < 1e-12 && (v80 - 0.9).abs() < 1e-12);
    }

    #[test]
    fn ramp_keeps_each_edge() {
        let rising = edge(State::High, 0.0, 1.5, 2e-9, 2.5e-9);
        let falling = edge(State::Low, 3.3, 1.3, 2e-9, 2.4e-9);
        let ramp = ramp(&rising, &falling).unwrap();
        assert!((ramp.dv_r - 0.9).abs() < 1e-12 && (ramp.dt_r - 0.5e-9).abs() < 1e-21);
        assert!((ramp.dv_f - 1.2).abs() < 1e-12 && (ramp.dt_f - 0.4e-9).abs() < 1e-21);
        assert!(super::ramp(&falling, &rising).is_err());
    }
}
