// ------------------------------------------------------------------
// loadline.rs: operating points of I-V tables against a load line
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context as _, Result};

use crate::buffer::State;
use crate::ibis::{IvRow, ParsedModel};
use crate::surrogate::tolerance;
use crate::vt::Tables;

pub fn tables_of(model: &ParsedModel) -> Tables<'_> {
    Tables { vdd: model.voltage_range, pulldown: &model.pulldown, pullup: &model.pullup, gnd_clamp: &model.gnd_clamp, power_clamp: &model.power_clamp }
}

// Roots closer than this are one root, in volts
const SAME: f64 = 1e-9;

// ------------------------------------------------------------------
// Curves
// ------------------------------------------------------------------

// The current into the pad of one state, piecewise linear in V(pad), with
// its breakpoints where any of the tables has a row
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub voltages: Vec<f64>,
    pub currents: Vec<f64>,
}

impl Curve {
    // The driver of the state with both clamps, as an IBIS simulator adds
    // them: [Pullup] and [POWER Clamp] against VDD - V(pad); breakpoints at
    // every row of the tables, over the driver table's range
    pub fn of_state(tables: &Tables, state: State) -> Result<Curve> {
        let vdd = tables.vdd;
        let driver = match state {
            State::High => tables.pullup,
            State::Low => tables.pulldown,
            State::Z => bail!("a load line is solved for a driven state"),
        };
        ensure!(driver.len() >= 2, "there is no driver table for the {} state", state.name());
        let pad = |row: &IvRow| if state == State::High { vdd - row.voltage } else { row.voltage };
        let low = driver.iter().map(pad).fold(f64::INFINITY, f64::min);
        let high = driver.iter().map(pad).fold(f64::NEG_INFINITY, f64::max);
        let mut voltages: Vec<f64> = tables.pulldown.iter().chain(tables.gnd_clamp).map(|row| row.voltage).collect();
        voltages.extend(tables.pullup.iter().chain(tables.power_clamp).map(|row| vdd - row.voltage));
        voltages.retain(|&voltage| voltage >= low - SAME && voltage <= high + SAME);
        voltages.sort_by(f64::total_cmp);
        voltages.dedup_by(|a, b| (*a - *b).abs() < SAME);
        let currents = voltages.iter().map(|&pad| tables.current(state, pad)).collect::<Result<Vec<f64>>>()?;
        Curve::new(voltages, currents)
    }

    pub fn of_model(model: &ParsedModel, state: State) -> Result<Curve> {
        Curve::of_state(&tables_of(model), state).with_context(|| model.name.clone())
    }

    pub fn new(voltages: Vec<f64>, currents: Vec<f64>) -> Result<Curve> {
        ensure!(voltages.len() >= 2 && voltages.len() == currents.len(), "a curve needs two points or more, with a current at each");
        ensure!(voltages.windows(2).all(|pair| pair[1] > pair[0]), "a curve's voltages must increase");
        ensure!(voltages.iter().chain(&currents).all(|value| value.is_finite()), "a curve holds a value that is not finite");
        Ok(Curve { voltages, currents })
    }

    pub fn at(&self, pad: f64) -> Result<f64> {
        crate::interp::interp_linear(&self.voltages, &self.currents, pad)
    }

    pub fn range(&self) -> (f64, f64) {
        (self.voltages[0], self.voltages[self.voltages.len() - 1])
    }
}

// ------------------------------------------------------------------
// Roots of a piecewise-linear gap
// ------------------------------------------------------------------

// What the tables give against one load: every point where the gap is zero,
// each stretch along which it stays zero, and the near-tangent rows
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Solution {
    pub points: Vec<f64>,
    pub along: Vec<(f64, f64)>,
    pub tangents: Vec<Tangent>,
}

// A row where |gap| has a local minimum within the tolerance, and the gap
// does not change sign there
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tangent {
    pub at: f64,
    pub gap: f64,
    pub tolerance: f64,
}

