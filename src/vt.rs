// ------------------------------------------------------------------
// vt.rs: V-t waveforms into 50 ohm, their common shift, window and rows
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context as _, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::{IvRow, Ramp, VtRow, Waveform};
use crate::interp::{interp_linear, rows_linear as lookup};
use crate::spice::Job;

pub const R_LOAD: f64 = 50.0;
// The data pin's 10 ps edge starts at T_IN
pub const T_IN: f64 = 1e-9;
pub const EDGE: f64 = 10e-12;
// Step limit of the waveform runs; the deck sets the buffer's trtol (1 unless
// it asks for another), so that the edge gets fine steps from the truncation
// error and the tail coarse ones
pub const STEP: f64 = 100e-12;
// Shares of the swing: a departure, the settled band, the row tolerance
pub const DEPARTURE: f64 = 0.01;
pub const SETTLED: f64 = 0.02;
pub const ROW_TOLERANCE: f64 = 0.005;
pub const ROW_LIMIT: usize = 1000;
// The tail is read from this long after the data edge
pub const TAIL_FROM: f64 = 10e-9;

pub const WAVE_FILE: &str = "wave.txt";

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fixture {
    pub resistance: f64,
    pub voltage: f64,
}

// 20 % and 80 % of the swing between the settled levels
pub fn thresholds(start: f64, end: f64) -> (f64, f64) {
    (start + 0.2 * (end - start), start + 0.8 * (end - start))
}

// ------------------------------------------------------------------
// The four waveforms of an I/O buffer
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Kind {
    pub to: State,
    pub fixture_at_vdd: bool,
}

// [Ramp] takes rising to ground and falling to VDD; they come first
pub const KINDS: [Kind; 4] = [
    Kind { to: State::High, fixture_at_vdd: false },
    Kind { to: State::Low, fixture_at_vdd: true },
    Kind { to: State::High, fixture_at_vdd: true },
    Kind { to: State::Low, fixture_at_vdd: false },
];

impl Kind {
    pub fn rising(self) -> bool {
        self.to == State::High
    }

    pub fn fixture(self, vdd: f64) -> Fixture {
        Fixture { resistance: R_LOAD, voltage: if self.fixture_at_vdd { vdd } else { 0.0 } }
    }

    pub fn step(self) -> String {
        format!("{}_{}", if self.rising() { "rising" } else { "falling" }, if self.fixture_at_vdd { "vdd" } else { "gnd" })
    }

    pub fn describe(self) -> String {
        format!("{} into 50 ohm to {}", if self.rising() { "rising" } else { "falling" }, if self.fixture_at_vdd { "VDD" } else { "GND" })
    }
}

// One simulated waveform, on the simulator's time axis, with the DC levels
// of the pad and fixture before and after the edge
#[derive(Debug, Clone, PartialEq)]
pub struct Simulated {
    pub kind: Kind,
    pub fixture: Fixture,
    pub start: f64,
    pub end: f64,
    pub times: Vec<f64>,
    pub volts: Vec<f64>,
    // current through each stage meter at the same times
    pub meters: Vec<Vec<f64>>,
}

impl Simulated {
    pub fn swing(&self) -> f64 {
        self.end - self.start
    }
}

impl Fixture {
    pub fn lines(&self) -> String {
        format!("Rfixture pad fixture {}\nVfixture fixture 0 dc {}\n", number(self.resistance), number(self.voltage))
    }
}

// Settled pad levels with a load from node pad (a fixture, or a playback load)
pub fn levels_job(context: &Context, dut: &Dut, load: &str, step: &str) -> Result<Job> {
    let mut levels = String::new();
    let mut expect = Vec::new();
    for state in [State::Low, State::High] {
        levels += &format!("* state {}\n{}dc vidx 0 1 1\nmeas dc level_{} find v(pad) at=0\n", state.name(), dut.alter_lines(state), state.name());
        expect.push(format!("level_{}", state.name()));
    }
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(State::Low));
    values.insert("load", load.to_string());
    values.insert("dut", dut.instance.clone());
    values.insert("levels", levels);
    let deck = context.render("vt_level.sp", "settled levels with load", values)?;
    Ok(Job { label: context.job_label(step), deck, expect })
}

// Settled pad levels (low, high) with the fixture attached
pub fn levels(context: &Context, dut: &Dut, fixture: Fixture, step: &str) -> Result<((f64, f64), bool)> {
    let (levels, simulated) = context.runner.run_counted(&levels_job(context, dut, &fixture.lines(), step)?)?;
    Ok(((levels["level_low"], levels["level_high"]), simulated))
}

// ngspice's measure reads its time to 7 digits, so a stop time with more
// would lie past the run's end. The stop is taken down to a whole
// picosecond, which keeps the window within half the period.
pub fn stop_time(stop: f64) -> f64 {
    (stop * 1e12 + 1e-6).floor() / 1e12
}

pub fn wave_job(context: &Context, dut: &Dut, kind: Kind, vdd: f64, stop: f64, step: &str, meters: &[String]) -> Result<Job> {
    let stop = stop_time(stop);
    let fixture = kind.fixture(vdd);
    let mut values = BTreeMap::new();
    values.insert("meters", meters.iter().map(|meter| format!(" {meter}")).collect::<String>());
    values.insert("sources", dut.edge_lines(kind.to, T_IN, EDGE)?);
    values.insert("r_fixture", number(fixture.resistance));
    values.insert("v_fixture", number(fixture.voltage));
    values.insert("dut", dut.instance.clone());
    values.insert("integration", dut.integration.option().to_string());
    values.insert("trtol", number(dut.trtol));
    values.insert("step", format!("{STEP:e}"));
    values.insert("stop", format!("{stop:e}"));
    let deck = context.render("vt.sp", "edge into fixture", values)?;
    Ok(Job { label: context.job_label(step), deck, expect: vec!["v_last".into()] })
}

