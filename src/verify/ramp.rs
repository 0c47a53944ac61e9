// ------------------------------------------------------------------
// ramp.rs: [Ramp] of the file against fresh edges
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::cache::Measures;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::{Ramp, Waveform};
use crate::spice::Job;
use crate::verify::iv::Figure;
use crate::verify::{judged_models, worst_written, Model, Setting};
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
    values.insert("integration", dut.integration.option().to_string());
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
    let ((low, high), _) = vt::levels(context, dut, fixture, &format!("edge_{name}_levels"))?;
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
// The file's V-t tables against fresh levels
// ------------------------------------------------------------------

// Settled pad levels (low, high) with the fixture to ground and to VDD
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub gnd: (f64, f64),
    pub vdd: (f64, f64),
}

// Worst shares of the swing, in %: the first row from the initial level, the
// last row from the final level; and the longest table, in s
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct VtFigures {
    pub start_pct: f64,
    pub end_pct: f64,
    pub window: f64,
}

// Each table starts at t = 0 or later before it has left its initial level by
// 1 % of the swing, ends within 2 % of a fresh DC level, and lasts no longer
// than half the period of the highest stated frequency
pub fn check_waveforms(label: &str, waveforms: &[Waveform], levels: &Levels, vdd: f64, r_load: f64, half_period: f64) -> Result<VtFigures> {
    if waveforms.len() != 4 {
        bail!("{label}: {} V-t tables, expected rising and falling into 50 ohm to GND and to VDD", waveforms.len());
    }
    let mut figures = VtFigures { start_pct: 0.0, end_pct: 0.0, window: 0.0 };
    let mut seen = Vec::new();
    for waveform in waveforms {
        let to = if waveform.v_fixture.abs() < 1e-6 { "GND" } else if (waveform.v_fixture - vdd).abs() < 1e-6 { "VDD" } else { bail!("{label}: {} has V_fixture {} V, neither ground nor VDD", waveform.keyword(), waveform.v_fixture) };
        let name = format!("{label} {} to {to}", waveform.keyword());
        if (waveform.r_fixture - r_load).abs() > 1e-9 {
            bail!("{name}: R_fixture {} ohm, not the {r_load} ohm of [Ramp]", waveform.r_fixture);
        }
        if seen.contains(&name) {
            bail!("{name} appears twice");
        }
        let (low, high) = if to == "GND" { levels.gnd } else { levels.vdd };
        let (start, end) = if waveform.rising { (low, high) } else { (high, low) };
        let swing = (end - start).abs();
        if swing < 1e-3 {
            bail!("{name}: the fresh levels {start} V and {end} V give no swing");
        }
        let (first, last) = (waveform.rows[0], waveform.rows[waveform.rows.len() - 1]);
        if first.time < 0.0 {
            bail!("{name}: the table starts at {:e} s, before t = 0", first.time);
        }
        let start_pct = (first.typ - start).abs() / swing * 100.0;
        if start_pct >= vt::DEPARTURE * 100.0 {
            bail!("{name}: the first row lies {start_pct:.2} % of the swing from the initial level, so the waveform left it before t = 0");
        }
        let end_pct = (last.typ - end).abs() / swing * 100.0;
        if end_pct > vt::SETTLED * 100.0 {
            bail!("{name}: the last row lies {end_pct:.2} % of the swing from the fresh DC level {end:.4} V, more than {} %", vt::SETTLED * 100.0);
        }
        if last.time > half_period {
            bail!("{name}: the table lasts {:.3} ns, more than half the period, {:.3} ns", last.time * 1e9, half_period * 1e9);
        }
        figures.start_pct = figures.start_pct.max(start_pct);
        figures.end_pct = figures.end_pct.max(end_pct);
        figures.window = figures.window.max(last.time);
        seen.push(name);
    }
    Ok(figures)
}

impl Levels {
    // The rising edge ran into R_load to ground, the falling one to VDD
    pub fn of_edges(rising: &Edge, falling: &Edge) -> Levels {
        Levels { gnd: (rising.start, rising.end), vdd: (falling.end, falling.start) }
    }
}

// ------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------

