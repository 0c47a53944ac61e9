// ------------------------------------------------------------------
// ngspice.rs: measurements against hand calculations and plain decks
// ------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anvil::buffer::{Integration, State};
use anvil::dut::Dut;
use anvil::iv::{self, Direction};
use anvil::kit::Kit;
use anvil::vt::{self, Simulated};
use anvil::{ccomp, ibis, netlist};

mod common;

use common::{context, plain_dut, root, runner, scratch};

// Plain decks
#[test]
fn dc_sweep_of_resistor_reads_current_into_pad() {
    let folder = scratch("resistor");
    let runner = runner(&folder);
    let context = context(&runner, "resistor");
    let dut = plain_dut("R1 pad 0 1k", None);
    let voltages = [-1.0, 0.5, 2.0];
    let (sweep, simulated) = iv::run_sweep(&context, &dut, "dc", &voltages, &[State::Z], &[Direction::Up, Direction::Down]).unwrap();
    assert!(simulated);
    for direction in [Direction::Up, Direction::Down] {
        let currents = sweep.get(State::Z, direction).unwrap();
        for (voltage, current) in voltages.iter().zip(currents) {
            assert!((current - voltage / 1e3).abs() < 1e-9, "{voltage} V gave {current} A");
        }
    }
    let (_, simulated) = iv::run_sweep(&context, &dut, "dc", &voltages, &[State::Z], &[Direction::Up, Direction::Down]).unwrap();
    assert!(!simulated, "the second run comes from the cache");
}

// A node with positive feedback behind the pad: x = 2 tanh(2 x) has a
// stable root near 2 V and an unstable one at 0, which a 1 uA bias moves to
// -0.33 mV. The transient operating point settles on the stable root from
// rest; Newton from gmin steps lands on the unstable one.
#[test]
fn transient_operating_point_settles_on_the_stable_solution() {
    let folder = scratch("bistable");
    let runner = runner(&folder);
    let context = context(&runner, "bistable");
    let instance = "Rpad pad x 1meg\nRx x 0 1k\nCx x 0 1n\nBx 0 x I = 2m*tanh(v(x)/0.5)\nIbias 0 x 1u";
    let lists = [iv::List { state: State::Z, voltages: vec![0.0, 1.0], meters: Vec::new() }];

    // The stable root at each pad voltage, by bisection
    let stable = |pad: f64| {
        let residual = |x: f64| 2e-3 * (2.0 * x).tanh() + 1e-6 + (pad - x) / 1e6 - x / 1e3;
        let (mut low, mut high) = (1.0, 3.0);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if residual(middle) > 0.0 { low = middle } else { high = middle }
        }
        0.5 * (low + high)
    };

    // every point above -1 V alone: two processes, one a point
    let transient = Dut { alone_above: Some(-1.0), ..plain_dut(instance, None) };
    let (reads, started) = iv::run_lists(&context, &transient, "transient", &lists).unwrap();
    assert_eq!(started, 2);
    for (pad, current) in [0.0, 1.0].iter().zip(&reads[0].pad) {
        let expected = (pad - stable(*pad)) / 1e6;
        assert!((current - expected).abs() < 0.01 * expected.abs(), "{pad} V: {current} A against {expected} A");
    }
    let (reads, _) = iv::run_lists(&context, &plain_dut(instance, None), "newton", &lists).unwrap();
    assert!(reads[0].pad[0].abs() < 1e-9, "Newton gave {} A at 0 V", reads[0].pad[0]);

    // above 0.5 V alone: 0 V by Newton's sweep, 1 V alone, and the sweep's
    // deck holds no transient operating point
    let split = Dut { alone_above: Some(0.5), ..plain_dut(instance, None) };
    let (reads, started) = iv::run_lists(&context, &split, "split", &lists).unwrap();
    assert_eq!(started, 1, "the sweep is new, and 1 V alone comes from the first run's cache");
    assert!(reads[0].pad[0].abs() < 1e-9, "Newton gave {} A at 0 V", reads[0].pad[0]);
    let expected = (1.0 - stable(1.0)) / 1e6;
    assert!((reads[0].pad[1] - expected).abs() < 0.01 * expected.abs(), "1 V: {} A against {expected} A", reads[0].pad[1]);
    let sweep = std::fs::read_to_string(folder.join("runs/bistable_split/deck.sp")).unwrap();
    assert!(!sweep.contains("optran") && sweep.contains("dc vidx"), "{sweep}");
    let alone = std::fs::read_to_string(folder.join("runs/bistable_transient_alone1/deck.sp")).unwrap();
    assert!(alone.contains("optran 0 0 0 100n 10u 0\nop\n") && alone.contains("Vpad padsrc 0 dc 1\n"), "{alone}");
}

