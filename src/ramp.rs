// ------------------------------------------------------------------
// ramp.rs: slow-ramp extraction of the pad currents
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context as _, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::spice::Job;
use crate::surrogate::{self, interp_linear, Guide};

pub const MARGIN: f64 = 0.02;
pub const DEFAULT_STEP: f64 = 2e-3;
pub const MAX_STEP: f64 = 10e-3;
pub const THRESHOLD_STEP: f64 = 2e-3;
pub const DESIGN_HALF: f64 = 1e-3;
pub const GUARD_UA: f64 = 2.0;

const RAW: &str = "ramp.raw";
const SAMPLES: &str = "ramp.txt";

// Largest pad step between samples of each state's table ramp, in volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Steps {
    pub high: f64,
    pub low: f64,
    pub z: f64,
}

impl Default for Steps {
    fn default() -> Steps {
        Steps { high: DEFAULT_STEP, low: DEFAULT_STEP, z: DEFAULT_STEP }
    }
}

impl Steps {
    pub fn of(&self, state: State) -> f64 {
        match state {
            State::High => self.high,
            State::Low => self.low,
            State::Z => self.z,
        }
    }

    fn slot(&mut self, state: State) -> &mut f64 {
        match state {
            State::High => &mut self.high,
            State::Low => &mut self.low,
            State::Z => &mut self.z,
        }
    }

    // The same steps with the named states at `sample`
    pub fn with(mut self, states: &[State], sample: f64) -> Steps {
        for &state in states {
            *self.slot(state) = sample;
        }
        self
    }
}

// ------------------------------------------------------------------
// Range and step
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Span {
    pub first: f64,
    pub last: f64,
    pub low: f64,
    pub high: f64,
}

pub fn span(vdd: f64) -> Span {
    let (first, last) = (-vdd, 2.0 * vdd);
    let margin = MARGIN * (last - first);
    Span { first, last, low: first - margin, high: last + margin }
}

// Time step for a pad step of `sample` over `swing` in the deck's 1 ms, three digits, rounded down
pub fn time_step(swing: f64, sample: f64) -> f64 {
    let exact = sample * DESIGN_HALF / swing;
    let scale = 10f64.powf(exact.log10().floor() - 2.0);
    let rounded = (exact / scale + 1e-9).floor() * scale;
    format!("{rounded:.2e}").parse().expect("a formatted number reads back")
}

pub fn step(vdd: f64, sample: f64) -> f64 {
    let range = span(vdd);
    time_step(range.high - range.low, sample)
}

// ------------------------------------------------------------------
// Ramp run
// ------------------------------------------------------------------

// Node of the receiver's output and the level it switches at
pub type Probe = (String, f64);

pub fn job(context: &Context, dut: &Dut, vdd: f64, state: State, sample: f64) -> Result<Job> {
    let range = span(vdd);
    let expect: Vec<String> = ["t_up_first", "t_up_last", "t_down_last", "t_down_first"].iter().map(|name| name.to_string()).collect();
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(state));
    values.insert("dut", dut.instance.clone());
    values.insert("low", number(range.low));
    values.insert("high", number(range.high));
    values.insert("first", number(range.first));
    values.insert("last", number(range.last));
    values.insert("step", format!("{:e}", step(vdd, sample)));
    values.insert("sample_mv", number(sample * 1e3));
    let deck = context.render("iv_ramp.sp", &format!("slow ramp, state {}", state.name()), values)?;
    Ok(Job { label: context.job_label(&format!("ramp_{}", state.name())), deck, expect })
}

// One half of the ramp, voltage strictly increasing
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Half {
    pub voltages: Vec<f64>,
    pub currents: Vec<f64>,
    pub receiver: Vec<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub vinh: f64,
    pub vinl: f64,
}

