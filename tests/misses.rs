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

// The strong_slow devices share one node behind 422 ohm, so beyond the rails
// the stage's own current at the pad is the change on both of its meters.
// The proportional share spreads that node's junction current over every
// stage, and the fast and late shares then miss their own currents.
#[test]
fn shares_against_the_stages_node_currents() {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/stages/meterpath_typ.toml")).expect("meterpath case");
    let case: toml::Table = toml::from_str(&text).expect("meterpath case");
    let numbers = |side: &toml::Value, key: &str| -> Vec<f64> { side[key].as_array().unwrap_or_else(|| panic!("no {key}")).iter().map(|value| value.as_float().expect("a number") * 1e-3).collect() };
    let mut worst = (0.0, String::new());
    for side in case["side"].as_array().expect("[[side]]") {
        let driver = side["driver"].as_float().expect("driver") * 1e-3;
        let shares = anvil::stage::shares(driver, &numbers(side, "meters"));
        let names = side["stages"].as_array().expect("stages");
        for ((share, node), name) in shares.iter().zip(numbers(side, "nodes")).zip(names) {
            let ratio = (share - node).abs() / tolerance(node);
            println!("{} {}: share {:.3} mA, node {:.3} mA, {ratio:.2} of the tolerance", side["name"].as_str().unwrap_or("?"), name.as_str().unwrap_or("?"), share * 1e3, node * 1e3);
            if ratio > worst.0 {
                worst = (ratio, format!("{} {}", side["name"].as_str().unwrap_or("?"), name.as_str().unwrap_or("?")));
            }
        }
    }
    println!("worst: {:.2} of the tolerance ({})", worst.0, worst.1);
    assert_eq!(worst.0 > 1.0, listed("ibis:stages:node_share"), "worst {:.2} of the tolerance at {}; the pending row must match", worst.0, worst.1);
}
