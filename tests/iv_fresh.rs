// ------------------------------------------------------------------
// iv_fresh.rs: the iv bench's fresh points, one job per state
// ------------------------------------------------------------------

use anvil::buffer::State;
use anvil::dut::{Dut, Source};
use anvil::ibis;
use anvil::iv::{self, List};
use anvil::kit::Kit;
use anvil::spice::Runner;
use anvil::verify::iv::{fresh_voltages, judge, simulate};

mod common;

use common::{context, root, scratch};

const VDD: f64 = 3.3;
const PULLDOWN: &str = "i(vmeter_pd)";
const PULLUP: &str = "i(vmeter_pu)";

fn case(name: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases/iv").join(name)).unwrap()
}

// Two workers, as under signoff, so that the states run side by side
fn runner(folder: &std::path::Path) -> Runner {
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).expect("the default kit is installed");
    Runner::new(folder.join("runs"), folder.join("cache"), kit.root, 2).expect("ngspice is installed")
}

// Enable levels (high, low, z) on the pull-up and pull-down
const PULLUP_LEVELS: (f64, f64, f64) = (1.0, 0.0, 0.02);
const PULLDOWN_LEVELS: (f64, f64, f64) = (0.01, 1.0, 0.03);

fn source(name: &str, (high, low, z): (f64, f64, f64)) -> Source {
    Source { name: format!("v_{name}"), node: format!("n_{name}"), high, low, z }
}

fn dut(sources: Vec<Source>, netlist: &str) -> Dut {
    Dut { sources, instance: case(netlist), data_source: None, alone_above: None, integration: Default::default(), trtol: anvil::buffer::TRTOL }
}

fn three_state() -> Dut {
    dut(vec![source("pu", PULLUP_LEVELS), source("pd", PULLDOWN_LEVELS)], "three_state.sp")
}

fn level((high, low, z): (f64, f64, f64), state: State) -> f64 {
    match state {
        State::High => high,
        State::Low => low,
        State::Z => z,
    }
}

// The pad current and both meters by hand, inside the rails
fn by_hand(state: State, voltage: f64) -> (f64, f64, f64) {
    let pulldown = level(PULLDOWN_LEVELS, state) * 40e-3 * (voltage / 0.8).tanh();
    let pullup = level(PULLUP_LEVELS, state) * 30e-3 * ((voltage - VDD) / 1.2).tanh();
    (pulldown + pullup + voltage / 100e3, pulldown, pullup)
}

// Four significant digits or better, with a floor of 1 pA
fn same(first: f64, second: f64) -> bool {
    (first - second).abs() <= 1e-4 * first.abs().max(second.abs()) + 1e-12
}

fn assert_same(what: &str, voltages: &[f64], joined: &[f64], split: &[f64]) {
    assert_eq!(joined.len(), voltages.len(), "{what}");
    assert_eq!(split.len(), voltages.len(), "{what}");
    for ((voltage, joined), split) in voltages.iter().zip(joined).zip(split) {
        assert!(same(*joined, *split), "{what} at {voltage} V: {joined} A in one job, {split} A in its own");
    }
}

fn model() -> ibis::ParsedModel {
    let text = std::fs::read_to_string(root().join("tests/cases/ibis/small.ibs")).unwrap();
    ibis::parse(&text).unwrap().pin_model().unwrap()
}

