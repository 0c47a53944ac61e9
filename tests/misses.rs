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

// A narrow step inside one starting interval: the cubic and the local quadratic
// agree around it, so no interval is marked and the step is interpolated away.
#[test]
fn narrow_step_between_starting_points() {
    let run = surrogate::run(&["step"], anvil::iv::initial_points(3.3), &Budget::default(), |voltages| {
        Ok(vec![voltages.iter().map(|&voltage| step(voltage)).collect()])
    })
    .unwrap();
    let curve = &run.interpolants[0];
    let worst = (0..=9900)
        .map(|index| -3.3 + index as f64 * 1e-3)
        .map(|voltage| (curve.eval(voltage).unwrap() - step(voltage)).abs() / tolerance(step(voltage)))
        .fold(0.0, f64::max);
    println!("narrow step: {} points, worst error {worst:.2} of the tolerance", run.voltages.len());
    assert_eq!(worst > 1.0, listed("ibis:surrogate:narrow_step"), "worst error {worst:.2} of the tolerance; the pending row must match");
}

// ------------------------------------------------------------------
// DC direction check
// ------------------------------------------------------------------

// A pad load with two stable states between 0.8 V and 1.2 V: the switch closes
// above 1.2 V and opens below 0.8 V. Swept up, 1 V sees 10 kohm; swept down,
// 10 kohm parallel to 1 kohm. Under ngspice's HSPICE compatibility each DC
// point is solved from its own operating point, so both directions agree.
#[test]
fn bistable_load_shows_in_direction_check() {
    use anvil::buffer::State;
    use anvil::deck::Context;
    use anvil::dut::Dut;
    use anvil::iv::{self, Direction};

    let folder = std::env::temp_dir().join(format!("anvil-miss-bistable-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let kit = anvil::kit::Kit::open(anvil::kit::DEFAULT_KIT).expect("the default kit is installed");
    let runner = anvil::spice::Runner::new(folder.join("runs"), folder.join("cache"), kit.root, 1).expect("ngspice is installed");
    let context = Context {
        runner: &runner,
        root: std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")),
        header: "* no device models\n.model latch sw vt=1 vh=0.2 ron=1k roff=1g".into(),
        netlist: String::new(),
        label: "bistable".into(),
    };
    let dut = Dut { sources: Vec::new(), instance: "Rbase pad 0 10k\nS1 pad 0 pad 0 latch".into(), data_source: None };
    let (sweep, _) = iv::run_sweep(&context, &dut, "dc", &[0.0, 0.5, 1.0, 1.5, 2.0], &[State::Z], &[Direction::Up, Direction::Down]).unwrap();
    let findings = iv::direction_findings(&sweep, &[State::Z]).unwrap();
    println!("bistable load: {} direction findings", findings.len());
    assert_eq!(findings.is_empty(), listed("ibis:dc:direction_check"), "the pending row must match the outcome");
}