#[derive(Debug, Clone)]
pub struct Ramp {
    pub state: State,
    pub raw: PathBuf,
    pub up: Half,
    pub down: Half,
    pub slope_up: f64,
    pub slope_down: f64,
    // the step asked for and the largest one taken, in volts
    pub sample: f64,
    pub largest_step: f64,
}

impl Ramp {
    // The faster of the two halves, in V/s
    pub fn slope(&self) -> f64 {
        self.slope_up.max(self.slope_down)
    }
}

pub fn run(context: &Context, dut: &Dut, vdd: f64, state: State, sample: f64) -> Result<(Ramp, bool)> {
    let job = job(context, dut, vdd, state, sample)?;
    let (measures, files, simulated) = context.runner.run_products(&job, &[RAW, SAMPLES])?;
    let range = span(vdd);
    let slope_up = slope(range.last - range.first, measures["t_up_first"], measures["t_up_last"]).context("upward half")?;
    let slope_down = slope(range.last - range.first, measures["t_down_last"], measures["t_down_first"]).context("downward half")?;
    let text = std::fs::read_to_string(&files[1]).with_context(|| format!("reading {}", files[1].display()))?;
    let columns = samples(&text, None).with_context(|| format!("{}: {}", job.label, files[1].display()))?;
    let largest_step = largest_step(&columns);
    let (up, down) = halves(&columns)?;
    Ok((Ramp { state, raw: files[0].clone(), up, down, slope_up, slope_down, sample, largest_step }, simulated))
}

// One ramp per state, side by side on the calling pool
pub fn run_states(context: &Context, dut: &Dut, vdd: f64, io: bool, steps: &Steps) -> Result<(Vec<Ramp>, usize)> {
    use rayon::prelude::*;
    let states = if io { vec![State::High, State::Low, State::Z] } else { vec![State::Z] };
    let outcomes: Vec<Result<(Ramp, bool)>> = states.par_iter().map(|&state| run(context, dut, vdd, state, steps.of(state))).collect();
    let mut runs = Vec::new();
    let mut processes = 0;
    for outcome in outcomes {
        let (ramp, simulated) = outcome?;
        processes += usize::from(simulated);
        runs.push(ramp);
    }
    Ok((runs, processes))
}

fn largest_step(rows: &[(f64, f64, f64, f64)]) -> f64 {
    rows.windows(2).map(|pair| (pair[1].1 - pair[0].1).abs()).fold(0.0, f64::max)
}

fn slope(rise: f64, start: f64, end: f64) -> Result<f64> {
    ensure!(end > start, "the pad does not cross the table range forward in time ({start} s, then {end} s)");
    Ok(rise / (end - start))
}

// wrdata with one time scale and a name line: (time, v(pad), i(vmeas), receiver)
fn samples(text: &str, receiver: Option<&str>) -> Result<Vec<(f64, f64, f64, f64)>> {
    let mut lines = text.lines();
    let names: Vec<String> = lines.next().ok_or_else(|| anyhow!("the sample file is empty"))?.split_whitespace().map(|name| name.to_ascii_lowercase()).collect();
    let column = |wanted: &str| names.iter().position(|name| name == wanted).ok_or_else(|| anyhow!("the sample file has no column {wanted} (it has {})", names.join(" ")));
    let time = column("time")?;
    let pad = column("v(pad)")?;
    let current = column("i(vmeas)")?;
    let probe = receiver.map(|node| column(&format!("v({node})"))).transpose()?;
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line.split_whitespace().map(|word| word.parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|_| anyhow!("line {} is not a row of numbers", index + 2))?;
        ensure!(values.len() == names.len() && values.iter().all(|value| value.is_finite()), "line {} holds {} values, {} expected", index + 2, values.len(), names.len());
        rows.push((values[time], values[pad], values[current], probe.map_or(0.0, |at| values[at])));
    }
    ensure!(rows.len() >= 4, "the sample file holds {} rows", rows.len());
    Ok(rows)
}