// Points solved alone run on threads of their own beside the sweep, and the
// runner's permits hold them to its worker count: twelve points on two
// workers never run more than two ngspice processes at once
#[test]
fn points_alone_keep_to_the_worker_count() {
    let folder = scratch("alone_workers");
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).expect("the default kit is installed");
    let runner = anvil::spice::Runner::new(folder.join("runs"), folder.join("cache"), kit.root, 2).unwrap();
    let context = context(&runner, "workers");
    let dut = Dut { alone_above: Some(0.05), ..plain_dut("Rpad pad x 1k\nDx x 0 dpad\n.model dpad d is=1e-14", None) };
    let voltages: Vec<f64> = (0..14).map(|k| 0.1 * k as f64 - 0.1).collect();
    let lists = [iv::List { state: State::Z, voltages: voltages.clone(), meters: Vec::new() }];
    let (reads, started) = iv::run_lists(&context, &dut, "points", &lists).unwrap();
    assert_eq!(started, 13, "one sweep of 0 and -0.1 V, and twelve points alone");
    assert!(runner.peak_running() <= 2 && runner.peak_running() >= 1, "{} at once", runner.peak_running());
    for (voltage, current) in voltages.iter().zip(&reads[0].pad) {
        assert!(current.is_finite() && (*voltage <= 0.0 || *current > 0.0), "{voltage} V: {current} A");
    }
}

// A point solved alone is a function of its voltage alone (architecture
// section 5.2): 1 V read beside other points, in another order and from
// another cache, gives one current to the digit, from one deck
#[test]
fn one_voltage_alone_gives_one_current() {
    let instance = "Rpad pad x 1meg\nRx x 0 1k\nCx x 0 1n\nBx 0 x I = 2m*tanh(v(x)/0.5)\nIbias 0 x 1u";
    let dut = Dut { alone_above: Some(-1.0), ..plain_dut(instance, None) };
    let mut currents = Vec::new();
    let mut decks = Vec::new();
    for (name, voltages, at) in [("first", vec![0.0, 1.0], 1), ("second", vec![1.0, 2.0, -0.5], 0)] {
        let folder = scratch(&format!("alone_{name}"));
        let runner = runner(&folder);
        let context = context(&runner, "alone");
        let lists = [iv::List { state: State::Z, voltages, meters: Vec::new() }];
        let (reads, started) = iv::run_lists(&context, &dut, "points", &lists).unwrap();
        assert_eq!(started, lists[0].voltages.len());
        currents.push(reads[0].pad[at]);
        let deck = std::fs::read_to_string(folder.join(format!("runs/alone_points_alone{at}/deck.sp"))).unwrap();
        decks.push(deck.lines().skip(1).collect::<Vec<_>>().join("\n"));
    }
    assert_eq!(currents[0], currents[1]);
    assert_eq!(decks[0], decks[1]);
    // a voltage that Newton serves has no deck of its own
    let newton = Dut { alone_above: Some(1.5), ..dut };
    let folder = scratch("alone_newton");
    let runner = runner(&folder);
    let error = iv::alone_deck(&context(&runner, "alone"), &newton, "point", State::Z, 1.0, &[]).unwrap_err();
    assert!(error.to_string().contains("solved by Newton"), "{error}");
}

