// ------------------------------------------------------------------
// ibis_cases.rs: refusals of the IBIS parser on whole files
// ------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use anvil::ibis;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ibis").join(name)
}

// Each case differs from its base in one place, and must be refused on the
// line of that place with a message that names the fault. The base of a
// schedule_ case is schedule.ibs, of every other case small.ibs.
const REFUSALS: &[(&str, usize, &str)] = &[
    ("foo_in_pulldown.ibs", 36, "unknown keyword [Foo]"),
    ("gnd_clmp.ibs", 47, "unknown keyword [GND Clmp]"),
    ("r_lod.ibs", 64, "'R_lod 75' is not part of [Ramp]"),
    ("c_cmp.ibs", 29, "'C_cmp 9p NA NA' is not part of [Model]"),
    ("model_plain_words.ibs", 27, "'This line holds plain words' is not part of [Model]"),
    ("c_comp_twice.ibs", 29, "C_comp appears twice in [Model] small_typ (first on line 28)"),
    ("pin_unknown_model.ibs", 21, "pin PAD names model other_typ, which the file does not hold"),
    ("model_twice.ibs", 66, "[Model] small_typ appears twice"),
    ("model_twice_bare.ibs", 67, "[Model] small_typ appears twice"),
    ("ibis_ver_banana.ibs", 1, "[IBIS Ver] 'banana' is not a version up to 4.2"),
    ("ibis_ver_not_first.ibs", 1, "[Comment Char] comes before [IBIS Ver]"),
    ("row_on_keyword_line.ibs", 32, "[Pulldown] takes nothing on its own line (found '-9.0')"),
    ("ramp_dt_zero.ibs", 62, "dV and dt must be positive, found 0.0n"),
    ("c_comp_negative.ibs", 28, "C_comp is negative (-606.399f)"),
    ("voltage_range_zero.ibs", 30, "[Voltage Range] must be positive, found 0.0"),
    ("line_past_limit.ibs", 9, "the line holds 121 characters; IBIS 4.2 allows 120"),
    ("file_name_differs.ibs", 3, "[File Name] is small.ibs, but the file is named file_name_differs.ibs"),
    ("byte_order_mark.ibs", 1, "UTF-8 byte-order mark"),
    ("lone_cr.ibs", 31, "lone carriage return (CR)"),
    ("model_selector.ibs", 23, "[Model Selector] is an IBIS 4.2 keyword that this parser does not read"),
    ("schedule_model_unknown.ibs", 33, "[Driver Schedule] names model small_slw, which the file does not hold"),
    ("schedule_row_short.ibs", 33, "[Driver Schedule] row has 4 columns, expected 5"),
    ("schedule_row_long.ibs", 32, "[Driver Schedule] row has 6 columns, expected 5"),
    ("schedule_delay_negative.ibs", 33, "Fall_on_dly is negative (-50.0p)"),
    ("schedule_delay_not_time.ibs", 33, "Rise_off_dly '0.8000nV' is not a time or NA"),
    ("schedule_both_on_na.ibs", 32, "Rise_on_dly and Fall_on_dly of small_fast are both NA"),
    ("schedule_off_without_on.ibs", 33, "Rise_off_dly 0.8000n is given without Rise_on_dly"),
    ("schedule_off_not_later.ibs", 33, "Fall_off_dly 50.0p is not later than Fall_on_dly 50.0p"),
    ("schedule_nested.ibs", 78, "[Model] small_fast holds a [Driver Schedule], but line 32 schedules it; schedules do not nest"),
    ("schedule_pinned.ibs", 23, "pin PAD_FAST names model small_fast, which line 33 schedules; a scheduled model takes no pin"),
    ("schedule_twice.ibs", 35, "[Driver Schedule] appears twice in [Model] small_typ (first on line 30)"),
];

fn base_of(name: &str) -> &'static str {
    if name.starts_with("schedule_") {
        "schedule.ibs"
    } else {
        "small.ibs"
    }
}

#[test]
fn base_case_reads() {
    let file = ibis::read(&case("small.ibs")).unwrap();
    let models = file.models();
    assert_eq!(models.len(), 1);
    assert_eq!(models[0].pulldown.len(), 5);
    assert_eq!(file.pins()[0].model, "small_typ");
    assert_eq!(file.package().c_pkg, 0.0);
}

