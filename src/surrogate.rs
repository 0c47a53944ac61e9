// ------------------------------------------------------------------
// surrogate.rs: adaptive point placement for I-V curves
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Result};

pub use crate::interp::{interp_linear, local_quadratic, Pchip};

pub const POINT_BUDGET: usize = 80;
pub const ROUND_BUDGET: usize = 8;
pub const MIN_WIDTH: f64 = 2e-3;
pub const THRESHOLD: f64 = 0.25;
pub const MAX_PARTS: usize = 8;
pub const ROW_FRACTION: f64 = 0.25;
pub const RESOLUTION: f64 = 1e-4;

const RELATIVE_TOLERANCE: f64 = 0.05;
const ABSOLUTE_TOLERANCE: f64 = 2e-4;
const SAME_VOLTAGE: f64 = 1e-9;
const ROW_SAMPLES: usize = 32;
const ROW_SEARCH_LIMIT: usize = 4096;

// interval lo, hi and its indicator
pub type Unresolved = (f64, f64, f64);

pub fn tolerance(current: f64) -> f64 {
    (RELATIVE_TOLERANCE * current.abs()).max(ABSOLUTE_TOLERANCE)
}

// ------------------------------------------------------------------
// Error indicators
// ------------------------------------------------------------------

pub fn indicators(x: &[f64], y: &[f64]) -> Result<Vec<f64>> {
    ensure!(
        x.len() >= 3,
        "error indicators need at least 3 points, got {}",
        x.len()
    );
    let pchip = Pchip::new(x, y)?;
    x.windows(2)
        .map(|pair| {
            let middle = 0.5 * (pair[0] + pair[1]);
            let cubic = pchip.eval(middle)?;
            let quadratic = local_quadratic(x, y, middle)?;
            Ok((cubic - quadratic).abs() / tolerance(cubic))
        })
        .collect()
}

pub fn new_points(
    x: &[f64],
    y: &[f64],
    threshold: f64,
    min_width: f64,
) -> Result<(Vec<f64>, Vec<Unresolved>)> {
    ensure!(
        threshold.is_finite() && threshold > 0.0,
        "marking threshold {} is not positive",
        threshold
    );
    ensure!(
        min_width.is_finite() && min_width >= 0.0,
        "minimum width {} is not usable",
        min_width
    );

    let mut points = Vec::new();
    let mut unresolved = Vec::new();
    for (pair, indicator) in x.windows(2).zip(indicators(x, y)?) {
        if indicator <= threshold {
            continue;
        }
        let (lo, hi) = (pair[0], pair[1]);
        if hi - lo < min_width {
            unresolved.push((lo, hi, indicator));
            continue;
        }
        let parts = if indicator <= 1.0 {
            2
        } else {
            ((indicator / threshold).sqrt().ceil() as usize).clamp(2, MAX_PARTS)
        };
        points.extend((1..parts).map(|k| lo + (hi - lo) * k as f64 / parts as f64));
    }
    Ok((points, unresolved))
}

// ------------------------------------------------------------------
// Refinement loop
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Budget {
    pub points: usize,
    pub rounds: usize,
    pub min_width: f64,
    pub resolution: f64,
}

impl Default for Budget {
    fn default() -> Self {
        Budget {
            points: POINT_BUDGET,
            rounds: ROUND_BUDGET,
            min_width: MIN_WIDTH,
            resolution: RESOLUTION,
        }
    }
}