// The waveform, ramp-bench and playback edges carry a buffer's integration
// method on their option line, the waveform and playback edges its trtol;
// trap with trtol = 1 leaves the line as it always was
#[test]
fn edge_decks_carry_the_integration_method() {
    let folder = scratch("integration");
    let runner = runner(&folder);
    let context = context(&runner, "integration");
    let trap = plain_dut("R1 pad 0 1k", Some((0.0, 1.8)));
    let gear = Dut { integration: Integration::Gear, ..trap.clone() };
    let loose = Dut { trtol: 7.0, ..trap.clone() };
    let fixture = vt::KINDS[1].fixture(3.3);
    let load = anvil::verify::playback::load("gate").unwrap();
    for (dut, line) in [(&trap, ".option trtol=1\n"), (&gear, ".option trtol=1 method=gear\n"), (&loose, ".option trtol=7\n")] {
        let wave = vt::wave_job(&context, dut, vt::KINDS[1], 3.3, 100e-9, "wave", &[]).unwrap().deck;
        assert!(wave.contains(line), "{wave}");
        let pad = anvil::verify::playback::pad_job(&context, dut, &load, 3.3, true, 1.65, 100e-9).unwrap().deck;
        assert!(pad.contains(line), "{pad}");
    }
    // A window of 1.8 MHz ends on a whole picosecond; 4 MHz keeps its stop
    let wave = vt::wave_job(&context, &trap, vt::KINDS[1], 3.3, vt::T_IN + 0.5 / 1.8e6, "wave", &[]).unwrap().deck;
    assert!(wave.contains("tran 1e-10 2.78777e-7\nmeas tran v_last find v(pad) at=2.78777e-7\n"), "{wave}");
    let wave = vt::wave_job(&context, &trap, vt::KINDS[1], 3.3, vt::T_IN + 0.5 / 4e6, "wave", &[]).unwrap().deck;
    assert!(wave.contains("tran 1e-10 1.26e-7\n"), "{wave}");
    let edge = |dut: &Dut| anvil::verify::ramp::edge_job(&context, dut, fixture, State::Low, 3.3, 0.4, 100e-9).unwrap().deck;
    assert!(edge(&trap).contains(".option autostop noacct\n"));
    assert!(edge(&gear).contains(".option autostop noacct method=gear\n"));
    // The ramp bench's edge keeps ngspice's own trtol whatever the buffer asks
    assert!(edge(&loose).contains(".option autostop noacct\n"));
}

// A window whose stop time has more digits than ngspice's measure reads
// (1.8 MHz) still ends on its last sample
#[test]
fn waveform_window_of_an_odd_frequency_runs() {
    let folder = scratch("window");
    let runner = runner(&folder);
    let context = context(&runner, "window");
    let dut = plain_dut("R1 pad n_out 100\nC1 pad 0 1p", Some((0.0, 1.8)));
    let (samples, _) = vt::simulate(&context, &dut, vt::KINDS[1], 3.3, vt::T_IN + 0.5 / 1.8e6, "wave", &[]).unwrap();
    assert_eq!(*samples.times.last().unwrap(), 2.78777e-7);
}

#[test]
fn failed_run_is_not_cached_and_fails() {
    let folder = scratch("failed");
    let runner = runner(&folder);
    let context = context(&runner, "failed");
    let dut = plain_dut("X1 pad 0 no_such_subcircuit", None);
    assert!(iv::run_sweep(&context, &dut, "dc", &[0.0, 1.0], &[State::Z], &[Direction::Up]).is_err());
    assert!(std::fs::read_dir(folder.join("cache")).map_or(true, |mut entries| entries.next().is_none()));
}

#[test]
fn ccomp_of_plain_capacitor() {
    let folder = scratch("capacitor");
    let runner = runner(&folder);
    let context = context(&runner, "capacitor");
    let (farads, _, _) = ccomp::measure(&context, &plain_dut("C1 pad 0 4.7p", None), 3.3, &[]).unwrap();
    assert!((farads - 4.7e-12).abs() < 0.005 * 4.7e-12, "{farads}");
}

// 1 pF of 3.7 pF sits behind the meter
#[test]
fn capacitance_behind_a_meter() {
    let folder = scratch("capacitor_meter");
    let runner = runner(&folder);
    let context = context(&runner, "capacitor_meter");
    let dut = plain_dut("Vmeter pad inner dc 0\nC1 inner 0 1p\nC2 pad 0 2.7p", None);
    let (farads, behind, _) = ccomp::measure(&context, &dut, 3.3, &["i(vmeter)".to_string()]).unwrap();
    assert!((farads - 3.7e-12).abs() < 0.005 * 3.7e-12, "{farads}");
    assert!((behind[0] - 1e-12).abs() < 0.005e-12, "{behind:?}");
    let reversed = plain_dut("Vmeter inner pad dc 0\nC1 inner 0 1p\nC2 pad 0 2.7p", None);
    assert!(ccomp::measure(&context, &reversed, 3.3, &["i(vmeter)".to_string()]).is_err(), "a meter turned round reads a negative capacitance");
}

