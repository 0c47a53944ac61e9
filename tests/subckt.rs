// ------------------------------------------------------------------
// subckt.rs: behavioural subcircuits run in ngspice
// ------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anvil::deck::number;
use anvil::ibis::{self, FileSpec, ModelSpec, ParsedModel, VtRow, Waveform};
use anvil::spice::Job;
use anvil::subckt::{self, Driver};

mod common;

use common::{root, runner, scratch};

// The data input crosses 0.5 V at AT, in a 10 ps edge
const AT: f64 = 1e-9;
const EDGE: f64 = 10e-12;
// Share of a waveform's swing allowed at every row
const ROW_SHARE: f64 = 0.01;

// Levels of linear.ibs into 50 ohm, worked out above settled_levels_match_the_load_line;
// into 50 ohm to 3 V the right-hand side is 60 - 20 V
const LOW_TO_GROUND: f64 = -0.8 / 61.5;
const HIGH_TO_GROUND: f64 = 77.2 / 46.5;
const LOW_TO_VDD: f64 = 59.2 / 61.5;
const HIGH_TO_VDD: f64 = 137.2 / 46.5;

fn model_of(path: &Path) -> ParsedModel {
    ibis::read(path).unwrap().models().remove(0)
}

fn plain(model: &ParsedModel, name: &str) -> String {
    subckt::subcircuit(model, &[Driver::plain(model).unwrap()], name, 0.5).unwrap()
}

fn run(label: &str, body: &str, expect: Vec<String>) -> BTreeMap<String, f64> {
    let folder = scratch(label);
    let runner = runner(&folder);
    let job = Job { label: label.into(), deck: format!("* subcircuit test {label}\n{body}.end\n"), expect };
    runner.run(&job).unwrap()
}

fn data_source(name: &str, rising: bool) -> String {
    let (from, to) = if rising { (0, 1) } else { (1, 0) };
    format!("V{name} {name} 0 pwl(0 {from} {:e} {from} {:e} {to})\n", AT - EDGE / 2.0, AT + EDGE / 2.0)
}

fn describe(waveform: &Waveform) -> String {
    format!("{} into {} ohm to {} V", if waveform.rising { "rising" } else { "falling" }, waveform.r_fixture, waveform.v_fixture)
}

fn swing(waveform: &Waveform) -> f64 {
    (waveform.rows[waveform.rows.len() - 1].typ - waveform.rows[0].typ).abs()
}

// ------------------------------------------------------------------
// Playback into the model's own fixtures
// ------------------------------------------------------------------

struct Playback {
    waveform: Waveform,
    // V(pad) at each row, and before the stage's on-delay
    rows: Vec<f64>,
    held: Option<f64>,
}

impl Playback {
    // Worst departure from the table as a share of its swing, and its row time
    fn worst(&self) -> (f64, f64) {
        self.waveform
            .rows
            .iter()
            .zip(&self.rows)
            .map(|(row, volts)| ((volts - row.typ).abs() / swing(&self.waveform), row.time))
            .fold((0.0, 0.0), |worst, next| if next.0 > worst.0 { next } else { worst })
    }
}

// One instance of each subcircuit per waveform, each into its own fixture,
// in one transient with a 1 ps step limit. An instance's rows are read its
// delays (rising, falling) after AT.
fn playback(label: &str, model: &ParsedModel, text: &str, instances: &[(&str, (f64, f64))]) -> Vec<Vec<Playback>> {
    let mut body = format!("{text}Vvdd vdd 0 {}\n{}{}", number(model.voltage_range), data_source("data_rise", true), data_source("data_fall", false));
    let mut control = String::new();
    let mut expect = Vec::new();
    let mut stop: f64 = 0.0;
    for (name, delays) in instances {
        for (index, waveform) in model.waveforms.iter().enumerate() {
            let (data, delay) = if waveform.rising { ("data_rise", delays.0) } else { ("data_fall", delays.1) };
            let pad = format!("{name}_{index}");
            body += &format!(
                "X{pad} {pad} {data} vdd 0 {name}\nR{pad} {pad} fixture_{pad} {}\nV{pad} fixture_{pad} 0 {}\n",
                number(waveform.r_fixture),
                number(waveform.v_fixture)
            );
            for (row, VtRow { time, .. }) in waveform.rows.iter().enumerate() {
                control += &format!("meas tran {pad}_{row} find v({pad}) at={:e}\n", AT + delay + time);
                expect.push(format!("{pad}_{row}"));
            }
            if delay > 0.0 {
                control += &format!("meas tran {pad}_held find v({pad}) at={:e}\n", AT + 0.5 * delay);
                expect.push(format!("{pad}_held"));
            }
            stop = stop.max(AT + delay + waveform.rows[waveform.rows.len() - 1].time);
        }
    }
    body += &format!(".control\ntran 1p {:e} 0 1p\n{control}.endc\n", stop + 0.1e-9);
    let measures = run(label, &body, expect);
    let read = |name: &str, index: usize, waveform: &Waveform| Playback {
        waveform: waveform.clone(),
        rows: (0..waveform.rows.len()).map(|row| measures[&format!("{name}_{index}_{row}")]).collect(),
        held: measures.get(&format!("{name}_{index}_held")).copied(),
    };
    instances.iter().map(|(name, _)| model.waveforms.iter().enumerate().map(|(index, waveform)| read(name, index, waveform)).collect()).collect()
}