// Split at the highest pad voltage; each half keeps strictly increasing voltages
fn halves(rows: &[(f64, f64, f64, f64)]) -> Result<(Half, Half)> {
    let top = rows.iter().enumerate().max_by(|a, b| a.1 .1.total_cmp(&b.1 .1)).map(|(index, _)| index).expect("rows are never empty");
    ensure!(top > 0 && top + 1 < rows.len(), "the pad does not ramp up and back down");
    let gather = |part: &mut dyn Iterator<Item = &(f64, f64, f64, f64)>| {
        let mut half = Half::default();
        for &(_, voltage, current, receiver) in part {
            if half.voltages.last().is_none_or(|&last| voltage > last) {
                half.voltages.push(voltage);
                half.currents.push(current);
                half.receiver.push(receiver);
            }
        }
        half
    };
    Ok((gather(&mut rows[..=top].iter()), gather(&mut rows[top..].iter().rev())))
}

// Pad voltages where the receiver crosses its level in one sense, along a
// half as it ran in time, each interpolated between its two samples
fn crossings(half: &Half, level: f64, upward: bool) -> Vec<f64> {
    let order: Vec<usize> = if upward { (0..half.voltages.len()).collect() } else { (0..half.voltages.len()).rev().collect() };
    order
        .windows(2)
        .filter_map(|pair| {
            let (before, after) = (half.receiver[pair[0]], half.receiver[pair[1]]);
            let crosses = if upward { before < level && after >= level } else { before > level && after <= level };
            crosses.then(|| {
                let (from, to) = (half.voltages[pair[0]], half.voltages[pair[1]]);
                from + (to - from) * (level - before) / (after - before)
            })
        })
        .collect()
}

// ------------------------------------------------------------------
// Currents at chosen voltages
// ------------------------------------------------------------------

// Up and down currents at each voltage, read by .measure from the kept raw file
pub fn read_at(context: &Context, ramp: &Ramp, voltages: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
    ensure!(!voltages.is_empty(), "no voltages to read the ramp at");
    let mut measures = String::new();
    let mut expect = Vec::new();
    for (index, voltage) in voltages.iter().enumerate() {
        for (half, sense) in [("up", "rise"), ("down", "fall")] {
            let name = format!("{half}_{index}");
            measures += &format!("meas tran {name} find i(vmeas) when v(pad)={} {sense}=1\n", number(*voltage));
            expect.push(name);
        }
    }
    let mut values = BTreeMap::new();
    values.insert("title", format!("slow ramp read at {} voltages, state {} ({})", voltages.len(), ramp.state.name(), context.label));
    values.insert("raw", ramp.raw.display().to_string());
    values.insert("measures", measures);
    let deck = crate::spice::render(&crate::spice::template(&context.root, "iv_ramp_read.sp")?, &values)?;
    let job = Job { label: context.job_label(&format!("ramp_{}_read", ramp.state.name())), deck, expect };
    let measures = context.runner.run(&job)?;
    let pick = |half: &str| (0..voltages.len()).map(|index| measures[&format!("{half}_{index}")]).collect::<Vec<f64>>();
    Ok((pick("up"), pick("down")))
}

// ------------------------------------------------------------------
// Curves from the states
// ------------------------------------------------------------------

// A table curve on the upward half: one state less the high-impedance state, or that state alone
pub fn guide(state: &Half, z: Option<&Half>, low: f64, high: f64) -> Result<Guide> {
    // one sample either side of the range, so that its ends are inside
    let first = state.voltages.partition_point(|&voltage| voltage < low).saturating_sub(1);
    let last = state.voltages.partition_point(|&voltage| voltage <= high).min(state.voltages.len() - 1);
    let mut voltages = Vec::new();
    let mut currents = Vec::new();
    for index in first..=last {
        let voltage = state.voltages[index];
        let base = match z {
            Some(z) => interp_linear(&z.voltages, &z.currents, voltage)?,
            None => 0.0,
        };
        voltages.push(voltage);
        currents.push(state.currents[index] - base);
    }
    Guide::new(voltages, currents)
}