// 50 ohm source into 100 pF and the 50 ohm fixture: tau = 25 ohm * 100 pF,
// swing 0.9 V, through the characteriser's own waveform runs
#[test]
fn ramp_of_rc_step_matches_hand_calculation() {
    let folder = scratch("rc");
    let runner = runner(&folder);
    let context = context(&runner, "rc");
    let dut = plain_dut("Rdrv n_out pad 50\nCpad pad 0 100p", Some((0.0, 1.8)));
    let tau = 25.0 * 100e-12;
    let half_period = 30e-9;
    let mut measured = Vec::new();
    for kind in vt::KINDS {
        let vt::Samples { times, volts, .. } = vt::simulate(&context, &dut, kind, 1.8, vt::T_IN + half_period, &kind.step(), &[]).unwrap().0;
        let ((low, high), _) = vt::levels(&context, &dut, kind.fixture(1.8), &format!("levels_{}", kind.step())).unwrap();
        let (start, end) = if kind.rising() { (low, high) } else { (high, low) };
        measured.push(vt::measure("typ", Simulated { kind, fixture: kind.fixture(1.8), start, end, times, volts, meters: Vec::new() }).unwrap());
    }
    let (rising, falling) = (&measured[0].simulated, &measured[1].simulated);
    assert!((rising.start - 0.0).abs() < 1e-6 && (rising.end - 0.9).abs() < 1e-6);
    assert!((falling.start - 1.8).abs() < 1e-6 && (falling.end - 0.9).abs() < 1e-6);
    let (rising, falling) = (vt::edge(rising).unwrap(), vt::edge(falling).unwrap());
    let ramp = vt::ramp(&rising, &falling).unwrap();
    let hand = 0.6 * 0.9 / (tau * 4f64.ln());
    assert!((ramp.dv_r / ramp.dt_r - hand).abs() < 0.01 * hand, "rising {} V/s against {hand}", ramp.dv_r / ramp.dt_r);
    assert!((ramp.dv_f / ramp.dt_f - hand).abs() < 0.01 * hand, "falling {} V/s against {hand}", ramp.dv_f / ramp.dt_f);
    assert!(rising.t20 > vt::T_IN && (rising.t20 - vt::T_IN - tau * (1.0f64 / 0.8).ln()).abs() < 0.02 * tau);
    // one shift for the four: the 10 ps data edge delays the response by half
    // its length, then 0.5 % is left tau ln(1 / 0.995) later, and 2 % is
    // reached tau ln 50 after the edge
    let set = vt::set(&measured, half_period).unwrap();
    let hand = 0.5 * vt::EDGE + tau * (1.0f64 / 0.995).ln();
    assert!((set.shift - hand).abs() < 0.02 * hand, "{} against {hand}", set.shift);
    for wave in measured {
        let settled = wave.settled.unwrap() - vt::T_IN;
        assert!((settled - tau * 50f64.ln()).abs() < 0.01 * tau, "{settled}");
        let levels = (wave.simulated.start, wave.simulated.end);
        let written = vt::write_rows(wave, &set, levels).unwrap();
        assert!(written.rows.len() <= vt::ROW_LIMIT && written.row_error <= 0.005 * 0.9 + 1e-12, "{} rows", written.rows.len());
    }
}

// ------------------------------------------------------------------
// gpiov2 at typ against a spelled-out deck
// ------------------------------------------------------------------

const GPIOV2_PORTS: &str = "open_amux_a open_amux_b 0 0 0 vccd vccd 0 vddio tie_lo vddio vccd 0 vddio 0 0 open_in open_in_h 0 oe_n out pad open_esd_0 open_esd_1 open_noesd 0 open_tie_hi tie_lo vccd vccd vddio vddio vddio 0 0 0 0 vddio 0";

fn prepared_netlist(folder: &Path) -> PathBuf {
    cell_netlist(folder, "sky130_fd_io__top_gpiov2")
}

// One cell's netlist with the project's edits and meters, in the folder
fn cell_netlist(folder: &Path, cell: &str) -> PathBuf {
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).unwrap();
    let edits = netlist::parse_edits(&std::fs::read_to_string(root().join(netlist::EDITS_FILE)).unwrap()).unwrap();
    let (text, _) = netlist::apply(&std::fs::read_to_string(kit.io_netlist()).unwrap(), &edits.edits).unwrap();
    let (text, _) = netlist::place_meters(&text, &edits.meters).unwrap();
    let path = folder.join(format!("{cell}.spice"));
    std::fs::write(&path, netlist::extract(&text, cell).unwrap()).unwrap();
    path
}