// The samples of one run: time, V(pad) and each meter's current
#[derive(Debug, Clone, PartialEq)]
pub struct Samples {
    pub times: Vec<f64>,
    pub volts: Vec<f64>,
    pub meters: Vec<Vec<f64>>,
}

// ngspice's wrdata of `count` vectors: each line holds the time and value of each
pub fn columns(text: &str, count: usize) -> Result<(Vec<f64>, Vec<Vec<f64>>)> {
    ensure!(count >= 1, "no vector to read");
    let mut times = Vec::new();
    let mut values: Vec<Vec<f64>> = vec![Vec::new(); count];
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        let numbers: Vec<f64> = fields.iter().map(|field| field.parse::<f64>()).collect::<Result<_, _>>().map_err(|_| anyhow!("line {}: '{}' is not a row of numbers", number + 1, line.trim()))?;
        ensure!(numbers.len() == 2 * count, "line {}: {} columns, expected {} (time and value of {count} vectors)", number + 1, numbers.len(), 2 * count);
        ensure!(numbers.iter().all(|value| value.is_finite()), "line {}: a value is not finite", number + 1);
        let time = numbers[0];
        ensure!(numbers.iter().step_by(2).all(|&other| other == time), "line {}: the vectors' times differ", number + 1);
        if let Some(&last) = times.last() {
            ensure!(time > last, "line {}: time {time:e} does not follow {last:e}", number + 1);
        }
        times.push(time);
        for (column, value) in values.iter_mut().zip(numbers.iter().skip(1).step_by(2)) {
            column.push(*value);
        }
    }
    ensure!(times.len() >= 2, "{} samples, too few for a waveform", times.len());
    Ok((times, values))
}

// Time and V(pad) alone
pub fn samples(text: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let (times, mut values) = columns(text, 1)?;
    Ok((times, values.remove(0)))
}

// As samples, where a row that repeats the time before it replaces that row:
// a line element's breakpoints give two time points that wrdata prints alike
pub fn samples_merging_repeats(text: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut kept: Vec<&str> = Vec::new();
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let time = line.split_whitespace().next();
        if let Some(previous) = kept.last() {
            if previous.split_whitespace().next() == time {
                kept.pop();
            }
        }
        kept.push(line);
    }
    samples(&kept.join("\n"))
}

// One waveform run, until the stop time, with the meters' currents
pub fn simulate(context: &Context, dut: &Dut, kind: Kind, vdd: f64, stop: f64, step: &str, meters: &[String]) -> Result<(Samples, bool)> {
    let job = wave_job(context, dut, kind, vdd, stop, step, meters)?;
    let stop = stop_time(stop);
    let (_, files, simulated) = context.runner.run_products(&job, &[WAVE_FILE])?;
    let text = std::fs::read_to_string(&files[0]).with_context(|| format!("reading {}", files[0].display()))?;
    let (times, mut values) = columns(&text, 1 + meters.len()).with_context(|| format!("{}: {}", job.label, files[0].display()))?;
    let last = *times.last().unwrap();
    ensure!((last - stop).abs() <= 1e-3 * stop, "{}: the run ended at {last:e} s, not at {stop:e} s", job.label);
    let volts = values.remove(0);
    Ok((Samples { times, volts, meters: values }, simulated))
}

// ------------------------------------------------------------------
// Measurements on a waveform
// ------------------------------------------------------------------

