// ------------------------------------------------------------------
// stage.rs: switching coefficients and waveforms of each driver stage
// ------------------------------------------------------------------

use anyhow::{anyhow, ensure, Context as _, Result};

use crate::buffer::State;
use crate::ibis::{IvRow, Ramp, VtRow, Waveform};
use crate::interp::{interp_linear, rows_linear};
use crate::iv::StageTables;
use crate::vt::{self, Fixture, Simulated};

// Below this table current a fixture tells nothing of a coefficient
const QUIET: f64 = 1e-6;

// One side of one stage: its table on the pad axis, its meter's column in the
// waveform runs, and the capacitance behind the meter
pub struct Side<'a> {
    pub state: State,
    pub rows: &'a [IvRow],
    pub meter: usize,
    pub capacitance: f64,
}

impl Side<'_> {
    // The table's current at V(pad); a pull-up table is read against VDD - V(pad)
    pub fn current(&self, vdd: f64, pad: f64) -> Result<f64> {
        match self.state {
            State::High => rows_linear(self.rows, vdd - pad),
            _ => rows_linear(self.rows, pad),
        }
    }
}

// Coefficients of one side over the edge, on the table's axis
#[derive(Debug, Clone, PartialEq)]
pub struct Coefficients {
    pub times: Vec<f64>,
    pub values: Vec<f64>,
}

// The slope of each sample interval, taken at its start; the last repeats
fn slopes(times: &[f64], volts: &[f64]) -> Vec<f64> {
    let mut slopes: Vec<f64> = times.windows(2).zip(volts.windows(2)).map(|(t, v)| (v[1] - v[0]) / (t[1] - t[0])).collect();
    slopes.push(*slopes.last().unwrap_or(&0.0));
    slopes
}

// The times of both fixtures' samples from t0 on, less t0
pub fn common_times(runs: &[&Simulated], t0: f64) -> Result<Vec<f64>> {
    let until = runs.iter().map(|run| *run.times.last().unwrap_or(&f64::NEG_INFINITY)).fold(f64::INFINITY, f64::min);
    let mut times: Vec<f64> = runs.iter().flat_map(|run| run.times.iter().copied()).filter(|&time| time >= t0 && time <= until).map(|time| time - t0).collect();
    times.push(0.0);
    times.sort_by(f64::total_cmp);
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-18);
    ensure!(times.len() >= 2, "no samples after t = {t0:e} s");
    Ok(times)
}

// The meter's current, less what its own capacitance draws, against the
// table's current at the same pad voltage: the least-squares coefficient
// over both fixtures, so that a fixture where the side carries no current
// does not count
pub fn coefficients(side: &Side, runs: &[&Simulated], vdd: f64, t0: f64) -> Result<Coefficients> {
    ensure!(runs.len() == 2, "{} fixture runs, expected two", runs.len());
    let times = common_times(runs, t0)?;
    let mut sums = vec![(0.0, 0.0); times.len()];
    for run in runs {
        let current = run.meters.get(side.meter).ok_or_else(|| anyhow!("{} holds no current of meter {}", run.kind.describe(), side.meter))?;
        ensure!(current.len() == run.times.len(), "{}: {} meter samples for {} times", run.kind.describe(), current.len(), run.times.len());
        let slope = slopes(&run.times, &run.volts);
        for (sum, &time) in sums.iter_mut().zip(&times) {
            let at = time + t0;
            let pad = interp_linear(&run.times, &run.volts, at)?;
            let own = interp_linear(&run.times, current, at)? - side.capacitance * interp_linear(&run.times, &slope, at)?;
            let table = side.current(vdd, pad)?;
            sum.0 += own * table;
            sum.1 += table * table;
        }
    }
    let mut values = Vec::with_capacity(times.len());
    for (&(product, square), &time) in sums.iter().zip(&times) {
        ensure!(square > QUIET * QUIET, "at t = {:.4} ns neither fixture draws current from the table, so its coefficient is unknown", time * 1e9);
        values.push(product / square);
    }
    Ok(Coefficients { times, values })
}

