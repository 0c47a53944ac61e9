// ------------------------------------------------------------------
// ramp.rs: [Ramp] of the file against fresh edges
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::cache::Measures;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::Ramp;
use crate::spice::Job;
use crate::verify::ccomp::worst_of;
use crate::verify::iv::Figure;
use crate::verify::{declared_models, Setting};
use crate::vt::{self, Fixture, EDGE, T_IN};

// Finer than the characteriser's step, so that its time resolution is checked too
pub const STEP: f64 = 10e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub start: f64,
    pub end: f64,
    pub t20: f64,
    pub t80: f64,
}

impl Edge {
    // 60 % of the swing over the 20 % to 80 % time, in V/s
    pub fn slope(&self) -> f64 {
        0.6 * (self.end - self.start).abs() / (self.t80 - self.t20)
    }
}

pub fn edge_name(to: State) -> &'static str {
    if to == State::High { "rising" } else { "falling" }
}

fn picoseconds(seconds: f64) -> String {
    format!("{}p", number(seconds * 1e12))
}

fn nanoseconds(seconds: f64) -> String {
    format!("{}n", number(seconds * 1e9))
}

// ------------------------------------------------------------------
// Decks and results
// ------------------------------------------------------------------

pub fn edge_job(context: &Context, dut: &Dut, fixture: Fixture, to: State, start: f64, end: f64, stop: f64) -> Result<Job> {
    let name = edge_name(to);
    if (end - start).abs() < 1e-3 {
        bail!("{} {name}: the settled levels {start} V and {end} V give no swing", context.label);
    }
    if (end > start) != (to == State::High) {
        bail!("{} {name}: the settled levels run from {start} V to {end} V, against the edge", context.label);
    }
    let (v20, v80) = vt::thresholds(start, end);
    let mut values = BTreeMap::new();
    values.insert("sources", dut.edge_lines(to, T_IN, EDGE)?);
    values.insert("r_fixture", number(fixture.resistance));
    values.insert("v_fixture", number(fixture.voltage));
    values.insert("dut", dut.instance.clone());
    values.insert("step", picoseconds(STEP));
    values.insert("stop", nanoseconds(stop));
    values.insert("v20", number(v20));
    values.insert("v80", number(v80));
    values.insert("edge", if to == State::High { "rise" } else { "fall" }.to_string());
    let deck = context.render("vt_edge.sp", &format!("{name} edge into R_load"), values)?;
    Ok(Job { label: context.job_label(&format!("edge_{name}")), deck, expect: vec!["t20".into(), "t80".into()] })
}

// The crossing times of one edge, in order after the data pin's edge
pub fn read_edge(label: &str, to: State, measures: &Measures, start: f64, end: f64) -> Result<Edge> {
    let name = edge_name(to);
    let time = |key: &str| {
        measures
            .get(key)
            .copied()
            .filter(|value| value.is_finite())
            .ok_or_else(|| anyhow!("{label} {name}: no readable {key}"))
    };
    let edge = Edge { start, end, t20: time("t20")?, t80: time("t80")? };
    if edge.t20 <= T_IN {
        bail!("{label} {name}: 20 % is crossed at {:e} s, not after the data pin's edge at {T_IN:e} s", edge.t20);
    }
    if edge.t80 <= edge.t20 {
        bail!("{label} {name}: 80 % is crossed at {:e} s, not after 20 % at {:e} s", edge.t80, edge.t20);
    }
    Ok(edge)
}

pub fn measure_edge(context: &Context, dut: &Dut, fixture: Fixture, to: State, stop: f64) -> Result<Edge> {
    let name = edge_name(to);
    let levels = context.runner.run(&vt::levels_job(context, dut, fixture, &format!("edge_{name}_levels"))?)?;
    let level = |state: State| {
        levels.get(&format!("level_{}", state.name())).copied().ok_or_else(|| anyhow!("{} {name}: no settled {} level", context.label, state.name()))
    };
    let (low, high) = (level(State::Low)?, level(State::High)?);
    let (start, end) = if to == State::High { (low, high) } else { (high, low) };
    let times = context.runner.run(&edge_job(context, dut, fixture, to, start, end, stop)?)?;
    read_edge(&context.label, to, &times, start, end)
}