// Where the piecewise-linear waveform first reaches the level, in the given direction
pub fn crossing(times: &[f64], volts: &[f64], level: f64, upward: bool) -> Option<f64> {
    let beyond = |volt: f64| if upward { volt >= level } else { volt <= level };
    if beyond(volts[0]) {
        return None;
    }
    let index = volts.iter().position(|&volt| beyond(volt))?;
    let (t0, t1, v0, v1) = (times[index - 1], times[index], volts[index - 1], volts[index]);
    Some(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
}

// First time the waveform leaves its initial value by the share of its swing,
// either way: a dip against the edge's direction departs as well
pub fn first_departure(times: &[f64], volts: &[f64], swing: f64, share: f64) -> Result<f64> {
    ensure!(swing.abs() > 1e-3, "a swing of {swing} V is no edge");
    let band = share * swing.abs();
    let index = volts.iter().position(|&volt| (volt - volts[0]).abs() > band).ok_or_else(|| anyhow!("the waveform never leaves its initial value by {:.1} % of its swing", share * 100.0))?;
    let level = if volts[index] > volts[0] { volts[0] + band } else { volts[0] - band };
    let (t0, t1, v0, v1) = (times[index - 1], times[index], volts[index - 1], volts[index]);
    Ok(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
}

// The time after which the waveform stays within the share of the swing of
// its level; None when the last sample lies outside
pub fn settling(times: &[f64], volts: &[f64], level: f64, swing: f64, share: f64) -> Option<f64> {
    let band = share * swing.abs();
    let outside = |volt: f64| (volt - level).abs() > band;
    if outside(*volts.last()?) {
        return None;
    }
    let Some(index) = volts.iter().rposition(|&volt| outside(volt)) else { return Some(times[0]) };
    let (t0, t1, v0, v1) = (times[index], times[index + 1], volts[index], volts[index + 1]);
    let edge = if v0 > level { level + band } else { level - band };
    Some(t0 + (edge - v0) / (v1 - v0) * (t1 - t0))
}

// The slow tail: the share of the swing still to go at `from`, and the time
// constant of a least-squares exponential through the rest until `until`
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tail {
    pub left: f64,
    pub tau: f64,
}

pub fn tail(times: &[f64], volts: &[f64], level: f64, swing: f64, from: f64, until: f64) -> Result<Option<Tail>> {
    let left = (level - interp_linear(times, volts, from)?) / swing;
    if left.abs() <= SETTLED || until <= from {
        return Ok(None);
    }
    let points: Vec<(f64, f64)> = times
        .iter()
        .zip(volts)
        .filter(|(&time, &volt)| time >= from && time <= until && (level - volt) / swing > 0.0)
        .map(|(&time, &volt)| (time, ((level - volt) / swing).ln()))
        .collect();
    ensure!(points.len() >= 3, "{} samples of the tail between {from:e} and {until:e} s, too few for its time constant", points.len());
    let count = points.len() as f64;
    let mean_t = points.iter().map(|point| point.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|point| point.1).sum::<f64>() / count;
    let covariance: f64 = points.iter().map(|(t, y)| (t - mean_t) * (y - mean_y)).sum();
    let variance: f64 = points.iter().map(|(t, _)| (t - mean_t).powi(2)).sum();
    let slope = covariance / variance;
    ensure!(slope < 0.0, "the tail does not decay (slope {slope:e} per s)");
    Ok(Some(Tail { left, tau: -1.0 / slope }))
}

// ------------------------------------------------------------------
// Common shift and window
// ------------------------------------------------------------------

// Table time 0 lies D after the start of the data edge. D puts it where the
// earliest waveform first leaves its initial value by the row tolerance, so
// every first row lies within that tolerance of its initial value and every
// departure by 1 % comes at t = 0 or later.
pub fn common_shift(early: &[f64]) -> Result<f64> {
    let earliest = early.iter().copied().fold(f64::INFINITY, f64::min);
    ensure!(earliest.is_finite(), "no waveform to shift");
    ensure!(earliest > T_IN, "a waveform leaves its initial value at {earliest:e} s, before the data edge at {T_IN:e} s");
    Ok(earliest - T_IN)
}

// Every departure, on the table's axis, at t = 0 or later
pub fn check_shift(named_departures: &[(String, f64)], shift: f64) -> Result<()> {
    for (name, departure) in named_departures {
        let at = departure - T_IN - shift;
        ensure!(at >= 0.0, "{name} leaves its initial value by 1 % of its swing at t = {:.4} ns, before t = 0 with D = {:.4} ns", at * 1e9, shift * 1e9);
    }
    Ok(())
}

// Settled within the window, and the window within half the period
pub fn check_window(name: &str, settled: Option<f64>, window: f64, half_period: f64) -> Result<()> {
    ensure!(window <= half_period, "{name}: the table window of {:.3} ns exceeds half the period, {:.3} ns", window * 1e9, half_period * 1e9);
    let settled = settled.ok_or_else(|| anyhow!("{name}: not settled to {} % of its swing by the window's end at {:.3} ns (half the period {:.3} ns)", SETTLED * 100.0, window * 1e9, half_period * 1e9))?;
    ensure!(
        settled <= window,
        "{name}: settles at {:.3} ns, past the table window of {:.3} ns (half the period {:.3} ns)",
        settled * 1e9,
        window * 1e9,
        half_period * 1e9
    );
    Ok(())
}

// ------------------------------------------------------------------
// Rows
// ------------------------------------------------------------------

// Rows from `t0` to the last sample, on the table's axis (t - t0), chosen so
// that linear interpolation between them stays within the tolerance of the
// simulated waveform at every sample. Between two samples both are linear, so
// the samples are where the difference is largest.
pub fn select_rows(times: &[f64], volts: &[f64], t0: f64, tolerance: f64) -> Result<Vec<(f64, f64)>> {
    ensure!(tolerance > 0.0, "the row tolerance must be positive");
    let first = interp_linear(times, volts, t0)?;
    let mut points = vec![(t0, first)];
    points.extend(times.iter().zip(volts).filter(|(&time, _)| time > t0).map(|(&time, &volt)| (time, volt)));
    ensure!(points.len() >= 2, "no sample after t = {t0:e} s");
    let mut chosen = vec![0];
    let mut anchor = 0;
    while anchor + 1 < points.len() {
        let mut reach = anchor + 1;
        let mut next = anchor + 2;
        while next < points.len() && chord_holds(&points[anchor..=next], tolerance) {
            reach = next;
            next += 1;
        }
        chosen.push(reach);
        anchor = reach;
    }
    ensure!(chosen.len() <= ROW_LIMIT, "{} rows are needed to hold {:.3} V, more than {ROW_LIMIT}", chosen.len(), tolerance);
    Ok(chosen.into_iter().map(|index| (points[index].0 - t0, points[index].1)).collect())
}

fn chord_holds(points: &[(f64, f64)], tolerance: f64) -> bool {
    let (start, end) = (points[0], points[points.len() - 1]);
    points[1..points.len() - 1].iter().all(|&(time, volt)| {
        let line = start.1 + (end.1 - start.1) * (time - start.0) / (end.0 - start.0);
        (line - volt).abs() <= tolerance
    })
}

// Largest difference between the rows, read linearly, and the samples from t0 on
pub fn row_error(rows: &[(f64, f64)], times: &[f64], volts: &[f64], t0: f64) -> Result<f64> {
    let (x, y): (Vec<f64>, Vec<f64>) = rows.iter().copied().unzip();
    let mut worst: f64 = 0.0;
    for (&time, &volt) in times.iter().zip(volts) {
        if time >= t0 {
            worst = worst.max((interp_linear(&x, &y, time - t0)? - volt).abs());
        }
    }
    Ok(worst)
}

pub fn waveform(simulated: &Simulated, rows: &[(f64, f64)]) -> Waveform {
    Waveform {
        rising: simulated.kind.rising(),
        r_fixture: simulated.fixture.resistance,
        v_fixture: simulated.fixture.voltage,
        rows: rows.iter().map(|&(time, typ)| VtRow { time, typ, min: None, max: None }).collect(),
    }
}

// ------------------------------------------------------------------
// [Ramp]
// ------------------------------------------------------------------

// 20 % to 80 % of the swing between the settled levels, first crossings
// after the data edge, in the edge's direction
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub rising: bool,
    pub dv: f64,
    pub t20: f64,
    pub t80: f64,
}

impl Edge {
    pub fn dt(&self) -> f64 {
        self.t80 - self.t20
    }
}

pub fn edge(simulated: &Simulated) -> Result<Edge> {
    let (v20, v80) = thresholds(simulated.start, simulated.end);
    let upward = simulated.swing() > 0.0;
    ensure!(upward == simulated.kind.rising(), "{}: the settled levels go the other way ({} V to {} V)", simulated.kind.describe(), simulated.start, simulated.end);
    let cross = |level: f64, what: &str| crossing(&simulated.times, &simulated.volts, level, upward).ok_or_else(|| anyhow!("{}: never crosses {what} of its swing", simulated.kind.describe()));
    let edge = Edge { rising: upward, dv: 0.6 * simulated.swing().abs(), t20: cross(v20, "20 %")?, t80: cross(v80, "80 %")? };
    ensure!(edge.t20 > T_IN && edge.dt() > 0.0, "{}: crosses 20 % at {:e} s and 80 % at {:e} s, not in order after the data edge", simulated.kind.describe(), edge.t20, edge.t80);
    Ok(edge)
}

// Rising into 50 ohm to ground, falling into 50 ohm to VDD
pub fn ramp(rising: &Edge, falling: &Edge) -> Result<Ramp> {
    if !rising.rising || falling.rising {
        bail!("the ramp needs a rising and a falling edge, in that order");
    }
    Ok(Ramp { dv_r: rising.dv, dt_r: rising.dt(), dv_f: falling.dv, dt_f: falling.dt(), r_load: R_LOAD })
}

// ------------------------------------------------------------------
// The level that the written I-V tables give with a fixture
// ------------------------------------------------------------------

pub struct Tables<'a> {
    pub vdd: f64,
    pub pulldown: &'a [IvRow],
    pub pullup: &'a [IvRow],
    pub gnd_clamp: &'a [IvRow],
    pub power_clamp: &'a [IvRow],
}

