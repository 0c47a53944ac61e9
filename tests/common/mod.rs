// ------------------------------------------------------------------
// mod.rs: plain-deck helpers shared by the ngspice tests
// ------------------------------------------------------------------

#![allow(dead_code)]

use std::path::{Path, PathBuf};

use anvil::deck::Context;
use anvil::dut::{Dut, Source};
use anvil::kit::Kit;
use anvil::spice::Runner;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// A fresh folder per test binary and name
pub fn scratch(name: &str) -> PathBuf {
    let binary = std::env::current_exe().ok().and_then(|path| path.file_stem().map(|stem| stem.to_string_lossy().to_string())).unwrap_or_default();
    let folder = std::env::temp_dir().join(format!("anvil-{binary}-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn runner(folder: &Path) -> Runner {
    let kit = Kit::open(anvil::kit::DEFAULT_KIT).expect("the default kit is installed");
    Runner::new(folder.join("runs"), folder.join("cache"), kit.root, 1).expect("ngspice is installed")
}

pub fn context<'a>(runner: &'a Runner, label: &str) -> Context<'a> {
    Context { runner, root: root(), header: "* no device models\n.option reltol=1e-4".into(), netlist: String::new(), label: label.into() }
}

// A netlist on the pad, with a data pin between the given levels if any
pub fn plain_dut(instance: &str, data: Option<(f64, f64)>) -> Dut {
    let sources = data.map(|(low, high)| vec![Source { name: "v_out".into(), node: "n_out".into(), high, low, z: low }]).unwrap_or_default();
    Dut { sources, instance: instance.into(), data_source: data.map(|_| "v_out".into()), alone_above: None, integration: Default::default(), trtol: anvil::buffer::TRTOL }
}
