// ------------------------------------------------------------------
// iv.rs: I-V tables against fresh DC points
// ------------------------------------------------------------------

use anyhow::{bail, ensure, Result};

use crate::buffer::State;
use crate::deck::Context;
use crate::dut::Dut;
use crate::ibis::{IvRow, ParsedModel, Table};
use crate::iv::{self, List};
use crate::surrogate::{interp_linear, tolerance};
use crate::verify::Draw;

pub const DRAWS_PER_CURVE: usize = 20;
pub const SEED: u64 = 20_261_219;

// A table on the pad-voltage axis: [Pullup] and [POWER Clamp] are VDD-relative.
pub fn pad_axis(table: Table) -> bool {
    matches!(table, Table::Pulldown | Table::GndClamp)
}

pub fn to_pad(table: Table, voltage: f64, vdd: f64) -> f64 {
    if pad_axis(table) { voltage } else { vdd - voltage }
}

pub fn tables(model: &ParsedModel) -> Vec<(Table, &[IvRow])> {
    [Table::Pulldown, Table::Pullup, Table::GndClamp, Table::PowerClamp]
        .into_iter()
        .map(|table| (table, table.rows(model)))
        .filter(|(_, rows)| !rows.is_empty())
        .collect()
}

// Voltages never simulated by the characteriser, on the pad axis
pub fn fresh_voltages(model: &ParsedModel, vdd: f64) -> Result<Vec<f64>> {
    let mut voltages = Vec::new();
    for (index, (table, rows)) in tables(model).into_iter().enumerate() {
        if rows.len() < 2 {
            bail!("{} of {} has fewer than two rows", table.keyword(), model.name);
        }
        for row in rows.iter().filter(|row| !row.simulated) {
            voltages.push(to_pad(table, row.voltage, vdd));
        }
        for pair in rows.windows(2) {
            voltages.push(to_pad(table, 0.5 * (pair[0].voltage + pair[1].voltage), vdd));
        }
        let last = &rows[rows.len() - 2..];
        voltages.push(to_pad(table, last[0].voltage + 0.75 * (last[1].voltage - last[0].voltage), vdd));
        let (low, high) = (rows[0].voltage, rows[rows.len() - 1].voltage);
        let mut draw = Draw::new(SEED + index as u64);
        for _ in 0..DRAWS_PER_CURVE {
            voltages.push(to_pad(table, low + (high - low) * draw.next_unit(), vdd));
        }
    }
    if voltages.is_empty() {
        bail!("{} has no I-V table to judge", model.name);
    }
    voltages.sort_by(f64::total_cmp);
    voltages.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    Ok(voltages)
}

// The clamp split read back from [GND Clamp]: its last row that carries current.
pub fn split_of(model: &ParsedModel) -> Result<f64> {
    let rows = &model.gnd_clamp;
    rows.iter().rev().find(|row| row.typ != 0.0).map(|row| row.voltage).ok_or_else(|| anyhow::anyhow!("[GND Clamp] of {} carries no current", model.name))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub table: Table,
    pub voltage: f64,
    pub table_value: f64,
    pub fresh: f64,
    pub ratio: f64,
}

pub fn ratio(table_value: f64, fresh: f64) -> f64 {
    (table_value - fresh).abs() / tolerance(fresh)
}

// The worst ratio of one table over the fresh voltages, `fresh` giving the
// fresh current at each of them
fn worst_in(table: Table, rows: &[IvRow], vdd: f64, voltages: &[f64], fresh: impl Fn(usize) -> f64) -> Result<Worst> {
    let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
    let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
    let mut found: Option<Worst> = None;
    for (index, &voltage) in voltages.iter().enumerate() {
        let fresh = fresh(index);
        let table_value = interp_linear(&x, &y, to_pad(table, voltage, vdd))?;
        let ratio = ratio(table_value, fresh);
        if found.as_ref().is_none_or(|current| ratio > current.ratio) {
            found = Some(Worst { table, voltage, table_value, fresh, ratio });
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("no fresh voltage to judge {} at", table.keyword()))
}

// Fresh currents per state on the pad axis -> the worst ratio of each table
pub fn judge(model: &ParsedModel, vdd: f64, voltages: &[f64], high: &[f64], low: &[f64], z: &[f64]) -> Result<Vec<Worst>> {
    let split = split_of(model)?;
    let mut worst = Vec::new();
    for (table, rows) in tables(model) {
        worst.push(worst_in(table, rows, vdd, voltages, |index| {
            let (gnd, power) = iv::split_clamp(z[index], voltages[index], split);
            match table {
                Table::Pulldown => low[index] - z[index],
                Table::Pullup => high[index] - z[index],
                Table::GndClamp => gnd,
                Table::PowerClamp => power,
            }
        })?);
    }
    Ok(worst)
}

// One side of every stage at the fresh voltages: the stage's table and its
// meter's driver current (driven state less high impedance) at each voltage
#[derive(Debug)]
pub struct Metered<'a> {
    pub stage: &'a str,
    pub rows: &'a [IvRow],
    pub current: Vec<f64>,
}