pub fn bench(setting: &Setting) -> Result<Vec<Figure>> {
    let models = judged_models(setting)?;
    let vdd = setting.corner.vdd;
    let mut figures = Vec::new();
    let mut departures_pct = Vec::new();
    let mut inputs = Vec::new();
    for Model { buffer, parsed: model, written, .. } in &models {
        if !model.model_type.drives() {
            eprintln!("[ramp] {} at {} is an input model; it has no [Ramp] and no V-t table to judge", buffer.short, setting.corner.name);
            inputs.push(buffer.short.clone());
            continue;
        }
        let Some(ramp) = &model.ramp else {
            bail!("{} at {} drives the pad but has no [Ramp]", buffer.short, setting.corner.name);
        };
        let frequency = buffer.frequency.as_ref().ok_or_else(|| anyhow!("{} states no highest frequency, so its edge has no stop time", buffer.short))?;
        let stop = T_IN + frequency.half_period();
        let context = setting.context(buffer)?;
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
        departures_pct.extend(pct.map(|value| (*written, value)));

        let checked = check_waveforms(&context.label, &model.waveforms, &Levels::of_edges(&rising, &falling), vdd, ramp.r_load, frequency.half_period())?;
        for (figure, value) in [("vt_start_pct", checked.start_pct), ("vt_end_pct", checked.end_pct), ("vt_window_ns", checked.window * 1e9)] {
            figures.push(Figure { name: format!("{}_{figure}", buffer.short), value });
        }
    }
    let Some(worst) = worst_written(&departures_pct) else { bail!("no written model at corner {} has a [Ramp], so nothing is gated{}", setting.corner.name, crate::verify::passed_by(&inputs)) };
    figures.push(Figure { name: "worst_pct".into(), value: worst });
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::ccomp::worst_of;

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

    fn table(rising: bool, v_fixture: f64, values: &[(f64, f64)]) -> Waveform {
        let rows = values.iter().map(|&(time, typ)| crate::ibis::VtRow { time, typ, min: None, max: None }).collect();
        Waveform { rising, r_fixture: 50.0, v_fixture, rows }
    }

    // Fixture to ground: 0 V low, 1.5 V high; to 3.3 V: 0.7 V low, 3.3 V high
    fn four(last_rising_gnd: f64, first_falling_vdd: f64, end: f64) -> Vec<Waveform> {
        vec![
            table(true, 0.0, &[(0.0, 0.0), (2e-9, 1.0), (end, last_rising_gnd)]),
            table(false, 3.3, &[(0.0, first_falling_vdd), (2e-9, 1.5), (end, 0.7)]),
            table(true, 3.3, &[(0.0, 0.7), (1e-9, 3.3), (end, 3.3)]),
            table(false, 0.0, &[(0.0, 1.5), (1e-9, 0.0), (end, 0.0)]),
        ]
    }

    const LEVELS: Levels = Levels { gnd: (0.0, 1.5), vdd: (0.7, 3.3) };

    #[test]
    fn waveforms_within_the_rules_pass() {
        // the edges' own levels: rising to ground, falling to VDD
        assert_eq!(Levels::of_edges(&edge(0.0, 1.5, 2e-9, 3e-9), &edge(3.3, 0.7, 2e-9, 3e-9)), LEVELS);
        let figures = check_waveforms("pad", &four(1.49, 3.29, 124e-9), &LEVELS, 3.3, 50.0, 125e-9).unwrap();
        assert!((figures.end_pct - 0.01 / 1.5 * 100.0).abs() < 1e-9, "{figures:?}");
        assert!((figures.start_pct - 0.01 / 2.6 * 100.0).abs() < 1e-9, "{figures:?}");
        assert_eq!(figures.window, 124e-9);
    }

    // 2 % of 1.5 V is 30 mV; 1 % of 2.6 V is 26 mV; half of 4 MHz is 125 ns
    #[test]
    fn each_rule_just_inside_and_just_past() {
        let check = |waves: Vec<Waveform>| check_waveforms("pad", &waves, &LEVELS, 3.3, 50.0, 125e-9);
        assert!(check(four(1.4701, 3.3, 124e-9)).is_ok());
        assert!(check(four(1.4699, 3.3, 124e-9)).unwrap_err().to_string().contains("fresh DC level"));
        assert!(check(four(1.5, 3.2741, 124e-9)).is_ok());
        assert!(check(four(1.5, 3.2739, 124e-9)).unwrap_err().to_string().contains("before t = 0"));
        assert!(check(four(1.5, 3.3, 125e-9)).is_ok());
        assert!(check(four(1.5, 3.3, 125.01e-9)).unwrap_err().to_string().contains("half the period"));
    }

    #[test]
    fn wrong_or_missing_tables_fail() {
        let check = |waves: Vec<Waveform>| check_waveforms("pad", &waves, &LEVELS, 3.3, 50.0, 125e-9);
        let mut waves = four(1.5, 3.3, 124e-9);
        waves.pop();
        assert!(check(waves).is_err());
        let mut waves = four(1.5, 3.3, 124e-9);
        waves[3] = waves[0].clone();
        assert!(check(waves).unwrap_err().to_string().contains("twice"));
        let mut waves = four(1.5, 3.3, 124e-9);
        waves[1].v_fixture = 1.65;
        assert!(check(waves).is_err());
        let mut waves = four(1.5, 3.3, 124e-9);
        waves[1].r_fixture = 25.0;
        assert!(check(waves).is_err());
        // rising and falling exchanged: each table starts at the other's end
        let mut waves = four(1.5, 3.3, 124e-9);
        for wave in &mut waves {
            wave.rising = !wave.rising;
        }
        assert!(check(waves).is_err());
    }
}
