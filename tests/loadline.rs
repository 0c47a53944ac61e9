// ------------------------------------------------------------------
// loadline.rs: load lines on hand-written tables
// ------------------------------------------------------------------

use anvil::buffer::State;
use anvil::ibis;
use anvil::loadline::{self, Curve, Load};

mod common;

use common::root;

// The S-shaped [Pulldown] of s_shape.ibs (0, 0), (1, 40 mA), (2, 0),
// (3, 30 mA), clamps zero, into 100 ohm to 3.3 V, I = 33 mA - V / 100 ohm:
//   0 to 1 V:  40 mA/V V = 33 mA - 10 mA/V V        -> V = 33 / 50  = 0.66 V
//   1 to 2 V:  80 mA - 40 mA/V V = 33 mA - 10 mA/V V -> V = 47 / 30  = 1.566667 V
//   2 to 3 V:  30 mA/V V - 60 mA = 33 mA - 10 mA/V V -> V = 93 / 40  = 2.325 V
#[test]
fn s_shaped_table_crosses_three_times() {
    let model = ibis::read(&root().join("tests/cases/loadline/s_shape.ibs")).unwrap().pin_model().unwrap();
    let curve = Curve::of_model(&model, State::Low).unwrap();
    let solution = loadline::single(&curve, Load { resistance: 100.0, voltage: 3.3 }).unwrap();
    let hand = [0.66, 47.0 / 30.0, 2.325];
    assert_eq!(solution.points.len(), 3, "{solution:?}");
    for (found, expected) in solution.points.iter().zip(hand) {
        assert!((found - expected).abs() < 1e-6, "{found} against {expected}");
    }
    assert!(solution.multiple());
}

// Driven high into 50 ohm to ground on s_shape.ibs: [Pullup] between its
// rows (0, 0) and (3.3 V, -33 mA) is -10 mA/V (3.3 V - V), and the load
// draws -V / 50 ohm, so 0.033 - 0.01 V = 0.02 V, V = 1.1 V
#[test]
fn one_point_against_two_rows_by_hand() {
    let model = ibis::read(&root().join("tests/cases/loadline/s_shape.ibs")).unwrap().pin_model().unwrap();
    let curve = Curve::of_model(&model, State::High).unwrap();
    let solution = loadline::single(&curve, Load { resistance: 50.0, voltage: 0.0 }).unwrap();
    assert_eq!(solution.points.len(), 1, "{solution:?}");
    assert!((solution.points[0] - 1.1).abs() < 1e-6, "{:?}", solution.points);
}

// ------------------------------------------------------------------
// The bench on a plain driver: 25 ohm to the data level
// ------------------------------------------------------------------

use anvil::deck::Context;
use anvil::dut::{Dut, Source};
use anvil::ibis::{IvRow, ModelType, ParsedModel};
use anvil::loadline::Case;
use anvil::verify::loadline::judge_case;

use common::{runner, scratch};

fn row(voltage: f64, typ: f64) -> IvRow {
    IvRow { voltage, typ, min: None, max: None, simulated: true }
}

// Tables of the same 25 ohm driver, VDD = 3.3 V
fn linear_model() -> ParsedModel {
    ParsedModel {
        name: "linear".into(),
        model_type: ModelType::Io,
        polarity_non_inverting: Some(true),
        enable_active_low: Some(true),
        c_comp: 1e-12,
        voltage_range: 3.3,
        temperature: Some(25.0),
        pulldown: vec![row(-3.3, -0.132), row(0.0, 0.0), row(6.6, 0.264)],
        pullup: vec![row(-3.3, 0.132), row(0.0, 0.0), row(6.6, -0.264)],
        gnd_clamp: vec![row(-3.3, 0.0), row(6.6, 0.0)],
        power_clamp: vec![row(-3.3, 0.0), row(6.6, 0.0)],
        ramp: None,
        vinl: None,
        vinh: None,
        waveforms: Vec::new(),
        schedule: Vec::new(),
    }
}

