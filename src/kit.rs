// ------------------------------------------------------------------
// kit.rs: corners, model header and ngspice start-up settings
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

pub const DEFAULT_KIT: &str = "sky130A";
pub const LIMITS_FILE: &str = "signoff/anvil.limits.toml";

// Kept equal to [spice] options in signoff/anvil.toml by a test, so that the
// characteriser and the benches solve to the same tolerance.
pub const SPICE_OPTIONS: &str = "reltol=1e-4";

// Same start-up lines that signoff writes for sky130.
pub const SPICEINIT: &[&str] = &[
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
];

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub vccd: f64,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<CornerEntry>,
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    #[serde(default)]
    params: toml::Table,
}

pub fn parse_corners(text: &str) -> Result<Vec<Corner>> {
    let file: LimitsFile = toml::from_str(text).context("limits file")?;
    if file.corner.is_empty() {
        bail!("the limits file defines no [[corner]]");
    }
    let mut corners = Vec::new();
    for entry in file.corner {
        let vccd = entry
            .params
            .get("vccd")
            .and_then(|value| value.as_float().or_else(|| value.as_integer().map(|v| v as f64)))
            .ok_or_else(|| anyhow!("corner {} has no params.vccd", entry.name))?;
        if !["tt", "ss", "ff", "sf", "fs"].contains(&entry.process.as_str()) {
            bail!("corner {}: unknown process {}", entry.name, entry.process);
        }
        if !(entry.vdd > 0.0 && vccd > 0.0) {
            bail!("corner {}: supplies must be positive", entry.name);
        }
        corners.push(Corner { name: entry.name, process: entry.process, vdd: entry.vdd, temp: entry.temp, vccd });
    }
    Ok(corners)
}

pub fn load_corners(root: &Path) -> Result<Vec<Corner>> {
    let path = root.join(LIMITS_FILE);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    parse_corners(&text).with_context(|| path.display().to_string())
}

pub fn find_corner<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner> {
    corners
        .iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| anyhow!("no corner {name} in {LIMITS_FILE}"))
}

// ------------------------------------------------------------------
// Kit files
// ------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    pub fn open(name: &str) -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
        Kit::open_in(Path::new(&pdk_root), name)
    }

    pub fn open_in(pdk_root: &Path, name: &str) -> Result<Kit> {
        let kit = Kit { name: name.to_string(), root: pdk_root.join(name) };
        for path in [kit.model_library(), kit.io_netlist()] {
            if !path.is_file() {
                bail!("kit {name}: {} is missing", path.display());
            }
        }
        Ok(kit)
    }

    pub fn model_library(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn io_netlist(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")
    }

    // Model header
    pub fn header(&self, corner: &Corner) -> String {
        format!(
            "* models for corner {name}\n.lib \"{library}\" {process}\n.option seed=1 {SPICE_OPTIONS}\n.temp {temp}\n.param vdd={vdd} vccd={vccd}\n",
            name = corner.name,
            library = self.model_library().display(),
            process = corner.process,
            temp = corner.temp,
            vdd = corner.vdd,
            vccd = corner.vccd,
        )
    }
}

pub fn spiceinit_text() -> String {
    SPICEINIT.join("\n") + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "models"
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
params = {vccd = 1.8}
[[corner]]
name = "min"
process = "ss"
vdd = 3.0
temp = 100
params = {vccd = 1.6}
"#;

    #[test]
    fn corners_read_from_limits() {
        let corners = parse_corners(LIMITS).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1], Corner { name: "min".into(), process: "ss".into(), vdd: 3.0, temp: 100.0, vccd: 1.6 });
    }

    #[test]
    fn corner_without_vccd_fails() {
        let text = LIMITS.replace("params = {vccd = 1.6}", "");
        assert!(parse_corners(&text).is_err());
    }

    #[test]
    fn garbled_limits_fail() {
        assert!(parse_corners("[[corner]\nname = ").is_err());
        assert!(parse_corners("kind = \"models\"\n").is_err());
    }

    #[test]
    fn unknown_corner_fails() {
        let corners = parse_corners(LIMITS).unwrap();
        assert!(find_corner(&corners, "max").is_err());
    }

    #[test]
    fn wrong_kit_name_fails() {
        let error = Kit::open_in(Path::new("/nonexistent-pdk-root"), "nokit").unwrap_err();
        assert!(error.to_string().contains("nokit"));
        if let Ok(root) = std::env::var("PDK_ROOT") {
            assert!(Kit::open_in(Path::new(&root), "nokit").is_err());
        }
    }

    #[test]
    fn locked_limits_hold_three_corners() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let corners = load_corners(root).unwrap();
        let names: Vec<_> = corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["typ", "min", "max"]);
    }

    #[test]
    fn spice_options_match_signoff_configuration() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("signoff/anvil.toml")).unwrap();
        let config: toml::Table = toml::from_str(&text).unwrap();
        let options = config["spice"]["options"].as_str().unwrap();
        assert_eq!(options, SPICE_OPTIONS);
    }
}