impl Tables<'_> {
    // Current into the pad at V(pad), as an IBIS simulator reads the tables:
    // [Pullup] and [POWER Clamp] against VDD - V(pad)
    pub fn current(&self, state: State, pad: f64) -> Result<f64> {
        let driver = match state {
            State::High => lookup(self.pullup, self.vdd - pad)?,
            State::Low => lookup(self.pulldown, pad)?,
            State::Z => 0.0,
        };
        Ok(driver + lookup(self.gnd_clamp, pad)? + lookup(self.power_clamp, self.vdd - pad)?)
    }

    // The pad voltage where the tables' current equals the fixture's,
    // (V_fixture - V) / R, by bisection over the tables' range
    pub fn level(&self, state: State, fixture: Fixture) -> Result<f64> {
        let gap = |pad: f64| -> Result<f64> { Ok(self.current(state, pad)? - (fixture.voltage - pad) / fixture.resistance) };
        let (mut low, mut high) = (-self.vdd, 2.0 * self.vdd);
        let (gap_low, gap_high) = (gap(low)?, gap(high)?);
        ensure!(gap_low.signum() != gap_high.signum(), "the tables in state {} meet the fixture line nowhere from {low} V to {high} V", state.name());
        for _ in 0..80 {
            let middle = 0.5 * (low + high);
            if gap(middle)?.signum() == gap_low.signum() {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

// How far a waveform's last value lies from the tables' level: in volts, and
// in current against the iv tolerance max(5 %, 0.2 mA) at the last value
pub fn end_against_tables(tables: &Tables, state: State, fixture: Fixture, last: f64) -> Result<(f64, f64)> {
    let level = tables.level(state, fixture)?;
    let load = (fixture.voltage - last) / fixture.resistance;
    let ratio = (tables.current(state, last)? - load).abs() / (0.05 * load.abs()).max(0.2e-3);
    Ok((last - level, ratio))
}

// ------------------------------------------------------------------
// One buffer's set of waveforms, over every declared corner
// ------------------------------------------------------------------

// One waveform with what was measured on it, on the simulator's axis
#[derive(Debug, Clone)]
pub struct Measured {
    pub corner: String,
    pub simulated: Simulated,
    pub departure: f64,
    pub early: f64,
    pub settled: Option<f64>,
    pub tail: Option<Tail>,
}

impl Measured {
    pub fn name(&self) -> String {
        format!("{} {}", self.corner, self.simulated.kind.describe())
    }
}

pub fn measure(corner: &str, simulated: Simulated) -> Result<Measured> {
    let (times, volts, swing) = (&simulated.times, &simulated.volts, simulated.swing());
    let name = format!("{corner} {}", simulated.kind.describe());
    let departure = first_departure(times, volts, swing, DEPARTURE).with_context(|| name.clone())?;
    let early = first_departure(times, volts, swing, ROW_TOLERANCE).with_context(|| name.clone())?;
    let settled = settling(times, volts, simulated.end, swing, SETTLED);
    let until = settled.unwrap_or(*times.last().unwrap());
    let tail = tail(times, volts, simulated.end, swing, T_IN + TAIL_FROM, until).with_context(|| name.clone())?;
    Ok(Measured { corner: corner.to_string(), simulated, departure, early, settled, tail })
}

// The common shift D and the table window, the same for every waveform of the buffer
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Set {
    pub shift: f64,
    pub window: f64,
    pub half_period: f64,
}

impl Set {
    pub fn t0(&self) -> f64 {
        T_IN + self.shift
    }
}

// Every waveform runs until T_IN + half the period, so the window is that less D
pub fn set(measured: &[Measured], half_period: f64) -> Result<Set> {
    let shift = common_shift(&measured.iter().map(|wave| wave.early).collect::<Vec<f64>>())?;
    check_shift(&measured.iter().map(|wave| (wave.name(), wave.departure)).collect::<Vec<_>>(), shift)?;
    Ok(Set { shift, window: half_period - shift, half_period })
}

// One waveform as written, on the table's axis
#[derive(Debug, Clone)]
pub struct Written {
    pub measured: Measured,
    pub rows: Vec<(f64, f64)>,
    pub row_error: f64,
    // Last value less the level of the written I-V tables, and that gap in current against the iv tolerance
    pub end_gap: Option<(f64, f64)>,
    // The tables' levels before and after the edge, which the rows run between
    pub levels: (f64, f64),
}

impl Written {
    // How far the simulated settled levels were moved onto the tables' levels
    pub fn moved(&self) -> (f64, f64) {
        let simulated = &self.measured.simulated;
        (self.levels.0 - simulated.start, self.levels.1 - simulated.end)
    }

    pub fn settled(&self, set: &Set) -> Option<f64> {
        self.measured.settled.map(|time| time - set.t0())
    }

    pub fn departure(&self, set: &Set) -> f64 {
        self.measured.departure - set.t0()
    }
}

// The waveform's settled levels moved onto the tables' levels with the same
// fixture, and every sample with them along the swing, so that the switching
// coefficients start and end at exactly 0 and 1
pub fn onto_levels(simulated: &Simulated, levels: (f64, f64)) -> Result<Vec<f64>> {
    let swing = simulated.swing();
    ensure!(swing.abs() > 1e-3, "{}: a swing of {swing} V is no edge", simulated.kind.describe());
    ensure!((levels.1 - levels.0) * swing > 0.0, "{}: the tables' levels {} V and {} V run against the edge", simulated.kind.describe(), levels.0, levels.1);
    let scale = (levels.1 - levels.0) / swing;
    Ok(simulated.volts.iter().map(|volt| levels.0 + (volt - simulated.start) * scale).collect())
}

// The rows of one waveform, once its window holds; `levels` are the tables'
// levels before and after the edge
pub fn write_rows(measured: Measured, set: &Set, levels: (f64, f64)) -> Result<Written> {
    let name = measured.name();
    let settled = measured.settled.map(|time| time - set.t0());
    check_window(&name, settled, set.window, set.half_period)?;
    let simulated = &measured.simulated;
    let volts = onto_levels(simulated, levels).with_context(|| name.clone())?;
    let tolerance = ROW_TOLERANCE * (levels.1 - levels.0).abs();
    let rows = select_rows(&simulated.times, &volts, set.t0(), tolerance).with_context(|| name.clone())?;
    let row_error = row_error(&rows, &simulated.times, &volts, set.t0())?;
    ensure!(row_error <= tolerance * (1.0 + 1e-9), "{name}: the rows leave the waveform by {row_error:e} V, more than {tolerance:e} V");
    Ok(Written { measured, rows, row_error, end_gap: None, levels })
}

// What one chosen buffer and corner gets: its four waveforms as written, the
// [Ramp] edges, and every departure of the set on the table's axis
#[derive(Debug, Clone)]
pub struct Waves {
    pub set: Set,
    pub written: Vec<Written>,
    pub edges: (Edge, Edge),
    pub ramp: Ramp,
    // every waveform of the set: its first departure and its settling on the table's axis
    pub departures: Vec<(String, f64, Option<f64>)>,
}

// The fitted tail at the 80 % point, as a share of the swing; 0.2 or more puts the point in the tail
pub fn tail_at(tail: &Tail, time: f64) -> f64 {
    tail.left.abs() * ((T_IN + TAIL_FROM - time) / tail.tau).exp()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(count: usize, stop: f64) -> Vec<f64> {
        (0..count).map(|index| stop * index as f64 / (count - 1) as f64).collect()
    }

    // A first-order step: v = start + swing (1 - exp(-(t - t_on) / tau)) after t_on
    fn rc(times: &[f64], start: f64, swing: f64, t_on: f64, tau: f64) -> Vec<f64> {
        times.iter().map(|&t| if t <= t_on { start } else { start + swing * (1.0 - (-(t - t_on) / tau).exp()) }).collect()
    }

    fn simulated(kind: Kind, start: f64, end: f64, t_on: f64, tau: f64) -> Simulated {
        let times = grid(20001, 100e-9);
        let volts = rc(&times, start, end - start, t_on, tau);
        Simulated { kind, fixture: kind.fixture(3.3), start, end, times, volts, meters: Vec::new() }
    }

    // Whole picoseconds, taken down, and a round stop kept as it was
    #[test]
    fn stop_time_on_whole_picoseconds() {
        assert_eq!(stop_time(1.26e-7), 1.26e-7);
        assert_eq!(stop_time(T_IN + 0.5 / 1.8e6), 2.78777e-7);
        assert_eq!(format!("{:e}", stop_time(T_IN + 0.5 / 1.8e6)), "2.78777e-7");
        assert_eq!(stop_time(2.0000009e-7), 2e-7);
        assert_eq!(stop_time(1.999999e-7), 1.99999e-7);
    }

    #[test]
    fn thresholds_follow_the_swing() {
        assert_eq!(thresholds(0.0, 1.5), (0.30000000000000004, 1.2000000000000002));
        let (v20, v80) = thresholds(3.3, 0.3);
        assert!((v20 - 2.7).abs() < 1e-12 && (v80 - 0.9).abs() < 1e-12);
    }

    // RC step of 2 ns from 0 to 1.5 V at 2 ns: 20 % at tau ln(1.25), 80 % at
    // tau ln 5, so dV/dt = 0.9 V / (2 ns ln 4) = 0.32460 V/ns
    #[test]
    fn ramp_of_an_rc_step_by_hand() {
        let rising = edge(&simulated(KINDS[0], 0.0, 1.5, 2e-9, 2e-9)).unwrap();
        assert!((rising.t20 - (2e-9 + 2e-9 * 1.25f64.ln())).abs() < 2e-12, "{}", rising.t20);
        assert!((rising.dv / rising.dt() * 1e-9 - 0.32460).abs() < 1e-4, "{}", rising.dv / rising.dt());
    }

    // Rising and falling keep their own fractions, in both orders of size
    #[test]
    fn ramp_keeps_each_edge() {
        for (tau_r, tau_f) in [(1e-9, 3e-9), (3e-9, 1e-9)] {
            let rising = edge(&simulated(KINDS[0], 0.0, 1.5, 2e-9, tau_r)).unwrap();
            let falling = edge(&simulated(KINDS[1], 3.3, 0.7, 2e-9, tau_f)).unwrap();
            let ramp = ramp(&rising, &falling).unwrap();
            assert!((ramp.dv_r - 0.9).abs() < 1e-12 && (ramp.dt_r - tau_r * 4f64.ln()).abs() < 5e-12, "{ramp:?}");
            assert!((ramp.dv_f - 1.56).abs() < 1e-12 && (ramp.dt_f - tau_f * 4f64.ln()).abs() < 5e-12, "{ramp:?}");
            assert!(super::ramp(&falling, &rising).is_err());
        }
    }

    // Levels 0.5 and 2.5 V moved onto 0.51 and 2.48 V: 1.5 V goes to
    // 0.51 + 1.0 x 1.97 / 2.0 = 1.495 V, and the ends land on the levels
    #[test]
    fn waveform_onto_the_tables_levels_by_hand() {
        let mut wave = simulated(KINDS[0], 0.5, 2.5, 2e-9, 1e-9);
        wave.volts = vec![0.5, 1.5, 2.5];
        wave.times = vec![0.0, 1e-9, 2e-9];
        let moved = onto_levels(&wave, (0.51, 2.48)).unwrap();
        assert!((moved[0] - 0.51).abs() < 1e-12 && (moved[1] - 1.495).abs() < 1e-12 && (moved[2] - 2.48).abs() < 1e-12, "{moved:?}");
        // falling, and levels that run against the edge
        let mut falling = simulated(KINDS[1], 3.3, 0.7, 2e-9, 1e-9);
        falling.volts = vec![3.3, 2.0, 0.7];
        let moved = onto_levels(&falling, (3.3, 0.74)).unwrap();
        assert!((moved[1] - (3.3 - 1.3 * 2.56 / 2.6)).abs() < 1e-12, "{moved:?}");
        assert!(onto_levels(&falling, (0.7, 3.3)).is_err());
        assert!(onto_levels(&simulated(KINDS[0], 0.5, 0.5, 2e-9, 1e-9), (0.5, 2.5)).is_err());
    }

    #[test]
    fn levels_that_go_the_other_way_are_refused() {
        assert!(edge(&simulated(KINDS[0], 1.5, 0.0, 2e-9, 1e-9)).is_err());
    }

    #[test]
    fn departure_and_settling_by_hand() {
        let wave = simulated(KINDS[0], 0.0, 2.0, 2e-9, 4e-9);
        // 1 % at tau ln(1 / 0.99), 2 % band entered at tau ln 50
        let departure = first_departure(&wave.times, &wave.volts, 2.0, DEPARTURE).unwrap();
        assert!((departure - (2e-9 + 4e-9 * (1.0f64 / 0.99).ln())).abs() < 2e-12, "{departure}");
        let settled = settling(&wave.times, &wave.volts, 2.0, 2.0, SETTLED).unwrap();
        assert!((settled - (2e-9 + 4e-9 * 50f64.ln())).abs() < 2e-12, "{settled}");
        // a falling one, and one that ends outside the band
        let falling = simulated(KINDS[1], 3.0, 1.0, 2e-9, 4e-9);
        assert!((settling(&falling.times, &falling.volts, 1.0, -2.0, SETTLED).unwrap() - settled).abs() < 2e-12);
        let slow = simulated(KINDS[0], 0.0, 2.0, 2e-9, 40e-9);
        assert_eq!(settling(&slow.times, &slow.volts, 2.0, 2.0, SETTLED), None);
        assert!(first_departure(&wave.times, &vec![0.0; wave.times.len()], 2.0, DEPARTURE).is_err());
        // a dip of 3 % against the edge at 1 ns departs before the edge's own 1 %
        let dipped: Vec<f64> = wave.times.iter().zip(&wave.volts).map(|(&t, &v)| if (0.5e-9..1.5e-9).contains(&t) { -0.06 * (1.0 - (t - 1e-9).abs() / 0.5e-9) } else { v }).collect();
        let departure = first_departure(&wave.times, &dipped, 2.0, DEPARTURE).unwrap();
        assert!((departure - (0.5e-9 + 0.5e-9 / 3.0)).abs() < 2e-12, "{departure}");
    }

    // A fast part to 80 % in 1 ns, then 20 % with a 20 ns time constant
    #[test]
    fn tail_by_hand() {
        let fitted = Tail { left: 0.15, tau: 20e-9 };
        assert!((tail_at(&fitted, T_IN + TAIL_FROM - 20e-9) - 0.15 * 1f64.exp()).abs() < 1e-12);
        let times = grid(20001, 100e-9);
        let volts: Vec<f64> = times.iter().map(|&t| if t < 1e-9 { 0.8 * t / 1e-9 } else { 1.0 - 0.2 * (-(t - 1e-9) / 20e-9).exp() }).collect();
        let found = tail(&times, &volts, 1.0, 1.0, 11e-9, 80e-9).unwrap().unwrap();
        assert!((found.left - 0.2 * (-0.5f64).exp()).abs() < 1e-6, "{found:?}");
        assert!((found.tau - 20e-9).abs() < 1e-12, "{found:?}");
        // a falling one of the same shape
        let falling: Vec<f64> = volts.iter().map(|volt| 3.0 - 2.0 * volt).collect();
        let found = tail(&times, &falling, 1.0, -2.0, 11e-9, 80e-9).unwrap().unwrap();
        assert!((found.tau - 20e-9).abs() < 1e-12, "{found:?}");
        // settled before 10 ns: no tail
        let fast = rc(&times, 0.0, 1.0, 0.0, 1e-9);
        assert_eq!(tail(&times, &fast, 1.0, 1.0, 11e-9, 80e-9).unwrap(), None);
    }

    // Three waveforms whose departures differ: one shift moves them together
    #[test]
    fn common_shift_of_three() {
        let departures = [1.9e-9, 1.5e-9, 2.4e-9];
        let shift = common_shift(&departures).unwrap();
        assert!((shift - 0.5e-9).abs() < 1e-18);
        let named: Vec<(String, f64)> = departures.iter().enumerate().map(|(index, &at)| (format!("wave {index}"), at)).collect();
        check_shift(&named, shift).unwrap();
        // the same shift for all: their distances stay
        let table: Vec<f64> = departures.iter().map(|at| at - T_IN - shift).collect();
        assert!((table[0] - 0.4e-9).abs() < 1e-18 && table[1].abs() < 1e-18 && (table[2] - 0.9e-9).abs() < 1e-18);
        // a shift taken from the latest one would start the others before t = 0
        let error = check_shift(&named, 1.4e-9).unwrap_err().to_string();
        assert!(error.contains("wave 0") && error.contains("before t = 0"), "{error}");
        assert!(common_shift(&[]).is_err());
        assert!(common_shift(&[0.9e-9]).is_err());
    }

    #[test]
    fn window_just_inside_and_just_past() {
        let half = 125e-9;
        check_window("w", Some(110e-9), 124.9e-9, half).unwrap();
        check_window("w", Some(124.9e-9), 124.9e-9, half).unwrap();
        let error = check_window("w", Some(124.91e-9), 124.9e-9, half).unwrap_err().to_string();
        assert!(error.contains("past the table window"), "{error}");
        let error = check_window("w", Some(110e-9), 125.01e-9, half).unwrap_err().to_string();
        assert!(error.contains("exceeds half the period"), "{error}");
        check_window("w", Some(110e-9), 125e-9, half).unwrap();
        let error = check_window("w", None, 124.9e-9, half).unwrap_err().to_string();
        assert!(error.contains("not settled"), "{error}");
    }

    // A 50 ps edge and a 30 ns tail, sampled finely: within 0.5 % of the swing
    // at every sample, between samples and in the last interval
    #[test]
    fn rows_of_a_sharp_edge_and_a_slow_tail() {
        let times = grid(40001, 125e-9);
        let shape = |t: f64| if t < 2e-9 { 0.0 } else if t < 2.05e-9 { 2.4 * (t - 2e-9) / 0.05e-9 } else { 3.0 - 0.6 * (-(t - 2.05e-9) / 30e-9).exp() };
        let volts: Vec<f64> = times.iter().map(|&t| shape(t)).collect();
        let tolerance = ROW_TOLERANCE * 3.0;
        let t0 = 1.5e-9;
        let rows = select_rows(&times, &volts, t0, tolerance).unwrap();
        assert!(rows.len() <= ROW_LIMIT && rows.len() < 100, "{} rows", rows.len());
        assert_eq!(rows[0].0, 0.0);
        assert!((rows.last().unwrap().0 - (125e-9 - t0)).abs() < 1e-18);
        assert!(row_error(&rows, &times, &volts, t0).unwrap() <= tolerance);
        // off the samples, and in the last interval
        let (x, y): (Vec<f64>, Vec<f64>) = rows.iter().copied().unzip();
        let last = x[x.len() - 2] + 0.37 * (x[x.len() - 1] - x[x.len() - 2]);
        for at in [0.5e-9 + 1.3e-13, 0.52e-9 + 7e-15, 40.123e-9, last] {
            assert!((interp_linear(&x, &y, at).unwrap() - shape(at + t0)).abs() <= tolerance * 1.01, "at {at:e}");
        }
        // a tolerance too fine for 1000 rows is refused
        let noisy: Vec<f64> = volts.iter().enumerate().map(|(index, volt)| volt + if index % 2 == 0 { 0.01 } else { -0.01 }).collect();
        assert!(select_rows(&times, &noisy, t0, tolerance).unwrap_err().to_string().contains("more than 1000"));
    }

    #[test]
    fn repeated_times_merge_where_asked() {
        let text = "0 0.1\n1e-9 0.2\n1e-9 0.25\n2e-9 0.3\n";
        assert!(samples(text).is_err());
        assert_eq!(samples_merging_repeats(text).unwrap(), (vec![0.0, 1e-9, 2e-9], vec![0.1, 0.25, 0.3]));
        assert!(samples_merging_repeats("0 0.1\n2e-9 0.2\n1e-9 0.3\n").is_err());
        assert!(samples_merging_repeats("0 0.1\n0 0.2\n").is_err());
    }

    #[test]
    fn garbled_samples_fail() {
        assert_eq!(samples("0 0.1\n1e-9 0.2\n").unwrap(), (vec![0.0, 1e-9], vec![0.1, 0.2]));
        assert_eq!(columns("0 0.1 0 -2e-3\n1e-9 0.2 1e-9 -1e-3\n", 2).unwrap(), (vec![0.0, 1e-9], vec![vec![0.1, 0.2], vec![-2e-3, -1e-3]]));
        assert!(columns("0 0.1 0 -2e-3\n1e-9 0.2 2e-9 -1e-3\n", 2).unwrap_err().to_string().contains("times differ"));
        assert!(columns("0 0.1\n1e-9 0.2\n", 2).is_err());
        assert!(columns("0 0.1\n1e-9 0.2\n", 0).is_err());
        assert!(samples("").is_err());
        assert!(samples("0 0.1\n").is_err());
        assert!(samples("0 0.1\n1e-9 0.2 0.3\n").is_err());
        assert!(samples("0 0.1\n1e-9 volts\n").is_err());
        assert!(samples("0 0.1\n0 0.2\n").is_err());
        assert!(samples("0 0.1\n1e-9 nan\n").is_err());
    }

    fn row(voltage: f64, typ: f64) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated: true }
    }

    // Linear tables, VDD = 3 V: the pullup sources 10 mA per volt below VDD,
    // the pulldown sinks 20 mA per volt, the clamps are off inside the rails
    #[test]
    fn table_level_by_hand() {
        let pulldown = [row(-3.0, -0.06), row(6.0, 0.12)];
        let pullup = [row(-3.0, 0.03), row(6.0, -0.06)];
        let clamp = [row(-3.0, 0.0), row(6.0, 0.0)];
        let tables = Tables { vdd: 3.0, pulldown: &pulldown, pullup: &pullup, gnd_clamp: &clamp, power_clamp: &clamp };
        // high into 50 ohm to ground: 0.01 (3 - V) = V / 50, V = 0.03 / 0.03 = 1 V
        let high = tables.level(State::High, Fixture { resistance: 50.0, voltage: 0.0 }).unwrap();
        assert!((high - 1.0).abs() < 1e-9, "{high}");
        // low into 50 ohm to 3 V: 0.02 V = (3 - V) / 50, V = 0.06 / 0.04 = 1.5 V
        let low = tables.level(State::Low, Fixture { resistance: 50.0, voltage: 3.0 }).unwrap();
        assert!((low - 1.5).abs() < 1e-9, "{low}");
        let (dv, ratio) = end_against_tables(&tables, State::Low, Fixture { resistance: 50.0, voltage: 3.0 }, 1.52).unwrap();
        // at 1.52 V: tables 30.4 mA, load 29.6 mA, 0.8 mA against 1.48 mA
        assert!((dv - 0.02).abs() < 1e-9 && (ratio - 0.8 / 1.48).abs() < 1e-6, "{dv} {ratio}");
        let none = [row(-3.0, 1.0), row(6.0, 1.0)];
        let tables = Tables { vdd: 3.0, pulldown: &none, pullup: &pullup, gnd_clamp: &clamp, power_clamp: &clamp };
        assert!(tables.level(State::Low, Fixture { resistance: 50.0, voltage: 3.0 }).is_err());
    }
}