// The stages of one side against the fresh driver current: each stage's
// table against its share of it, and the stages' sum against the whole, as
// a simulator that reads [Driver Schedule] adds them
pub fn judge_shares(table: Table, stages: &[Metered], vdd: f64, voltages: &[f64], driver: &[f64]) -> Result<Vec<(String, Worst)>> {
    ensure!(!stages.is_empty(), "no stage has a {} to judge", table.keyword());
    ensure!(driver.len() == voltages.len(), "{} fresh driver currents for {} voltages", driver.len(), voltages.len());
    for stage in stages {
        ensure!(stage.current.len() == voltages.len(), "stage {}: {} meter currents for {} voltages", stage.stage, stage.current.len(), voltages.len());
    }
    let share = |index: usize| {
        let meters: Vec<f64> = stages.iter().map(|stage| stage.current[index]).collect();
        crate::stage::shares(driver[index], &meters)
    };
    let mut worst = Vec::new();
    for (number, stage) in stages.iter().enumerate() {
        worst.push((stage.stage.to_string(), worst_in(table, stage.rows, vdd, voltages, |index| share(index)[number])?));
    }

    let first = stages[0].rows;
    let mut sum: Vec<IvRow> = first.to_vec();
    for stage in &stages[1..] {
        ensure!(stage.rows.len() == first.len(), "{} of stage {} has {} rows, that of stage {} {}", table.keyword(), stage.stage, stage.rows.len(), stages[0].stage, first.len());
        for (total, row) in sum.iter_mut().zip(stage.rows) {
            ensure!((total.voltage - row.voltage).abs() < 1e-9, "{} of stage {} has a row at {} V where that of stage {} has {} V", table.keyword(), stage.stage, row.voltage, stages[0].stage, total.voltage);
            total.typ += row.typ;
        }
    }
    worst.push((STAGES_SUM.to_string(), worst_in(table, &sum, vdd, voltages, |index| driver[index])?));
    Ok(worst)
}

// The name of the stages' sum among the stages' figures
pub const STAGES_SUM: &str = "stages_sum";

// The meters' own sum against the fresh driver current, reported only:
// (worst ratio, pad voltage)
pub fn meters_against(stages: &[Metered], voltages: &[f64], driver: &[f64]) -> Result<(f64, f64)> {
    ensure!(!stages.is_empty(), "no meters to add up");
    ensure!(driver.len() == voltages.len(), "{} fresh driver currents for {} voltages", driver.len(), voltages.len());
    let mut worst: Option<(f64, usize)> = None;
    for (index, &total) in driver.iter().enumerate() {
        let sum: f64 = stages.iter().map(|stage| stage.current.get(index).copied().ok_or_else(|| anyhow::anyhow!("stage {} has no meter current at point {index}", stage.stage))).sum::<Result<f64>>()?;
        let ratio = ratio(sum, total);
        if worst.is_none_or(|(found, _)| ratio > found) {
            worst = Some((ratio, index));
        }
    }
    worst.map(|(ratio, index)| (ratio, voltages[index])).ok_or_else(|| anyhow::anyhow!("no fresh driver current to add the meters against"))
}

pub fn worst_of(worst: &[Worst]) -> Option<&Worst> {
    worst.iter().fold(None, |best: Option<&Worst>, item| if best.is_none_or(|best| item.ratio > best.ratio) { Some(item) } else { best })
}

// Fresh currents per state, and each meter's in the state of its side and in
// high impedance
#[derive(Debug)]
pub struct Fresh {
    pub high: Vec<f64>,
    pub low: Vec<f64>,
    pub z: Vec<f64>,
    pub meters: Vec<(Vec<f64>, Vec<f64>)>,
}