// The pad voltage that the stage alone, with its coefficients and no C_comp
// or clamps, holds against the fixture: bisection over the tables' range
pub fn alone(pullup: Option<(&Side, f64)>, pulldown: Option<(&Side, f64)>, fixture: Fixture, vdd: f64) -> Result<f64> {
    let gap = |pad: f64| -> Result<f64> {
        let mut current = -(fixture.voltage - pad) / fixture.resistance;
        for (side, k) in [pullup, pulldown].into_iter().flatten() {
            current += k * side.current(vdd, pad)?;
        }
        Ok(current)
    };
    let (mut low, mut high) = (-vdd, 2.0 * vdd);
    let (gap_low, gap_high) = (gap(low)?, gap(high)?);
    ensure!(gap_low < 0.0 && gap_high > 0.0, "the stage meets the fixture line nowhere from {low} V to {high} V");
    for _ in 0..80 {
        let middle = 0.5 * (low + high);
        if gap(middle)? < 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

// A stage's waveform into one fixture, on the coefficients' times
pub fn waveform(pullup: Option<(&Side, &Coefficients)>, pulldown: Option<(&Side, &Coefficients)>, fixture: Fixture, vdd: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    let times = pullup.or(pulldown).map(|(_, k)| k.times.clone()).ok_or_else(|| anyhow!("a stage with neither side has no waveform"))?;
    let mut volts = Vec::with_capacity(times.len());
    for (index, &time) in times.iter().enumerate() {
        let up = pullup.map(|(side, k)| (side, k.values[index]));
        let down = pulldown.map(|(side, k)| (side, k.values[index]));
        volts.push(alone(up, down, fixture, vdd).with_context(|| format!("at t = {:.4} ns", time * 1e9))?);
    }
    Ok((times, volts))
}

// The stage's settled levels into a fixture, low and high
pub fn levels(pullup: Option<&Side>, pulldown: Option<&Side>, fixture: Fixture, vdd: f64) -> Result<(f64, f64)> {
    let low = alone(pullup.map(|side| (side, 0.0)), pulldown.map(|side| (side, 1.0)), fixture, vdd)?;
    let high = alone(pullup.map(|side| (side, 1.0)), pulldown.map(|side| (side, 0.0)), fixture, vdd)?;
    Ok((low, high))
}

// [Ramp] of a stage: 20 % to 80 % of the swing between its settled levels, rising
// into the fixture to ground and falling into the fixture to VDD
pub fn ramp(rising: &(Vec<f64>, Vec<f64>), rising_levels: (f64, f64), falling: &(Vec<f64>, Vec<f64>), falling_levels: (f64, f64), r_load: f64) -> Result<Ramp> {
    let edge = |wave: &(Vec<f64>, Vec<f64>), start: f64, end: f64| -> Result<(f64, f64)> {
        let (v20, v80) = vt::thresholds(start, end);
        let upward = end > start;
        let t20 = vt::crossing(&wave.0, &wave.1, v20, upward).ok_or_else(|| anyhow!("the stage's waveform never crosses 20 % of its swing"))?;
        let t80 = vt::crossing(&wave.0, &wave.1, v80, upward).ok_or_else(|| anyhow!("the stage's waveform never crosses 80 % of its swing"))?;
        ensure!(t80 > t20, "the stage crosses 80 % at {t80:e} s, not after 20 % at {t20:e} s");
        Ok((0.6 * (end - start).abs(), t80 - t20))
    };
    let (dv_r, dt_r) = edge(rising, rising_levels.0, rising_levels.1)?;
    let (dv_f, dt_f) = edge(falling, falling_levels.1, falling_levels.0)?;
    Ok(Ramp { dv_r, dt_r, dv_f, dt_f, r_load })
}

// The sides of a stage, and which meter column each reads
pub fn sides<'a>(tables: &'a StageTables, meters: &[(String, State)], capacitances: &[f64]) -> Result<Vec<Side<'a>>> {
    let mut found = Vec::new();
    for (state, rows) in [(State::Low, &tables.pulldown), (State::High, &tables.pullup)] {
        if rows.is_empty() {
            continue;
        }
        let meter = meters.iter().position(|(stage, at)| *stage == tables.name && *at == state).ok_or_else(|| anyhow!("stage {} has no meter for its {} side", tables.name, state.name()))?;
        let capacitance = *capacitances.get(meter).ok_or_else(|| anyhow!("no capacitance behind meter {meter}"))?;
        found.push(Side { state, rows, meter, capacitance });
    }
    ensure!(!found.is_empty(), "stage {} has no table", tables.name);
    Ok(found)
}

// ------------------------------------------------------------------
// Shares of the buffer's driver tables
// ------------------------------------------------------------------

