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
pub const BRACKET: f64 = 10e-3;
// A DC step is narrowed until its two points are this close (section 5.2)
pub const STEP_WIDTH: f64 = 0.2e-3;

const RELATIVE_TOLERANCE: f64 = 0.05;
pub const ABSOLUTE_TOLERANCE: f64 = 2e-4;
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

// The indicators of a curve whose fits end at the given step intervals:
// each stretch between steps is fitted on its own points, so that a step
// raises no neighbour's indicator. A step interval's own indicator is zero,
// because a step is narrowed by its own rule, and a stretch of two points
// asks for its midpoint while it is wider than `min_width`.
pub fn indicators_between_steps(x: &[f64], y: &[f64], steps: &[usize], min_width: f64) -> Result<Vec<f64>> {
    ensure!(x.len() == y.len(), "{} voltages for {} currents", x.len(), y.len());
    if let Some(&step) = steps.iter().find(|&&step| step + 1 >= x.len()) {
        bail!("step interval {} lies past the last of {} points", step, x.len());
    }
    if steps.is_empty() {
        return indicators(x, y);
    }
    let mut result = vec![0.0; x.len().saturating_sub(1)];
    let mut start = 0;
    let mut ends: Vec<usize> = steps.to_vec();
    ends.sort_unstable();
    ends.dedup();
    ends.push(x.len() - 1);
    for end in ends {
        // the stretch holds points start..=end
        let count = end + 1 - start;
        if count >= 3 {
            let own = indicators(&x[start..=end], &y[start..=end])?;
            result[start..end].copy_from_slice(&own);
        } else if count == 2 && x[end] - x[start] > min_width {
            result[start] = 1.0;
        }
        start = end + 1;
    }
    Ok(result)
}

pub fn new_points(
    x: &[f64],
    y: &[f64],
    threshold: f64,
    min_width: f64,
) -> Result<(Vec<f64>, Vec<Unresolved>)> {
    new_points_between_steps(x, y, threshold, min_width, &[])
}