// The cell's own netlist defines every subcircuit that its instances name,
// other than the model library's devices, and no other cell's top level
#[test]
fn gpiov2_netlist_is_whole_and_holds_no_other_top_cell() {
    let folder = scratch("cell_netlist");
    let text = std::fs::read_to_string(prepared_netlist(&folder)).unwrap();
    let mut defined = Vec::new();
    let mut named = Vec::new();
    let mut card = String::new();
    for line in text.lines().chain(std::iter::once("*")) {
        if let Some(rest) = line.strip_prefix('+') {
            card += rest;
            continue;
        }
        let words: Vec<String> = card.split_whitespace().map(str::to_ascii_lowercase).collect();
        match words.first().map(String::as_str) {
            Some(".subckt") => defined.push(words[1].clone()),
            Some(head) if head.starts_with('x') => named.push(words.iter().rev().find(|word| !word.contains('=')).unwrap().clone()),
            _ => {}
        }
        card = line.to_string();
    }
    assert!(defined.contains(&"sky130_fd_io__top_gpiov2".to_string()));
    assert!(!defined.iter().any(|name| name.starts_with("sky130_fd_io__top_") && name != "sky130_fd_io__top_gpiov2"), "{defined:?}");
    let missing: Vec<&String> = named.iter().filter(|name| !defined.contains(name) && !name.starts_with("sky130_fd_pr__")).collect();
    assert!(missing.is_empty(), "{missing:?}");
}

// Spelled out here, apart from the shared deck code, so that a sign slip in the
// shared conversion cannot hide. ngspice's i(vpad) flows from the pad into the
// source, so the current into the pad is -i(vpad).
fn hand_deck(netlist: &Path, reltol: &str, lines: &str) -> String {
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).unwrap();
    format!(
        "* gpiov2 hand check\n.lib \"{}\" tt\n.option reltol={reltol}\n.temp 25\n.include \"{}\"\n\
         vvddio vddio 0 3.3\nvvccd vccd 0 1.8\nvout out 0 1.8\nvoe oe_n 0 0\nvpad pad 0 0\n\
         xdut {GPIOV2_PORTS} sky130_fd_io__top_gpiov2\n.control\n{lines}.endc\n.end\n",
        kit.model_library().display(),
        netlist.display()
    )
}

fn run_hand_deck(folder: &Path, name: &str, deck: &str, expect: &[&str]) -> std::collections::BTreeMap<String, f64> {
    let runner = runner(folder);
    let job = anvil::spice::Job { label: name.into(), deck: deck.into(), expect: expect.iter().map(|name| name.to_string()).collect() };
    runner.run(&job).unwrap()
}

fn sample(table: ibis::Table) -> Vec<ibis::IvRow> {
    let text = std::fs::read_to_string(root().join("samples/gpiov2_typ.ibs")).expect("samples/gpiov2_typ.ibs is committed");
    let file = ibis::parse(&text).unwrap();
    table.rows(&file.models()[0]).to_vec()
}

fn sample_at(table: ibis::Table, voltage: f64) -> f64 {
    let rows = sample(table);
    let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
    let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
    anvil::surrogate::interp_linear(&x, &y, voltage).unwrap()
}

#[test]
fn gpiov2_typ_polarity_from_plain_deck() {
    let folder = scratch("polarity");
    let netlist = prepared_netlist(&folder);
    let lines = "\
dc vpad -0.1 0.1 0.1\nmeas dc high_0 find i(vpad) at=0\n\
alter vout dc = 0\ndc vpad 3.2 3.4 0.1\nmeas dc low_3v3 find i(vpad) at=3.3\n\
alter voe dc = 1.8\ndc vpad 3.2 3.4 0.1\nmeas dc z_3v3 find i(vpad) at=3.3\n\
dc vpad 6.0 6.2 0.1\nmeas dc z_6v1 find i(vpad) at=6.1\n\
dc vpad -3.4 -3.2 0.1\nmeas dc z_minus_3v3 find i(vpad) at=-3.3\n";
    let measures = run_hand_deck(&folder, "polarity", &hand_deck(&netlist, "1e-4", lines), &["high_0", "low_3v3", "z_3v3", "z_6v1", "z_minus_3v3"]);

    // pad at 0 V, driver high: sourcing, about -36 mA
    let pullup_at_vdd = -measures["high_0"];
    assert!((-40e-3..-32e-3).contains(&pullup_at_vdd), "pullup at pad 0 V: {pullup_at_vdd}");
    let written = sample_at(ibis::Table::Pullup, 3.3);
    assert!((written - pullup_at_vdd).abs() < anvil::surrogate::tolerance(pullup_at_vdd), "[Pullup] at 3.3 V: {written}");

    // pad at VDD, driver low: sinking
    let pulldown = -measures["low_3v3"] + measures["z_3v3"];
    assert!(pulldown > 10e-3, "pulldown at VDD: {pulldown}");
    assert!((sample_at(ibis::Table::Pulldown, 3.3) - pulldown).abs() < anvil::surrogate::tolerance(pulldown));

    // pad at 6.1 V in high impedance: into the supply clamp, of the order of an ampere
    let power = -measures["z_6v1"];
    assert!(power > 0.1 && power < 10.0, "power clamp at -2.8 V: {power}");
    assert!((sample_at(ibis::Table::PowerClamp, -2.8) - power).abs() < anvil::surrogate::tolerance(power));

    // pad at -VDD in high impedance: out of the ground clamp, of the order of amperes
    let gnd = -measures["z_minus_3v3"];
    println!("spelled-out deck at typ: pullup {pullup_at_vdd:.5e} A, pulldown {pulldown:.5e} A, power clamp {power:.5e} A, gnd clamp {gnd:.5e} A");
    assert!(gnd < -0.5 && gnd > -20.0, "ground clamp at -VDD: {gnd}");
    assert!((sample_at(ibis::Table::GndClamp, -3.3) - gnd).abs() < anvil::surrogate::tolerance(gnd));
}