// Each state is its own ngspice job, which the runner's workers share. The
// split changes no current, because every DC point depends on its voltage
// alone: Newton's under HSPICE compatibility, and one solved alone from rest
// above the buffer's bound (iv::run_lists).
pub fn simulate(context: &Context, dut: &Dut, voltages: &[f64], io: bool, meters: &[(State, String)]) -> Result<Fresh> {
    use rayon::prelude::*;
    ensure!(io || meters.is_empty(), "an input buffer has no meters");
    let of = |state: State| meters.iter().filter(|(side, _)| *side == state).map(|(_, meter)| meter.clone()).collect::<Vec<_>>();
    let list = |state: State, meters: Vec<String>| List { state, voltages: voltages.to_vec(), meters };
    let lists = if io {
        vec![list(State::High, of(State::High)), list(State::Low, of(State::Low)), list(State::Z, meters.iter().map(|(_, meter)| meter.clone()).collect())]
    } else {
        vec![list(State::Z, Vec::new())]
    };

    // one job per state, side by side
    let outcomes: Vec<Result<iv::Read>> = context.runner.install(|| {
        lists
            .par_iter()
            .map(|list| {
                let (mut reads, _) = iv::run_lists(context, dut, &format!("iv_fresh_{}", list.state.name()), std::slice::from_ref(list))?;
                reads.pop().ok_or_else(|| anyhow::anyhow!("the {} job gave no currents", list.state.name()))
            })
            .collect()
    });

    // every failed state is named, and none is judged
    let mut reads = Vec::new();
    let mut failed = Vec::new();
    for (list, outcome) in lists.iter().zip(outcomes) {
        match outcome {
            Ok(read) => reads.push(read),
            Err(error) => failed.push((list.state.name(), format!("{error:#}"))),
        }
    }
    if !failed.is_empty() {
        let names: Vec<&str> = failed.iter().map(|(state, _)| *state).collect();
        let causes: Vec<String> = failed.iter().map(|(state, cause)| format!("state {state}: {cause}")).collect();
        bail!("{}: the fresh DC points failed in {} {}\n{}", context.label, if names.len() == 1 { "state" } else { "states" }, names.join(", "), causes.join("\n"));
    }

    let z = reads.pop().expect("the high-impedance state is always swept");
    if !io {
        return Ok(Fresh { high: vec![0.0; z.pad.len()], low: vec![0.0; z.pad.len()], z: z.pad, meters: Vec::new() });
    }
    let (low, high) = (reads.pop().expect("low state"), reads.pop().expect("high state"));
    let (mut in_high, mut in_low) = (0, 0);
    let mut found = Vec::new();
    for (index, (state, _)) in meters.iter().enumerate() {
        let own = if *state == State::High {
            in_high += 1;
            high.meters[in_high - 1].clone()
        } else {
            in_low += 1;
            low.meters[in_low - 1].clone()
        };
        found.push((own, z.meters[index].clone()));
    }
    Ok(Fresh { high: high.pad, low: low.pad, z: z.pad, meters: found })
}

// Every stage's table of one side with its meter's fresh driver current. A
// table without its meter, or a meter without its table, fails.
fn side_of<'a>(stages: &'a [(crate::buffer::Stage, ParsedModel)], curves: &[iv::StageCurve], meters: &[(Vec<f64>, Vec<f64>)], state: State, table: Table) -> Result<Vec<Metered<'a>>> {
    let mut side = Vec::new();
    for (stage, model) in stages {
        let rows = table.rows(model);
        let meter = curves.iter().position(|curve| curve.stage == stage.name && curve.state == state);
        match (rows.is_empty(), meter) {
            (true, None) => {}
            (false, Some(index)) => {
                let (own, z) = meters.get(index).ok_or_else(|| anyhow::anyhow!("no fresh current of meter {} of stage {}", curves[index].meter, stage.name))?;
                side.push(Metered { stage: &stage.name, rows, current: own.iter().zip(z).map(|(own, z)| own - z).collect() });
            }
            (false, None) => bail!("{} of {} has no meter to judge it by", table.keyword(), model.name),
            (true, Some(_)) => bail!("{} has no {} for its meter", model.name, table.keyword()),
        }
    }
    Ok(side)
}

// ------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------

pub struct Figure {
    pub name: String,
    pub value: f64,
}

