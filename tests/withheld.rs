// ------------------------------------------------------------------
// withheld.rs: withheld models in descriptions, benches and pending
// ------------------------------------------------------------------

use anyhow::Result;
use std::path::{Path, PathBuf};

use anvil::buffer::Buffer;
use anvil::characterize::select;
use anvil::kit;
use anvil::sample::Sample;
use anvil::verify::{self, iv::Figure, listed, worst_written, Setting};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn cases() -> PathBuf {
    root().join("tests/cases/withheld")
}

// drive (typ, min; withheld at max), input (typ) and spare (max)
fn sample_root() -> PathBuf {
    root().join("tests/cases/sample")
}

// A description, checked against the project's locked corners
fn description(name: &str) -> Result<Buffer> {
    let buffer = Buffer::load(&cases().join(name))?;
    buffer.check_corners(&kit::load_corners(&root())?)?;
    Ok(buffer)
}

fn shorts(list: &[(Buffer, bool)]) -> Vec<(String, bool)> {
    list.iter().map(|(buffer, written)| (buffer.short.clone(), *written)).collect()
}

// ------------------------------------------------------------------
// Descriptions
// ------------------------------------------------------------------

#[test]
fn withheld_corner_is_characterised_after_the_declared_ones() {
    let buffers = Buffer::load_all(&sample_root()).unwrap();
    let drive = buffers.iter().find(|buffer| buffer.short == "drive").unwrap();
    assert_eq!(drive.characterised(), [("typ".to_string(), true), ("min".to_string(), true), ("max".to_string(), false)]);
    assert!(drive.is_withheld("max") && !drive.is_withheld("typ"));
    assert_eq!(drive.withheld["max"], "iv_unseen 1.73 (run test)");
}

#[test]
fn corner_both_declared_and_withheld_fails() {
    let error = format!("{:#}", description("both.toml").unwrap_err());
    assert!(error.contains("corner typ is both declared (corners) and withheld ([withheld])"), "{error}");
}

#[test]
fn withheld_corner_that_is_not_locked_fails() {
    let error = format!("{:#}", description("nocorner.toml").unwrap_err());
    assert!(error.contains("withheld corner nocorner is no locked corner"), "{error}");
    assert!(error.contains("typ, min, max"), "{error}");
}

#[test]
fn withheld_reason_that_is_empty_fails() {
    for name in ["empty_reason.toml", "blank_reason.toml"] {
        let error = format!("{:#}", description(name).unwrap_err());
        assert!(error.contains("withheld corner max has an empty reason"), "{name}: {error}");
    }
}

// ------------------------------------------------------------------
// Selection and gate
// ------------------------------------------------------------------

#[test]
fn characterize_selects_the_withheld_corners_too() {
    let buffers = Buffer::load_all(&sample_root()).unwrap();
    let corners = kit::load_corners(&sample_root()).unwrap();
    let pairs = |asked_buffers: &[&str], asked_corners: &[&str], sample: Option<&Sample>| -> Result<Vec<(String, String)>> {
        let asked_buffers: Vec<String> = asked_buffers.iter().map(|name| name.to_string()).collect();
        let asked_corners: Vec<String> = asked_corners.iter().map(|name| name.to_string()).collect();
        let chosen = select(&buffers, &corners, &asked_buffers, &asked_corners, sample)?;
        Ok(chosen.into_iter().map(|(buffer, corner)| (buffer.short, corner.name)).collect())
    };
    let pair = |short: &str, corner: &str| (short.to_string(), corner.to_string());
    assert_eq!(pairs(&[], &["max"], None).unwrap(), [pair("drive", "max"), pair("spare", "max")]);
    assert_eq!(pairs(&["drive"], &[], None).unwrap(), [pair("drive", "typ"), pair("drive", "min"), pair("drive", "max")]);

    // the sample narrows, and --buffer and --corner narrow it further
    let sample = Sample { path: "spare_and_input.toml".into(), models: vec![("spare".into(), "max".into()), ("input".into(), "typ".into())] };
    assert_eq!(pairs(&[], &[], Some(&sample)).unwrap(), [pair("input", "typ"), pair("spare", "max")]);
    assert_eq!(pairs(&[], &["typ"], Some(&sample)).unwrap(), [pair("input", "typ")]);
    let error = pairs(&["drive"], &[], Some(&sample)).unwrap_err().to_string();
    assert!(error.contains("--sample spare_and_input.toml"), "{error}");
    assert!(error.contains("drive at typ, min, max (withheld)"), "{error}");
}