// Each stage's share of the buffer's driver current, in proportion to its
// meter's current. Where the meters together carry less than the tolerance's
// floor, their proportions mean nothing, so each stage keeps its own current.
pub fn shares(total: f64, meters: &[f64]) -> Vec<f64> {
    if on_floor(meters) {
        return meters.to_vec();
    }
    let sum: f64 = meters.iter().sum();
    meters.iter().map(|meter| total * meter / sum).collect()
}

fn on_floor(meters: &[f64]) -> bool {
    meters.iter().sum::<f64>().abs() <= crate::surrogate::ABSOLUTE_TOLERANCE
}

// The stages' tables of one side from their meters' tables, row by row, so
// that they add up to the buffer's table. A share row is simulated only where
// the buffer's row and every meter's row are.
pub fn share_tables(top: &[IvRow], meters: &[&[IvRow]]) -> Result<Vec<Vec<IvRow>>> {
    ensure!(!meters.is_empty(), "no stage meters to share the table by");
    for rows in meters {
        ensure!(rows.len() == top.len(), "a stage meter's table has {} rows, the buffer's {}", rows.len(), top.len());
    }
    let mut tables: Vec<Vec<IvRow>> = meters.iter().map(|_| Vec::with_capacity(top.len())).collect();
    for (index, row) in top.iter().enumerate() {
        let mut currents = Vec::with_capacity(meters.len());
        for rows in meters {
            let meter = &rows[index];
            ensure!((meter.voltage - row.voltage).abs() < 1e-9, "a stage meter's row {} lies at {} V, the buffer's at {} V", index + 1, meter.voltage, row.voltage);
            currents.push(meter.typ);
        }
        let floor = on_floor(&currents);
        let all_simulated = row.simulated && meters.iter().all(|rows| rows[index].simulated);
        for ((table, share), rows) in tables.iter_mut().zip(shares(row.typ, &currents)).zip(meters) {
            let simulated = if floor { rows[index].simulated } else { all_simulated };
            table.push(IvRow { voltage: row.voltage, typ: share, min: None, max: None, simulated });
        }
    }
    Ok(tables)
}

// How far tables of one side add up to the buffer's table: the worst
// |sum - table| against the iv tolerance, and where, on one grid, over the
// rows whose voltage lies in `range`
pub fn sum_against(top: &[IvRow], parts: &[&[IvRow]], range: (f64, f64)) -> Result<(f64, f64)> {
    let mut worst = (0.0, f64::NAN);
    for (index, row) in top.iter().enumerate() {
        if row.voltage < range.0 || row.voltage > range.1 {
            continue;
        }
        let mut sum = 0.0;
        for rows in parts {
            let other = rows.get(index).ok_or_else(|| anyhow!("a stage table has {} rows, the buffer's {}", rows.len(), top.len()))?;
            ensure!((other.voltage - row.voltage).abs() < 1e-9, "a stage table's row {} lies at {} V, the buffer's at {} V", index + 1, other.voltage, row.voltage);
            sum += other.typ;
        }
        let ratio = (sum - row.typ).abs() / crate::surrogate::tolerance(row.typ);
        if ratio > worst.0 || worst.1.is_nan() {
            worst = (ratio, row.voltage);
        }
    }
    ensure!(!worst.1.is_nan(), "the buffer's table has no rows from {} V to {} V", range.0, range.1);
    Ok(worst)
}

// ------------------------------------------------------------------
// Stage models
// ------------------------------------------------------------------

// The scheduled model of a stage, named after the top-level one
pub fn model_name(top: &str, stage: &str) -> String {
    format!("{top}_{stage}")
}

// A stage as written: its tables, [Ramp] and four waveforms, each waveform
// the one that the stage alone gives into its fixture
#[derive(Debug, Clone)]
pub struct StageModel {
    pub tables: StageTables,
    pub ramp: Ramp,
    pub waveforms: Vec<Waveform>,
    // per edge (rising, falling): the least and greatest coefficient of each side
    pub spans: Vec<(bool, State, f64, f64)>,
}