// Rising into R_load to ground, falling into R_load to VDD, side by side
pub fn measure_pad(context: &Context, dut: &Dut, r_load: f64, vdd: f64, stop: f64) -> Result<(Edge, Edge)> {
    let (rising, falling) = rayon::join(
        || measure_edge(context, dut, Fixture { resistance: r_load, voltage: 0.0 }, State::High, stop),
        || measure_edge(context, dut, Fixture { resistance: r_load, voltage: vdd }, State::Low, stop),
    );
    Ok((rising?, falling?))
}

// ------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------

// abs(file - measured) / measured, in %
pub fn departure_pct(file: f64, measured: f64) -> Result<f64> {
    if !(measured.is_finite() && measured > 0.0) {
        bail!("the measured dV/dt of {measured:e} V/s is not a slope");
    }
    if !(file.is_finite() && file > 0.0) {
        bail!("the file's dV/dt of {file:e} V/s is not a slope");
    }
    Ok((file - measured).abs() / measured * 100.0)
}

// Each edge of the file against its own measured edge, rising then falling
pub fn departures(ramp: &Ramp, rising: &Edge, falling: &Edge) -> Result<[f64; 2]> {
    let rising_pct = departure_pct(ramp.dv_r / ramp.dt_r, rising.slope()).context("rising edge")?;
    let falling_pct = departure_pct(ramp.dv_f / ramp.dt_f, falling.slope()).context("falling edge")?;
    Ok([rising_pct, falling_pct])
}

// ------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------