impl Solution {
    pub fn count(&self) -> usize {
        self.points.len()
    }

    // More than one operating point, or a load line along a segment
    pub fn multiple(&self) -> bool {
        self.points.len() > 1 || !self.along.is_empty()
    }
}

// The zeros of a gap given at its breakpoints and linear between them
pub fn solve(at: &[f64], gap: &[f64], tolerances: &[f64]) -> Result<Solution> {
    ensure!(at.len() >= 2 && at.len() == gap.len() && at.len() == tolerances.len(), "a gap needs two points or more");
    ensure!(at.windows(2).all(|pair| pair[1] > pair[0]), "the gap's abscissas must increase");
    ensure!(gap.iter().chain(tolerances).all(|value| value.is_finite()), "a gap holds a value that is not finite");
    let mut solution = Solution::default();
    let push = |point: f64, points: &mut Vec<f64>| {
        if points.last().is_none_or(|&last| (point - last).abs() > SAME) {
            points.push(point);
        }
    };
    for k in 0..at.len() - 1 {
        let (g0, g1) = (gap[k], gap[k + 1]);
        if g0 == 0.0 && g1 == 0.0 {
            match solution.along.last_mut() {
                Some(stretch) if (stretch.1 - at[k]).abs() < SAME => stretch.1 = at[k + 1],
                _ => solution.along.push((at[k], at[k + 1])),
            }
            continue;
        }
        if g0 == 0.0 {
            push(at[k], &mut solution.points);
        } else if g0.signum() != g1.signum() && g1 != 0.0 {
            push(at[k] + g0 / (g0 - g1) * (at[k + 1] - at[k]), &mut solution.points);
        }
        if k + 2 == at.len() && g1 == 0.0 {
            push(at[k + 1], &mut solution.points);
        }
    }
    // a zero inside a stretch along the line is no point of its own
    let along = solution.along.clone();
    solution.points.retain(|&point| !along.iter().any(|(from, to)| point >= from - SAME && point <= to + SAME));

    for k in 1..at.len() - 1 {
        let (before, here, after) = (gap[k - 1], gap[k], gap[k + 1]);
        let one_sign = here != 0.0 && before.signum() == here.signum() && after.signum() == here.signum() && before != 0.0 && after != 0.0;
        if one_sign && here.abs() <= before.abs() && here.abs() <= after.abs() && (here.abs() < before.abs() || here.abs() < after.abs()) && here.abs() <= tolerances[k] {
            solution.tangents.push(Tangent { at: at[k], gap: here, tolerance: tolerances[k] });
        }
    }
    Ok(solution)
}

// ------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------

// A resistance to a voltage: the current that it drives into the pad
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Load {
    pub resistance: f64,
    pub voltage: f64,
}

impl Load {
    pub fn current(&self, pad: f64) -> f64 {
        (self.voltage - pad) / self.resistance
    }
}

// One state against one load: the gap at every breakpoint of the curve
pub fn single(curve: &Curve, load: Load) -> Result<Solution> {
    ensure!(load.resistance > 0.0, "a load of {} ohm", load.resistance);
    let gap: Vec<f64> = curve.voltages.iter().zip(&curve.currents).map(|(&pad, current)| current - load.current(pad)).collect();
    let tolerances: Vec<f64> = curve.voltages.iter().map(|&pad| tolerance(load.current(pad))).collect();
    solve(&curve.voltages, &gap, &tolerances)
}

// Two copies across a resistance, one high (pad A) and one low (pad B). The
// current through the resistance, from A to B, is the low copy's table at
// V_B, so V_A = V_B + R I_low(V_B), and the gap is I_high(V_A) + I_low(V_B).
// Both are linear in V_B between the points where either table breaks, so
// the gap is solved exactly on those points.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub low_pads: Vec<f64>,
    pub solution: Solution,
}

