// ------------------------------------------------------------------
// configurations.rs: the CI and release sign-off configurations agree
// ------------------------------------------------------------------

use toml::{Table, Value};

const CI: &str = "signoff/anvil.toml";
const RELEASE: &str = "signoff/anvil_release.toml";

fn configuration(path: &str) -> Table {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(path);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
    toml::from_str(&text).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn entries(table: &Table, key: &str) -> Vec<Value> {
    table.get(key).and_then(Value::as_array).cloned().unwrap_or_default()
}

// A command without its --sample argument, in either spelling
fn without_sample(command: &str) -> String {
    let mut words = Vec::new();
    let mut skip = false;
    for word in command.split_whitespace() {
        if skip {
            skip = false;
        } else if word == "--sample" {
            skip = true;
        } else if !word.starts_with("--sample=") {
            words.push(word);
        }
    }
    words.join(" ")
}

// The benches apart from the sample and the time-out, which the release run
// sets from its own measured times (architecture section 12)
fn benches(table: &Table) -> Vec<Value> {
    let mut benches = entries(table, "bench");
    for bench in &mut benches {
        if let Some(Value::String(command)) = bench.get_mut("command") {
            *command = without_sample(command);
        }
        if let Some(fields) = bench.as_table_mut() {
            let minutes = fields.remove("minutes").and_then(|value| value.as_integer());
            assert!(minutes.is_some_and(|minutes| minutes > 0), "every bench states its time-out in minutes");
        }
    }
    benches
}

#[test]
fn sample_argument_is_dropped() {
    assert_eq!(without_sample("anvil bench iv --sample signoff/sample.toml --jobs 1"), "anvil bench iv --jobs 1");
    assert_eq!(without_sample("anvil bench iv --jobs 1 --sample=signoff/sample.toml"), "anvil bench iv --jobs 1");
    assert_eq!(without_sample("anvil bench iv --jobs 1"), "anvil bench iv --jobs 1");
}

#[test]
fn release_configuration_follows_ci() {
    let ci = configuration(CI);
    let release = configuration(RELEASE);
    assert_eq!(release.get("include"), ci.get("include"), "include");
    assert_eq!(release.get("spice"), ci.get("spice"), "[spice]");
    assert_eq!(entries(&release, "cell"), entries(&ci, "cell"), "[[cell]]");
    assert_eq!(entries(&release, "spec"), entries(&ci, "spec"), "[[spec]]");
    assert_eq!(benches(&release), benches(&ci), "[[bench]] apart from --sample and minutes");
}

#[test]
fn release_configuration_takes_every_model() {
    let release = configuration(RELEASE);
    assert_eq!(release.get("include").and_then(Value::as_str), Some("signoff/anvil.limits.toml"));
    for bench in entries(&release, "bench") {
        let command = bench.get("command").and_then(Value::as_str).unwrap_or_default();
        assert!(!command.contains("--sample"), "the release bench runs a sample: {command}");
    }
    assert!(entries(&release, "fault").is_empty(), "the planted faults are CI's");
    let rebuilt = entries(&release, "rebuilt");
    assert_eq!(rebuilt.len(), 1);
    assert_eq!(rebuilt[0].get("committed").and_then(Value::as_str), Some("samples/*.ibs"));
    assert_eq!(rebuilt[0].get("built").and_then(Value::as_str), Some("build/ibis/*.ibs"));

    // Every buffer that declares a corner, in every bench
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let cells: Vec<Value> = entries(&release, "cell").iter().filter_map(|cell| cell.get("name").cloned()).collect();
    for buffer in anvil::buffer::Buffer::load_all(root).unwrap().iter().filter(|buffer| !buffer.corners.is_empty()) {
        let cell = Value::String(buffer.cell.clone());
        assert!(cells.contains(&cell), "{} has no [[cell]]", buffer.cell);
        for bench in entries(&release, "bench") {
            let listed = bench.get("cell").and_then(Value::as_array).cloned().unwrap_or_default();
            assert!(listed.contains(&cell), "bench {:?} leaves out {}", bench.get("name"), buffer.cell);
        }
    }
}