fn check_rows(label: &str, played: &[Playback]) {
    for playback in played {
        let (share, time) = playback.worst();
        println!("{label}: {}, worst {:.3} % of the swing at {:.4} ns", describe(&playback.waveform), share * 100.0, time * 1e9);
        assert!(share < ROW_SHARE, "{label}: {} departs by {:.3} % at {:.4} ns", describe(&playback.waveform), share * 100.0, time * 1e9);
    }
}

#[test]
fn gpiov2_typ_plays_back_its_own_waveforms() {
    let model = model_of(&root().join("samples/gpiov2_typ.ibs"));
    let played = playback("gpiov2_typ", &model, &plain(&model, "gpiov2_typ"), &[("gpiov2_typ", (0.0, 0.0))]).remove(0);
    assert_eq!(played.len(), 4);
    check_rows("gpiov2_typ", &played);
}

// Two stages, each with half of each driver table and both on the same
// delays, must play back the single stage shifted by the delays, and hold
// the earlier level until then. The linear model's 1 ns rows are too coarse
// for its own tables (up to 1.1 % of the swing at 1 ns), so the single stage
// is the reference.
#[test]
fn two_stages_add_at_the_pad_after_their_delays() {
    let model = model_of(&root().join("tests/cases/subckt/linear.ibs"));
    let half = |rows: &[ibis::IvRow]| rows.iter().map(|row| ibis::IvRow { typ: 0.5 * row.typ, ..*row }).collect::<Vec<_>>();
    let single = Driver::plain(&model).unwrap();
    let stage = Driver { pullup: half(&model.pullup), pulldown: half(&model.pulldown), rise_on: 2e-9, fall_on: 3e-9, ..single.clone() };
    let text = subckt::subcircuit(&model, &[single], "single", 0.5).unwrap() + &subckt::subcircuit(&model, &[stage.clone(), stage], "staged", 0.5).unwrap();
    let played = playback("staged", &model, &text, &[("single", (0.0, 0.0)), ("staged", (2e-9, 3e-9))]);
    for (single, staged) in played[0].iter().zip(&played[1]) {
        let swing = swing(&single.waveform);
        let worst = single.rows.iter().zip(&staged.rows).map(|(one, two)| (one - two).abs()).fold(0.0, f64::max);
        let (held, first) = (staged.held.unwrap(), single.rows[0]);
        println!(
            "two stages: {}, {:.4} % of the swing from the single stage at worst; {held:.4} V before the delay, {first:.4} V at the single stage's t = 0",
            describe(&single.waveform),
            100.0 * worst / swing
        );
        assert!(worst < 1e-3 * swing, "{} departs by {worst} V", describe(&single.waveform));
        assert!((held - first).abs() < ROW_SHARE * swing, "{held} V against {first} V");
    }
}

// ------------------------------------------------------------------
// Settled levels
// ------------------------------------------------------------------

