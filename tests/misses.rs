// ------------------------------------------------------------------
// misses.rs: known weaknesses, held to the pending list
// ------------------------------------------------------------------

use anvil::surrogate::{self, tolerance, Budget};

// A miss must stand in signoff/pending while it misses, and leave it once mended.
fn listed(key: &str) -> bool {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending")).expect("signoff/pending");
    text.lines().any(|line| line.split_whitespace().next() == Some(key))
}

fn step(voltage: f64) -> f64 {
    3e-3 * ((voltage - 0.3) / 0.031).tanh()
}

// A narrow step inside one interval of the even starting grid: the cubic and
// the local quadratic agree around it, so the DC indicator alone never marks
// it. The product's path places round 0 from the ramp and follows the ramp.
#[test]
fn narrow_step_between_starting_points() {
    let samples: Vec<f64> = (0..=5148).map(|index| -3.4 + index as f64 * 2e-3).collect();
    let guide = surrogate::Guide::new(samples.clone(), samples.iter().map(|&voltage| step(voltage)).collect()).unwrap();
    let start = anvil::iv::starting_points(Some(&guide), 3.3).unwrap();
    let spec = surrogate::CurveSpec { name: "step".into(), initial: start, guide: Some(guide) };
    let run = surrogate::run_guided(vec![spec], &Budget::default(), |voltages| Ok(vec![voltages[0].iter().map(|&voltage| step(voltage)).collect()])).unwrap();
    let curve = &run.curves[0].interpolant;
    let worst = (0..=9900)
        .map(|index| -3.3 + index as f64 * 1e-3)
        .map(|voltage| (curve.eval(voltage).unwrap() - step(voltage)).abs() / tolerance(step(voltage)))
        .fold(0.0, f64::max);
    println!("narrow step: {} points in {} rounds, worst error {worst:.3} of the tolerance", run.curves[0].voltages.len(), run.rounds);
    assert_eq!(worst > 1.0, listed("ibis:surrogate:narrow_step"), "worst error {worst:.2} of the tolerance; the pending row must match");
}