pub fn pair_points(high: &Curve, low: &Curve, resistance: f64) -> Result<Vec<(f64, f64)>> {
    ensure!(resistance > 0.0, "a resistance of {resistance} ohm");
    let (high_from, high_to) = high.range();
    let mut at: Vec<f64> = low.voltages.clone();
    for k in 0..low.voltages.len() - 1 {
        let (b0, b1) = (low.voltages[k], low.voltages[k + 1]);
        let (a0, a1) = (b0 + resistance * low.currents[k], b1 + resistance * low.currents[k + 1]);
        for &breakpoint in &high.voltages {
            if (breakpoint - a0) * (breakpoint - a1) < 0.0 {
                at.push(b0 + (breakpoint - a0) / (a1 - a0) * (b1 - b0));
            }
        }
    }
    at.sort_by(f64::total_cmp);
    at.dedup_by(|a, b| (*a - *b).abs() < SAME);
    let mut points = Vec::new();
    for b in at {
        let a = b + resistance * low.at(b)?;
        if a >= high_from - SAME && a <= high_to + SAME {
            points.push((b, a.clamp(high_from, high_to)));
        }
    }
    ensure!(points.len() >= 2, "the high copy's table covers too little of the pair's range");
    Ok(points)
}

pub fn pair(high: &Curve, low: &Curve, resistance: f64) -> Result<Pair> {
    let points = pair_points(high, low, resistance)?;
    let mut pads = Vec::new();
    let mut gap = Vec::new();
    let mut tolerances = Vec::new();
    for &(b, a) in &points {
        let through = low.at(b)?;
        pads.push(b);
        gap.push(high.at(a)? + through);
        tolerances.push(tolerance(through));
    }
    Ok(Pair { low_pads: pads.clone(), solution: solve(&pads, &gap, &tolerances)? })
}

// The high copy's pad for an operating point of the pair, given the low one's
pub fn pair_high_pad(low: &Curve, resistance: f64, low_pad: f64) -> Result<f64> {
    Ok(low_pad + resistance * low.at(low_pad)?)
}

// ------------------------------------------------------------------
// The cases of one model
// ------------------------------------------------------------------

pub const R_LOAD: f64 = 50.0;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Case {
    // one copy in its state into 50 ohm to ground or to VDD
    Single { state: State, to_vdd: bool },
    // one copy high and one low across 50 ohm
    Pair,
}

pub const CASES: [Case; 5] = [
    Case::Single { state: State::High, to_vdd: false },
    Case::Single { state: State::High, to_vdd: true },
    Case::Single { state: State::Low, to_vdd: false },
    Case::Single { state: State::Low, to_vdd: true },
    Case::Pair,
];

impl Case {
    pub fn name(self) -> String {
        match self {
            Case::Single { state, to_vdd } => format!("{}_{}", state.name(), if to_vdd { "vdd" } else { "gnd" }),
            Case::Pair => "pair".to_string(),
        }
    }

    pub fn describe(self) -> String {
        match self {
            Case::Single { state, to_vdd } => format!("driven {} into 50 ohm to {}", state.name(), if to_vdd { "VDD" } else { "GND" }),
            Case::Pair => "one copy high and one low across 50 ohm".to_string(),
        }
    }
}

