// ------------------------------------------------------------------
// loadline.rs: operating points of the tables against the pad's own
// ------------------------------------------------------------------

use anyhow::{bail, ensure, Context as _, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::ParsedModel;
use crate::iv::{run_lists, List};
use crate::loadline::{self, Case, Curve, Load, Solution, CASES, R_LOAD};
use crate::spice::Job;
use crate::surrogate::tolerance;
use crate::verify::ccomp::worst_of;
use crate::verify::iv::Figure;
use crate::verify::{judged_models, worst_written, Model, Setting};

// Fresh points across the two intervals around a near-tangent row
pub const FRESH: usize = 9;

// ------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------

// What one case gave: the tables' solution, the hidden crossings that fresh
// points found near its near-tangent rows, and each operating point against
// the pad's own
#[derive(Debug, Clone)]
pub struct Judged {
    pub case: Case,
    pub solution: Solution,
    pub hidden: Vec<f64>,
    pub confirmed: usize,
    // (tables' pad voltage, the pad's own, the ratio there)
    pub points: Vec<(f64, f64, f64)>,
}

impl Judged {
    pub fn fresh_count(&self) -> usize {
        self.confirmed + self.hidden.len()
    }

    pub fn multiple(&self) -> bool {
        self.solution.multiple() || self.fresh_count() > 1
    }

    pub fn worst(&self) -> Option<f64> {
        worst_of(&self.points.iter().map(|point| point.2).collect::<Vec<_>>())
    }
}

// A fresh crossing this close to a table's, in volts, is the same point: the
// tolerance over the slope of the gap there
pub fn same_point(table: f64, fresh: f64, tolerance: f64, slope: f64) -> bool {
    slope.abs() > 0.0 && (table - fresh).abs() <= tolerance / slope.abs()
}

// Crossings of fresh gaps: where they change sign between two points
pub fn fresh_crossings(at: &[f64], gap: &[f64]) -> Vec<f64> {
    let mut found = Vec::new();
    for k in 0..at.len().saturating_sub(1) {
        let (g0, g1) = (gap[k], gap[k + 1]);
        if g0 == 0.0 {
            found.push(at[k]);
        } else if g1 != 0.0 && g0.signum() != g1.signum() {
            found.push(at[k] + g0 / (g0 - g1) * (at[k + 1] - at[k]));
        }
    }
    if gap.last() == Some(&0.0) {
        found.push(at[at.len() - 1]);
    }
    found
}

// The slope of a piecewise-linear gap at a point, from the segment that holds it
fn slope_at(at: &[f64], gap: &[f64], point: f64) -> f64 {
    let k = at.partition_point(|&v| v <= point).clamp(1, at.len() - 1) - 1;
    (gap[k + 1] - gap[k]) / (at[k + 1] - at[k])
}

// Fresh crossings that no table crossing accounts for
pub fn hidden(table_at: &[f64], table_gap: &[f64], tolerances: &[f64], table_points: &[f64], fresh: &[f64]) -> Vec<f64> {
    fresh
        .iter()
        .copied()
        .filter(|&crossing| {
            !table_points.iter().any(|&point| {
                let index = table_at.partition_point(|&v| v <= point).clamp(1, table_at.len() - 1);
                same_point(point, crossing, tolerances[index], slope_at(table_at, table_gap, point))
            })
        })
        .collect()
}

// Evenly between the rows on either side of a near-tangent row
fn around(at: &[f64], row: f64) -> Vec<f64> {
    let index = at.iter().position(|&v| (v - row).abs() < 1e-12).unwrap_or(0);
    let (from, to) = (at[index.saturating_sub(1)], at[(index + 1).min(at.len() - 1)]);
    (0..FRESH).map(|k| from + (to - from) * (k as f64 + 0.5) / FRESH as f64).collect()
}

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

fn op_job(context: &Context, label: &str, sources: String, load: String, dut: String, nodeset: String, pads: &[&str]) -> Result<Job> {
    let mut prints = String::new();
    let mut expect = Vec::new();
    for pad in pads {
        prints += &format!("let v_{pad} = v({pad})\nprint v_{pad}\n");
        expect.push(format!("v_{pad}"));
    }
    let mut values = BTreeMap::new();
    values.insert("sources", sources);
    values.insert("load", load);
    values.insert("dut", dut);
    values.insert("nodeset", nodeset);
    values.insert("prints", prints);
    let deck = context.render("loadline_op.sp", &format!("operating point, {label}"), values)?;
    Ok(Job { label: context.job_label(&format!("loadline_{label}")), deck, expect })
}

fn single_op(context: &Context, dut: &Dut, state: State, load: Load, near: f64, label: &str) -> Result<f64> {
    let lines = format!("Rload pad load {}\nVload load 0 dc {}\n", number(load.resistance), number(load.voltage));
    let job = op_job(context, label, dut.source_lines(state), lines, dut.instance.clone(), format!("v(pad)={}", number(near)), &["pad"])?;
    Ok(context.runner.run(&job)?["v_pad"])
}

fn pair_op(context: &Context, dut: &Dut, near: (f64, f64), label: &str) -> Result<(f64, f64)> {
    let text = dut.pair_lines();
    let (sources, instances) = text.split_at(text.find("Xdut").expect("the pair holds the first copy"));
    let job = op_job(
        context,
        label,
        sources.to_string(),
        format!("Rload pad pad_b {}\n", number(R_LOAD)),
        instances.to_string(),
        format!("v(pad)={} v(pad_b)={}", number(near.0), number(near.1)),
        &["pad", "pad_b"],
    )?;
    let measures = context.runner.run(&job)?;
    Ok((measures["v_pad"], measures["v_pad_b"]))
}

// The pad's current in one state at chosen voltages
fn fresh_currents(context: &Context, dut: &Dut, state: State, voltages: &[f64], label: &str) -> Result<Vec<f64>> {
    let (reads, _) = run_lists(context, dut, &format!("loadline_{label}"), &[List { state, voltages: voltages.to_vec(), meters: Vec::new() }])?;
    Ok(reads.into_iter().next().expect("one list, one read").pad)
}

// ------------------------------------------------------------------
// One model
// ------------------------------------------------------------------

pub fn judge_case(context: &Context, dut: &Dut, model: &ParsedModel, case: Case) -> Result<Judged> {
    let vdd = model.voltage_range;
    let label = case.name();
    match case {
        Case::Single { state, to_vdd } => {
            let curve = Curve::of_model(model, state)?;
            let load = Load { resistance: R_LOAD, voltage: if to_vdd { vdd } else { 0.0 } };
            let solution = loadline::single(&curve, load)?;
            let gap: Vec<f64> = curve.voltages.iter().zip(&curve.currents).map(|(&pad, current)| current - load.current(pad)).collect();
            let tolerances: Vec<f64> = curve.voltages.iter().map(|&pad| tolerance(load.current(pad))).collect();

            let mut hidden_found = Vec::new();
            for (index, tangent) in solution.tangents.iter().enumerate() {
                let voltages = around(&curve.voltages, tangent.at);
                let currents = fresh_currents(context, dut, state, &voltages, &format!("{label}_tangent{index}"))?;
                let fresh_gap: Vec<f64> = voltages.iter().zip(&currents).map(|(&pad, current)| current - load.current(pad)).collect();
                hidden_found.extend(hidden(&curve.voltages, &gap, &tolerances, &solution.points, &fresh_crossings(&voltages, &fresh_gap)));
            }

            let mut points = Vec::new();
            let mut confirmed = 0;
            for (index, &point) in solution.points.iter().chain(&hidden_found).enumerate() {
                let pad = single_op(context, dut, state, load, point, &format!("{label}_op{index}"))?;
                let ratio = loadline::match_ratio(curve.at(pad)?, load.current(pad));
                let within = same_point(point, pad, tolerance(load.current(point)), slope_at(&curve.voltages, &gap, point));
                if within && index < solution.points.len() {
                    confirmed += 1;
                }
                points.push((point, pad, ratio));
            }
            Ok(Judged { case, solution, hidden: hidden_found, confirmed, points })
        }
        Case::Pair => {
            let high = Curve::of_model(model, State::High)?;
            let low = Curve::of_model(model, State::Low)?;
            let found = loadline::pair(&high, &low, R_LOAD)?;
            let solution = found.solution.clone();
            let at = &found.low_pads;
            let gap: Vec<f64> = at.iter().map(|&b| -> Result<f64> { Ok(high.at(loadline::pair_high_pad(&low, R_LOAD, b)?)? + low.at(b)?) }).collect::<Result<_>>()?;
            let tolerances: Vec<f64> = at.iter().map(|&b| -> Result<f64> { Ok(tolerance(low.at(b)?)) }).collect::<Result<_>>()?;

            let mut hidden_found = Vec::new();
            for (index, tangent) in solution.tangents.iter().enumerate() {
                let lows = around(at, tangent.at);
                let low_currents = fresh_currents(context, dut, State::Low, &lows, &format!("pair_tangent{index}_low"))?;
                let highs: Vec<f64> = lows.iter().zip(&low_currents).map(|(b, current)| b + R_LOAD * current).collect();
                ensure!(highs.windows(2).all(|pair| pair[1] > pair[0]), "pair near {:.4} V: the high pads of the fresh points do not increase", tangent.at);
                let high_currents = fresh_currents(context, dut, State::High, &highs, &format!("pair_tangent{index}_high"))?;
                let fresh_gap: Vec<f64> = high_currents.iter().zip(&low_currents).map(|(a, b)| a + b).collect();
                hidden_found.extend(hidden(at, &gap, &tolerances, &solution.points, &fresh_crossings(&lows, &fresh_gap)));
            }

            let mut points = Vec::new();
            let mut confirmed = 0;
            for (index, &b) in solution.points.iter().chain(&hidden_found).enumerate() {
                let a = loadline::pair_high_pad(&low, R_LOAD, b)?;
                let (pad_a, pad_b) = pair_op(context, dut, (a, b), &format!("pair_op{index}"))?;
                let through = (pad_a - pad_b) / R_LOAD;
                let ratio = loadline::match_ratio(high.at(pad_a)?, -through).max(loadline::match_ratio(low.at(pad_b)?, through));
                let within = same_point(b, pad_b, tolerance(low.at(b)?), slope_at(at, &gap, b));
                if within && index < solution.points.len() {
                    confirmed += 1;
                }
                points.push((b, pad_b, ratio));
            }
            Ok(Judged { case, solution, hidden: hidden_found, confirmed, points })
        }
    }
}

// ------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------

pub fn bench(setting: &Setting) -> Result<Vec<Figure>> {
    let models = judged_models(setting)?;
    let mut figures = Vec::new();
    let mut ratios = Vec::new();
    let mut multiple = 0;
    let mut inputs = Vec::new();
    let mut report = String::from("buffer,case,table_points,fresh_points,tangents,pad_v_tables,pad_v_fresh,ratio\n");
    for Model { buffer, parsed: model, written, .. } in &models {
        if !model.model_type.drives() {
            eprintln!("[loadline] {} at {} is an input model; it has no driver tables to judge", buffer.short, setting.corner.name);
            inputs.push(buffer.short.clone());
            continue;
        }
        let context = setting.context(buffer)?;
        let dut = setting.dut(buffer)?;
        for case in CASES {
            let judged = setting.runner.install(|| judge_case(&context, &dut, model, case)).with_context(|| format!("{} {}", context.label, case.describe()))?;
            let tangents = if judged.solution.tangents.is_empty() {
                String::from("none")
            } else {
                judged.solution.tangents.iter().map(|tangent| format!("{:.4} V gap {:.3} mA", tangent.at, tangent.gap * 1e3)).collect::<Vec<_>>().join(", ")
            };
            eprintln!(
                "[loadline] {} {}: tables {}, fresh {}, near-tangents {}",
                context.label,
                case.describe(),
                loadline::describe(&judged.solution),
                judged.fresh_count(),
                tangents
            );
            let name = format!("{}_{}", buffer.short, case.name());
            for (figure, value) in [
                ("table_points", judged.solution.count() as f64),
                ("fresh_points", judged.fresh_count() as f64),
                ("tangents", judged.solution.tangents.len() as f64),
            ] {
                figures.push(Figure { name: format!("{name}_{figure}"), value });
            }
            for (table, fresh, ratio) in &judged.points {
                report += &format!("{},{},{},{},{},{table},{fresh},{ratio}\n", buffer.short, case.name(), judged.solution.count(), judged.fresh_count(), judged.solution.tangents.len());
            }
            if let Some(worst) = judged.worst() {
                figures.push(Figure { name: format!("{name}_ratio"), value: worst });
                ratios.push((*written, worst));
            }
            if let Some((table, fresh, _)) = judged.points.first() {
                figures.push(Figure { name: format!("{name}_v_pad"), value: *fresh });
                figures.push(Figure { name: format!("{name}_v_tables"), value: *table });
            }
            if judged.points.is_empty() {
                bail!("{} {}: {}", context.label, case.describe(), loadline::describe(&judged.solution));
            }
            multiple += usize::from(*written && judged.multiple());
        }
    }
    std::fs::write(setting.folder.join("loadline.csv"), report)?;
    let Some(worst) = worst_written(&ratios) else { bail!("no written driver model at corner {} was judged, so nothing is gated{}", setting.corner.name, crate::verify::passed_by(&inputs)) };
    figures.push(Figure { name: "multiple_cases".into(), value: multiple as f64 });
    figures.push(Figure { name: "worst_ratio".into(), value: worst });
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fresh_crossings_by_hand() {
        let found = fresh_crossings(&[0.0, 1.0, 2.0, 3.0], &[-1.0, 1.0, 1.0, -3.0]);
        assert_eq!(found, vec![0.5, 2.25]);
        assert_eq!(fresh_crossings(&[0.0, 1.0], &[0.0, 1.0]), vec![0.0]);
        assert!(fresh_crossings(&[0.0, 1.0], &[1.0, 2.0]).is_empty());
    }

    // Finding R17: a fresh crossing within tolerance over slope of a table
    // crossing is that crossing; one past it is a second point
    #[test]
    fn same_point_within_tolerance_over_slope() {
        // gap rising 10 mA per volt through 1 V, tolerance 1 mA: 0.1 V either way
        let at = [0.0, 2.0];
        let gap = [-10e-3, 10e-3];
        let tolerances = [1e-3, 1e-3];
        assert!(hidden(&at, &gap, &tolerances, &[1.0], &[1.099]).is_empty());
        assert!(hidden(&at, &gap, &tolerances, &[1.0], &[0.901]).is_empty());
        assert_eq!(hidden(&at, &gap, &tolerances, &[1.0], &[1.101]), vec![1.101]);
        assert_eq!(hidden(&at, &gap, &tolerances, &[], &[1.0]), vec![1.0]);
        assert!(!same_point(1.0, 1.0, 1e-3, 0.0));
    }

    #[test]
    fn fresh_points_straddle_the_row() {
        let points = around(&[0.0, 1.0, 3.0, 4.0], 1.0);
        assert_eq!(points.len(), FRESH);
        assert!(points[0] > 0.0 && points[FRESH - 1] < 3.0 && points.windows(2).all(|pair| pair[1] > pair[0]));
        assert!(points.iter().any(|&v| (v - 1.0).abs() < 0.25));
    }

    #[test]
    fn case_names() {
        let names: Vec<String> = CASES.iter().map(|case| case.name()).collect();
        assert_eq!(names, ["high_gnd", "high_vdd", "low_gnd", "low_vdd", "pair"]);
    }
}