// linear.ibs into 50 ohm to the ground rail, VDD 3 V, currents into the pad in mA:
//   Ipd(V) = 2 + 40 V, Ipu(x) = -1 - 25 x, Igc(V) = 0.5 + V, Ipc(x) = -0.2 - 0.5 x, fixture -20 V
//   data high: -1 - 25 (3 - V) + 0.5 + V - 0.2 - 0.5 (3 - V) = -77.2 + 26.5 V = -20 V
//              V = 77.2 / 46.5 = 1.660215 V
//   data low:  2 + 40 V + 0.5 + V - 0.2 - 0.5 (3 - V) = 0.8 + 41.5 V = -20 V
//              V = -0.8 / 61.5 = -0.013008 V
// The second instance has its rails and data 1 V above node 0.
#[test]
fn settled_levels_match_the_load_line() {
    let model = model_of(&root().join("tests/cases/subckt/linear.ibs"));
    let body = format!(
        "{}Vvdd vdd 0 3\nVdata data 0 0\nX1 pad data vdd 0 linear_typ\nRfixture pad 0 50\n\
         Vvss vss 0 1\nVvdd_raised vdd_raised vss 3\nVshift data_raised data 1\nX2 raised data_raised vdd_raised vss linear_typ\nRraised raised vss 50\n\
         .control\ndc Vdata 0 1 1\nmeas dc low find v(pad) at=0\nmeas dc high find v(pad) at=1\n\
         meas dc raised_low find v(raised) at=0\nmeas dc raised_high find v(raised) at=1\n.endc\n",
        plain(&model, "linear_typ")
    );
    let measures = run("levels", &body, ["low", "high", "raised_low", "raised_high"].map(String::from).to_vec());
    let hand = [("low", LOW_TO_GROUND, 0.0), ("high", HIGH_TO_GROUND, 0.0), ("raised_low", LOW_TO_GROUND, 1.0), ("raised_high", HIGH_TO_GROUND, 1.0)];
    for (name, level, rail) in hand {
        let measured = measures[name] - rail;
        println!("settled {name}: {measured:.6} V against {level:.6} V by hand, {:+.3} uV", (measured - level) * 1e6);
        assert!((measured - level).abs() < 1e-3, "{name}: {measured} V against {level} V");
    }
}

// ------------------------------------------------------------------
// Trigger
// ------------------------------------------------------------------

// Finding: a model whose rising and falling tables are swapped starts each
// edge at the other table's first value, so that its pad jumps against the
// edge that it plays back; the true model leaves its level gently.
#[test]
fn swapped_edges_jump_at_the_trigger() {
    let model = model_of(&root().join("samples/gpiov2_typ.ibs"));
    let mut swapped = model.clone();
    for waveform in &mut swapped.waveforms {
        waveform.rising = !waveform.rising;
    }
    let mut body = format!("{}{}Vvdd vdd 0 3.3\n", plain(&model, "true_model"), plain(&swapped, "swapped_model"));
    body += &data_source("data_rise", true);
    body += &data_source("data_fall", false);
    let mut control = String::new();
    let mut expect = Vec::new();
    for name in ["true_model", "swapped_model"] {
        for (edge, data) in [("rise", "data_rise"), ("fall", "data_fall")] {
            body += &format!("X{name}_{edge} {name}_{edge} {data} vdd 0 {name}\nR{name}_{edge} {name}_{edge} 0 50\n");
            for (step, at) in [("before", AT - 0.1e-9), ("after", AT + 0.1e-9)] {
                control += &format!("meas tran {name}_{edge}_{step} find v({name}_{edge}) at={at:e}\n");
                expect.push(format!("{name}_{edge}_{step}"));
            }
        }
    }
    body += &format!(".control\ntran 1p {:e} 0 1p\n{control}.endc\n", AT + 0.2e-9);
    let measures = run("trigger", &body, expect);

    for (edge, direction) in [("rise", 1.0), ("fall", -1.0)] {
        let table = model.waveforms.iter().find(|waveform| waveform.rising == (direction > 0.0) && waveform.v_fixture == 0.0).unwrap();
        let moved = |name: &str| direction * (measures[&format!("{name}_{edge}_after")] - measures[&format!("{name}_{edge}_before")]) / swing(table);
        let (true_share, swapped_share) = (moved("true_model"), moved("swapped_model"));
        println!("data {edge}, 100 ps after the trigger into 50 ohm to 0 V: true model {:+.2} %, swapped {:+.2} % of the swing", true_share * 100.0, swapped_share * 100.0);
        assert!(true_share.abs() < 0.02, "the true model moves {true_share}");
        assert!(swapped_share > 0.5, "the swapped model moves {swapped_share}");
    }
}

// ------------------------------------------------------------------
// A long file through the command line
// ------------------------------------------------------------------

const LONG_ROWS: usize = 1000;
const LONG_EDGE: f64 = 2e-9;