pub fn bench(setting: &crate::verify::Setting) -> Result<Vec<Figure>> {
    let models = crate::verify::judged_models(setting)?;
    let mut figures = Vec::new();
    let mut worst_models = Vec::new();
    for crate::verify::Model { buffer, file, parsed: model, written, path } in &models {
        let vdd = setting.corner.vdd;
        let stages = crate::verify::scheduled_models(file, path, buffer, model)?;
        let mut voltages = fresh_voltages(model, vdd)?;
        for (_, stage) in &stages {
            voltages.extend(fresh_voltages(stage, vdd)?);
        }
        voltages.sort_by(f64::total_cmp);
        voltages.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
        let context = setting.context(buffer)?;
        let dut = setting.dut(buffer)?;
        eprintln!("[iv] {} at {}: {} fresh voltages, {} stages", buffer.short, setting.corner.name, voltages.len(), stages.len());
        let curves = iv::stage_curves(&buffer.stage);
        let meters: Vec<(State, String)> = curves.iter().map(|curve| (curve.state, curve.meter.clone())).collect();
        let fresh = simulate(&context, &dut, &voltages, buffer.is_io(), &meters)?;
        let mut worst: Vec<(String, Worst)> = judge(model, vdd, &voltages, &fresh.high, &fresh.low, &fresh.z)?.into_iter().map(|item| (String::new(), item)).collect();
        let mut meter_sums = Vec::new();
        if !stages.is_empty() {
            for (state, table) in [(State::Low, Table::Pulldown), (State::High, Table::Pullup)] {
                let driven = if state == State::Low { &fresh.low } else { &fresh.high };
                let driver: Vec<f64> = driven.iter().zip(&fresh.z).map(|(own, z)| own - z).collect();
                let side = side_of(&stages, &curves, &fresh.meters, state, table)?;
                if side.is_empty() {
                    continue;
                }
                worst.extend(judge_shares(table, &side, vdd, &voltages, &driver)?.into_iter().map(|(stage, item)| (format!("{stage}_"), item)));
                meter_sums.push((table, meters_against(&side, &voltages, &driver)?));
            }
        }
        let mut lines = String::from("stage,table,v_pad,table_a,fresh_a,ratio\n");
        for (stage, item) in &worst {
            lines += &format!("{},{},{},{:e},{:e},{}\n", stage.trim_end_matches('_'), item.table.keyword(), item.voltage, item.table_value, item.fresh, item.ratio);
            figures.push(Figure { name: format!("{}_{stage}{}_ratio", buffer.short, item.table.short_name()), value: item.ratio });
        }
        for (table, (ratio, at)) in &meter_sums {
            eprintln!("[iv] {} at {}: the meters' sum against the fresh {} current, worst {ratio:.4} of the tolerance at {at:.4} V (reported)", buffer.short, setting.corner.name, table.keyword());
            figures.push(Figure { name: format!("{}_meters_sum_{}_ratio", buffer.short, table.short_name()), value: *ratio });
        }
        std::fs::write(setting.folder.join(format!("iv_{}_worst.csv", buffer.short)), lines)?;
        let items: Vec<Worst> = worst.into_iter().map(|(_, item)| item).collect();
        let model_worst = worst_of(&items).expect("a model has tables").ratio;
        figures.push(Figure { name: format!("{}_worst_ratio", buffer.short), value: model_worst });
        worst_models.push((*written, model_worst));
    }
    let Some(overall) = crate::verify::worst_written(&worst_models) else { bail!("no written model at corner {} was judged, so nothing is gated", setting.corner.name) };
    figures.push(Figure { name: "worst_ratio".into(), value: overall });
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::verify::tests::model;

    #[test]
    fn ratio_just_past_the_knee() {
        assert!((ratio(3.9e-3 + 0.2e-3, 3.9e-3) - 1.0).abs() < 1e-9);
        assert!(ratio(3.9e-3 + 0.201e-3, 3.9e-3) > 1.0);
        assert!((ratio(4.1e-3 - 0.205e-3, 4.1e-3) - 1.0).abs() < 1e-9);
        assert!(ratio(4.1e-3 - 0.206e-3, 4.1e-3) > 1.0);
        assert!(ratio(-4.1e-3 + 0.204e-3, -4.1e-3) < 1.0);
    }

    #[test]
    fn worst_is_taken_in_both_orders() {
        let small = Worst { table: Table::Pulldown, voltage: 0.0, table_value: 0.0, fresh: 0.0, ratio: 0.3 };
        let large = Worst { table: Table::Pullup, voltage: 1.0, table_value: 0.0, fresh: 0.0, ratio: 0.7 };
        assert_eq!(worst_of(&[small.clone(), large.clone()]).unwrap().ratio, 0.7);
        assert_eq!(worst_of(&[large, small]).unwrap().ratio, 0.7);
        assert!(worst_of(&[]).is_none());
    }

    #[test]
    fn axes_of_each_table() {
        assert_eq!(to_pad(Table::Pulldown, 1.0, 3.0), 1.0);
        assert_eq!(to_pad(Table::GndClamp, 1.0, 3.0), 1.0);
        assert_eq!(to_pad(Table::Pullup, 1.0, 3.0), 2.0);
        assert_eq!(to_pad(Table::PowerClamp, -3.0, 3.0), 6.0);
    }

    #[test]
    fn fresh_voltages_cover_pred_rows_midpoints_and_last_intervals() {
        let voltages = fresh_voltages(&model(), 3.0).unwrap();
        for expected in [0.0, 1.5, 4.5, -1.5, 0.5, 5.25, -2.0, -2.25] {
            assert!(voltages.iter().any(|&v| (v - expected).abs() < 1e-9), "{expected} missing from {voltages:?}");
        }
        assert!(voltages.windows(2).all(|pair| pair[0] < pair[1]));
        assert!(voltages.iter().all(|&v| (-3.0..=6.0).contains(&v)));
        assert_eq!(voltages, fresh_voltages(&model(), 3.0).unwrap());
    }

    #[test]
    fn split_is_the_last_current_of_gnd_clamp() {
        assert_eq!(split_of(&model()).unwrap(), 1.0);
        let mut empty = model();
        empty.gnd_clamp.iter_mut().for_each(|row| row.typ = 0.0);
        assert!(split_of(&empty).is_err());
    }

    // Fresh currents equal to the tables give 0; a pullup 10 % off at one point
    // is found on [Pullup] alone, at that pad voltage.
    #[test]
    fn judge_finds_the_table_that_is_off() {
        let model = model();
        let voltages = [-1.5, 0.0, 2.25];
        let at = |table: Table, pad: f64| {
            let rows = table.rows(&model);
            let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
            let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
            interp_linear(&x, &y, to_pad(table, pad, 3.0)).unwrap()
        };
        let z: Vec<f64> = voltages.iter().map(|&v| at(Table::GndClamp, v) + at(Table::PowerClamp, v)).collect();
        let low: Vec<f64> = voltages.iter().zip(&z).map(|(&v, z)| at(Table::Pulldown, v) + z).collect();
        let mut high: Vec<f64> = voltages.iter().zip(&z).map(|(&v, z)| at(Table::Pullup, v) + z).collect();
        let worst = judge(&model, 3.0, &voltages, &high, &low, &z).unwrap();
        assert!(worst.iter().all(|item| item.ratio < 1e-4), "{worst:?}");
        high[1] += 0.1 * (high[1] - z[1]);
        let worst = judge(&model, 3.0, &voltages, &high, &low, &z).unwrap();
        let off = worst_of(&worst).unwrap();
        assert_eq!((off.table, off.voltage), (Table::Pullup, 0.0));
        assert!(off.ratio > 1.0);
    }

    // Three stages whose tables are exactly their shares of the fresh
    // current; the meters read 10 % more than the pad at -3 V, as at -VDD,
    // and 2 % more elsewhere
    fn stage_rows() -> Vec<Vec<IvRow>> {
        let row = crate::verify::tests::row;
        vec![
            vec![row(-3.0, -10e-3, true), row(0.0, 0.0, true), row(3.0, 8e-3, false), row(6.0, 14e-3, true)],
            vec![row(-3.0, -30e-3, true), row(0.0, 0.0, true), row(3.0, 20e-3, true), row(6.0, 33e-3, true)],
            vec![row(-3.0, -60e-3, true), row(0.0, 0.0, true), row(3.0, 41e-3, true), row(6.0, 70e-3, true)],
        ]
    }

    const SHARE_VOLTAGES: [f64; 4] = [-3.0, -1.5, 2.25, 4.5];

    fn at(rows: &[IvRow], pad: f64) -> f64 {
        let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
        let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
        interp_linear(&x, &y, pad).unwrap()
    }

    fn fresh_of(rows: &[Vec<IvRow>]) -> (Vec<f64>, Vec<Vec<f64>>) {
        let driver: Vec<f64> = SHARE_VOLTAGES.iter().map(|&v| rows.iter().map(|table| at(table, v)).sum()).collect();
        let meters: Vec<Vec<f64>> = rows.iter().map(|table| SHARE_VOLTAGES.iter().map(|&v| if v == -3.0 { 1.1 } else { 1.02 } * at(table, v)).collect()).collect();
        (driver, meters)
    }

    // The first stage's meter at -3 V made to claim a share of `ratio`
    // tolerances more than its table: with D = -100 mA and the other meters
    // at M = -99 mA, a share s needs a meter of s M / (D - s)
    fn judged(ratio: f64, order: &[usize]) -> Vec<(String, Worst)> {
        let rows = stage_rows();
        let (driver, mut meters) = fresh_of(&rows);
        let share = -10e-3 / (1.0 - 0.05 * ratio);
        meters[0][0] = share * -99e-3 / (driver[0] - share);
        let names = ["strong_slow", "fast", "late"];
        let stages: Vec<Metered> = order.iter().map(|&index| Metered { stage: names[index], rows: &rows[index], current: meters[index].clone() }).collect();
        judge_shares(Table::Pulldown, &stages, 3.0, &SHARE_VOLTAGES, &driver).unwrap()
    }

    #[test]
    fn shares_equal_to_the_tables_pass() {
        let rows = stage_rows();
        let (driver, meters) = fresh_of(&rows);
        let stages: Vec<Metered> = (0..3).map(|index| Metered { stage: "any", rows: &rows[index], current: meters[index].clone() }).collect();
        let worst = judge_shares(Table::Pulldown, &stages, 3.0, &SHARE_VOLTAGES, &driver).unwrap();
        assert_eq!(worst.len(), 4);
        assert!(worst.iter().all(|(_, item)| item.ratio < 1e-9), "{worst:?}");
        assert_eq!(worst[3].0, STAGES_SUM);
        let (ratio, voltage) = meters_against(&stages, &SHARE_VOLTAGES, &driver).unwrap();
        assert!((ratio - 10.0 / 5.0).abs() < 1e-9 && voltage == -3.0, "{ratio} {voltage}");
    }

    // Finding R28: a share off by just over the bound fails and one just
    // under passes, whether the worse stage comes first or last
    #[test]
    fn share_just_past_the_bound() {
        for order in [[0, 1, 2], [2, 1, 0]] {
            let over = judged(1.001, &order);
            let (stage, worst) = over.iter().fold(None, |best: Option<&(String, Worst)>, item| if best.is_none_or(|best| item.1.ratio > best.1.ratio) { Some(item) } else { best }).unwrap();
            assert_eq!((stage.as_str(), worst.voltage), ("strong_slow", -3.0), "{over:?}");
            assert!(worst.ratio > 1.0 && worst.ratio < 1.002, "{}", worst.ratio);
            let items: Vec<Worst> = over.iter().map(|(_, item)| item.clone()).collect();
            assert!(worst_of(&items).unwrap().ratio > 1.0);

            let under = judged(0.999, &order);
            let items: Vec<Worst> = under.iter().map(|(_, item)| item.clone()).collect();
            let worst = worst_of(&items).unwrap();
            assert!(worst.ratio < 1.0 && worst.ratio > 0.998, "{}", worst.ratio);
        }
    }

    // The sum of the stages' tables against the fresh current: a stage
    // table 10 % off at 3 V shows in its own ratio and in the sum's
    #[test]
    fn stages_sum_against_the_fresh_current() {
        let mut rows = stage_rows();
        let (driver, meters) = fresh_of(&rows);
        rows[1][2].typ *= 1.1;
        let stages: Vec<Metered> = (0..3).map(|index| Metered { stage: ["a", "b", "c"][index], rows: &rows[index], current: meters[index].clone() }).collect();
        let worst = judge_shares(Table::Pulldown, &stages, 3.0, &SHARE_VOLTAGES, &driver).unwrap();
        let sum = &worst.iter().find(|(stage, _)| stage == STAGES_SUM).unwrap().1;
        // at 2.25 V: tables 6, 16.5 and 30.75 mA, fresh 51.75 mA
        assert_eq!(sum.voltage, 2.25);
        assert!((sum.ratio - 1.5e-3 / (0.05 * 51.75e-3)).abs() < 1e-9, "{}", sum.ratio);
        assert!(worst.iter().find(|(stage, _)| stage == "b").unwrap().1.ratio > 1.0);
    }

    // Missing or garbled input fails
    #[test]
    fn shares_refuse_bad_input() {
        let rows = stage_rows();
        let (driver, meters) = fresh_of(&rows);
        let stages: Vec<Metered> = (0..3).map(|index| Metered { stage: "any", rows: &rows[index], current: meters[index].clone() }).collect();
        assert!(judge_shares(Table::Pulldown, &[], 3.0, &SHARE_VOLTAGES, &driver).is_err());
        assert!(judge_shares(Table::Pulldown, &stages, 3.0, &SHARE_VOLTAGES, &driver[..3]).is_err());
        let short = [Metered { stage: "short", rows: &rows[0], current: meters[0][..2].to_vec() }];
        assert!(judge_shares(Table::Pulldown, &short, 3.0, &SHARE_VOLTAGES, &driver).is_err());
        let mut moved = rows[1].clone();
        moved[2].voltage = 2.5;
        let misaligned = [Metered { stage: "a", rows: &rows[0], current: meters[0].clone() }, Metered { stage: "b", rows: &moved, current: meters[1].clone() }];
        assert!(judge_shares(Table::Pulldown, &misaligned, 3.0, &SHARE_VOLTAGES, &driver).is_err());
        assert!(meters_against(&[], &SHARE_VOLTAGES, &driver).is_err());
        assert!(meters_against(&short, &SHARE_VOLTAGES, &driver).is_err());
    }

    // A stage's table without its meter, or a meter without its table, fails
    #[test]
    fn stage_side_needs_its_meter() {
        let stage = |name: &str, pulldown: Option<&str>| crate::buffer::Stage { name: name.into(), pulldown: pulldown.map(String::from), pullup: None, reason: "a stage for the test".into() };
        let mut model = crate::verify::tests::model();
        model.pullup.clear();
        let curves = iv::stage_curves(&[stage("first", Some("Vpd_first"))]);
        let meters = vec![(vec![2e-3, 3e-3], vec![1e-3, 1e-3])];
        let stages = vec![(stage("first", Some("Vpd_first")), model.clone())];
        let side = side_of(&stages, &curves, &meters, State::Low, Table::Pulldown).unwrap();
        assert_eq!((side.len(), side[0].current.clone()), (1, vec![1e-3, 2e-3]));
        assert!(side_of(&stages, &curves, &meters, State::High, Table::Pullup).unwrap().is_empty());

        let unmetered = vec![(stage("first", None), model.clone())];
        let refusal = side_of(&unmetered, &[], &meters, State::Low, Table::Pulldown).unwrap_err().to_string();
        assert!(refusal.contains("has no meter to judge it by"), "{refusal}");
        let mut bare = model.clone();
        bare.pulldown.clear();
        let refusal = side_of(&[(stage("first", Some("Vpd_first")), bare)], &curves, &meters, State::Low, Table::Pulldown).unwrap_err().to_string();
        assert!(refusal.contains("has no [Pulldown] for its meter"), "{refusal}");
        assert!(side_of(&stages, &curves, &[], State::Low, Table::Pulldown).is_err());
    }

    // The meters' sum picks its worst voltage in either order of the points
    #[test]
    fn meters_sum_worst_in_both_orders() {
        let rows = stage_rows();
        let stage = |current: Vec<f64>| Metered { stage: "a", rows: &rows[0], current };
        let (ratio, at) = meters_against(&[stage(vec![1.0e-3, 2.6e-3])], &[0.0, 1.0], &[1.0e-3, 2.0e-3]).unwrap();
        assert!((ratio - 3.0).abs() < 1e-9 && at == 1.0, "{ratio} {at}");
        let (ratio, at) = meters_against(&[stage(vec![2.6e-3, 1.0e-3])], &[1.0, 0.0], &[2.0e-3, 1.0e-3]).unwrap();
        assert!((ratio - 3.0).abs() < 1e-9 && at == 1.0, "{ratio} {at}");
    }

    #[test]
    fn table_of_one_row_fails() {
        let mut short = model();
        short.pulldown.truncate(1);
        assert!(fresh_voltages(&short, 3.0).is_err());
    }
}