// Every stage of one buffer and corner from the four waveform runs, which
// carry each meter's current; `t0` is the table's t = 0 on the runs' axis
pub fn build(tables: &[StageTables], meters: &[(String, State)], capacitances: &[f64], runs: &[&Simulated], vdd: f64, t0: f64) -> Result<Vec<StageModel>> {
    let mut models = Vec::new();
    for stage in tables {
        let sides = sides(stage, meters, capacitances)?;
        let side = |state: State| sides.iter().find(|side| side.state == state);
        let (pullup, pulldown) = (side(State::High), side(State::Low));
        let mut waves: Vec<(vt::Kind, (Vec<f64>, Vec<f64>), (f64, f64))> = Vec::new();
        let mut spans = Vec::new();
        for rising in [true, false] {
            let pair: Vec<&Simulated> = runs.iter().copied().filter(|run| run.kind.rising() == rising).collect();
            let label = || format!("stage {} {}", stage.name, if rising { "rising" } else { "falling" });
            let k_up = pullup.map(|side| coefficients(side, &pair, vdd, t0)).transpose().with_context(label)?;
            let k_down = pulldown.map(|side| coefficients(side, &pair, vdd, t0)).transpose().with_context(label)?;
            for (state, k) in [(State::High, &k_up), (State::Low, &k_down)] {
                if let Some(k) = k {
                    let least = k.values.iter().copied().fold(f64::INFINITY, f64::min);
                    let greatest = k.values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                    spans.push((rising, state, least, greatest));
                }
            }
            for run in &pair {
                let wave = waveform(pullup.zip(k_up.as_ref()), pulldown.zip(k_down.as_ref()), run.fixture, vdd).with_context(|| format!("{} into {}", label(), run.kind.describe()))?;
                let (low, high) = levels(pullup, pulldown, run.fixture, vdd)?;
                waves.push((run.kind, wave, if rising { (low, high) } else { (high, low) }));
            }
        }

        let find = |kind: vt::Kind| waves.iter().find(|(found, _, _)| *found == kind).ok_or_else(|| anyhow!("stage {}: no {} waveform", stage.name, kind.describe()));
        let (_, rising, rising_levels) = find(vt::KINDS[0])?;
        let (_, falling, falling_levels) = find(vt::KINDS[1])?;
        let ramp = ramp(rising, *rising_levels, falling, (falling_levels.1, falling_levels.0), vt::R_LOAD).with_context(|| format!("stage {} [Ramp]", stage.name))?;
        let mut waveforms = Vec::new();
        for kind in vt::KINDS {
            let (_, (times, volts), (start, end)) = find(kind)?;
            let swing = (end - start).abs();
            ensure!(swing > 1e-3, "stage {} {}: a swing of {swing} V is no edge", stage.name, kind.describe());
            let rows = vt::select_rows(times, volts, 0.0, vt::ROW_TOLERANCE * swing).with_context(|| format!("stage {} {}", stage.name, kind.describe()))?;
            waveforms.push(Waveform {
                rising: kind.rising(),
                r_fixture: vt::R_LOAD,
                v_fixture: kind.fixture(vdd).voltage,
                rows: rows.into_iter().map(|(time, typ)| VtRow { time, typ, min: None, max: None }).collect(),
            });
        }
        models.push(StageModel { tables: stage.clone(), ramp, waveforms, spans });
    }
    Ok(models)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::vt::KINDS;

    fn row(voltage: f64, typ: f64) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated: true }
    }

    // VDD = 3 V. The pull-down sinks 20 mA per volt, the pull-up sources
    // 10 mA per volt below VDD; both linear over the range
    fn pulldown() -> Vec<IvRow> {
        vec![row(-3.0, -0.06), row(6.0, 0.12)]
    }

    fn pullup() -> Vec<IvRow> {
        vec![row(-3.0, 0.03), row(6.0, -0.06)]
    }

    // Stage alone, high, into 50 ohm to ground: 0.01 (3 - V) = V / 50, so
    // V = 0.03 / 0.03 = 1 V. Low into 50 ohm to 3 V: 0.02 V = (3 - V) / 50,
    // so V = 0.06 / 0.04 = 1.5 V
    #[test]
    fn levels_by_hand() {
        let (down, up) = (pulldown(), pullup());
        let pulldown = Side { state: State::Low, rows: &down, meter: 0, capacitance: 0.0 };
        let pullup = Side { state: State::High, rows: &up, meter: 1, capacitance: 0.0 };
        let ground = Fixture { resistance: 50.0, voltage: 0.0 };
        let supply = Fixture { resistance: 50.0, voltage: 3.0 };
        let (low, high) = levels(Some(&pullup), Some(&pulldown), ground, 3.0).unwrap();
        assert!(low.abs() < 1e-9 && (high - 1.0).abs() < 1e-9, "{low} {high}");
        let (low, high) = levels(Some(&pullup), Some(&pulldown), supply, 3.0).unwrap();
        assert!((low - 1.5).abs() < 1e-9 && (high - 3.0).abs() < 1e-9, "{low} {high}");
        // halfway on the pull-up alone: 0.005 (3 - V) = V / 50, V = 0.6 V
        let half = alone(Some((&pullup, 0.5)), None, ground, 3.0).unwrap();
        assert!((half - 0.6).abs() < 1e-9, "{half}");
    }

    // A run whose meter carries k(t) times the table's current plus what 2 pF
    // draws; the coefficient comes back exactly, in both fixtures
    fn run(kind: usize, k: impl Fn(f64) -> f64, capacitance: f64) -> Simulated {
        let fixture = KINDS[kind].fixture(3.0);
        let times: Vec<f64> = (0..=400).map(|index| index as f64 * 5e-12).collect();
        let up = pullup();
        let side = Side { state: State::High, rows: &up, meter: 0, capacitance: 0.0 };
        let volts: Vec<f64> = times.iter().map(|&t| alone(Some((&side, k(t))), None, fixture, 3.0).unwrap()).collect();
        let slope = slopes(&times, &volts);
        let meter: Vec<f64> = times.iter().zip(&volts).zip(&slope).map(|((&t, &v), &dv)| k(t) * side.current(3.0, v).unwrap() + capacitance * dv).collect();
        Simulated { kind: KINDS[kind], fixture, start: volts[0], end: *volts.last().unwrap(), times, volts, meters: vec![meter] }
    }

    #[test]
    fn coefficients_come_back_with_the_capacitance_taken_off() {
        let k = |t: f64| (t / 1e-9).clamp(0.0, 1.0);
        let up = pullup();
        let side = Side { state: State::High, rows: &up, meter: 0, capacitance: 2e-12 };
        let runs = [run(0, k, 2e-12), run(2, k, 2e-12)];
        let found = coefficients(&side, &[&runs[0], &runs[1]], 3.0, 0.0).unwrap();
        for (&time, &value) in found.times.iter().zip(&found.values) {
            assert!((value - k(time)).abs() < 1e-6, "at {time:e}: {value}");
        }
        // a factor of 2 in the capacitance shows
        let twice = Side { capacitance: 4e-12, ..side };
        let off = coefficients(&twice, &[&runs[0], &runs[1]], 3.0, 0.0).unwrap();
        assert!(off.values.iter().zip(&found.values).any(|(a, b)| (a - b).abs() > 0.05));
        assert!(coefficients(&side, &[&runs[0]], 3.0, 0.0).is_err());
    }

    // Rebuilt waveforms give the same coefficients by the two-fixture solve
    #[test]
    fn waveforms_return_their_coefficients() {
        let (down, up) = (pulldown(), pullup());
        let pulldown = Side { state: State::Low, rows: &down, meter: 0, capacitance: 0.0 };
        let pullup = Side { state: State::High, rows: &up, meter: 1, capacitance: 0.0 };
        let times: Vec<f64> = (0..=10).map(|index| index as f64 * 0.1e-9).collect();
        let ku = Coefficients { times: times.clone(), values: times.iter().map(|t| (t / 1e-9).min(1.0)).collect() };
        let kd = Coefficients { times: times.clone(), values: times.iter().map(|t| 1.0 - (t / 0.5e-9).min(1.0)).collect() };
        let ground = Fixture { resistance: 50.0, voltage: 0.0 };
        let supply = Fixture { resistance: 50.0, voltage: 3.0 };
        let (_, first) = waveform(Some((&pullup, &ku)), Some((&pulldown, &kd)), ground, 3.0).unwrap();
        let (_, second) = waveform(Some((&pullup, &ku)), Some((&pulldown, &kd)), supply, 3.0).unwrap();
        for index in 0..times.len() {
            let matrix = nalgebra::Matrix2::new(
                pullup.current(3.0, first[index]).unwrap(), pulldown.current(3.0, first[index]).unwrap(),
                pullup.current(3.0, second[index]).unwrap(), pulldown.current(3.0, second[index]).unwrap(),
            );
            let right = nalgebra::Vector2::new(-first[index] / 50.0, (3.0 - second[index]) / 50.0);
            let solved = matrix.lu().solve(&right).unwrap();
            assert!((solved[0] - ku.values[index]).abs() < 1e-9 && (solved[1] - kd.values[index]).abs() < 1e-9, "{index}: {solved:?}");
        }
        assert!(waveform(None, None, ground, 3.0).is_err());
    }

    // Two stages that make up the table but for 0.3 mA at 1 V: 1.5 tolerances of 0.2 mA
    #[test]
    fn sum_against_by_hand() {
        let top = vec![row(0.0, 0.0), row(1.0, 1.0e-3), row(2.0, 10e-3)];
        let first = vec![row(0.0, 0.0), row(1.0, 0.4e-3), row(2.0, 6e-3)];
        let second = vec![row(0.0, 0.0), row(1.0, 0.3e-3), row(2.0, 4e-3)];
        let all = (f64::NEG_INFINITY, f64::INFINITY);
        let (ratio, at) = sum_against(&top, &[&first, &second], all).unwrap();
        assert!((ratio - 1.5).abs() < 1e-9 && at == 1.0, "{ratio} {at}");
        let (ratio, at) = sum_against(&top, &[&second, &first], all).unwrap();
        assert!((ratio - 1.5).abs() < 1e-9 && at == 1.0, "{ratio} {at}");
        // past 1 V the stages add up
        let (ratio, at) = sum_against(&top, &[&first, &second], (1.5, 2.0)).unwrap();
        assert!(ratio.abs() < 1e-9 && at == 2.0, "{ratio} {at}");
        assert!(sum_against(&top, &[&first[..2]], all).is_err());
        let shifted = vec![row(0.0, 0.0), row(1.1, 0.4e-3), row(2.0, 6e-3)];
        assert!(sum_against(&top, &[&shifted], all).is_err());
        assert!(sum_against(&[], &[], all).is_err());
        assert!(sum_against(&top, &[&first, &second], (3.0, 4.0)).is_err());
    }

    fn flagged(voltage: f64, typ: f64, simulated: bool) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated }
    }

    // Finding R28. Three unequal meters whose sum is 6 mA off the buffer's
    // -36 mA at -3 V: each stage gets its proportion of -36 mA there, 6/42,
    // 12/42 and 24/42 of it. At 0.5 V the meters add up to 0.12 mA, within
    // the 0.2 mA floor, so each keeps its own current.
    #[test]
    fn shares_of_a_residual_by_hand() {
        let top = vec![flagged(-3.0, -36e-3, true), flagged(-1.0, -16e-3, true), flagged(0.5, 0.10e-3, true), flagged(2.0, 40e-3, true), flagged(6.0, 66e-3, true)];
        let first = vec![flagged(-3.0, -6e-3, true), flagged(-1.0, -2.5e-3, true), flagged(0.5, 0.04e-3, true), flagged(2.0, 5e-3, true), flagged(6.0, 9e-3, true)];
        let second = vec![flagged(-3.0, -12e-3, true), flagged(-1.0, -4.5e-3, false), flagged(0.5, 0.03e-3, false), flagged(2.0, 12e-3, true), flagged(6.0, 21e-3, true)];
        let third = vec![flagged(-3.0, -24e-3, true), flagged(-1.0, -9e-3, true), flagged(0.5, 0.05e-3, true), flagged(2.0, 23e-3, true), flagged(6.0, 36e-3, true)];
        let all = (f64::NEG_INFINITY, f64::INFINITY);
        let (ratio, at) = sum_against(&top, &[&first, &second, &third], all).unwrap();
        assert!((ratio - 6e-3 / 1.8e-3).abs() < 1e-9 && at == -3.0, "{ratio} {at}");

        let shared = share_tables(&top, &[&first, &second, &third]).unwrap();
        let expected = [-36e-3 * 6.0 / 42.0, -36e-3 * 12.0 / 42.0, -36e-3 * 24.0 / 42.0];
        for (table, value) in shared.iter().zip(expected) {
            assert!((table[0].typ - value).abs() < 1e-12, "{} against {value}", table[0].typ);
        }
        assert!((shared[0][0].typ + 5.142857e-3).abs() < 1e-9);
        let parts: Vec<&[IvRow]> = shared.iter().map(Vec::as_slice).collect();
        let (ratio, _) = sum_against(&top, &parts, all).unwrap();
        assert!((ratio - 0.02 / 0.2).abs() < 1e-9, "{ratio}");
        for index in [0, 1, 3, 4] {
            let sum: f64 = shared.iter().map(|table| table[index].typ).sum();
            assert!((sum - top[index].typ).abs() < 1e-12, "row {index}: {sum}");
        }
        assert_eq!([shared[0][2].typ, shared[1][2].typ, shared[2][2].typ], [0.04e-3, 0.03e-3, 0.05e-3]);

        // a share is simulated only where every current behind it is
        assert!(shared.iter().all(|table| table[0].simulated && !table[1].simulated));
        assert_eq!([shared[0][2].simulated, shared[1][2].simulated, shared[2][2].simulated], [true, false, true]);

        // off the grid, the stages add up to the buffer's table as it is read
        let first_at = rows_linear(&shared[0], -2.0).unwrap();
        assert!((first_at - 0.5 * (-36e-3 * 6.0 / 42.0 - 2.5e-3)).abs() < 1e-12, "{first_at}");
        for voltage in [-2.0, -0.4, 1.1, 4.0, 5.9] {
            let sum: f64 = shared.iter().map(|table| rows_linear(table, voltage).unwrap()).sum();
            let whole = rows_linear(&top, voltage).unwrap();
            let floor_gap = if voltage > -1.0 && voltage < 2.0 { 0.02e-3 } else { 1e-12 };
            assert!((sum - whole).abs() <= floor_gap, "at {voltage} V: {sum} against {whole}");
        }
        // last interval: halfway from 2 V to 6 V each stage holds its own mean
        let last: Vec<f64> = shared.iter().map(|table| rows_linear(table, 4.0).unwrap()).collect();
        for (value, expected) in last.iter().zip([7e-3, 16.5e-3, 29.5e-3]) {
            assert!((value - expected).abs() < 1e-12, "{value} against {expected}");
        }

        // missing or garbled input
        assert!(share_tables(&top, &[]).is_err());
        assert!(share_tables(&top, &[&first[..4]]).is_err());
        let mut moved = first.clone();
        moved[3].voltage = 2.5;
        assert!(share_tables(&top, &[&moved, &second]).is_err());
    }

    // Meters that add up to nearly nothing keep their own currents, whatever
    // their signs; just past the floor they share the whole
    #[test]
    fn meters_summing_to_nearly_zero() {
        assert_eq!(shares(0.1e-3, &[0.05e-3, -0.01e-3, 0.15e-3]), vec![0.05e-3, -0.01e-3, 0.15e-3]);
        assert_eq!(shares(-0.3e-3, &[-0.1e-3, -0.09e-3]), vec![-0.1e-3, -0.09e-3]);
        assert_eq!(shares(2e-3, &[5e-3, -4.9e-3]), vec![5e-3, -4.9e-3]);
        let past = shares(0.3e-3, &[0.05e-3, 0.1501e-3]);
        assert!((past.iter().sum::<f64>() - 0.3e-3).abs() < 1e-15, "{past:?}");
        assert!((past[0] - 0.3e-3 * 0.05 / 0.2001).abs() < 1e-15, "{past:?}");
        assert!(shares(1e-3, &[]).is_empty());
    }

    // A linear edge from 0 to 1 V over 1 ns: 20 % to 80 % takes 0.6 ns, dV is 0.6 V
    #[test]
    fn ramp_by_hand() {
        let times = vec![0.0, 1e-9, 2e-9];
        let rising = (times.clone(), vec![0.0, 1.0, 1.0]);
        let falling = (times, vec![3.0, 3.0, 1.0]);
        let ramp = ramp(&rising, (0.0, 1.0), &falling, (1.0, 3.0), 50.0).unwrap();
        assert!((ramp.dv_r - 0.6).abs() < 1e-12 && (ramp.dt_r - 0.6e-9).abs() < 1e-18, "{ramp:?}");
        assert!((ramp.dv_f - 1.2).abs() < 1e-12 && (ramp.dt_f - 0.6e-9).abs() < 1e-18, "{ramp:?}");
        assert!(super::ramp(&falling_of(), (1.0, 3.0), &falling_of(), (1.0, 3.0), 50.0).is_err());
    }

    fn falling_of() -> (Vec<f64>, Vec<f64>) {
        (vec![0.0, 1e-9], vec![3.0, 3.0])
    }
}