// New voltages sit on a 0.1 mV grid, so a simulated row is written exactly.
pub fn to_grid(voltage: f64, resolution: f64) -> f64 {
    if resolution > 0.0 { (voltage / resolution).round() * resolution } else { voltage }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CurveReport {
    pub name: String,
    pub points: usize,
    pub rounds: usize,
    pub unresolved: Vec<Unresolved>,
}

#[derive(Debug, Clone)]
pub struct SurrogateRun {
    pub voltages: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub rounds: usize,
    pub curves: Vec<CurveReport>,
    pub interpolants: Vec<Pchip>,
}

pub fn run<F>(
    names: &[&str],
    initial: Vec<f64>,
    budget: &Budget,
    mut simulate: F,
) -> Result<SurrogateRun>
where
    F: FnMut(&[f64]) -> Result<Vec<Vec<f64>>>,
{
    ensure!(!names.is_empty(), "no curves to characterise");
    ensure!(budget.rounds >= 1, "round budget is zero");
    if let Some(voltage) = initial.iter().find(|v| !v.is_finite()) {
        bail!("initial voltage {} is not finite", voltage);
    }
    let initial = unique_sorted(initial);
    ensure!(
        initial.len() >= 3,
        "at least 3 distinct initial voltages are needed, got {}",
        initial.len()
    );
    ensure!(
        initial.len() <= budget.points,
        "{} initial voltages exceed the point budget of {}",
        initial.len(),
        budget.points
    );

    let mut voltages = initial;
    let mut values = checked_values(names, &voltages, simulate(&voltages)?)?;
    let mut curves: Vec<CurveReport> = names
        .iter()
        .map(|name| CurveReport {
            name: name.to_string(),
            points: voltages.len(),
            rounds: 1,
            unresolved: Vec::new(),
        })
        .collect();
    let mut rounds = 1;

    loop {
        // marked intervals per curve
        let mut requests = Vec::with_capacity(names.len());
        for (curve, report) in values.iter().zip(curves.iter_mut()) {
            let (points, unresolved) = new_points(&voltages, curve, THRESHOLD, budget.min_width)?;
            report.unresolved = unresolved;
            requests.push(points.into_iter().map(|voltage| to_grid(voltage, budget.resolution)).collect::<Vec<f64>>());
        }
        let marked: Vec<usize> = (0..names.len())
            .filter(|&c| !requests[c].is_empty())
            .collect();
        if marked.is_empty() {
            break;
        }

        let fresh: Vec<f64> = unique_sorted(requests.concat())
            .into_iter()
            .filter(|&v| !contains(&voltages, v))
            .collect();
        let pending = describe(names, &marked, &requests);
        ensure!(
            !fresh.is_empty(),
            "refinement stalled after {} rounds: {} asked only for voltages already simulated",
            rounds,
            pending
        );
        ensure!(
            rounds < budget.rounds,
            "round budget of {} exhausted with {} voltages simulated; still marked: {}",
            budget.rounds,
            voltages.len(),
            pending
        );
        ensure!(
            voltages.len() + fresh.len() <= budget.points,
            "point budget of {} exceeded after {} rounds: {} simulated, {} more requested by {}",
            budget.points,
            rounds,
            voltages.len(),
            fresh.len(),
            pending
        );

        let simulated = checked_values(names, &fresh, simulate(&fresh)?)?;
        for &c in &marked {
            curves[c].points += requests[c].len();
            curves[c].rounds = rounds + 1;
        }
        merge(&mut voltages, &mut values, &fresh, &simulated);
        rounds += 1;
    }

    let interpolants = values
        .iter()
        .map(|curve| Pchip::new(&voltages, curve))
        .collect::<Result<Vec<_>>>()?;
    Ok(SurrogateRun {
        voltages,
        values,
        rounds,
        curves,
        interpolants,
    })
}

fn unique_sorted(mut voltages: Vec<f64>) -> Vec<f64> {
    voltages.sort_by(f64::total_cmp);
    voltages.dedup_by(|later, kept| (*later - *kept).abs() <= SAME_VOLTAGE);
    voltages
}

fn contains(sorted: &[f64], voltage: f64) -> bool {
    let index = sorted.partition_point(|&v| v < voltage);
    let above = sorted
        .get(index)
        .is_some_and(|&v| v - voltage <= SAME_VOLTAGE);
    let below = index > 0 && voltage - sorted[index - 1] <= SAME_VOLTAGE;
    above || below
}

fn checked_values(
    names: &[&str],
    voltages: &[f64],
    values: Vec<Vec<f64>>,
) -> Result<Vec<Vec<f64>>> {
    ensure!(
        values.len() == names.len(),
        "simulation returned {} curves, {} expected",
        values.len(),
        names.len()
    );
    for (name, curve) in names.iter().zip(&values) {
        ensure!(
            curve.len() == voltages.len(),
            "simulation returned {} values of {} for {} voltages",
            curve.len(),
            name,
            voltages.len()
        );
        if let Some(k) = curve.iter().position(|v| !v.is_finite()) {
            bail!("{} is not finite at {} V ({})", name, voltages[k], curve[k]);
        }
    }
    Ok(values)
}

fn merge(voltages: &mut Vec<f64>, values: &mut [Vec<f64>], fresh: &[f64], simulated: &[Vec<f64>]) {
    let mut order: Vec<(f64, Option<usize>)> = voltages
        .iter()
        .map(|&v| (v, None))
        .chain(fresh.iter().enumerate().map(|(k, &v)| (v, Some(k))))
        .collect();
    order.sort_by(|a, b| a.0.total_cmp(&b.0));

    for (curve, new_values) in values.iter_mut().zip(simulated) {
        let mut old = curve.iter();
        *curve = order
            .iter()
            .map(|(_, source)| match source {
                Some(k) => new_values[*k],
                None => *old.next().expect("old values match old voltages"),
            })
            .collect();
    }
    *voltages = order.into_iter().map(|(v, _)| v).collect();
}

fn describe(names: &[&str], marked: &[usize], requests: &[Vec<f64>]) -> String {
    marked
        .iter()
        .map(|&c| format!("{} ({} points)", names[c], requests[c].len()))
        .collect::<Vec<_>>()
        .join(", ")
}

// ------------------------------------------------------------------
// Table rows
// ------------------------------------------------------------------

pub fn select_rows(
    curves: &[&dyn Fn(f64) -> f64],
    simulated: &[f64],
    lo: f64,
    hi: f64,
    max_rows: usize,
) -> Result<Vec<(f64, bool)>> {
    ensure!(!curves.is_empty(), "no curves to tabulate");
    ensure!(
        lo.is_finite() && hi.is_finite() && lo < hi,
        "row range [{}, {}] is empty",
        lo,
        hi
    );
    ensure!(
        max_rows >= 2,
        "a table needs at least 2 rows, {} allowed",
        max_rows
    );
    if let Some(voltage) = simulated.iter().find(|v| !v.is_finite()) {
        bail!("simulated voltage {} is not finite", voltage);
    }
    let anchors: Vec<f64> = unique_sorted(
        simulated
            .iter()
            .copied()
            .filter(|&v| v > lo && v < hi)
            .collect(),
    );

    let mut rows = vec![lo, hi];
    let mut worst = vec![worst_in_interval(curves, &anchors, lo, hi)?];
    let limit = max_rows.max(ROW_SEARCH_LIMIT);
    loop {
        let (index, &(ratio, at)) = worst
            .iter()
            .enumerate()
            .max_by(|a, b| a.1 .0.total_cmp(&b.1 .0).then(b.0.cmp(&a.0)))
            .expect("at least one row interval");
        if ratio <= ROW_FRACTION {
            break;
        }
        ensure!(
            rows.len() < limit,
            "more than {} rows are needed to stay within {} of the tolerance",
            limit,
            ROW_FRACTION
        );

        let (left, right) = (rows[index], rows[index + 1]);
        let row = snap(&anchors, left, right, at);
        ensure!(
            row > left && row < right,
            "no row fits between {} V and {} V",
            left,
            right
        );
        rows.insert(index + 1, row);
        let halves = [
            worst_in_interval(curves, &anchors, left, row)?,
            worst_in_interval(curves, &anchors, row, right)?,
        ];
        worst.splice(index..=index, halves);
    }

    ensure!(
        rows.len() <= max_rows,
        "{} rows are needed to stay within {} of the tolerance, {} allowed",
        rows.len(),
        ROW_FRACTION,
        max_rows
    );
    Ok(rows
        .into_iter()
        .map(|row| {
            let matched = simulated.iter().any(|&v| (v - row).abs() <= SAME_VOLTAGE);
            (row, matched)
        })
        .collect())
}

// worst ratio over all curves
fn worst_in_interval(
    curves: &[&dyn Fn(f64) -> f64],
    anchors: &[f64],
    left: f64,
    right: f64,
) -> Result<(f64, f64)> {
    let inside = anchors.partition_point(|&v| v <= left)..anchors.partition_point(|&v| v < right);
    let samples: Vec<f64> = (1..ROW_SAMPLES)
        .map(|k| left + (right - left) * k as f64 / ROW_SAMPLES as f64)
        .chain(anchors[inside].iter().copied())
        .collect();

    let mut worst = (0.0, 0.5 * (left + right));
    for curve in curves {
        let (start, end) = (curve(left), curve(right));
        for &at in &samples {
            let exact = curve(at);
            ensure!(
                exact.is_finite() && start.is_finite() && end.is_finite(),
                "curve is not finite between {} V and {} V",
                left,
                right
            );
            let t = (at - left) / (right - left);
            let ratio = ((1.0 - t) * start + t * end - exact).abs() / tolerance(exact);
            if ratio > worst.0 {
                worst = (ratio, at);
            }
        }
    }
    Ok(worst)
}

fn snap(anchors: &[f64], left: f64, right: f64, at: f64) -> f64 {
    let quarter = 0.25 * (right - left);
    anchors
        .iter()
        .copied()
        .filter(|&v| v >= left + quarter && v <= right - quarter)
        .min_by(|a, b| (a - at).abs().total_cmp(&(b - at).abs()))
        .unwrap_or(at)
}

// ------------------------------------------------------------------
// Operating point search
// ------------------------------------------------------------------

pub fn argmin_abs_between(x: &[f64], y: &[f64], lo: f64, hi: f64) -> Result<f64> {
    ensure!(
        x.len() == y.len(),
        "{} voltages but {} values",
        x.len(),
        y.len()
    );
    x.iter()
        .zip(y)
        .filter(|(&v, _)| v > lo && v < hi)
        .min_by(|a, b| a.1.abs().total_cmp(&b.1.abs()))
        .map(|(&v, _)| v)
        .ok_or_else(|| anyhow!("no simulated voltage lies between {} V and {} V", lo, hi))
}

// ------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 3.6;
    const SATURATION: f64 = 1e-15;
    const THERMAL: f64 = 0.024;
    const SERIES: f64 = 1.0;

    // Diode in series with a resistor, solved for the diode voltage. Newton
    // starts to the right of the root of a convex increasing function, so
    // every step stays inside the bracket.
    fn diode_branch(drive: f64) -> f64 {
        if drive == 0.0 {
            return 0.0;
        }
        let mut diode = if drive > 0.0 {
            drive.min(THERMAL * (drive / (SERIES * SATURATION)).ln_1p())
        } else {
            0.0
        };
        for _ in 0..200 {
            let exponential = (diode / THERMAL).exp();
            let residual = SATURATION * (exponential - 1.0) - (drive - diode) / SERIES;
            let slope = SATURATION * exponential / THERMAL + 1.0 / SERIES;
            let step = residual / slope;
            diode -= step;
            if step.abs() <= 1e-15 * (1.0 + diode.abs()) {
                break;
            }
        }
        (drive - diode) / SERIES
    }

    fn clamp(voltage: f64) -> f64 {
        diode_branch(-voltage) + diode_branch(voltage - VDD)
    }

    fn clamp_initial() -> Vec<f64> {
        let mut grid: Vec<f64> = (0..=24).map(|k| -VDD + k as f64 * VDD / 8.0).collect();
        grid.extend([-VDD, 0.0, VDD, 2.0 * VDD]);
        grid
    }

    fn sample(curves: &[&dyn Fn(f64) -> f64], voltages: &[f64]) -> Vec<Vec<f64>> {
        curves
            .iter()
            .map(|curve| voltages.iter().map(|&v| curve(v)).collect())
            .collect()
    }

    fn clamp_run() -> SurrogateRun {
        run(
            &["clamp"],
            clamp_initial(),
            &Budget::default(),
            |voltages| Ok(sample(&[&clamp], voltages)),
        )
        .unwrap()
    }

    fn kink(slope: f64) -> impl Fn(f64) -> f64 {
        move |v| slope * (v - 0.5123).max(0.0)
    }

    fn kink_run(slope: f64, padding: usize, budget: &Budget) -> Result<SurrogateRun> {
        let curve = kink(slope);
        let initial = (0..=10 + padding).map(|k| 0.1 * k as f64).collect();
        run(&["kink"], initial, budget, |voltages| {
            Ok(sample(&[&curve], voltages))
        })
    }

    fn fine_budget() -> Budget {
        Budget {
            min_width: 1e-6,
            resolution: 0.0,
            ..Budget::default()
        }
    }

    // tolerance

    #[test]
    fn tolerance_knee() {
        assert_eq!(tolerance(3.9e-3), 2e-4);
        assert!((tolerance(4.1e-3) - 2.05e-4).abs() < 1e-15);
        assert_eq!(tolerance(-3.9e-3), 2e-4);
        assert!((tolerance(-4.1e-3) - 2.05e-4).abs() < 1e-15);
    }

    // indicators and new points

    fn kink_table(scale: f64) -> (Vec<f64>, Vec<f64>) {
        let x: Vec<f64> = (0..=10).map(|k| 0.1 * k as f64).collect();
        let y = x.iter().map(|&v| scale * (v - 0.8123).max(0.0)).collect();
        (x, y)
    }

    // Scaled for a target peak indicator; valid while every value stays
    // under the 4 mA knee, where the indicator is linear in the scale.
    fn scaled_for(target: f64) -> (Vec<f64>, Vec<f64>, usize) {
        let (x, y) = kink_table(1e-6);
        let base = indicators(&x, &y).unwrap();
        let (worst, peak) =
            base.iter().enumerate().fold(
                (0, 0.0),
                |best, (k, &v)| if v > best.1 { (k, v) } else { best },
            );
        let (x, y) = kink_table(1e-6 * target / peak);
        assert!(y.iter().all(|v| v.abs() < 4e-3));
        (x, y, worst)
    }

    #[test]
    fn threshold_marks_just_above() {
        let (x, y, worst) = scaled_for(0.26);
        let peak = indicators(&x, &y).unwrap()[worst];
        assert!((peak - 0.26).abs() < 1e-9);
        let (points, unresolved) = new_points(&x, &y, THRESHOLD, MIN_WIDTH).unwrap();
        assert!(unresolved.is_empty());
        let middle = 0.5 * (x[worst] + x[worst + 1]);
        assert!(points.iter().any(|&v| (v - middle).abs() < 1e-12));
    }

    #[test]
    fn threshold_ignores_just_below() {
        let (x, y, _) = scaled_for(0.24);
        let (points, unresolved) = new_points(&x, &y, THRESHOLD, MIN_WIDTH).unwrap();
        assert!(points.is_empty() && unresolved.is_empty());
    }

    #[test]
    fn large_indicator_splits_into_parts() {
        let (x, y) = kink_table(0.05);
        let marks = indicators(&x, &y).unwrap();
        let worst = (0..marks.len())
            .max_by(|&a, &b| marks[a].total_cmp(&marks[b]))
            .unwrap();
        let parts = ((marks[worst] / THRESHOLD).sqrt().ceil() as usize).min(MAX_PARTS);
        let (points, _) = new_points(&x, &y, THRESHOLD, MIN_WIDTH).unwrap();
        let inside = points
            .iter()
            .filter(|&&v| v > x[worst] && v < x[worst + 1])
            .count();
        assert!(inside > 1);
        assert_eq!(inside, parts - 1);
    }

    #[test]
    fn narrow_interval_is_reported() {
        let x: Vec<f64> = (0..=5).map(|k| 1e-3 * k as f64).collect();
        let y: Vec<f64> = x.iter().map(|&v| 10.0 * (v - 2.5123e-3).max(0.0)).collect();
        let (points, unresolved) = new_points(&x, &y, THRESHOLD, MIN_WIDTH).unwrap();
        assert!(points.is_empty());
        assert!(!unresolved.is_empty());
        for (lo, hi, indicator) in unresolved {
            assert!((hi - lo - 1e-3).abs() < 1e-12 && indicator > THRESHOLD);
        }
    }

    // budgets

    #[test]
    fn run_stops_at_point_budget() {
        let result = kink_run(4.0, 34, &fine_budget()).unwrap();
        assert_eq!(result.voltages.len(), POINT_BUDGET);
    }

    #[test]
    fn run_fails_past_point_budget() {
        let error = kink_run(4.0, 35, &fine_budget()).unwrap_err();
        assert!(
            error.to_string().contains("point budget of 80"),
            "{}",
            error
        );
        let wider = Budget {
            points: POINT_BUDGET + 1,
            ..fine_budget()
        };
        assert_eq!(kink_run(4.0, 35, &wider).unwrap().voltages.len(), 81);
    }

    #[test]
    fn run_stops_at_round_budget() {
        let result = kink_run(4.0, 0, &fine_budget()).unwrap();
        assert_eq!(result.rounds, ROUND_BUDGET);
    }

    #[test]
    fn run_fails_past_round_budget() {
        let error = kink_run(8.0, 0, &fine_budget()).unwrap_err();
        assert!(error.to_string().contains("round budget of 8"), "{}", error);
        assert!(error.to_string().contains("kink"), "{}", error);
        let longer = Budget {
            rounds: ROUND_BUDGET + 1,
            ..fine_budget()
        };
        assert_eq!(kink_run(8.0, 0, &longer).unwrap().rounds, 9);
    }

    #[test]
    fn run_returns_simulator_error() {
        let mut calls = 0;
        let result = run(
            &["clamp"],
            clamp_initial(),
            &Budget::default(),
            |voltages| {
                calls += 1;
                if calls == 2 {
                    anyhow::bail!("ngspice exited with status 1");
                }
                Ok(sample(&[&clamp], voltages))
            },
        );
        assert_eq!(
            result.unwrap_err().to_string(),
            "ngspice exited with status 1"
        );
        assert_eq!(calls, 2);
    }

    #[test]
    fn run_simulates_each_voltage_once() {
        let mut seen: Vec<f64> = Vec::new();
        let result = run(
            &["clamp"],
            clamp_initial(),
            &Budget::default(),
            |voltages| {
                seen.extend_from_slice(voltages);
                Ok(sample(&[&clamp], voltages))
            },
        )
        .unwrap();
        seen.sort_by(f64::total_cmp);
        assert_eq!(seen, result.voltages);
        assert!(seen.windows(2).all(|pair| pair[1] - pair[0] > SAME_VOLTAGE));
    }

    #[test]
    fn run_is_independent_of_curve_order() {
        let sharp = kink(4.0);
        let gentle = |v: f64| 1e-3 * v * v;
        let initial: Vec<f64> = (0..=10).map(|k| 0.1 * k as f64).collect();
        let forward = run(
            &["sharp", "gentle"],
            initial.clone(),
            &fine_budget(),
            |voltages| Ok(sample(&[&sharp, &gentle], voltages)),
        )
        .unwrap();
        let backward = run(&["gentle", "sharp"], initial, &fine_budget(), |voltages| {
            Ok(sample(&[&gentle, &sharp], voltages))
        })
        .unwrap();
        assert_eq!(forward.voltages, backward.voltages);
        assert_eq!(forward.values[0], backward.values[1]);
        assert!(forward.curves[0].points > forward.curves[1].points);
        assert_eq!(forward.curves[0], backward.curves[1]);
    }

    // two-diode clamp at -40 C

    #[test]
    fn clamp_converges_within_budgets() {
        let result = clamp_run();
        let pchip = &result.interpolants[0];
        println!(
            "clamp: {} points, {} rounds",
            result.voltages.len(),
            result.rounds
        );
        assert!(result.voltages.len() <= POINT_BUDGET && result.rounds <= ROUND_BUDGET);
        for k in 0..500 {
            let v = -VDD + 3.0 * VDD * (k as f64 + 0.37) / 500.0;
            let exact = clamp(v);
            assert!(
                (pchip.eval(v).unwrap() - exact).abs() <= tolerance(exact),
                "off at {} V",
                v
            );
        }
    }

    // table rows

    fn assert_rows_fit(curve: &dyn Fn(f64) -> f64, rows: &[(f64, bool)]) {
        let x: Vec<f64> = rows.iter().map(|row| row.0).collect();
        let y: Vec<f64> = x.iter().map(|&v| curve(v)).collect();
        for k in 0..=2000 {
            let v = -VDD + 3.0 * VDD * k as f64 / 2000.0;
            let exact = curve(v);
            let error = (interp_linear(&x, &y, v).unwrap() - exact).abs();
            assert!(error <= ROW_FRACTION * tolerance(exact), "off at {} V", v);
        }
    }

    #[test]
    fn rows_fit_clamp() {
        let result = clamp_run();
        let rows = select_rows(&[&clamp], &result.voltages, -VDD, 2.0 * VDD, 100).unwrap();
        assert!(rows.len() <= 100);
        assert!(rows.iter().any(|row| row.1));
        assert_rows_fit(&clamp, &rows);
    }

    // Every corner of a sawtooth under the 4 mA knee must be a row, so the
    // sawtooth needs exactly as many rows as it has corners.
    fn sawtooth(corners: usize) -> (Vec<f64>, impl Fn(f64) -> f64) {
        let x: Vec<f64> = (0..corners).map(|k| k as f64 * 0.01).collect();
        let y: Vec<f64> = (0..corners)
            .map(|k| if k % 2 == 0 { 0.0 } else { 2e-3 })
            .collect();
        let table = x.clone();
        (x, move |v| interp_linear(&table, &y, v).unwrap())
    }

    #[test]
    fn rows_allow_exact_limit() {
        let (corners, curve) = sawtooth(100);
        let rows = select_rows(&[&curve], &corners, 0.0, 0.99, 100).unwrap();
        assert_eq!(rows.len(), 100);
        assert!(rows.iter().all(|row| row.1));
    }

    #[test]
    fn rows_fail_past_limit() {
        let (corners, curve) = sawtooth(101);
        let error = select_rows(&[&curve], &corners, 0.0, 1.0, 100).unwrap_err();
        assert!(error.to_string().starts_with("101 rows"), "{}", error);
    }

    #[test]
    fn rows_shared_by_two_knees() {
        let result = clamp_run();
        let shifted = |v: f64| clamp(v - 1.3);
        let rows =
            select_rows(&[&clamp, &shifted], &result.voltages, -VDD, 2.0 * VDD, 200).unwrap();
        assert_rows_fit(&clamp, &rows);
        assert_rows_fit(&shifted, &rows);
    }

    // operating point

    #[test]
    fn argmin_in_both_orders() {
        let x = [0.0, 1.0, 2.0, 3.0, 4.0];
        let y = [5.0, -3.0, 0.5, -0.7, 2.0];
        assert_eq!(argmin_abs_between(&x, &y, 0.0, 4.0).unwrap(), 2.0);
        let x_reversed: Vec<f64> = x.iter().rev().copied().collect();
        let y_reversed: Vec<f64> = y.iter().rev().copied().collect();
        assert_eq!(
            argmin_abs_between(&x_reversed, &y_reversed, 0.0, 4.0).unwrap(),
            2.0
        );
        assert_eq!(argmin_abs_between(&x, &y, 2.5, 4.5).unwrap(), 3.0);
    }

    #[test]
    fn argmin_needs_a_point_inside() {
        assert!(argmin_abs_between(&[0.0, 1.0, 2.0], &[1.0, 2.0, 3.0], 1.0, 2.0).is_err());
    }
}