// A driver of two stages, each with its own tables and both V-t pairs
#[test]
fn schedule_case_reads() {
    let path = case("schedule.ibs");
    let file = ibis::read(&path).unwrap();
    assert_eq!(file.to_text(), std::fs::read_to_string(&path).unwrap());
    let names: Vec<String> = file.models().into_iter().map(|model| model.name).collect();
    assert_eq!(names, ["small_typ", "small_fast", "small_slow"]);

    let top = file.pin_model().unwrap();
    assert_eq!(top.name, "small_typ");
    let delays: Vec<[Option<f64>; 4]> =
        top.schedule.iter().map(|row| [row.rise_on, row.rise_off, row.fall_on, row.fall_off]).collect();
    assert_eq!(delays, [[Some(0.0), None, Some(0.0), None], [Some(0.15e-9), Some(0.8e-9), Some(50e-12), Some(0.65e-9)]]);

    for row in &top.schedule {
        let stage = file.model(&row.model).unwrap();
        assert_eq!(stage.model_type, ibis::ModelType::ThreeState);
        assert_eq!(stage.c_comp, 0.0);
        assert!(stage.gnd_clamp.is_empty() && stage.power_clamp.is_empty() && stage.schedule.is_empty());
        assert_eq!((stage.vinl, stage.vinh), (None, None));
        assert_eq!((stage.pulldown.len(), stage.pullup.len(), stage.waveforms.len()), (4, 4, 4));
    }
    let slow = file.model("SMALL_SLOW").unwrap();
    assert_eq!(slow.pulldown[2].typ, 25.83e-3);
    assert_eq!(slow.ramp.unwrap().dt_f, 0.5498e-9);
    assert_eq!(slow.waveforms[3].rows[2].typ, 2.7239);
    assert!(file.model("small_medium").is_none());
}

#[test]
fn line_at_the_limit_reads() {
    let file = ibis::read(&case("line_at_limit.ibs")).unwrap();
    let longest = file.to_text().lines().map(str::len).max().unwrap();
    assert_eq!(longest, ibis::LINE_LIMIT);
}

#[test]
fn each_case_is_refused_on_its_line() {
    let mut wrong = Vec::new();
    for &(name, line, message) in REFUSALS {
        let expected = format!("line {line}: ");
        match ibis::read(&case(name)) {
            Ok(_) => wrong.push(format!("{name}: read as good")),
            Err(error) => {
                let text = error.to_string();
                if !text.contains(&expected) || !text.contains(message) {
                    wrong.push(format!("{name}: {text}"));
                }
            }
        }
    }
    assert!(wrong.is_empty(), "refused wrongly or not at all:\n{}", wrong.join("\n"));
}

// The cases differ from their base file in one place each, so the base file
// shows that nothing else in them is refused.
#[test]
fn each_case_differs_from_the_base_in_one_place() {
    for &(name, _, _) in REFUSALS {
        let base = std::fs::read_to_string(case(base_of(name))).unwrap();
        let bytes = std::fs::read(case(name)).unwrap();
        let text = String::from_utf8_lossy(&bytes).replace('\u{feff}', "").replace('\r', "\n");
        let named = text.replacen(&format!("[File Name]         {name}"), &format!("[File Name]         {}", base_of(name)), 1);
        let changed = named.lines().filter(|line| !base.lines().any(|other| other == *line)).count();
        let dropped = base.lines().filter(|line| !named.lines().any(|other| other == *line)).count();
        assert!(changed <= 3 && dropped <= 1, "{name}: {changed} lines new, {dropped} lines gone");
    }
}

#[test]
fn missing_file_fails() {
    let error = ibis::read(&case("no_such_case.ibs")).unwrap_err();
    assert!(format!("{error:#}").contains("no_such_case.ibs"));
}

fn parse_command(name: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_anvil"))
        .arg("parse")
        .arg(case(name))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

#[test]
fn parse_command_names_the_line() {
    let output = parse_command("gnd_clmp.ibs");
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("gnd_clmp.ibs: line 47: unknown keyword [GND Clmp]"), "{stderr}");

    let output = parse_command("small.ibs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("small_typ: [Pulldown] 5 rows"));
}