// The old single job of all three states against one job per state: the
// same currents at the pad and in each meter, and so the same figures
#[test]
fn split_states_give_the_currents_of_one_job() {
    let folder = scratch("split");
    let runner = runner(&folder);
    let context = context(&runner, "split");
    let dut = three_state();
    let model = model();
    let voltages = fresh_voltages(&model, VDD).unwrap();
    assert!(voltages.len() > 50, "{} fresh voltages", voltages.len());

    // one job, as the bench ran it before
    let list = |state: State, meters: &[&str]| List { state, voltages: voltages.clone(), meters: meters.iter().map(|meter| meter.to_string()).collect() };
    let lists = [list(State::High, &[PULLUP]), list(State::Low, &[PULLDOWN]), list(State::Z, &[PULLDOWN, PULLUP])];
    let (joined, _) = iv::run_lists(&context, &dut, "iv_joined", &lists).unwrap();
    assert_eq!(runner.processes(), 1);

    // one job per state
    let meters = [(State::Low, PULLDOWN.to_string()), (State::High, PULLUP.to_string())];
    let fresh = simulate(&context, &dut, &voltages, true, &meters).unwrap();
    assert_eq!(runner.processes(), 4);
    for state in ["high", "low", "z"] {
        assert!(folder.join(format!("runs/split_iv_fresh_{state}")).is_dir(), "no job of state {state}");
    }

    assert_same("high, pad", &voltages, &joined[0].pad, &fresh.high);
    assert_same("low, pad", &voltages, &joined[1].pad, &fresh.low);
    assert_same("z, pad", &voltages, &joined[2].pad, &fresh.z);
    assert_eq!(fresh.meters.len(), 2);
    assert_same("low, pull-down meter", &voltages, &joined[1].meters[0], &fresh.meters[0].0);
    assert_same("z, pull-down meter", &voltages, &joined[2].meters[0], &fresh.meters[0].1);
    assert_same("high, pull-up meter", &voltages, &joined[0].meters[0], &fresh.meters[1].0);
    assert_same("z, pull-up meter", &voltages, &joined[2].meters[1], &fresh.meters[1].1);

    // each state's own currents, so that no state stands in for another
    let mut checked = 0;
    for (index, &voltage) in voltages.iter().enumerate().filter(|(_, voltage)| (0.1..=3.2).contains(*voltage)) {
        for (state, pad, meter) in [(State::High, &fresh.high, &fresh.meters[1].0), (State::Low, &fresh.low, &fresh.meters[0].0)] {
            let (current, pulldown, pullup) = by_hand(state, voltage);
            let own = if state == State::High { pullup } else { pulldown };
            assert!((pad[index] - current).abs() <= 1e-3 * current.abs() + 1e-8, "{} at {voltage} V: {} A, {current} A by hand", state.name(), pad[index]);
            assert!((meter[index] - own).abs() <= 1e-3 * own.abs() + 1e-8, "{} meter at {voltage} V: {} A, {own} A by hand", state.name(), meter[index]);
        }
        let (current, pulldown, pullup) = by_hand(State::Z, voltage);
        assert!((fresh.z[index] - current).abs() <= 1e-3 * current.abs() + 1e-8, "z at {voltage} V: {} A, {current} A by hand", fresh.z[index]);
        assert!((fresh.meters[0].1[index] - pulldown).abs() <= 1e-3 * pulldown.abs() + 1e-8, "z pull-down meter at {voltage} V");
        assert!((fresh.meters[1].1[index] - pullup).abs() <= 1e-3 * pullup.abs() + 1e-8, "z pull-up meter at {voltage} V");
        checked += 1;
    }
    assert!(checked >= 10, "{checked} voltages inside the rails");

    let before = judge(&model, VDD, &voltages, &joined[0].pad, &joined[1].pad, &joined[2].pad).unwrap();
    let after = judge(&model, VDD, &voltages, &fresh.high, &fresh.low, &fresh.z).unwrap();
    assert_eq!(before.len(), 4);
    for (before, after) in before.iter().zip(&after) {
        println!("{}: {:.6} at {:.4} V in one job, {:.6} at {:.4} V split", before.table.keyword(), before.ratio, before.voltage, after.ratio, after.voltage);
        assert_eq!((before.table, before.voltage), (after.table, after.voltage));
        assert!(same(before.ratio, after.ratio), "{}: {} against {}", before.table.keyword(), before.ratio, after.ratio);
    }
}

// An input buffer keeps one job, of the high-impedance state
#[test]
fn input_buffer_stays_one_job() {
    let folder = scratch("input");
    let runner = runner(&folder);
    let context = context(&runner, "input");
    let voltages = [0.4, 1.65, 2.9];
    let fresh = simulate(&context, &three_state(), &voltages, false, &[]).unwrap();
    assert_eq!(runner.processes(), 1);
    assert!(folder.join("runs/input_iv_fresh_z").is_dir());
    assert_eq!((fresh.high.clone(), fresh.low.clone()), (vec![0.0; 3], vec![0.0; 3]));
    for (current, &voltage) in fresh.z.iter().zip(&voltages) {
        let hand = by_hand(State::Z, voltage).0;
        assert!((current - hand).abs() <= 1e-3 * hand.abs() + 1e-8, "z at {voltage} V: {current} A, {hand} A by hand");
    }
    assert!(simulate(&context, &three_state(), &voltages, false, &[(State::Low, PULLDOWN.to_string())]).is_err());
}

// A state without a DC solution fails the bench, and the error names every
// state that failed and no other
#[test]
fn failed_states_are_named() {
    let folder = scratch("failed");
    let runner = runner(&folder);
    let context = context(&runner, "failed");
    let voltages = [-1.0, 0.5, 2.0];

    let two = dut(vec![source("en", (1.0, 0.0, 1.0))], "no_solution.sp");
    let error = format!("{:#}", simulate(&context, &two, &voltages, true, &[]).unwrap_err());
    println!("{error}");
    assert!(error.contains("failed in states high, z\n"), "{error}");
    assert!(error.contains("state high: failed_iv_fresh_high") && error.contains("state z: failed_iv_fresh_z"), "{error}");
    assert!(!error.contains("iv_fresh_low"), "{error}");
    assert!(folder.join("runs/failed_iv_fresh_low/ngspice.log").is_file(), "the low state runs although the others fail");

    let one = dut(vec![source("en", (0.0, 1.0, 0.0))], "no_solution.sp");
    let error = format!("{:#}", simulate(&context, &one, &voltages, true, &[]).unwrap_err());
    assert!(error.contains("failed in state low\n") && error.contains("state low: failed_iv_fresh_low"), "{error}");
    assert!(!error.contains("iv_fresh_high") && !error.contains("iv_fresh_z"), "{error}");

    let error = format!("{:#}", simulate(&context, &two, &voltages, false, &[]).unwrap_err());
    assert!(error.contains("failed in state z\n"), "{error}");
}
