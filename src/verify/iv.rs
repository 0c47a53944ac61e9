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

// A stage's tables against its meters: each side's current in its state less
// the same meter's in high impedance
pub fn judge_stage(model: &ParsedModel, vdd: f64, voltages: &[f64], pulldown: Option<(&[f64], &[f64])>, pullup: Option<(&[f64], &[f64])>) -> Result<Vec<Worst>> {
    let mut worst = Vec::new();
    for (table, rows, meter) in [(Table::Pulldown, &model.pulldown, pulldown), (Table::Pullup, &model.pullup, pullup)] {
        match (rows.is_empty(), meter) {
            (true, None) => {}
            (false, Some((state, z))) => worst.push(worst_in(table, rows, vdd, voltages, |index| state[index] - z[index])?),
            (false, None) => bail!("{} of {} has no meter to judge it by", table.keyword(), model.name),
            (true, Some(_)) => bail!("{} has no {} for its meter", model.name, table.keyword()),
        }
    }
    ensure!(!worst.is_empty(), "{} has no table to judge", model.name);
    Ok(worst)
}

pub fn worst_of(worst: &[Worst]) -> Option<&Worst> {
    worst.iter().fold(None, |best: Option<&Worst>, item| if best.is_none_or(|best| item.ratio > best.ratio) { Some(item) } else { best })
}

// Fresh currents per state, and each meter's in the state of its side and in
// high impedance
pub struct Fresh {
    pub high: Vec<f64>,
    pub low: Vec<f64>,
    pub z: Vec<f64>,
    pub meters: Vec<(Vec<f64>, Vec<f64>)>,
}

pub fn simulate(context: &Context, dut: &Dut, voltages: &[f64], io: bool, meters: &[(State, String)]) -> Result<Fresh> {
    ensure!(io || meters.is_empty(), "an input buffer has no meters");
    let of = |state: State| meters.iter().filter(|(side, _)| *side == state).map(|(_, meter)| meter.clone()).collect::<Vec<_>>();
    let list = |state: State, meters: Vec<String>| List { state, voltages: voltages.to_vec(), meters };
    let lists = if io {
        vec![list(State::High, of(State::High)), list(State::Low, of(State::Low)), list(State::Z, meters.iter().map(|(_, meter)| meter.clone()).collect())]
    } else {
        vec![list(State::Z, Vec::new())]
    };
    let (mut reads, _) = iv::run_lists(context, dut, "iv_fresh", &lists)?;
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
        for (stage, stage_model) in &stages {
            let side = |state: State| curves.iter().position(|curve| curve.stage == stage.name && curve.state == state).map(|index| (fresh.meters[index].0.as_slice(), fresh.meters[index].1.as_slice()));
            let found = judge_stage(stage_model, vdd, &voltages, side(State::Low), side(State::High))?;
            worst.extend(found.into_iter().map(|item| (format!("{}_", stage.name), item)));
        }
        let mut lines = String::from("stage,table,v_pad,table_a,fresh_a,ratio\n");
        for (stage, item) in &worst {
            lines += &format!("{},{},{},{:e},{:e},{}\n", stage.trim_end_matches('_'), item.table.keyword(), item.voltage, item.table_value, item.fresh, item.ratio);
            figures.push(Figure { name: format!("{}_{stage}{}_ratio", buffer.short, item.table.short_name()), value: item.ratio });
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

    // A stage whose pull-down is 10 % off at one point: found on that table,
    // whichever side comes first; a side without its meter fails
    #[test]
    fn stage_tables_against_their_meters() {
        let mut stage = model();
        stage.gnd_clamp.clear();
        stage.power_clamp.clear();
        let voltages = [-1.5, 0.0, 2.25];
        let at = |rows: &[IvRow], table: Table, pad: f64| {
            let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
            let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
            interp_linear(&x, &y, to_pad(table, pad, 3.0)).unwrap()
        };
        let z = vec![1e-6; 3];
        let mut low: Vec<f64> = voltages.iter().map(|&v| at(&stage.pulldown, Table::Pulldown, v) + 1e-6).collect();
        let high: Vec<f64> = voltages.iter().map(|&v| at(&stage.pullup, Table::Pullup, v) + 1e-6).collect();
        let clean = judge_stage(&stage, 3.0, &voltages, Some((&low, &z)), Some((&high, &z))).unwrap();
        assert!(clean.iter().all(|item| item.ratio < 1e-4), "{clean:?}");
        low[2] *= 1.1;
        let off = judge_stage(&stage, 3.0, &voltages, Some((&low, &z)), Some((&high, &z))).unwrap();
        let worst = worst_of(&off).unwrap();
        assert_eq!((worst.table, worst.voltage), (Table::Pulldown, 2.25));
        assert!(worst.ratio > 1.0);
        let mut reversed = off.clone();
        reversed.reverse();
        assert_eq!(worst_of(&reversed).unwrap().table, Table::Pulldown);
        assert!(judge_stage(&stage, 3.0, &voltages, None, Some((&high, &z))).is_err());
        let mut one_sided = stage.clone();
        one_sided.pullup.clear();
        assert!(judge_stage(&one_sided, 3.0, &voltages, Some((&low, &z)), Some((&high, &z))).is_err());
        assert_eq!(judge_stage(&one_sided, 3.0, &voltages, Some((&low, &z)), None).unwrap().len(), 1);
    }

    #[test]
    fn table_of_one_row_fails() {
        let mut short = model();
        short.pulldown.truncate(1);
        assert!(fresh_voltages(&short, 3.0).is_err());
    }
}