// The -3 V pullup difference of two ampere-level currents, at reltol 1e-4 and 1e-6
#[test]
fn gpiov2_typ_pullup_difference_at_minus_3v_within_one_percent() {
    let folder = scratch("reltol");
    let netlist = prepared_netlist(&folder);
    let lines = "\
dc vpad 6.2 6.4 0.1\nmeas dc high_6v3 find i(vpad) at=6.3\n\
alter voe dc = 1.8\nalter vout dc = 0\ndc vpad 6.2 6.4 0.1\nmeas dc z_6v3 find i(vpad) at=6.3\n";
    let difference = |reltol: &str| {
        let measures = run_hand_deck(&folder.join(reltol), "reltol", &hand_deck(&netlist, reltol, lines), &["high_6v3", "z_6v3"]);
        -(measures["high_6v3"] - measures["z_6v3"])
    };
    let coarse = difference("1e-4");
    let fine = difference("1e-6");
    let allowed = 0.01 * anvil::surrogate::tolerance(fine);
    println!("pullup at -3 V: {coarse:.6e} A at reltol 1e-4, {fine:.6e} A at 1e-6, allowed difference {allowed:.3e} A");
    assert!((coarse - fine).abs() < allowed, "1e-4 gives {coarse} A, 1e-6 gives {fine} A, allowed {allowed} A");
}

// xres4v2's own netlist with the project's edits, its ports and the typ corner
fn xres4v2_at_typ(folder: &Path) -> (Kit, PathBuf, Vec<String>, anvil::kit::Corner) {
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).unwrap();
    let path = cell_netlist(folder, "sky130_fd_io__top_xres4v2");
    let ports = netlist::ports(&std::fs::read_to_string(kit.io_netlist()).unwrap(), "sky130_fd_io__top_xres4v2").unwrap();
    let corners = anvil::kit::load_corners(&root()).unwrap();
    let typ = anvil::kit::find_corner(&corners, "typ").unwrap().clone();
    (kit, path, ports, typ)
}

// xres4v2's weak pull-up against a hand calculation of its resistors
// (architecture section 11): with PAD_A_ESD_H tied to TIE_WEAK_HI_H, the pad
// at 0 V in high impedance at typ sources VDDIO through com_res_weak (68 um
// of poly at 0.8 - 0.056 um, 48.2 ohm a square) and two res250only_small
// (10.07 um at 1.944 um each). The transistors, the ESD devices and the
// temperature coefficient are left out of the hand value, so the two agree
// within 10 %, which catches a factor of 2. Untied, as buffers/xres4v2.toml
// leaves it, the pad draws no pull-up current.
#[test]
fn xres4v2_pullup_against_its_resistors() {
    let folder = scratch("xres_pullup");
    let (kit, path, ports, typ) = xres4v2_at_typ(&folder);
    let typ = &typ;
    let description = std::fs::read_to_string(root().join("buffers/xres4v2.toml")).unwrap();
    let tied = description.replace("PAD_A_ESD_H   = \"open\"", "PAD_A_ESD_H   = { tie = \"TIE_WEAK_HI_H\", reason = \"the weak pull-up on the pad for this test\" }");
    assert_ne!(tied, description);
    let runner = runner(&folder);
    let context = anvil::deck::Context { runner: &runner, root: root(), header: kit.header(typ), netlist: anvil::deck::include_line(&path), label: "xres".into() };
    let current = |text: &str, name: &str| -> f64 {
        let file = folder.join(format!("{name}.toml"));
        std::fs::write(&file, text).unwrap();
        let buffer = anvil::buffer::Buffer::load(&file).unwrap();
        let dut = Dut::from_buffer(&buffer, &ports, typ).unwrap();
        let lists = [iv::List { state: State::Z, voltages: vec![0.0, 0.1], meters: Vec::new() }];
        iv::run_lists(&context, &dut, name, &lists).unwrap().0[0].pad[0]
    };
    let square = 48.2;
    let hand_ohm = square * 68.0 / (0.8 - 0.056) + 2.0 * square * 10.07 / 1.944;
    let hand = -typ.vdd / hand_ohm;
    let pulled = current(&tied, "tied");
    let open = current(&description, "open");
    println!("pull-up at 0 V: {pulled:.4e} A simulated, {hand:.4e} A by hand ({hand_ohm:.0} ohm); untied {open:.3e} A");
    assert!((pulled - hand).abs() < 0.1 * hand.abs(), "{pulled} A against {hand} A by hand");
    assert!(open.abs() < 0.01 * hand.abs(), "untied, the pad carries {open} A");
}

