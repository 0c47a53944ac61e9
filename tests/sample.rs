// ------------------------------------------------------------------
// sample.rs: the fixed sample that CI characterises and proves
// ------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anvil::buffer::Buffer;
use anvil::sample::Sample;

const FLAG: &str = "--sample signoff/sample.toml";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// drive (typ, min; withheld at max), input (typ) and spare (max)
fn cases() -> PathBuf {
    root().join("tests/cases/sample")
}

fn refused(name: &str) -> String {
    match Sample::load(&cases(), Path::new(name)) {
        Ok(sample) => panic!("{name} was taken: {:?}", sample.models),
        Err(error) => format!("{error:#}"),
    }
}

// ------------------------------------------------------------------
// Sample files
// ------------------------------------------------------------------

#[test]
fn good_sample_loads() {
    let sample = Sample::load(&cases(), Path::new("good.toml")).unwrap();
    let pair = |short: &str, corner: &str| (short.to_string(), corner.to_string());
    assert_eq!(sample.models, [pair("drive", "typ"), pair("drive", "min"), pair("drive", "max"), pair("spare", "max"), pair("input", "typ")]);
    assert_eq!(sample.path, Path::new("good.toml"));
    assert!(sample.holds("drive", "max") && sample.holds("input", "typ"));
    assert!(!sample.holds("input", "max") && !sample.holds("spare", "typ"));
}

#[test]
fn unknown_buffer_fails() {
    let error = refused("nokit.toml");
    assert!(error.contains("buffer nokit is described by no buffers/*.toml; the buffers are: drive, input, spare"), "{error}");
}

#[test]
fn corner_neither_declared_nor_withheld_fails() {
    let error = refused("undeclared_corner.toml");
    assert!(error.contains("input at min is neither declared nor withheld in its description (declared: typ; withheld: none)"), "{error}");
    let error = refused("no_corner.toml");
    assert!(error.contains("the [[model]] of input names no corner"), "{error}");
}

#[test]
fn duplicate_model_fails() {
    assert!(refused("duplicate.toml").contains("drive at typ is named twice"));
    assert!(refused("duplicate_corner.toml").contains("drive at min is named twice"));
}

#[test]
fn unknown_key_or_garbled_file_fails() {
    let error = refused("unknown_key.toml");
    assert!(error.contains("unknown field `colour`"), "{error}");
    let error = refused("garbled.toml");
    assert!(error.contains("garbled.toml") && error.contains("TOML parse error"), "{error}");
    let error = refused("no_model.toml");
    assert!(error.contains("missing field `model`"), "{error}");
    let error = refused("no_such_file.toml");
    assert!(error.contains("reading") && error.contains("no_such_file.toml"), "{error}");
}

// Finding R23: every bench runs at every locked corner
#[test]
fn sample_without_an_io_model_at_a_corner_fails() {
    let error = refused("no_io_at_min.toml");
    assert!(error.contains("no written model of Model_type I/O at corner min"), "{error}");
    let error = refused("withheld_io_at_max.toml");
    assert!(error.contains("no written model of Model_type I/O at corner max"), "{error}");
}

// ------------------------------------------------------------------
// The project's sample
// ------------------------------------------------------------------

#[test]
fn project_sample_validates_and_its_written_models_are_committed() {
    let sample = Sample::load(&root(), Path::new("signoff/sample.toml")).unwrap();
    let buffers = Buffer::load_all(&root()).unwrap();
    for (short, corner) in &sample.models {
        let buffer = buffers.iter().find(|buffer| &buffer.short == short).unwrap();
        if buffer.is_withheld(corner) {
            continue;
        }
        let path = root().join("samples").join(format!("{short}_{corner}.ibs"));
        assert!(path.is_file(), "{} is not committed", path.display());
        anvil::ibis::read(&path).unwrap();
    }
}

// CI's sample: gpiov2 at every corner; a buffer whose DC points are solved
// alone from rest, as gpio_ovtv2's above 0.3 VDD are, costs too much for CI
// and is proved by the release run alone (architecture section 12)
#[test]
fn ci_sample_is_gpiov2_at_every_corner_without_costly_points() {
    let sample = Sample::load(&root(), Path::new("signoff/sample.toml")).unwrap();
    let buffers = Buffer::load_all(&root()).unwrap();
    let mut io: Vec<(String, String)> = sample.models.iter().filter(|(short, _)| buffers.iter().any(|buffer| &buffer.short == short && buffer.is_io())).cloned().collect();
    io.sort();
    let wanted: Vec<(String, String)> = ["max", "min", "typ"].iter().map(|corner| ("gpiov2".to_string(), corner.to_string())).collect();
    assert_eq!(io, wanted);
    for (short, corner) in &sample.models {
        let buffer = buffers.iter().find(|buffer| &buffer.short == short).unwrap();
        assert_eq!(buffer.operating_point(), anvil::buffer::OperatingPoint::Newton, "{short} at {corner} solves its DC points from a transient operating point");
        assert_eq!(buffer.alone_above(1.0), None, "{short} at {corner} solves DC points alone");
        assert!(buffer.is_io() || corner == "typ", "the input model is sampled at typ only, not {short} at {corner}");
    }
}

// CI builds and judges the sample alone, and compares each written model with its committed copy
#[test]
fn ci_configuration_follows_the_sample() {
    let text = std::fs::read_to_string(root().join("signoff/anvil.toml")).unwrap();
    let config: toml::Table = toml::from_str(&text).unwrap();
    let entries = |key: &str| config.get(key).and_then(|value| value.as_array()).cloned().unwrap_or_else(|| panic!("signoff/anvil.toml has no [[{key}]]"));
    let field = |entry: &toml::Value, key: &str| entry.get(key).and_then(|value| value.as_str()).map(str::to_string);

    for bench in entries("bench") {
        let command = field(&bench, "command").unwrap();
        assert!(command.contains(FLAG), "[[bench]] {command}");
    }
    for fault in entries("fault") {
        if let Some(build) = field(&fault, "build").filter(|build| build.contains("anvil characterize")) {
            assert!(build.contains(FLAG), "[[fault]] {build}");
        }
    }
    let script = std::fs::read_to_string(root().join(".ci/run")).unwrap();
    let calls: Vec<&str> = script.lines().filter(|line| line.contains("anvil characterize")).collect();
    assert!(!calls.is_empty());
    assert!(calls.iter().all(|line| line.contains(FLAG)), "{calls:?}");

    let mut rebuilt: Vec<(String, String)> = entries("rebuilt").iter().map(|entry| (field(entry, "committed").unwrap(), field(entry, "built").unwrap())).collect();
    rebuilt.sort();
    let sample = Sample::load(&root(), Path::new("signoff/sample.toml")).unwrap();
    let buffers = Buffer::load_all(&root()).unwrap();
    let mut expected: Vec<(String, String)> = sample
        .models
        .iter()
        .filter(|(short, corner)| !buffers.iter().any(|buffer| &buffer.short == short && buffer.is_withheld(corner)))
        .map(|(short, corner)| (format!("samples/{short}_{corner}.ibs"), format!("build/ibis/{short}_{corner}.ibs")))
        .collect();
    expected.sort();
    assert_eq!(rebuilt, expected);
}