// The tables' solution of one case, and its operating points in words (the
// pair's as both pads)
pub fn tables_alone(tables: &Tables, case: Case) -> Result<(Solution, String)> {
    let vdd = tables.vdd;
    match case {
        Case::Single { state, to_vdd } => {
            let curve = Curve::of_state(tables, state)?;
            let load = Load { resistance: R_LOAD, voltage: if to_vdd { vdd } else { 0.0 } };
            let solution = single(&curve, load)?;
            let words = if solution.points.is_empty() && solution.along.is_empty() {
                describe(&solution)
            } else {
                let mut parts: Vec<String> = Vec::new();
                for &pad in &solution.points {
                    parts.push(format!("{pad:.4} V, {} mA", milliamperes(load.current(pad))));
                }
                parts.extend(solution.along.iter().map(|(from, to)| format!("along the table from {from:.4} V to {to:.4} V")));
                parts.join("; ")
            };
            Ok((solution, words))
        }
        Case::Pair => {
            let high = Curve::of_state(tables, State::High)?;
            let low = Curve::of_state(tables, State::Low)?;
            let found = pair(&high, &low, R_LOAD)?;
            let mut parts = Vec::new();
            for &b in &found.solution.points {
                parts.push(format!("high pad {:.4} V, low pad {b:.4} V, {} mA", pair_high_pad(&low, R_LOAD, b)?, milliamperes(low.at(b)?)));
            }
            parts.extend(found.solution.along.iter().map(|(from, to)| format!("along the tables for the low pad from {from:.4} V to {to:.4} V")));
            let words = if parts.is_empty() { describe(&found.solution) } else { parts.join("; ") };
            Ok((found.solution, words))
        }
    }
}

// A current in mA to 0.1 uA, without a sign on a zero
fn milliamperes(amperes: f64) -> String {
    let text = format!("{:.4}", amperes * 1e3);
    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') { text.trim_start_matches('-').to_string() } else { text }
}

// abs(I_tables(V) - I_load(V)) / max(5 % of abs(I_load(V)), 0.2 mA) at the
// pad's own voltage
pub fn match_ratio(tables: f64, load: f64) -> f64 {
    (tables - load).abs() / tolerance(load)
}

pub fn describe(solution: &Solution) -> String {
    let mut parts: Vec<String> = solution.points.iter().map(|point| format!("{point:.4} V")).collect();
    parts.extend(solution.along.iter().map(|(from, to)| format!("along the table from {from:.4} V to {to:.4} V")));
    if parts.is_empty() {
        return "no operating point".to_string();
    }
    parts.join(", ")
}