// xres4v2's Vinh and Vinl in its committed model at typ against a second
// simulation: the pad ramped from ground to VDD and back in 50 us each way,
// twenty times faster than the characteriser's threshold ramp, with XRES_H_N
// read where it crosses half of VDDIO. The faster ramp leads the thresholds
// outward by its lag (6.7 and 4.9 mV at ten times, 28.5 and 26.2 mV at fifty
// times), so the two agree within 20 mV, against a hysteresis of more than
// 0.4 V: swapped edges or a halved level fail.
#[test]
fn xres4v2_thresholds_against_a_faster_ramp() {
    let folder = scratch("xres_thresholds");
    let (kit, path, ports, typ) = xres4v2_at_typ(&folder);
    let typ = &typ;
    let buffer = anvil::buffer::Buffer::load(&root().join("buffers/xres4v2.toml")).unwrap();
    let dut = Dut::from_buffer(&buffer, &ports, typ).unwrap();
    let (node, level) = buffer.receiver_probe(typ).unwrap().expect("xres4v2 names its receiver");
    let deck = format!(
        "* xres4v2 thresholds, fast ramp\n{}\n.include \"{}\"\n{}Vpad pad 0 pwl(0 0 50u {vdd} 100u 0)\n{}\n.tran 20n 100u 0 20n\n.control\nrun\n\
         meas tran vinh find v(pad) when v({node})={level} rise=1\nmeas tran vinl find v(pad) when v({node})={level} fall=1\n.endc\n.end\n",
        kit.header(typ),
        path.display(),
        dut.source_lines(State::Z),
        dut.instance,
        vdd = typ.vdd
    );
    let measures = run_hand_deck(&folder, "thresholds", &deck, &["vinh", "vinl"]);
    let text = std::fs::read_to_string(root().join("samples/xres4v2_typ.ibs")).expect("samples/xres4v2_typ.ibs is committed");
    let file = ibis::parse(&text).unwrap();
    let model = &file.models()[0];
    let (vinh, vinl) = (model.vinh.expect("Vinh is written"), model.vinl.expect("Vinl is written"));
    println!("fast ramp: Vinh {:.4} V, Vinl {:.4} V; model {vinh:.4} V, {vinl:.4} V", measures["vinh"], measures["vinl"]);
    assert!(vinh - vinl > 0.4, "hysteresis {} V", vinh - vinl);
    assert!((measures["vinh"] - vinh).abs() < 0.02, "Vinh {} V against {vinh} V", measures["vinh"]);
    assert!((measures["vinl"] - vinl).abs() < 0.02, "Vinl {} V against {vinl} V", measures["vinl"]);
}