// ------------------------------------------------------------------
// Findings
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pair {
    DcRamp,
    UpDown,
}

impl Pair {
    fn names(self) -> (&'static str, &'static str) {
        match self {
            Pair::DcRamp => ("DC", "ramp"),
            Pair::UpDown => ("ramp up", "ramp down"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub what: String,
    pub pair: Pair,
    pub low: f64,
    pub high: f64,
    pub first: f64,
    pub second: f64,
}

// What the slow ramps gave one buffer and corner
#[derive(Debug, Clone, Default)]
pub struct Ramps {
    pub runs: Vec<Ramp>,
    pub thresholds: Option<Thresholds>,
    pub differences: Vec<Difference>,
}

impl Ramps {
    pub fn slope(&self) -> f64 {
        self.runs.iter().map(Ramp::slope).fold(0.0, f64::max)
    }

    pub fn largest_step(&self) -> f64 {
        self.runs.iter().map(|run| run.largest_step).fold(0.0, f64::max)
    }
}

// Runs of voltages where two curves differ by more than the tolerance, each
// with its largest difference; `first` is judged as the reference.
pub fn differences(what: &str, pair: Pair, voltages: &[f64], first: &[f64], second: &[f64]) -> Result<Vec<Difference>> {
    ensure!(voltages.len() == first.len() && voltages.len() == second.len(), "{what}: {} voltages, {} and {} values", voltages.len(), first.len(), second.len());
    ensure!(voltages.windows(2).all(|pair| pair[0] < pair[1]), "{what}: voltages are not increasing");
    let mut found: Vec<Difference> = Vec::new();
    let mut open = false;
    let mut worst = 0.0;
    for (index, &voltage) in voltages.iter().enumerate() {
        ensure!(first[index].is_finite() && second[index].is_finite(), "{what}: no value at {voltage} V");
        let ratio = (second[index] - first[index]).abs() / surrogate::tolerance(first[index]);
        if ratio <= 1.0 {
            open = false;
            continue;
        }
        if !open {
            found.push(Difference { what: what.to_string(), pair, low: voltage, high: voltage, first: first[index], second: second[index] });
            open = true;
            worst = 0.0;
        }
        let last = found.last_mut().expect("a run is open");
        last.high = voltage;
        if ratio > worst {
            worst = ratio;
            last.first = first[index];
            last.second = second[index];
        }
    }
    Ok(found)
}

pub fn describe(difference: &Difference) -> String {
    let (first, second) = difference.pair.names();
    let range = if difference.low == difference.high { format!("at V(pad) = {:.4} V", difference.low) } else { format!("for V(pad) from {:.4} V to {:.4} V", difference.low, difference.high) };
    format!("{} {range}: {first} {:.4e} A, {second} {:.4e} A", difference.what, difference.first, difference.second)
}

// DC values of the table curves on the pad axis; the clamp curve is the sum of the two clamp tables
#[derive(Debug, Clone, Default)]
pub struct Curves {
    pub voltages: Vec<f64>,
    pub pulldown: Option<Vec<f64>>,
    pub pullup: Option<Vec<f64>>,
    pub clamp: Vec<f64>,
}

fn ramp_of(ramps: &[Ramp], state: State) -> Result<&Ramp> {
    ramps.iter().find(|ramp| ramp.state == state).ok_or_else(|| anyhow!("there is no {} ramp", state.name()))
}

// One table curve of a ramp half at the given voltages: a state less the high-impedance state
fn half_curve(half: &Half, z: Option<&Half>, voltages: &[f64]) -> Result<Vec<f64>> {
    voltages
        .iter()
        .map(|&voltage| Ok(interp_linear(&half.voltages, &half.currents, voltage)? - z.map_or(Ok(0.0), |z| interp_linear(&z.voltages, &z.currents, voltage))?))
        .collect()
}

// DC against the upward ramp at every table voltage, read by .measure; the
// upward half against the downward one at every sample, so that a window of
// two stable states shows whole even where the table has no row inside it.
pub fn agreement(context: &Context, ramps: &[Ramp], dc: &Curves) -> Result<Vec<Difference>> {
    let (Some(&low), Some(&high)) = (dc.voltages.first(), dc.voltages.last()) else { bail!("no table voltages to compare at") };
    let z = ramp_of(ramps, State::Z)?;
    let z_rows = read_at(context, z, &dc.voltages)?.0;
    let mut curves: Vec<(&str, &Vec<f64>, &Ramp, Option<&Ramp>, Vec<f64>)> = Vec::new();
    for (name, values, state) in [("[Pulldown]", &dc.pulldown, State::Low), ("[Pullup]", &dc.pullup, State::High)] {
        if let Some(values) = values {
            let ramp = ramp_of(ramps, state)?;
            let up = read_at(context, ramp, &dc.voltages)?.0;
            curves.push((name, values, ramp, Some(z), up.iter().zip(&z_rows).map(|(current, base)| current - base).collect()));
        }
    }
    curves.push(("clamps", &dc.clamp, z, None, z_rows.clone()));
    let mut found = Vec::new();
    for (name, values, ramp, base, up_rows) in curves {
        found.extend(differences(name, Pair::DcRamp, &dc.voltages, values, &up_rows)?);
        let samples: Vec<f64> = ramp.up.voltages.iter().copied().filter(|&voltage| voltage >= low && voltage <= high).collect();
        let up = half_curve(&ramp.up, base.map(|z| &z.up), &samples)?;
        let down = half_curve(&ramp.down, base.map(|z| &z.down), &samples)?;
        found.extend(differences(name, Pair::UpDown, &samples, &up, &down)?);
    }
    Ok(found)
}

// C_comp times the ramp's slope, in uA
pub fn capacitive_ua(ccomp: f64, slope: f64) -> Result<f64> {
    ensure!(ccomp.is_finite() && ccomp > 0.0, "C_comp {ccomp} F is not a capacitance");
    ensure!(slope.is_finite() && slope > 0.0, "ramp slope {slope} V/s is not usable");
    Ok(ccomp * slope * 1e6)
}

// A ramp whose capacitive current passes 2 uA is too fast to stand for DC
pub fn guard(ccomp: f64, slope: f64) -> Result<f64> {
    let current = capacitive_ua(ccomp, slope)?;
    ensure!(current <= GUARD_UA, "the slow ramp draws {current:.3} uA through C_comp, more than {GUARD_UA} uA, so it is too fast to stand for DC");
    Ok(current)
}

// A table ramp sampled no more coarsely than its state's step, which is never past 10 mV
pub fn check_samples(ramp: &Ramp) -> Result<()> {
    ensure!(ramp.sample > 0.0 && ramp.sample <= MAX_STEP * (1.0 + 1e-9), "the {} ramp asks for {:.3} mV between samples, more than {} mV", ramp.state.name(), ramp.sample * 1e3, MAX_STEP * 1e3);
    if ramp.largest_step > ramp.sample * (1.0 + 1e-6) {
        bail!("the {} ramp steps {:.3} mV between samples, more than its {} mV", ramp.state.name(), ramp.largest_step * 1e3, number(ramp.sample * 1e3));
    }
    Ok(())
}

// ------------------------------------------------------------------
// Input thresholds
// ------------------------------------------------------------------

// The pad from ground to VDD in 1 ms and back in 1 ms, receiver enabled
#[derive(Debug, Clone)]
pub struct ThresholdRamp {
    pub vdd: f64,
    pub level: f64,
    pub up: Half,
    pub down: Half,
    pub largest_step: f64,
    pub thresholds: Thresholds,
}

pub fn threshold_job(context: &Context, dut: &Dut, vdd: f64, probe: &Probe) -> Result<Job> {
    let (node, level) = probe;
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(State::Z));
    values.insert("dut", dut.instance.clone());
    values.insert("vdd", number(vdd));
    values.insert("step", format!("{:e}", time_step(vdd, THRESHOLD_STEP)));
    values.insert("sample_mv", number(THRESHOLD_STEP * 1e3));
    values.insert("node", node.clone());
    values.insert("level", number(*level));
    let deck = context.render("vin_ramp.sp", "input thresholds, state z", values)?;
    Ok(Job { label: context.job_label("vin_ramp"), deck, expect: vec!["vinh".to_string(), "vinl".to_string()] })
}

pub fn run_thresholds(context: &Context, dut: &Dut, vdd: f64, probe: &Probe) -> Result<(ThresholdRamp, bool)> {
    let job = threshold_job(context, dut, vdd, probe)?;
    let (measures, files, simulated) = context.runner.run_products(&job, &[SAMPLES])?;
    let text = std::fs::read_to_string(&files[0]).with_context(|| format!("reading {}", files[0].display()))?;
    let columns = samples(&text, Some(&probe.0)).with_context(|| format!("{}: {}", job.label, files[0].display()))?;
    let (up, down) = halves(&columns)?;
    let thresholds = Thresholds { vinh: measures["vinh"], vinl: measures["vinl"] };
    Ok((ThresholdRamp { vdd, level: probe.1, up, down, largest_step: largest_step(&columns), thresholds }, simulated))
}

// Both halves cover ground to VDD at 2 mV or finer, the receiver switches
// once on each, and Vinh and Vinl lie where it does on their own half
pub fn check_threshold_ramp(ramp: &ThresholdRamp) -> Result<()> {
    ensure!(ramp.largest_step <= THRESHOLD_STEP * (1.0 + 1e-6), "the threshold ramp steps {:.3} mV between samples, more than {} mV", ramp.largest_step * 1e3, THRESHOLD_STEP * 1e3);
    for (name, half) in [("upward", &ramp.up), ("downward", &ramp.down)] {
        let (Some(&low), Some(&high)) = (half.voltages.first(), half.voltages.last()) else { bail!("the {name} half of the threshold ramp is empty") };
        ensure!(low <= 1e-6 && high >= ramp.vdd - 1e-6, "the {name} half of the threshold ramp runs from {low:.4} V to {high:.4} V, not from ground to VDD ({} V)", ramp.vdd);
        ensure!(half.receiver.len() == half.voltages.len(), "the {name} half holds no receiver sample for every pad sample");
    }
    let (rises, falls) = (crossings(&ramp.up, ramp.level, true), crossings(&ramp.down, ramp.level, false));
    let ([up], [down]) = (rises.as_slice(), falls.as_slice()) else {
        bail!("the receiver crosses half its supply {} times upward on the rising half and {} times downward on the falling half, not once each", rises.len(), falls.len())
    };
    let Thresholds { vinh, vinl } = ramp.thresholds;
    ensure!((vinh - up).abs() <= THRESHOLD_STEP, "Vinh {vinh:.4} V is not where the receiver switches on the upward half ({up:.4} V)");
    ensure!((vinl - down).abs() <= THRESHOLD_STEP, "Vinl {vinl:.4} V is not where the receiver switches on the downward half ({down:.4} V)");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn span_and_step() {
        let range = span(3.3);
        assert!((range.low + 3.3 + 0.198).abs() < 1e-12 && (range.high - 6.6 - 0.198).abs() < 1e-12);
        let fine = step(3.3, 2e-3);
        assert!(fine <= 2e-3 * 1e-3 / 10.296 && fine > 0.99 * 2e-3 * 1e-3 / 10.296, "{fine}");
        assert_eq!(format!("{:e}", step(3.3, 10e-3)), "9.71e-7");
        assert_eq!(format!("{:e}", step(3.6, 10e-3)), "8.9e-7");
        assert_eq!(format!("{:e}", time_step(3.3, 2e-3)), "6.06e-7");
    }

    fn table_ramp(sample: f64, largest_step: f64) -> Ramp {
        Ramp { state: State::High, raw: PathBuf::new(), up: Half::default(), down: Half::default(), slope_up: 1.0, slope_down: 1.0, sample, largest_step }
    }

    #[test]
    fn table_ramp_just_past_its_step() {
        assert!(check_samples(&table_ramp(10e-3, 10e-3)).is_ok());
        assert!(check_samples(&table_ramp(10e-3, 10.001e-3)).is_err());
        assert!(check_samples(&table_ramp(2e-3, 2.001e-3)).is_err());
        assert!(check_samples(&table_ramp(10.001e-3, 1e-3)).is_err(), "a step past 10 mV is refused before any sample");
    }

    // Schmitt-like receiver: up at 1.4 V, down at 1.0 V, samples every 2 mV
    fn threshold_ramp(vdd: f64, top: f64) -> ThresholdRamp {
        let count = (top / 2e-3).round() as usize;
        let voltages: Vec<f64> = (0..=count).map(|index| index as f64 * top / count as f64).collect();
        let up = Half { voltages: voltages.clone(), currents: vec![0.0; voltages.len()], receiver: voltages.iter().map(|&voltage| if voltage >= 1.4 { 1.8 } else { 0.0 }).collect() };
        let down = Half { voltages: voltages.clone(), currents: vec![0.0; voltages.len()], receiver: voltages.iter().map(|&voltage| if voltage > 1.0 { 1.8 } else { 0.0 }).collect() };
        let largest_step = top / count as f64;
        ThresholdRamp { vdd, level: 0.9, up, down, largest_step, thresholds: Thresholds { vinh: 1.399, vinl: 0.999 } }
    }

    #[test]
    fn threshold_ramp_covers_ground_to_vdd_at_two_millivolts() {
        assert!(check_threshold_ramp(&threshold_ramp(1.8, 1.8)).is_ok());
        let short = threshold_ramp(1.8, 1.7);
        assert!(check_threshold_ramp(&short).unwrap_err().to_string().contains("not from ground to VDD"));
        let coarse = ThresholdRamp { largest_step: 2.001e-3, ..threshold_ramp(1.8, 1.8) };
        assert!(check_threshold_ramp(&coarse).is_err());
        let mut late = threshold_ramp(1.8, 1.8);
        late.down.voltages[0] = 0.01;
        assert!(check_threshold_ramp(&late).is_err(), "a downward half that stops short of ground");
    }

    #[test]
    fn thresholds_read_on_the_wrong_half_fail() {
        let mut swapped = threshold_ramp(1.8, 1.8);
        swapped.thresholds = Thresholds { vinh: 0.999, vinl: 1.399 };
        assert!(check_threshold_ramp(&swapped).unwrap_err().to_string().contains("Vinh"));
        let mut off = threshold_ramp(1.8, 1.8);
        off.thresholds.vinl = 1.003;
        assert!(check_threshold_ramp(&off).is_err(), "Vinl 3 mV from the downward crossing");
    }

    #[test]
    fn guard_just_past_two_microamperes() {
        let slope = 1.0e4;
        assert!((guard(2.0e-10, slope).unwrap() - 2.0).abs() < 1e-9);
        assert!(guard(2.0002e-10, slope).is_err());
        assert!(capacitive_ua(0.0, slope).is_err() && capacitive_ua(1e-12, f64::NAN).is_err());
    }

    const SAMPLES: &str = " time v(pad) i(vmeas) v(open_in)\n 0 -1 -1e-3 0\n 1 0 0 0\n 2 1 1e-3 1.8\n 3 0 -1e-6 1.8\n 4 -1 -1e-3 0\n";

    #[test]
    fn samples_split_into_halves() {
        let rows = samples(SAMPLES, Some("open_in")).unwrap();
        let (up, down) = halves(&rows).unwrap();
        assert_eq!(up.voltages, [-1.0, 0.0, 1.0]);
        assert_eq!(down.voltages, [-1.0, 0.0, 1.0]);
        assert_eq!(down.currents, [-1e-3, -1e-6, 1e-3]);
        assert_eq!(crossings(&up, 0.9, true), [0.5]);
        assert_eq!(crossings(&down, 0.9, false), [-0.5]);
    }

    #[test]
    fn garbled_samples_fail() {
        assert!(samples("", None).is_err());
        assert!(samples(&SAMPLES.replace("i(vmeas)", "i(other)"), None).is_err());
        assert!(samples(&SAMPLES.replace("1e-3 1.8", "1e-3"), None).is_err());
        assert!(samples(&SAMPLES.replace("-1e-6", "nan"), None).is_err());
        assert!(samples(&SAMPLES.replace("-1e-6", "x"), None).is_err());
        assert!(samples(SAMPLES, Some("missing")).is_err());
        let rising: Vec<(f64, f64, f64, f64)> = (0..5).map(|index| (index as f64, index as f64, 0.0, 0.0)).collect();
        assert!(halves(&rising).is_err(), "a ramp that never turns back");
    }

    #[test]
    fn receiver_that_switches_twice_fails() {
        let clean = threshold_ramp(1.8, 1.8);
        assert!(check_threshold_ramp(&clean).is_ok(), "one clean rise");
        let mut twice = clean.clone();
        twice.up.receiver[100] = 1.8;
        assert!(check_threshold_ramp(&twice).is_err());
        let mut never = clean;
        never.down.receiver.iter_mut().for_each(|value| *value = 1.8);
        assert!(check_threshold_ramp(&never).is_err());
    }

    #[test]
    fn difference_just_past_the_tolerance() {
        let voltages = [0.0, 1.0, 2.0];
        let dc = [1.0e-3, 10.0e-3, 1.0e-3];
        let near = [1.0e-3 + 0.199e-3, 10.0e-3 + 0.499e-3, 1.0e-3];
        assert!(differences("t", Pair::DcRamp, &voltages, &dc, &near).unwrap().is_empty());
        let past = [1.0e-3 + 0.201e-3, 10.0e-3 + 0.501e-3, 1.0e-3];
        let found = differences("t", Pair::DcRamp, &voltages, &dc, &past).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].low, found[0].high), (0.0, 1.0));
    }

    // The largest difference of a run is kept, whichever comes first
    #[test]
    fn worst_of_a_run_in_both_orders() {
        let voltages = [0.0, 1.0, 2.0, 3.0];
        let dc = [0.0; 4];
        let forward = differences("t", Pair::UpDown, &voltages, &dc, &[1e-3, 3e-3, 0.0, 2e-3]).unwrap();
        let backward = differences("t", Pair::UpDown, &voltages, &dc, &[3e-3, 1e-3, 0.0, 2e-3]).unwrap();
        assert_eq!(forward.len(), 2);
        assert_eq!((forward[0].second, backward[0].second), (3e-3, 3e-3));
        assert_eq!((forward[1].low, forward[1].high), (3.0, 3.0));
        assert!(describe(&forward[0]).contains("from 0.0000 V to 1.0000 V"));
        assert!(describe(&forward[1]).contains("at V(pad) = 3.0000 V"));
    }

    #[test]
    fn mismatched_or_missing_values_fail() {
        assert!(differences("t", Pair::DcRamp, &[0.0, 1.0], &[0.0], &[0.0, 0.0]).is_err());
        assert!(differences("t", Pair::DcRamp, &[1.0, 0.0], &[0.0, 0.0], &[0.0, 0.0]).is_err());
        assert!(differences("t", Pair::DcRamp, &[0.0, 1.0], &[0.0, f64::NAN], &[0.0, 0.0]).is_err());
    }
}