// A smoothstep edge between the table levels of each fixture, written at the row limit
fn long_waveform(rising: bool, v_fixture: f64, levels: (f64, f64)) -> Waveform {
    let (start, end) = if rising { levels } else { (levels.1, levels.0) };
    let rows = (0..LONG_ROWS)
        .map(|index| {
            let share = index as f64 / (LONG_ROWS - 1) as f64;
            let smooth = share * share * (3.0 - 2.0 * share);
            VtRow { time: share * LONG_EDGE, typ: start + (end - start) * smooth, min: None, max: None }
        })
        .collect();
    Waveform { rising, r_fixture: 50.0, v_fixture, rows }
}

fn long_file(folder: &Path) -> PathBuf {
    let model = model_of(&root().join("tests/cases/subckt/linear.ibs"));
    let to_ground = (LOW_TO_GROUND, HIGH_TO_GROUND);
    let to_vdd = (LOW_TO_VDD, HIGH_TO_VDD);
    let waveforms = vec![
        long_waveform(true, 0.0, to_ground),
        long_waveform(true, 3.0, to_vdd),
        long_waveform(false, 0.0, to_ground),
        long_waveform(false, 3.0, to_vdd),
    ];
    let spec = FileSpec {
        file_name: "long.ibs".into(),
        file_rev: "0.1".into(),
        source: "Smooth edges between the levels of linear.ibs.".into(),
        notes: vec![format!("{LONG_ROWS} rows in each V-t table.")],
        component: "long".into(),
        manufacturer: "none".into(),
        pin_name: "PAD".into(),
        signal_name: "PAD".into(),
        model: ModelSpec {
            name: "long_typ".into(),
            model_type: model.model_type,
            polarity_non_inverting: true,
            enable_active_low: true,
            c_comp: model.c_comp,
            voltage_range: model.voltage_range,
            temperature: 25.0,
            vinl: None,
            vinh: None,
            pulldown: model.pulldown.clone(),
            pullup: model.pullup.clone(),
            gnd_clamp: model.gnd_clamp.clone(),
            power_clamp: model.power_clamp.clone(),
            ramp: model.ramp,
            waveforms,
            schedule: Vec::new(),
        },
        scheduled: Vec::new(),
    };
    let path = folder.join("long.ibs");
    std::fs::write(&path, ibis::write(&spec)).unwrap();
    path
}

#[test]
fn thousand_row_file_runs_from_the_command_line() {
    let folder = scratch("long");
    let file = long_file(&folder);
    let model = model_of(&file);
    assert!(model.waveforms.iter().all(|waveform| waveform.rows.len() == ibis::VT_TABLE_ROW_LIMIT));

    let output = folder.join("long_typ.sp");
    let status = Command::new(env!("CARGO_BIN_EXE_anvil")).args(["subckt"]).arg(&file).arg("--output").arg(&output).status().unwrap();
    assert!(status.success());
    let text = std::fs::read_to_string(&output).unwrap();
    println!("long.ibs: a subcircuit of {} lines, {} bytes", text.lines().count(), text.len());
    check_rows("long.ibs", &playback("long", &model, &text, &[("long_typ", (0.0, 0.0))])[0]);
}

// A [Driver Schedule] plays back as its stages with their on-delays; a stage
// that turns off again is refused
#[test]
fn schedule_gives_its_stages() {
    let path = root().join("tests/cases/ibis/schedule.ibs");
    let file = ibis::read(&path).unwrap();
    let top = file.pin_model().unwrap();
    let error = subckt::drivers(&file, &top).unwrap_err().to_string();
    assert!(error.contains("turns off again"), "{error}");

    let folder = scratch("schedule");
    let text = std::fs::read_to_string(&path).unwrap().replace("0.1500n      0.8000n      50.0p        0.6500n", "0.1500n      NA           50.0p        NA     ");
    let copy = folder.join("schedule.ibs");
    std::fs::write(&copy, text).unwrap();
    let file = ibis::read(&copy).unwrap();
    let drivers = subckt::drivers(&file, &file.pin_model().unwrap()).unwrap();
    let delays: Vec<(f64, f64)> = drivers.iter().map(|driver| (driver.rise_on, driver.fall_on)).collect();
    assert_eq!(delays.len(), 2);
    assert!(delays[0] == (0.0, 0.0) && (delays[1].0 - 0.15e-9).abs() < 1e-18 && (delays[1].1 - 50e-12).abs() < 1e-18, "{delays:?}");
    assert_eq!(drivers[1].pulldown, file.model("small_slow").unwrap().pulldown);
}