// The input playback's settled levels against a hand solution of 50 ohm and
// the clamp tables of xres4v2's committed model at typ, with the source held
// at 1.2 VDD and at -0.2 VDD: within 1 mV. A copy whose clamp tables are
// swapped either settles elsewhere, by more than 0.1 V, or does not run: at
// typ ngspice stops it with "timestep too small" at 1.58 ns, as the edge
// crosses the rail, and a failed run fails the bench.
#[test]
fn input_playback_levels_against_a_hand_solution() {
    use anvil::verify::input_playback::{self, Reading, Source};
    let folder = scratch("input_levels");
    let runner = runner(&folder);
    let context = context(&runner, "input");
    let text = std::fs::read_to_string(root().join("samples/xres4v2_typ.ibs")).expect("samples/xres4v2_typ.ibs is committed");
    let file = ibis::parse(&text).unwrap();
    let model = file.models()[0].clone();
    let vdd = model.voltage_range;
    let source = Source::new(vdd);
    let hand = |gnd: &[ibis::IvRow], power: &[ibis::IvRow]| {
        (input_playback::settled_by_hand(gnd, power, vdd, source.high).unwrap(), input_playback::settled_by_hand(gnd, power, vdd, source.low).unwrap())
    };
    let (high, low) = hand(&model.gnd_clamp, &model.power_clamp);
    let simulate = |model: &ibis::ParsedModel, name: &str| -> anyhow::Result<Reading> {
        let subckt = anvil::subckt::input_subcircuit(model, name)?;
        let job = input_playback::model_job(&context, &subckt, name, vdd)?;
        Reading::from(&runner.run(&anvil::spice::Job { label: format!("input_{name}"), ..job })?)
    };
    let played = simulate(&model, "written").unwrap();
    println!("levels: played {:.5} and {:.5} V, by hand {high:.5} and {low:.5} V", played.level_high, played.level_low);
    assert!((played.level_high - high).abs() < 1e-3, "{} V against {high} V", played.level_high);
    assert!((played.level_low - low).abs() < 1e-3, "{} V against {low} V", played.level_low);
    let mut swapped = model.clone();
    std::mem::swap(&mut swapped.gnd_clamp, &mut swapped.power_clamp);
    match simulate(&swapped, "swapped") {
        Ok(wrong) => assert!((wrong.level_high - high).abs() > 0.1 || (wrong.level_low - low).abs() > 0.1, "swapped clamps settle at {} and {} V", wrong.level_high, wrong.level_low),
        Err(error) => {
            println!("swapped clamps: {error:#}");
            assert!(format!("{error:#}").contains("ngspice exited"), "{error:#}");
        }
    }
}

// The logged ngspice time against ngspice's own count of the same run.
// Its "Total analysis time" is elapsed time: beside a release run it read
// 0.447 s against 0.401 s of CPU time (run ci35), and a second run of the
// deck counted by the shell ranged from 0.40 to 0.67 s of CPU time under
// that load. So the analysis time bounds the logged wall time, and the
// logged CPU time lies between 0.6 of it and the wall time: half the CPU time
// or twice it fails.
#[test]
fn logged_time_matches_ngspice_rusage() {
    let folder = scratch("rusage");
    let runner = runner(&folder);
    let deck = "* logged time\nV1 in 0 pulse(0 1 0 1n 1n 50n 100n)\nR1 in out 1k\nC1 out 0 10p\n.control\ntran 10p 2u\nmeas tran vout find v(out) at=1.9u\nrusage time\n.endc\n.end\n";
    let job = anvil::spice::Job { label: "rusage".into(), deck: deck.into(), expect: vec!["vout".into()] };
    let (_, simulated) = runner.run_counted(&job).unwrap();
    assert!(simulated);
    let log = std::fs::read_to_string(folder.join("runs/rusage").join(anvil::spice::RUN_LOG)).unwrap();
    let own: f64 = log
        .lines()
        .find_map(|line| line.strip_prefix("Total analysis time (seconds) ="))
        .expect("ngspice prints its analysis time")
        .trim()
        .parse()
        .unwrap();
    let logged = anvil::spice::logged_times(&log).unwrap();
    println!("logged {:.3} s wall and {:.3} s CPU, ngspice's own count {own:.3} s", logged.wall, logged.cpu());
    assert!(own > 0.2, "the run must be long enough to compare, {own} s");
    assert!(own <= logged.wall + 2e-3, "logged {logged:?}, ngspice {own} s");
    assert!(logged.cpu() >= 0.6 * own, "logged {logged:?}, ngspice {own} s");
    assert!(logged.cpu() <= logged.wall + 2e-3, "{logged:?}");
    assert!((runner.ngspice_seconds() - logged.wall).abs() < 2e-3);
    assert!((runner.ngspice_cpu_seconds() - logged.cpu()).abs() < 2e-3);
}

// signoff writes the kit's section inlined and its own numbers (3.0 for 3);
// its header must key like the characteriser's at every corner
#[test]
fn signoff_header_keys_like_own_header() {
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).unwrap();
    let corners = anvil::kit::load_corners(&root()).unwrap();
    for corner in &corners {
        let signoff = std::fs::read_to_string(root().join(format!("tests/fixtures/signoff/header_{}.spice", corner.name))).unwrap();
        assert_eq!(anvil::cache::canonical(&kit.header(corner)).unwrap(), anvil::cache::canonical(&signoff).unwrap(), "corner {}", corner.name);
    }
    let typ = anvil::cache::canonical(&kit.header(&corners[0])).unwrap();
    assert_ne!(typ, anvil::cache::canonical(&kit.header(&corners[1])).unwrap());
}