pub fn new_points_between_steps(
    x: &[f64],
    y: &[f64],
    threshold: f64,
    min_width: f64,
    steps: &[usize],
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
    for (pair, indicator) in x.windows(2).zip(indicators_between_steps(x, y, steps, min_width)?) {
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
    let mut voltages = checked_initial(initial, budget)?;
    let mut values = checked_values(
        names,
        &vec![&voltages[..]; names.len()],
        simulate(&voltages)?,
    )?;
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

        let simulated = checked_values(names, &vec![&fresh[..]; names.len()], simulate(&fresh)?)?;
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

fn checked_initial(initial: Vec<f64>, budget: &Budget) -> Result<Vec<f64>> {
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
    Ok(initial)
}

// one voltage list per curve
fn checked_values<S: AsRef<str>>(
    names: &[S],
    voltages: &[&[f64]],
    values: Vec<Vec<f64>>,
) -> Result<Vec<Vec<f64>>> {
    ensure!(
        values.len() == names.len(),
        "simulation returned {} curves, {} expected",
        values.len(),
        names.len()
    );
    for ((name, curve), voltages) in names.iter().zip(&values).zip(voltages) {
        let name = name.as_ref();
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

fn describe<S: AsRef<str>>(names: &[S], marked: &[usize], requests: &[Vec<f64>]) -> String {
    marked
        .iter()
        .map(|&c| format!("{} ({} points)", names[c].as_ref(), requests[c].len()))
        .collect::<Vec<_>>()
        .join(", ")
}

// ------------------------------------------------------------------
// Ramp guide
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Guide {
    pub voltages: Vec<f64>,
    pub currents: Vec<f64>,
}

impl Guide {
    pub fn new(voltages: Vec<f64>, currents: Vec<f64>) -> Result<Guide> {
        let guide = Guide { voltages, currents };
        guide.check()?;
        Ok(guide)
    }

    pub fn at(&self, voltage: f64) -> Result<f64> {
        interp_linear(&self.voltages, &self.currents, voltage)
    }

    fn check(&self) -> Result<()> {
        ensure!(
            self.voltages.len() == self.currents.len(),
            "ramp curve has {} voltages but {} currents",
            self.voltages.len(),
            self.currents.len()
        );
        ensure!(
            self.voltages.len() >= 2,
            "ramp curve has {} samples, at least 2 are needed",
            self.voltages.len()
        );
        if let Some(k) = (0..self.voltages.len())
            .position(|k| !self.voltages[k].is_finite() || !self.currents[k].is_finite())
        {
            bail!(
                "ramp sample {} is not finite ({} V, {} A)",
                k,
                self.voltages[k],
                self.currents[k]
            );
        }
        if let Some(k) = self.voltages.windows(2).position(|pair| pair[1] <= pair[0]) {
            bail!(
                "ramp voltages do not increase at sample {} ({} V then {} V)",
                k + 1,
                self.voltages[k],
                self.voltages[k + 1]
            );
        }
        Ok(())
    }

    // A sample within SAME_VOLTAGE of an end is the end itself, so a DC point
    // snapped onto a sample does not see that sample as inside.
    fn inside(&self, lo: f64, hi: f64) -> (usize, usize) {
        let start = self.voltages.partition_point(|&v| v <= lo + SAME_VOLTAGE);
        let end = self.voltages.partition_point(|&v| v < hi - SAME_VOLTAGE);
        (start, end.max(start))
    }

    fn range(&self) -> (f64, f64) {
        (self.voltages[0], self.voltages[self.voltages.len() - 1])
    }
}

// worst guide sample against another curve
struct Worst {
    ratio: f64,
    voltage: f64,
    value: f64,
    ramp: f64,
}

// Largest |g - other| / tolerance(g) over the guide samples inside (lo, hi),
// or None when no sample lies inside.
fn worst_sample<F>(guide: &Guide, lo: f64, hi: f64, other: F) -> Result<Option<Worst>>
where
    F: Fn(f64) -> Result<f64>,
{
    let (start, end) = guide.inside(lo, hi);
    let mut worst: Option<Worst> = None;
    for k in start..end {
        let (voltage, ramp) = (guide.voltages[k], guide.currents[k]);
        let value = other(voltage)?;
        let ratio = (ramp - value).abs() / tolerance(ramp);
        if worst.as_ref().is_none_or(|w| ratio > w.ratio) {
            worst = Some(Worst {
                ratio,
                voltage,
                value,
                ramp,
            });
        }
    }
    Ok(worst)
}

fn chord(a: (f64, f64), b: (f64, f64)) -> impl Fn(f64) -> Result<f64> {
    move |v| Ok(a.1 + (b.1 - a.1) * (v - a.0) / (b.0 - a.0))
}

pub fn round_zero(
    guide: &Guide,
    lo: f64,
    hi: f64,
    fixed: &[f64],
    resolution: f64,
) -> Result<Vec<f64>> {
    guide.check()?;
    ensure!(
        lo.is_finite() && hi.is_finite() && lo < hi,
        "round 0 range [{}, {}] is empty",
        lo,
        hi
    );
    if let Some(voltage) = fixed.iter().find(|v| !v.is_finite()) {
        bail!("fixed voltage {} is not finite", voltage);
    }

    // fixed voltages split the range
    let mut breaks = vec![lo, hi];
    breaks.extend(fixed.iter().copied().filter(|&v| v > lo && v < hi));
    let breaks = unique_sorted(breaks);
    let mut points = fixed.to_vec();
    for pair in breaks.windows(2) {
        points.extend(cover(guide, pair[0], pair[1])?);
    }
    Ok(unique_sorted(
        points.into_iter().map(|v| to_grid(v, resolution)).collect(),
    ))
}

// Greedy reach from the left, then every point that its neighbours' chord
// can spare is dropped, so no single interior point is redundant.
fn cover(guide: &Guide, lo: f64, hi: f64) -> Result<Vec<f64>> {
    let (start, end) = guide.inside(lo, hi);
    let mut candidates = vec![(lo, guide.at(lo)?)];
    candidates.extend((start..end).map(|k| (guide.voltages[k], guide.currents[k])));
    candidates.push((hi, guide.at(hi)?));
    let fits = |a: (f64, f64), b: (f64, f64)| -> Result<bool> {
        Ok(worst_sample(guide, a.0, b.0, chord(a, b))?.is_none_or(|w| w.ratio <= ROW_FRACTION))
    };

    // greedy reach
    let mut chosen = vec![candidates[0]];
    let mut from = 0;
    while from + 1 < candidates.len() {
        let mut reach = from + 1;
        while reach + 1 < candidates.len() && fits(candidates[from], candidates[reach + 1])? {
            reach += 1;
        }
        chosen.push(candidates[reach]);
        from = reach;
    }

    // prune
    let mut k = 1;
    while k + 1 < chosen.len() {
        if fits(chosen[k - 1], chosen[k + 1])? {
            chosen.remove(k);
            k = (k - 1).max(1);
        } else {
            k += 1;
        }
    }
    Ok(chosen.into_iter().map(|point| point.0).collect())
}

// ------------------------------------------------------------------
// Guided refinement
// ------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct CurveSpec {
    pub name: String,
    pub initial: Vec<f64>,
    pub guide: Option<Guide>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Departure {
    Bracketed,
    Wide,
    // two DC points closer than BRACKET whose currents differ by more than
    // the tolerance: two solutions of the pad (architecture section 5.2)
    Step,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Finding {
    pub curve: String,
    pub lo: f64,
    pub hi: f64,
    pub voltage: f64,
    pub dc: f64,
    pub ramp: f64,
    pub kind: Departure,
}

#[derive(Debug, Clone)]
pub struct GuidedCurve {
    pub name: String,
    pub voltages: Vec<f64>,
    pub values: Vec<f64>,
    pub interpolant: Pchip,
    pub initial: usize,
    pub rounds: usize,
    pub findings: Vec<Finding>,
    pub unresolved: Vec<Unresolved>,
}

#[derive(Debug, Clone)]
pub struct GuidedRun {
    pub curves: Vec<GuidedCurve>,
    pub rounds: usize,
}

struct Assessment {
    points: Vec<f64>,
    findings: Vec<Finding>,
    unresolved: Vec<Unresolved>,
    interpolant: Pchip,
}

// Two neighbouring DC currents that differ by more than the tolerance of
// the larger are a step
pub fn is_step(first: f64, second: f64) -> bool {
    (first - second).abs() > tolerance(first.abs().max(second.abs()))
}

// The intervals narrower than the indicator's minimum width whose currents
// are a step
pub fn step_intervals(x: &[f64], y: &[f64], min_width: f64) -> Vec<usize> {
    (0..x.len().min(y.len()).saturating_sub(1)).filter(|&k| x[k + 1] - x[k] < min_width && is_step(y[k], y[k + 1])).collect()
}

// A step interval wider than STEP_WIDTH is cut into this many parts a round
const STEP_PARTS: usize = 4;

fn assess(
    name: &str,
    x: &[f64],
    y: &[f64],
    guide: Option<&Guide>,
    budget: &Budget,
) -> Result<Assessment> {
    let interpolant = Pchip::new(x, y)?;
    let mut findings = Vec::new();
    let mut points = Vec::new();

    // DC steps: an interval that the indicator cannot narrow further and
    // whose currents differ by more than the tolerance is cut in parts until
    // its points are STEP_WIDTH apart, and is then a finding with both
    // currents (architecture section 5.2)
    let steps = step_intervals(x, y, budget.min_width);
    for &k in &steps {
        let (lo, hi) = (x[k], x[k + 1]);
        if hi - lo > STEP_WIDTH + 0.5 * budget.resolution {
            points.extend((1..STEP_PARTS).map(|part| lo + (hi - lo) * part as f64 / STEP_PARTS as f64));
            continue;
        }
        let middle = 0.5 * (lo + hi);
        findings.push(Finding {
            curve: name.to_string(),
            lo,
            hi,
            voltage: middle,
            dc: interpolant.eval(middle)?,
            ramp: guide.map_or(Ok(f64::NAN), |guide| guide.at(middle))?,
            kind: Departure::Step,
        });
    }

    // ramp departures
    if let Some(guide) = guide {
        let agrees = |k: usize| -> Result<bool> {
            Ok((guide.at(x[k])? - y[k]).abs() <= THRESHOLD * tolerance(y[k]))
        };
        for k in 0..x.len() - 1 {
            if steps.contains(&k) {
                continue;
            }
            let (lo, hi) = (x[k], x[k + 1]);
            let Some(worst) = worst_sample(guide, lo, hi, |v| interpolant.eval(v))? else {
                continue;
            };
            if worst.ratio <= THRESHOLD {
                continue;
            }
            let kind = if hi - lo < BRACKET {
                Some(Departure::Bracketed)
            } else if !agrees(k)? && !agrees(k + 1)? {
                Some(Departure::Wide)
            } else {
                None
            };
            if let Some(kind) = kind {
                findings.push(Finding {
                    curve: name.to_string(),
                    lo,
                    hi,
                    voltage: worst.voltage,
                    dc: worst.value,
                    ramp: worst.ramp,
                    kind,
                });
                continue;
            }

            // A full tolerance off is a step or a hysteresis edge: two points
            // 8 mV apart around the knee bracket it in the next round.
            let bend = worst_sample(
                guide,
                lo,
                hi,
                chord((lo, guide.at(lo)?), (hi, guide.at(hi)?)),
            )?;
            let knee = bend
                .filter(|w| w.ratio > THRESHOLD)
                .map_or(0.5 * (lo + hi), |w| w.voltage);
            let margin = 0.1 * BRACKET;
            let offsets: &[f64] = if worst.ratio > 1.0 {
                &[-0.4, 0.4]
            } else {
                &[0.0]
            };
            points.extend(
                offsets
                    .iter()
                    .map(|offset| (knee + offset * BRACKET).clamp(lo + margin, hi - margin)),
            );
        }
    }

    // the indicator's fits end at each step
    let (marked, unresolved) = new_points_between_steps(x, y, THRESHOLD, budget.min_width, &steps)?;
    points.extend(marked);
    let points = unique_sorted(
        points
            .into_iter()
            .map(|v| to_grid(v, budget.resolution))
            .collect(),
    );
    Ok(Assessment {
        points,
        findings,
        unresolved,
        interpolant,
    })
}

pub fn run_guided<F>(curves: Vec<CurveSpec>, budget: &Budget, mut simulate: F) -> Result<GuidedRun>
where
    F: FnMut(&[Vec<f64>]) -> Result<Vec<Vec<f64>>>,
{
    ensure!(!curves.is_empty(), "no curves to characterise");
    ensure!(budget.rounds >= 1, "round budget is zero");
    let mut names = Vec::with_capacity(curves.len());
    let mut guides = Vec::with_capacity(curves.len());
    let mut voltages = Vec::with_capacity(curves.len());
    for spec in curves {
        let initial = checked_initial(spec.initial, budget)
            .map_err(|error| anyhow!("{}: {}", spec.name, error))?;
        if let Some(guide) = &spec.guide {
            guide
                .check()
                .map_err(|error| anyhow!("{}: {}", spec.name, error))?;
            let (first, last) = guide.range();
            if let Some(voltage) = initial.iter().find(|&&v| v < first || v > last) {
                bail!(
                    "{}: initial voltage {} lies outside its ramp curve [{}, {}]",
                    spec.name,
                    voltage,
                    first,
                    last
                );
            }
        }
        names.push(spec.name);
        guides.push(spec.guide);
        voltages.push(initial);
    }
    let initial: Vec<usize> = voltages.iter().map(Vec::len).collect();
    let lists: Vec<&[f64]> = voltages.iter().map(Vec::as_slice).collect();
    let mut values = checked_values(&names, &lists, simulate(&voltages)?)?;
    let mut counts = vec![1; names.len()];
    let mut rounds = 1;

    loop {
        let assessments = (0..names.len())
            .map(|c| {
                assess(
                    &names[c],
                    &voltages[c],
                    &values[c],
                    guides[c].as_ref(),
                    budget,
                )
            })
            .collect::<Result<Vec<_>>>()?;
        let requests: Vec<Vec<f64>> = assessments.iter().map(|a| a.points.clone()).collect();
        let marked: Vec<usize> = (0..names.len())
            .filter(|&c| !requests[c].is_empty())
            .collect();
        if marked.is_empty() {
            let curves = assessments
                .into_iter()
                .enumerate()
                .map(|(c, assessment)| GuidedCurve {
                    name: names[c].clone(),
                    voltages: std::mem::take(&mut voltages[c]),
                    values: std::mem::take(&mut values[c]),
                    interpolant: assessment.interpolant,
                    initial: initial[c],
                    rounds: counts[c],
                    findings: assessment.findings,
                    unresolved: assessment.unresolved,
                })
                .collect();
            return Ok(GuidedRun { curves, rounds });
        }

        // budgets
        let fresh: Vec<Vec<f64>> = requests
            .iter()
            .zip(&voltages)
            .map(|(request, known)| {
                request
                    .iter()
                    .copied()
                    .filter(|&v| !contains(known, v))
                    .collect()
            })
            .collect();
        let stalled: Vec<usize> = marked
            .iter()
            .copied()
            .filter(|&c| fresh[c].is_empty())
            .collect();
        ensure!(
            stalled.is_empty(),
            "refinement stalled after {} rounds: {} asked only for voltages already simulated",
            rounds,
            describe(&names, &stalled, &requests)
        );
        ensure!(
            rounds < budget.rounds,
            "round budget of {} exhausted; still marked: {}",
            budget.rounds,
            describe(&names, &marked, &requests)
        );
        let over: Vec<usize> = marked
            .iter()
            .copied()
            .filter(|&c| voltages[c].len() + fresh[c].len() > budget.points)
            .collect();
        ensure!(
            over.is_empty(),
            "point budget of {} exceeded after {} rounds: {}",
            budget.points,
            rounds,
            over.iter()
                .map(|&c| format!(
                    "{} ({} simulated, {} more requested)",
                    names[c],
                    voltages[c].len(),
                    fresh[c].len()
                ))
                .collect::<Vec<_>>()
                .join(", ")
        );

        let lists: Vec<&[f64]> = fresh.iter().map(Vec::as_slice).collect();
        let simulated = checked_values(&names, &lists, simulate(&fresh)?)?;
        for &c in &marked {
            merge(
                &mut voltages[c],
                std::slice::from_mut(&mut values[c]),
                &fresh[c],
                std::slice::from_ref(&simulated[c]),
            );
            counts[c] += 1;
        }
        rounds += 1;
    }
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

    // ramp guide

    fn guide_of(curve: &dyn Fn(f64) -> f64, lo: f64, hi: f64, step: f64) -> Guide {
        let count = ((hi - lo) / step + 1e-9).floor() as usize;
        let voltages: Vec<f64> = (0..=count).map(|k| lo + k as f64 * step).collect();
        let currents = voltages.iter().map(|&v| curve(v)).collect();
        Guide::new(voltages, currents).unwrap()
    }

    // every 2 mV, 2 % past both ends of the table range
    fn ramp_of(curve: &dyn Fn(f64) -> f64, vdd: f64) -> Guide {
        guide_of(curve, -1.02 * vdd, 2.04 * vdd, 2e-3)
    }

    fn start(guide: &Guide, vdd: f64) -> Vec<f64> {
        round_zero(
            guide,
            -vdd,
            2.0 * vdd,
            &[-vdd, 0.0, vdd, 2.0 * vdd],
            RESOLUTION,
        )
        .unwrap()
    }

    fn spec(name: &str, initial: Vec<f64>, guide: Option<Guide>) -> CurveSpec {
        CurveSpec {
            name: name.to_string(),
            initial,
            guide,
        }
    }

    fn guided(
        specs: Vec<CurveSpec>,
        curves: &[&dyn Fn(f64) -> f64],
        budget: &Budget,
    ) -> Result<GuidedRun> {
        run_guided(specs, budget, |lists| {
            Ok(lists
                .iter()
                .zip(curves)
                .map(|(list, curve)| list.iter().map(|&v| curve(v)).collect())
                .collect())
        })
    }

    // worst error of the interpolant over a grid, in tolerances
    fn worst_error(
        curve: &GuidedCurve,
        exact: &dyn Fn(f64) -> f64,
        voltages: impl Iterator<Item = f64>,
    ) -> f64 {
        voltages
            .map(|v| (curve.interpolant.eval(v).unwrap() - exact(v)).abs() / tolerance(exact(v)))
            .fold(0.0, f64::max)
    }

    fn linear_fits(guide: &Guide, points: &[f64], lo: f64, hi: f64) -> bool {
        let values: Vec<f64> = points.iter().map(|&v| guide.at(v).unwrap()).collect();
        guide
            .voltages
            .iter()
            .zip(&guide.currents)
            .filter(|(&v, _)| v >= lo && v <= hi)
            .all(|(&v, &g)| {
                (interp_linear(points, &values, v).unwrap() - g).abs()
                    <= ROW_FRACTION * tolerance(g)
            })
    }

    fn assert_fewest(guide: &Guide, points: &[f64], lo: f64, hi: f64) {
        assert!(linear_fits(guide, points, lo, hi));
        for k in 1..points.len() - 1 {
            let mut fewer = points.to_vec();
            fewer.remove(k);
            assert!(
                !linear_fits(guide, &fewer, lo, hi),
                "{} V is not needed",
                points[k]
            );
        }
    }

    #[test]
    fn guide_refuses_bad_samples() {
        assert!(Guide::new(vec![0.0, 1.0, 1.0], vec![0.0; 3]).is_err());
        assert!(Guide::new(vec![0.0, 2.0, 1.0], vec![0.0; 3]).is_err());
        assert!(Guide::new(vec![0.0, 1.0], vec![0.0, f64::NAN]).is_err());
        assert!(Guide::new(vec![0.0, f64::INFINITY], vec![0.0, 1.0]).is_err());
        assert!(Guide::new(vec![0.0], vec![0.0]).is_err());
    }

    #[test]
    fn guide_last_interval() {
        let guide = Guide::new(vec![0.0, 1.0, 3.0, 4.0], vec![0.0, 1.0, 5.0, 7.0]).unwrap();
        assert!((guide.at(3.25).unwrap() - 5.5).abs() < 1e-12);
        assert_eq!(guide.at(4.0).unwrap(), 7.0);
    }

    #[test]
    fn guide_refuses_outside_range() {
        let guide = Guide::new(vec![0.0, 1.0, 3.0, 4.0], vec![0.0, 1.0, 5.0, 7.0]).unwrap();
        assert!(guide.at(-0.01).is_err());
        assert!(guide.at(4.01).is_err());
    }

    // round 0

    #[test]
    fn round_zero_line_keeps_ends() {
        let guide = guide_of(&|v| 2e-3 * v + 1e-3, 0.0, 2.0, 2e-3);
        let points = round_zero(&guide, 0.0, 2.0, &[0.7], RESOLUTION).unwrap();
        assert_eq!(points.len(), 3);
        for (point, expected) in points.iter().zip([0.0, 0.7, 2.0]) {
            assert!((point - expected).abs() < 1e-12, "{:?}", points);
        }
    }

    #[test]
    fn round_zero_kink_is_fewest() {
        let curve = kink(10e-3);
        let guide = guide_of(&curve, 0.0, 1.5, 2e-3);
        assert!(guide.currents.iter().any(|&i| i > 4e-3));
        let points = round_zero(&guide, 0.0, 1.5, &[], RESOLUTION).unwrap();
        assert!(points.len() > 2);
        assert_fewest(&guide, &points, 0.0, 1.5);
    }

    #[test]
    fn round_zero_clamp_is_fewest() {
        let guide = ramp_of(&clamp, VDD);
        let points = round_zero(&guide, -VDD, 2.0 * VDD, &[], RESOLUTION).unwrap();
        assert_fewest(&guide, &points, -VDD, 2.0 * VDD);
    }

    // Finding R7
    #[test]
    fn guided_clamp_within_budgets() {
        let guide = ramp_of(&clamp, VDD);
        let initial = start(&guide, VDD);
        let result = guided(
            vec![spec("clamp", initial, Some(guide))],
            &[&clamp],
            &Budget::default(),
        )
        .unwrap();
        let curve = &result.curves[0];
        println!(
            "guided clamp: {} points ({} in round 0), {} rounds",
            curve.voltages.len(),
            curve.initial,
            result.rounds
        );
        assert!(curve.voltages.len() <= POINT_BUDGET && result.rounds <= ROUND_BUDGET);
        let off_grid = (0..500).map(|k| -VDD + 3.0 * VDD * (k as f64 + 0.37) / 500.0);
        assert!(worst_error(curve, &clamp, off_grid) <= 1.0);
        assert!(curve.findings.is_empty());
    }

    #[test]
    fn unguided_clamp_still_converges() {
        let result = guided(
            vec![spec("clamp", clamp_initial(), None)],
            &[&clamp],
            &Budget::default(),
        )
        .unwrap();
        let curve = &result.curves[0];
        println!(
            "unguided clamp: {} points ({} in round 0), {} rounds",
            curve.voltages.len(),
            curve.initial,
            result.rounds
        );
        assert_eq!(curve.voltages, clamp_run().voltages);
        let off_grid = (0..500).map(|k| -VDD + 3.0 * VDD * (k as f64 + 0.37) / 500.0);
        assert!(worst_error(curve, &clamp, off_grid) <= 1.0);
    }

    // Finding R2
    fn window(voltage: f64) -> f64 {
        clamp(voltage)
            + if (1.0..=1.6).contains(&voltage) {
                5e-3
            } else {
                0.0
            }
    }

    fn window_run(initial: impl Fn(&Guide) -> Vec<f64>) -> GuidedCurve {
        let guide = ramp_of(&window, VDD);
        let specs = vec![spec("window", initial(&guide), Some(guide))];
        let mut result = guided(specs, &[&clamp], &Budget::default()).unwrap();
        let curve = result.curves.remove(0);
        let rows = select_rows(
            &[&|v| curve.interpolant.eval(v).unwrap()],
            &curve.voltages,
            -VDD,
            2.0 * VDD,
            100,
        );
        assert!(rows.is_ok());
        for finding in &curve.findings {
            println!("{:?}", finding);
            assert!((finding.ramp - finding.dc - 5e-3).abs() < 0.5e-3);
        }
        curve
    }

    #[test]
    fn ramp_window_is_a_finding() {
        let curve = window_run(|guide| start(guide, VDD));
        let near_edge = |f: &Finding| {
            [1.0, 1.6]
                .iter()
                .any(|&edge| f.lo >= edge - BRACKET && f.hi <= edge + BRACKET)
        };
        let in_window = |f: &Finding| f.kind == Departure::Wide && f.lo < 1.6 && f.hi > 1.0;
        assert!(curve.findings.iter().any(|f| near_edge(f) || in_window(f)));
    }

    // Round 0 placed for the clamp alone, so the window falls between DC points.
    #[test]
    fn ramp_window_edges_are_bracketed() {
        let curve = window_run(|_| start(&ramp_of(&clamp, VDD), VDD));
        for edge in [1.0, 1.6] {
            assert!(
                curve.findings.iter().any(|f| f.kind == Departure::Bracketed
                    && f.lo >= edge - BRACKET
                    && f.hi <= edge + BRACKET
                    && f.hi - f.lo < BRACKET),
                "no bracket at {} V",
                edge
            );
        }
    }

    // the step of tests/misses.rs
    fn narrow_step(voltage: f64) -> f64 {
        3e-3 * ((voltage - 0.3) / 0.031).tanh()
    }

    #[test]
    fn narrow_step_found_by_ramp() {
        let vdd = 3.3;
        let guide = ramp_of(&narrow_step, vdd);
        let grid = || (0..=9900).map(|k| -vdd + k as f64 * 1e-3);
        let starts = [
            ("round 0", start(&guide, vdd)),
            ("grid", crate::iv::initial_points(vdd)),
        ];
        for (label, initial) in starts {
            let specs = vec![spec("step", initial, Some(guide.clone()))];
            let result = guided(specs, &[&narrow_step], &Budget::default()).unwrap();
            let curve = &result.curves[0];
            let worst = worst_error(curve, &narrow_step, grid());
            println!(
                "narrow step from {}: {} points, {} rounds, worst error {:.3} of the tolerance",
                label,
                curve.voltages.len(),
                result.rounds,
                worst
            );
            assert!(worst <= 1.0, "{} start", label);
        }
    }

    // Steps: two DC currents more than the tolerance of the larger apart, in
    // either order, at the relative tolerance and at the floor
    #[test]
    fn step_just_past_the_tolerance() {
        for (a, b, step) in [(10e-3, 10.5e-3, false), (10e-3, 10.6e-3, true), (0.0, 0.19e-3, false), (0.0, 0.21e-3, true), (-10e-3, -10.6e-3, true)] {
            assert_eq!(is_step(a, b), step, "{a} and {b}");
            assert_eq!(is_step(b, a), step, "{b} and {a}");
        }
    }

    // A pull-down falling by 35 mA between two points 0.2 mV apart
    // (design review G9), with points 50 mV apart on either side
    fn stepped(voltage: f64) -> f64 {
        let smooth = 40e-3 + 8e-3 * (voltage - 4.0);
        if voltage < 4.30012 { smooth + 35e-3 } else { smooth }
    }

    fn stepped_points() -> (Vec<f64>, Vec<f64>, usize) {
        let mut x: Vec<f64> = (0..=12).map(|k| 4.0 + 0.05 * k as f64).collect();
        x.extend([4.3001, 4.3003]);
        x.sort_by(f64::total_cmp);
        let y: Vec<f64> = x.iter().map(|&v| stepped(v)).collect();
        let step = x.iter().position(|&v| v == 4.3001).unwrap();
        (x, y, step)
    }

    // A step ends the indicator's fits on either side: without it the step
    // raises its neighbours' indicators past 0.25, with it they stay below
    #[test]
    fn step_leaves_its_neighbours_unmarked() {
        let (x, y, step) = stepped_points();
        let across = indicators(&x, &y).unwrap();
        assert!(across[step - 1] > THRESHOLD && across[step + 1] > THRESHOLD, "{:?}", across);
        let apart = indicators_between_steps(&x, &y, &[step], MIN_WIDTH).unwrap();
        for (k, indicator) in apart.iter().enumerate() {
            assert!(*indicator < THRESHOLD, "interval {k}: {indicator}");
        }
        let (points, _) = new_points_between_steps(&x, &y, THRESHOLD, MIN_WIDTH, &[step]).unwrap();
        assert!(points.is_empty(), "{:?}", points);
    }

    // A stretch of two points between steps asks for its midpoint while it
    // is wider than the minimum width; a step past the last point fails
    #[test]
    fn short_stretches_between_steps() {
        let x = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5];
        let y = [0.0, 0.0, 0.1, 0.1, 0.2, 0.2];
        let indicators = indicators_between_steps(&x, &y, &[1, 3], MIN_WIDTH).unwrap();
        assert_eq!(indicators, [1.0, 0.0, 1.0, 0.0, 1.0]);
        let narrow = [0.0, 0.1, 0.2, 0.2015, 0.4, 0.5];
        assert_eq!(indicators_between_steps(&narrow, &y, &[1, 3], MIN_WIDTH).unwrap(), [1.0, 0.0, 0.0, 0.0, 1.0]);
        assert!(indicators_between_steps(&x, &y, &[5], MIN_WIDTH).is_err());
        assert!(indicators_between_steps(&x, &y[..5], &[1], MIN_WIDTH).is_err());
    }

    // Guided by a ramp that holds the upper branch to 4.35 V, the surrogate
    // narrows the step to two points 0.2 mV apart around 4.30012 V, finds it
    // as a step, and stays within its budgets
    #[test]
    fn step_narrowed_to_its_width() {
        let hysteresis = |voltage: f64| if voltage < 4.35 { stepped(voltage.min(4.3)) + 8e-3 * (voltage - 4.3).max(0.0) } else { stepped(voltage) };
        let guide = guide_of(&hysteresis, 3.9, 4.7, 2e-3);
        let initial: Vec<f64> = (0..=8).map(|k| 3.9 + 0.1 * k as f64).collect();
        let result = guided(vec![spec("pulldown", initial, Some(guide))], &[&stepped], &Budget::default()).unwrap();
        let curve = &result.curves[0];
        let steps: Vec<&Finding> = curve.findings.iter().filter(|finding| finding.kind == Departure::Step).collect();
        assert_eq!(steps.len(), 1, "{:?}", curve.findings);
        assert!(steps[0].lo < 4.30012 && steps[0].hi > 4.30012, "{:?}", steps[0]);
        assert!(steps[0].hi - steps[0].lo <= STEP_WIDTH + 1e-9, "{:?}", steps[0]);
        println!("step: {} points in {} rounds", curve.voltages.len(), result.rounds);
        assert!(curve.voltages.len() <= 40, "{} points", curve.voltages.len());
    }

    // hand-built departures

    fn flat_run(x: Vec<f64>, guide: Guide) -> GuidedRun {
        guided(
            vec![spec("flat", x, Some(guide))],
            &[&|_| 0.0],
            &Budget::default(),
        )
        .unwrap()
    }

    fn bump(at: f64, size: f64, step: f64, hi: f64) -> Guide {
        guide_of(
            &move |v| {
                if (v - at).abs() < 0.1 * step {
                    size
                } else {
                    0.0
                }
            },
            0.0,
            hi,
            step,
        )
    }

    #[test]
    fn departure_marks_just_above() {
        let result = flat_run(vec![0.0, 0.1, 0.2, 0.3], bump(0.15, 0.26 * 2e-4, 0.01, 0.3));
        assert_eq!(result.rounds, 2);
        assert!(contains(&result.curves[0].voltages, 0.15));
        assert!(result.curves[0].findings.is_empty());
    }

    #[test]
    fn departure_ignores_just_below() {
        let result = flat_run(vec![0.0, 0.1, 0.2, 0.3], bump(0.15, 0.24 * 2e-4, 0.01, 0.3));
        assert_eq!(result.rounds, 1);
        assert!(result.curves[0].findings.is_empty());
    }

    #[test]
    fn narrow_departure_is_bracketed() {
        let result = flat_run(vec![0.0, 0.1, 0.1099, 0.2], bump(0.105, 1e-3, 1e-3, 0.2));
        assert_eq!(result.rounds, 1);
        let findings = &result.curves[0].findings;
        assert_eq!(findings.len(), 1);
        assert_eq!(findings[0].kind, Departure::Bracketed);
        assert!((findings[0].lo - 0.1).abs() < 1e-12 && (findings[0].hi - 0.1099).abs() < 1e-12);
        assert!((findings[0].voltage - 0.105).abs() < 1e-12);
        assert_eq!((findings[0].dc, findings[0].ramp), (0.0, 1e-3));
    }

    #[test]
    fn wider_departure_is_marked() {
        let result = flat_run(vec![0.0, 0.1, 0.1101, 0.2], bump(0.105, 1e-3, 1e-3, 0.2));
        assert_eq!(result.rounds, 2);
        let curve = &result.curves[0];
        assert!(contains(&curve.voltages, 0.101) && contains(&curve.voltages, 0.109));
        assert_eq!(curve.findings.len(), 1);
        assert_eq!(curve.findings[0].kind, Departure::Bracketed);
        assert!(
            (curve.findings[0].lo - 0.101).abs() < 1e-9
                && (curve.findings[0].hi - 0.109).abs() < 1e-9
        );
    }

    // refused inputs

    fn refused(simulate: impl FnMut(&[Vec<f64>]) -> Result<Vec<Vec<f64>>>) -> String {
        let initial = vec![0.0, 0.1, 0.2];
        let specs = vec![
            spec("low", initial.clone(), None),
            spec("high", initial, None),
        ];
        run_guided(specs, &Budget::default(), simulate)
            .unwrap_err()
            .to_string()
    }

    #[test]
    fn guided_refuses_wrong_counts() {
        let error = refused(|lists| Ok(vec![vec![0.0; lists[0].len()]]));
        assert!(error.contains("returned 1 curves"), "{}", error);
        let error = refused(|lists| Ok(vec![vec![0.0; lists[0].len()], vec![0.0; 2]]));
        assert!(
            error.contains("2 values of high for 3 voltages"),
            "{}",
            error
        );
    }

    #[test]
    fn guided_refuses_non_finite_value() {
        let error = refused(|lists| Ok(vec![vec![0.0; lists[0].len()], vec![0.0, f64::NAN, 0.0]]));
        assert!(error.contains("high is not finite at 0.1 V"), "{}", error);
    }

    #[test]
    fn guided_refuses_short_start() {
        let specs = vec![spec("short", vec![0.0, 0.1, 0.1], None)];
        let error = guided(specs, &[&clamp], &Budget::default())
            .unwrap_err()
            .to_string();
        assert!(error.starts_with("short: at least 3"), "{}", error);
        let guide = guide_of(&clamp, 0.0, 1.0, 2e-3);
        let specs = vec![spec("outside", vec![0.0, 0.5, 1.5], Some(guide))];
        let error = guided(specs, &[&clamp], &Budget::default())
            .unwrap_err()
            .to_string();
        assert!(error.contains("outside its ramp curve"), "{}", error);
    }

    // guided budgets

    fn kink_guided(slope: f64, padding: usize, budget: &Budget) -> Result<GuidedRun> {
        let initial = (0..=10 + padding).map(|k| 0.1 * k as f64).collect();
        guided(vec![spec("kink", initial, None)], &[&kink(slope)], budget)
    }

    #[test]
    fn guided_point_budget() {
        let fits = kink_guided(4.0, 34, &fine_budget()).unwrap();
        assert_eq!(fits.curves[0].voltages.len(), POINT_BUDGET);
        let error = kink_guided(4.0, 35, &fine_budget())
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("point budget of 80") && error.contains("kink"),
            "{}",
            error
        );
    }

    #[test]
    fn guided_round_budget() {
        assert_eq!(
            kink_guided(4.0, 0, &fine_budget()).unwrap().rounds,
            ROUND_BUDGET
        );
        let error = kink_guided(8.0, 0, &fine_budget()).unwrap_err().to_string();
        assert!(
            error.contains("round budget of 8") && error.contains("kink"),
            "{}",
            error
        );
    }

    #[test]
    fn guided_is_independent_of_curve_order() {
        let window_guide = ramp_of(&window, VDD);
        let step_guide = ramp_of(&narrow_step, VDD);
        let specs = || {
            [
                spec(
                    "window",
                    start(&ramp_of(&clamp, VDD), VDD),
                    Some(window_guide.clone()),
                ),
                spec("step", start(&step_guide, VDD), Some(step_guide.clone())),
            ]
        };
        let [first, second] = specs();
        let forward = guided(
            vec![first, second],
            &[&clamp, &narrow_step],
            &Budget::default(),
        )
        .unwrap();
        let [first, second] = specs();
        let backward = guided(
            vec![second, first],
            &[&narrow_step, &clamp],
            &Budget::default(),
        )
        .unwrap();
        assert_eq!(forward.rounds, backward.rounds);
        for (a, b) in forward.curves.iter().zip(backward.curves.iter().rev()) {
            assert_eq!(a.name, b.name);
            assert_eq!(
                (&a.voltages, &a.values, a.rounds),
                (&b.voltages, &b.values, b.rounds)
            );
            assert_eq!(a.findings, b.findings);
        }
        assert!(!forward.curves[0].findings.is_empty());
        assert_ne!(forward.curves[0].voltages, forward.curves[1].voltages);
    }
}
