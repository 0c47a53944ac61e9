// ------------------------------------------------------------------
// sample.rs: the fixed sample that CI characterises and proves
// ------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anvil::sample::Sample;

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