// Finding R18: a withheld model's worse figure never moves the gated figure
#[test]
fn withheld_worse_figure_does_not_move_the_gate() {
    assert_eq!(worst_written(&[(false, 1.73), (true, 0.42), (true, 0.61)]), Some(0.61));
    assert_eq!(worst_written(&[(true, 0.42), (true, 0.61), (false, 1.73)]), Some(0.61));
    assert_eq!(worst_written(&[(true, 0.61), (false, 1.73), (true, 0.42)]), Some(0.61));
    assert_eq!(worst_written(&[(false, 1.73)]), None);
    assert_eq!(worst_written(&[]), None);
}

#[test]
fn models_at_a_corner_carry_their_flag() {
    let buffers = Buffer::load_all(&sample_root()).unwrap();
    let at_max = listed(&buffers, "max", None).unwrap();
    assert_eq!(shorts(&at_max), [("drive".to_string(), false), ("spare".to_string(), true)]);
    assert_eq!(shorts(&listed(&buffers, "typ", None).unwrap()), [("drive".to_string(), true), ("input".to_string(), true)]);
    assert_eq!(verify::model_path(Path::new("/r"), "drive", "max", false), Path::new("/r/build/withheld/drive_max.ibs"));
    assert_eq!(verify::model_path(Path::new("/r"), "spare", "max", true), Path::new("/r/build/ibis/spare_max.ibs"));
}

#[test]
fn corner_with_only_a_withheld_model_fails() {
    let buffers = Buffer::load_all(&sample_root()).unwrap();
    let drive: Vec<Buffer> = buffers.iter().filter(|buffer| buffer.short == "drive").cloned().collect();
    let error = listed(&drive, "max", None).unwrap_err().to_string();
    assert!(error.contains("no written model at corner max (withheld: drive), so nothing is gated"), "{error}");
    let sample = Sample { path: "only_withheld.toml".into(), models: vec![("drive".into(), "max".into()), ("drive".into(), "typ".into())] };
    let error = listed(&buffers, "max", Some(&sample)).unwrap_err().to_string();
    assert!(error.contains("no written model at corner max in the sample only_withheld.toml"), "{error}");
    assert!(listed(&drive, "nocorner", None).unwrap_err().to_string().contains("no model is declared or withheld at corner nocorner"));
}

// ------------------------------------------------------------------
// Benches
// ------------------------------------------------------------------

// A scratch root with some descriptions of tests/cases/sample, and a setting
// at max whose netlist holds their cells
fn scratch_setting(name: &str, descriptions: &[&str]) -> (PathBuf, Setting) {
    scratch_setting_at(name, "max", descriptions)
}