// The driver of 25 ohm behind a source that follows the data pin
fn driver_context<'a>(runner: &'a anvil::spice::Runner, label: &str) -> Context<'a> {
    Context {
        runner,
        root: root(),
        header: "* no device models\n.option reltol=1e-4".into(),
        netlist: ".subckt drv pad data\nRdrv pad mid 25\nEdrv mid 0 data 0 1\n.ends drv".into(),
        label: label.into(),
    }
}

fn driver() -> Dut {
    Dut { sources: vec![Source { name: "v_out".into(), node: "n_out".into(), high: 3.3, low: 0.0, z: 0.0 }], instance: "Xdut pad n_out drv".into(), data_source: Some("v_out".into()), alone_above: None, integration: Default::default(), trtol: anvil::buffer::TRTOL }
}

// High into 50 ohm to ground: 3.3 V x 50 / 75 = 2.2 V. The pair across
// 50 ohm: 3.3 V / 100 ohm = 33 mA, so the low pad sits at 0.825 V. The
// tables are the driver's own, so the pad's operating points agree with
// them and each confirms its table point.
#[test]
fn operating_points_against_a_plain_driver() {
    let folder = scratch("loadline_driver");
    let runner = runner(&folder);
    let context = driver_context(&runner, "loadline");
    let model = linear_model();
    let high = judge_case(&context, &driver(), &model, Case::Single { state: State::High, to_vdd: false }).unwrap();
    assert_eq!((high.solution.count(), high.confirmed, high.hidden.len()), (1, 1, 0), "{high:?}");
    let (table, fresh, ratio) = high.points[0];
    assert!((table - 2.2).abs() < 1e-6 && (fresh - 2.2).abs() < 1e-6 && ratio < 1e-3, "{:?}", high.points);
    let pair = judge_case(&context, &driver(), &model, Case::Pair).unwrap();
    assert_eq!((pair.solution.count(), pair.confirmed), (1, 1), "{pair:?}");
    let (table, fresh, ratio) = pair.points[0];
    assert!((table - 0.825).abs() < 1e-6 && (fresh - 0.825).abs() < 1e-6 && ratio < 1e-3, "{:?}", pair.points);
    assert!(!high.multiple() && !pair.multiple());
}

// Tables 10 % weaker than the driver: the pad's operating point, 2.2 V, is
// where the tables give 0.9 x 44 mA against the load's 44 mA, a ratio of
// 4.4 mA / 2.2 mA = 2
#[test]
fn weak_tables_miss_by_hand() {
    let folder = scratch("loadline_weak");
    let runner = runner(&folder);
    let context = driver_context(&runner, "loadline_weak");
    let mut model = linear_model();
    model.pullup.iter_mut().for_each(|row| row.typ *= 0.9);
    let high = judge_case(&context, &driver(), &model, Case::Single { state: State::High, to_vdd: false }).unwrap();
    let (_, fresh, ratio) = high.points[0];
    assert!((fresh - 2.2).abs() < 1e-6, "{:?}", high.points);
    assert!((ratio - 2.0).abs() < 1e-3, "{ratio}");
}

// gpiov2 at typ (a copy of the sample that anvil characterize wrote), driven
// low into 50 ohm to VDD. [Pulldown] rows (0.6133 V, 45.7955 mA) and
// (0.7425 V, 52.1727 mA) give 49.3591 mA/V and 15.5235 mA at 0 V; the load
// gives 66 mA - 20 mA/V V; the clamps carry about 0.1 nA there. So
// V = (66 - 15.5235) / 69.3591 = 0.727755 V and I = 51.4449 mA.
#[test]
fn operating_point_at_typ_against_two_rows_by_hand() {
    let model = ibis::read(&root().join("tests/cases/loadline/gpiov2_typ.ibs")).unwrap().pin_model().unwrap();
    let curve = Curve::of_model(&model, State::Low).unwrap();
    let solution = loadline::single(&curve, Load { resistance: 50.0, voltage: 3.3 }).unwrap();
    assert_eq!(solution.points.len(), 1, "{solution:?}");
    assert!((solution.points[0] - 0.727755).abs() < 1e-6, "{:?}", solution.points);
    assert!(((3.3 - solution.points[0]) / 50.0 - 51.4449e-3).abs() < 1e-7);
}