pub fn bench(setting: &Setting) -> Result<Vec<Figure>> {
    let models = declared_models(&setting.root, &setting.corner.name)?;
    let vdd = setting.corner.vdd;
    let mut figures = Vec::new();
    let mut departures_pct = Vec::new();
    for (buffer, model) in &models {
        let Some(ramp) = &model.ramp else {
            eprintln!("[ramp] {} at {} has no [Ramp]", buffer.short, setting.corner.name);
            continue;
        };
        let frequency = buffer.frequency.as_ref().ok_or_else(|| anyhow!("{} states no highest frequency, so its edge has no stop time", buffer.short))?;
        let stop = T_IN + frequency.half_period();
        let context = setting.context(&buffer.short);
        let dut = setting.dut(buffer)?;
        eprintln!("[ramp] {} at {}", buffer.short, setting.corner.name);
        let (rising, falling) = setting.runner.install(|| measure_pad(&context, &dut, ramp.r_load, vdd, stop))?;
        let pct = departures(ramp, &rising, &falling).with_context(|| context.label.clone())?;
        let files = [ramp.dv_r / ramp.dt_r, ramp.dv_f / ramp.dt_f];
        for (index, (name, edge)) in [("rising", rising), ("falling", falling)].into_iter().enumerate() {
            for (figure, value) in [("pct", pct[index]), ("measured_v_per_ns", edge.slope() * 1e-9), ("file_v_per_ns", files[index] * 1e-9)] {
                figures.push(Figure { name: format!("{}_{name}_{figure}", buffer.short), value });
            }
        }
        departures_pct.extend(pct);
    }
    let Some(worst) = worst_of(&departures_pct) else { bail!("no model at corner {} has a [Ramp], so nothing was judged", setting.corner.name) };
    figures.push(Figure { name: "worst_pct".into(), value: worst });
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(start: f64, end: f64, t20: f64, t80: f64) -> Edge {
        Edge { start, end, t20, t80 }
    }

    // File: rising 0.9 V / 1.8 ns = 0.5 V/ns, falling 0.9 V / 3.6 ns = 0.25 V/ns
    fn file_ramp() -> Ramp {
        Ramp { dv_r: 0.9, dt_r: 1.8e-9, dv_f: 0.9, dt_f: 3.6e-9, r_load: 50.0 }
    }

    // Measured: rising 0.9 V / 1.875 ns = 0.48 V/ns, falling 0.9 V / 3 ns = 0.3 V/ns
    fn measured() -> (Edge, Edge) {
        (edge(0.0, 1.5, 2e-9, 3.875e-9), edge(3.3, 1.8, 2e-9, 5e-9))
    }

    #[test]
    fn departure_matches_hand_calculation() {
        let (rising, falling) = measured();
        assert!((rising.slope() - 0.48e9).abs() < 1e-3 && (falling.slope() - 0.3e9).abs() < 1e-3);
        let [rising_pct, falling_pct] = departures(&file_ramp(), &rising, &falling).unwrap();
        assert!((rising_pct - 0.02 / 0.48 * 100.0).abs() < 1e-9, "{rising_pct}");
        assert!((falling_pct - 0.05 / 0.3 * 100.0).abs() < 1e-9, "{falling_pct}");
    }

    // Halved, doubled or swapped, the file reads at least 40 % away
    #[test]
    fn departure_catches_a_factor_of_two_and_swapped_edges() {
        let (rising, falling) = measured();
        let ramp = file_ramp();
        for factor in [0.5, 2.0] {
            let scaled = Ramp { dv_r: ramp.dv_r * factor, dv_f: ramp.dv_f * factor, ..ramp };
            let pct = departures(&scaled, &rising, &falling).unwrap();
            assert!(pct.iter().all(|&value| value > 40.0), "{factor}: {pct:?}");
        }
        let swapped = Ramp { dv_r: ramp.dv_f, dt_r: ramp.dt_f, dv_f: ramp.dv_r, dt_f: ramp.dt_r, r_load: 50.0 };
        let pct = departures(&swapped, &rising, &falling).unwrap();
        assert!(pct.iter().all(|&value| value > 40.0), "{pct:?}");
    }

    #[test]
    fn worst_is_taken_in_both_orders() {
        assert_eq!(worst_of(&[4.2, 16.7]), Some(16.7));
        assert_eq!(worst_of(&[16.7, 4.2]), Some(16.7));
    }

    #[test]
    fn departure_refuses_what_is_no_slope() {
        assert!(departure_pct(0.5e9, 0.0).is_err());
        assert!(departure_pct(0.5e9, -0.48e9).is_err());
        assert!(departure_pct(f64::NAN, 0.48e9).is_err());
        assert!(departure_pct(0.5e9, f64::INFINITY).is_err());
    }

    fn times(pairs: &[(&str, f64)]) -> Measures {
        pairs.iter().map(|&(key, value)| (key.to_string(), value)).collect()
    }

    #[test]
    fn crossings_must_follow_the_data_edge_in_order() {
        let read = |t20: f64, t80: f64| read_edge("pad_typ", State::High, &times(&[("t20", t20), ("t80", t80)]), 0.0, 1.5);
        assert!(read(T_IN + 1e-12, T_IN + 2e-12).is_ok());
        assert!(read(T_IN, 2e-9).is_err());
        assert!(read(0.5e-9, 2e-9).is_err());
        assert!(read(2e-9, 2e-9).is_err());
        let error = read(3e-9, 2e-9).unwrap_err().to_string();
        assert!(error.contains("pad_typ rising"), "{error}");
    }

    #[test]
    fn missing_or_garbled_measure_fails() {
        let error = read_edge("pad_typ", State::Low, &times(&[("t20", 2e-9)]), 3.3, 1.8).unwrap_err().to_string();
        assert!(error.contains("pad_typ falling") && error.contains("t80"), "{error}");
        assert!(read_edge("pad_typ", State::Low, &times(&[("t20", f64::NAN), ("t80", 3e-9)]), 3.3, 1.8).is_err());
        assert!(read_edge("pad_typ", State::Low, &times(&[]), 3.3, 1.8).is_err());
    }
}