pub fn checked(solution: Solution, name: &str) -> Result<Solution> {
    if solution.points.is_empty() && solution.along.is_empty() {
        return Err(anyhow!("{name}: the tables meet the load line nowhere in their range"));
    }
    Ok(solution)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-6
    }

    // A 1 mA tolerance at every row: 5 % of 20 mA
    const TOLERANCE: [f64; 4] = [1e-3; 4];

    #[test]
    fn near_tangent_is_reported_with_its_gap() {
        let solution = solve(&[0.0, 1.0, 2.0], &[1e-3, 0.1e-3, 1e-3], &TOLERANCE[..3]).unwrap();
        assert!(solution.points.is_empty());
        assert_eq!(solution.tangents, vec![Tangent { at: 1.0, gap: 0.1e-3, tolerance: 1e-3 }]);
        // just past the tolerance: no near-tangent
        let solution = solve(&[0.0, 1.0, 2.0], &[2e-3, 1.0001e-3, 2e-3], &TOLERANCE[..3]).unwrap();
        assert!(solution.tangents.is_empty());
        // below the line too
        let solution = solve(&[0.0, 1.0, 2.0], &[-2e-3, -0.5e-3, -1e-3], &TOLERANCE[..3]).unwrap();
        assert_eq!(solution.tangents.len(), 1);
        assert_eq!(solution.tangents[0].gap, -0.5e-3);
    }

    // Finding R17: the row next to an ordinary crossing is no near-tangent,
    // and the crossing counts once
    #[test]
    fn ordinary_crossing_near_a_row() {
        let solution = solve(&[0.0, 1.0, 2.0, 3.0], &[-1e-3, 0.05e-3, 1e-3, 2e-3], &TOLERANCE).unwrap();
        assert_eq!(solution.points.len(), 1);
        assert!(near(solution.points[0], 1.0 / 1.05), "{:?}", solution.points);
        assert!(solution.tangents.is_empty());
        assert!(!solution.multiple());
    }

    #[test]
    fn crossing_at_a_row_counts_once() {
        let solution = solve(&[0.0, 1.0, 2.0], &[-1e-3, 0.0, 1e-3], &TOLERANCE[..3]).unwrap();
        assert_eq!(solution.points, vec![1.0]);
        assert!(solution.tangents.is_empty());
        // at the first and the last row
        assert_eq!(solve(&[0.0, 1.0], &[0.0, 1e-3], &TOLERANCE[..2]).unwrap().points, vec![0.0]);
        assert_eq!(solve(&[0.0, 1.0], &[-1e-3, 0.0], &TOLERANCE[..2]).unwrap().points, vec![1.0]);
    }

    // A load line along a flat stretch is reported as that stretch, not counted
    #[test]
    fn load_line_along_a_segment() {
        let solution = solve(&[0.0, 1.0, 2.0, 3.0], &[-1e-3, 0.0, 0.0, 1e-3], &TOLERANCE).unwrap();
        assert!(solution.points.is_empty());
        assert_eq!(solution.along, vec![(1.0, 2.0)]);
        assert!(solution.multiple());
        assert_eq!(describe(&solution), "along the table from 1.0000 V to 2.0000 V");
    }

    #[test]
    fn garbled_gaps_fail() {
        assert!(solve(&[0.0], &[0.0], &[1e-3]).is_err());
        assert!(solve(&[0.0, 0.0], &[0.0, 1.0], &[1e-3; 2]).is_err());
        assert!(solve(&[0.0, 1.0], &[0.0, f64::NAN], &[1e-3; 2]).is_err());
        assert!(Curve::new(vec![1.0, 0.0], vec![0.0, 0.0]).is_err());
        assert!(single(&Curve::new(vec![0.0, 1.0], vec![0.0, 1.0]).unwrap(), Load { resistance: 0.0, voltage: 0.0 }).is_err());
    }

    // 25 ohm up to 3.3 V and 25 ohm down to ground, across 50 ohm:
    // 3.3 V / 100 ohm = 33 mA, so V_B = 0.825 V and V_A = 2.475 V
    #[test]
    fn pair_by_hand() {
        let pads: Vec<f64> = (0..=12).map(|k| -3.3 + 0.825 * k as f64).collect();
        let high = Curve::new(pads.clone(), pads.iter().map(|v| (v - 3.3) / 25.0).collect()).unwrap();
        let low = Curve::new(pads.clone(), pads.iter().map(|v| v / 25.0).collect()).unwrap();
        let found = pair(&high, &low, 50.0).unwrap();
        assert_eq!(found.solution.points.len(), 1, "{:?}", found.solution);
        assert!(near(found.solution.points[0], 0.825), "{:?}", found.solution.points);
        assert!(near(pair_high_pad(&low, 50.0, 0.825).unwrap(), 2.475));
        // a high copy that never reaches the low one's range fails
        let short = Curve::new(vec![100.0, 101.0], vec![0.0, 0.0]).unwrap();
        assert!(pair(&short, &low, 50.0).is_err());
    }

    // Unequal, at the limit and past it
    #[test]
    fn zero_current_has_no_sign() {
        assert_eq!(milliamperes(-1e-12), "0.0000");
        assert_eq!(milliamperes(-30.27391e-3), "-30.2739");
        assert_eq!(milliamperes(51.43e-3), "51.4300");
    }

    #[test]
    fn match_ratio_at_the_limit() {
        assert!((match_ratio(20e-3 + 1e-3, 20e-3) - 1.0).abs() < 1e-9);
        assert!(match_ratio(20e-3 + 1.001e-3, 20e-3) > 1.0);
        assert!((match_ratio(1e-3 + 0.2e-3, 1e-3) - 1.0).abs() < 1e-9);
        assert!(match_ratio(1e-3 - 0.201e-3, 1e-3) > 1.0);
    }
}