fn scratch_setting_at(name: &str, corner: &str, descriptions: &[&str]) -> (PathBuf, Setting) {
    let folder = std::env::temp_dir().join(format!("anvil-withheld-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("buffers")).unwrap();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    std::fs::copy(sample_root().join("signoff/anvil.limits.toml"), folder.join(kit::LIMITS_FILE)).unwrap();
    for file in descriptions {
        std::fs::copy(sample_root().join("buffers").join(file), folder.join("buffers").join(file)).unwrap();
    }
    let header = folder.join("header.spice");
    std::fs::write(&header, "* no device models\n").unwrap();
    let netlist = folder.join("cells.spice");
    let cells: String = ["drive", "spare", "input"].iter().map(|cell| format!(".subckt sky130_fd_io__top_{cell} PAD\n.ends\n")).collect();
    std::fs::write(&netlist, cells).unwrap();
    let setting = Setting::new(&folder, corner, header, netlist, folder.join("bench"), 1, None).unwrap();
    (folder, setting)
}

type Bench = fn(&Setting) -> Result<Vec<Figure>>;

fn playback_at_the_gate(setting: &Setting) -> Result<Vec<Figure>> {
    verify::playback::bench(setting, &[verify::playback::load("gate")?], false, false)
}

const BENCHES: [(&str, Bench); 6] = [
    ("iv", verify::iv::bench),
    ("agreement", verify::agreement::bench),
    ("ccomp", verify::ccomp::bench),
    ("ramp", verify::ramp::bench),
    ("playback", playback_at_the_gate),
    ("loadline", verify::loadline::bench),
];

fn failure(name: &str, bench: Bench, setting: &Setting) -> String {
    match bench(setting) {
        Ok(figures) => panic!("{name} passed with {} figures", figures.len()),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn every_bench_fails_at_a_corner_with_only_a_withheld_model() {
    let (folder, setting) = scratch_setting("only", &["drive.toml"]);
    for (name, bench) in BENCHES {
        let error = failure(name, bench, &setting);
        assert!(error.contains("no written model at corner max (withheld: drive), so nothing is gated"), "{name}: {error}");
    }
    assert!(!setting.folder.join("runs").exists(), "a bench simulated");
    std::fs::remove_dir_all(folder).unwrap();
}

// At typ the case holds only the input model: the ramp and load-line benches
// judge no driver table there, so each fails and names the input model it
// passed by (the playback bench drives an input model through 50 ohm). The
// model file is xres4v2's at typ from run x24char, renamed.
#[test]
fn driver_benches_fail_at_a_corner_with_only_an_input_model() {
    let (folder, setting) = scratch_setting_at("input_only", "typ", &["input.toml"]);
    std::fs::create_dir_all(folder.join("build/ibis")).unwrap();
    std::fs::copy(root().join("tests/cases/withheld/input_typ.ibs"), folder.join("build/ibis/input_typ.ibs")).unwrap();
    let expected = [
        ("ramp", "no written model at corner typ has a [Ramp], so nothing is gated (input models, which it does not judge: input)"),
        ("loadline", "no written driver model at corner typ was judged, so nothing is gated (input models, which it does not judge: input)"),
    ];
    for (name, message) in expected {
        let bench = BENCHES.iter().find(|(bench, _)| *bench == name).unwrap().1;
        let error = failure(name, bench, &setting);
        assert!(error.contains(message), "{name}: {error}");
    }
    assert!(!setting.folder.join("runs").exists(), "a bench simulated");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn every_bench_fails_on_a_missing_model_file() {
    let (folder, setting) = scratch_setting("missing", &["drive.toml", "spare.toml"]);
    for (name, bench) in BENCHES {
        let error = failure(name, bench, &setting);
        assert!(error.contains("withheld model") && error.contains("build/withheld/drive_max.ibs cannot be read"), "{name}: {error}");
    }
    std::fs::remove_file(folder.join("buffers/drive.toml")).unwrap();
    for (name, bench) in BENCHES {
        let error = failure(name, bench, &setting);
        assert!(error.contains("declared model") && error.contains("build/ibis/spare_max.ibs cannot be read"), "{name}: {error}");
    }
    std::fs::remove_dir_all(folder).unwrap();
}

// ------------------------------------------------------------------
// Pending list
// ------------------------------------------------------------------

// What the pending list gets wrong: a withheld model without its row
// ibis:CELL/CORNER, or a written one with such a row
fn pending_mismatches(buffers: &[Buffer], pending: &str) -> Vec<String> {
    let keys: Vec<&str> = pending.lines().filter(|line| !line.trim_start().starts_with('#')).filter_map(|line| line.split_whitespace().next()).collect();
    let mut found = Vec::new();
    for buffer in buffers {
        let Some(cell) = buffer.cell.strip_prefix("sky130_fd_io__top_") else {
            found.push(format!("{}: cell {} lacks the prefix sky130_fd_io__top_", buffer.short, buffer.cell));
            continue;
        };
        for (corner, written) in buffer.characterised() {
            let key = format!("ibis:{cell}/{corner}");
            match (written, keys.contains(&key.as_str())) {
                (false, false) => found.push(format!("{} is withheld at {corner} but {key} is not pending", buffer.short)),
                (true, true) => found.push(format!("{} is written at {corner} but {key} is pending", buffer.short)),
                _ => {}
            }
        }
    }
    found
}

#[test]
fn pending_check_catches_each_mismatch() {
    let buffers = Buffer::load_all(&sample_root()).unwrap();
    let read = |name: &str| std::fs::read_to_string(cases().join(name)).unwrap();
    assert!(pending_mismatches(&buffers, &read("pending_good")).is_empty());
    assert_eq!(pending_mismatches(&buffers, &read("pending_missing")), ["drive is withheld at max but ibis:drive/max is not pending"]);
    assert_eq!(pending_mismatches(&buffers, &read("pending_declared")), ["spare is written at max but ibis:spare/max is pending"]);
}

#[test]
fn pending_rows_follow_the_withheld_models() {
    let buffers = Buffer::load_all(&root()).unwrap();
    let pending = std::fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    let found = pending_mismatches(&buffers, &pending);
    assert!(found.is_empty(), "{}", found.join("\n"));
}
