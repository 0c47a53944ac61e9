// ------------------------------------------------------------------
// mod.rs: benches that judge the characterised models
// ------------------------------------------------------------------

pub mod agreement;
pub mod ccomp;
pub mod input_playback;
pub mod iv;
pub mod loadline;
pub mod playback;
pub mod ramp;

use anyhow::{anyhow, bail, Context as _, Result};
use std::path::{Path, PathBuf};

use crate::buffer::{Buffer, Stage};
use crate::deck::{include_line, Context};
use crate::dut::Dut;
use crate::ibis::{self, ParsedModel};
use crate::kit::{self, Corner};
use crate::sample::Sample;
use crate::spice::Runner;

// What a bench is given: under signoff, its header and netlist; alone, the kit's.
// The netlist file includes one prepared netlist per cell, and each deck
// includes only the one that holds its buffer's cell.
pub struct Setting {
    pub root: PathBuf,
    pub corner: Corner,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
    pub runner: Runner,
    // Only the sample's models are judged when one is given
    pub sample: Option<Sample>,
    cells: Vec<(PathBuf, String)>,
}

impl Setting {
    pub fn new(root: &Path, corner_name: &str, header: PathBuf, netlist: PathBuf, folder: PathBuf, jobs: usize, sample: Option<Sample>) -> Result<Setting> {
        let corners = kit::load_corners(root)?;
        let corner = kit::find_corner(&corners, corner_name)?.clone();
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?);
        for path in [&header, &netlist] {
            if !path.is_file() {
                bail!("{} is missing", path.display());
            }
        }
        let cells = cell_files(&netlist, &pdk_root)?;
        std::fs::create_dir_all(&folder)?;
        let runner = Runner::new(folder.join("runs"), root.join("build/cache"), pdk_root, jobs)?;
        Ok(Setting { root: root.to_path_buf(), corner, header, netlist, folder, runner, sample, cells })
    }

    fn cell_file(&self, buffer: &Buffer) -> Result<&(PathBuf, String)> {
        holding(&self.cells, &self.netlist, &buffer.cell)
    }

    pub fn context(&self, buffer: &Buffer) -> Result<Context<'_>> {
        let (path, _) = self.cell_file(buffer)?;
        Ok(Context {
            runner: &self.runner,
            root: self.root.clone(),
            header: include_line(&self.header),
            netlist: include_line(path),
            label: format!("{}_{}", buffer.short, self.corner.name),
        })
    }

    pub fn dut(&self, buffer: &Buffer) -> Result<Dut> {
        let (_, text) = self.cell_file(buffer)?;
        let ports = crate::netlist::ports(text, &buffer.cell)?;
        Dut::from_buffer(buffer, &ports, &self.corner)
    }
}

// The one netlist file that defines the cell
fn holding<'a>(cells: &'a [(PathBuf, String)], netlist: &Path, cell: &str) -> Result<&'a (PathBuf, String)> {
    let found: Vec<&(PathBuf, String)> = cells.iter().filter(|(_, text)| crate::netlist::ports(text, cell).is_ok()).collect();
    match found.as_slice() {
        [one] => Ok(one),
        [] => bail!("no netlist that {} includes holds .subckt {cell}", netlist.display()),
        more => bail!(
            "{} netlists that {} includes hold .subckt {cell}: {}",
            more.len(),
            netlist.display(),
            more.iter().map(|(path, _)| path.display().to_string()).collect::<Vec<_>>().join(", ")
        ),
    }
}

// The files that a netlist file includes, each with its expanded text, or
// the file itself when it includes none
fn cell_files(netlist: &Path, pdk_root: &Path) -> Result<Vec<(PathBuf, String)>> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?;
    let included: Vec<PathBuf> = text.lines().filter_map(crate::cache::include_target).map(PathBuf::from).collect();
    let paths = if included.is_empty() { vec![netlist.to_path_buf()] } else { included };
    let mut cells = Vec::new();
    for path in paths {
        let expanded = crate::cache::expand(&include_line(&path), pdk_root, 0)?;
        cells.push((path, expanded));
    }
    Ok(cells)
}

// ------------------------------------------------------------------
// Models to judge
// ------------------------------------------------------------------

// A written model goes to build/ibis/, a withheld one to build/withheld/
pub fn model_path(root: &Path, short: &str, corner: &str, written: bool) -> PathBuf {
    let folder = if written { "build/ibis" } else { "build/withheld" };
    root.join(folder).join(format!("{short}_{corner}.ibs"))
}

// The characterised corners of a buffer that the sample holds (all of them
// without a sample), each with whether its model is written
pub fn chosen_corners(buffer: &Buffer, sample: Option<&Sample>) -> Vec<(String, bool)> {
    buffer.characterised().into_iter().filter(|(corner, _)| sample.is_none_or(|sample| sample.holds(&buffer.short, corner))).collect()
}

// The buffers whose models are judged at a corner, each with whether its
// model is written; a corner without a written model fails
pub fn listed(buffers: &[Buffer], corner: &str, sample: Option<&Sample>) -> Result<Vec<(Buffer, bool)>> {
    let found: Vec<(Buffer, bool)> = buffers
        .iter()
        .filter_map(|buffer| chosen_corners(buffer, sample).into_iter().find(|(name, _)| name == corner).map(|(_, written)| (buffer.clone(), written)))
        .collect();
    let within = sample.map_or(String::new(), |sample| format!(" in the sample {}", sample.path.display()));
    if found.is_empty() {
        bail!("no model is declared or withheld at corner {corner}{within}, so nothing was judged");
    }
    if !found.iter().any(|(_, written)| *written) {
        let withheld: Vec<&str> = found.iter().map(|(buffer, _)| buffer.short.as_str()).collect();
        bail!("no written model at corner {corner}{within} (withheld: {}), so nothing is gated", withheld.join(", "));
    }
    Ok(found)
}

// A model that a bench judges, read back from its file
pub struct Model {
    pub buffer: Buffer,
    pub file: ibis::IbisFile,
    pub parsed: ParsedModel,
    pub written: bool,
    pub path: PathBuf,
}

pub fn judged_models(setting: &Setting) -> Result<Vec<Model>> {
    let corner = &setting.corner.name;
    let mut found = Vec::new();
    for (buffer, written) in listed(&Buffer::load_all(&setting.root)?, corner, setting.sample.as_ref())? {
        let path = model_path(&setting.root, &buffer.short, corner, written);
        let kind = if written { "declared" } else { "withheld" };
        let file = ibis::read(&path).with_context(|| format!("{kind} model {} cannot be read", path.display()))?;
        let parsed = file.pin_model().with_context(|| format!("{} names no one model by its [Pin]", path.display()))?;
        if !written {
            eprintln!("{} is withheld ({}): judged, not gated", path.display(), buffer.withheld[corner]);
        }
        found.push(Model { buffer, file, parsed, written, path });
    }
    Ok(found)
}

// The gated figure: the worst over the written models. A withheld model's
// value is printed beside it and never moves it.
// The input models that a bench of driver tables passed by, for its error
pub fn passed_by(inputs: &[String]) -> String {
    if inputs.is_empty() { String::new() } else { format!(" (input models, which it does not judge: {})", inputs.join(", ")) }
}

pub fn worst_written(values: &[(bool, f64)]) -> Option<f64> {
    let written: Vec<f64> = values.iter().filter(|(written, _)| *written).map(|(_, value)| *value).collect();
    ccomp::worst_of(&written)
}

// The scheduled model of each of the buffer's stages, read back from its
// file; a file whose schedule and the description's stages differ fails
pub fn scheduled_models(file: &ibis::IbisFile, path: &Path, buffer: &Buffer, top: &ParsedModel) -> Result<Vec<(Stage, ParsedModel)>> {
    let mut found = Vec::new();
    for stage in &buffer.stage {
        let name = crate::stage::model_name(&top.name, &stage.name);
        if !top.schedule.iter().any(|row| row.model.eq_ignore_ascii_case(&name)) {
            bail!("{}: the schedule of {} names no model {name} for stage {}", path.display(), top.name, stage.name);
        }
        let model = file.model(&name).ok_or_else(|| anyhow!("{} holds no model {name}", path.display()))?;
        found.push((stage.clone(), model));
    }
    if let Some(row) = top.schedule.iter().find(|row| !found.iter().any(|(_, model)| model.name.eq_ignore_ascii_case(&row.model))) {
        bail!("{}: the schedule of {} names {}, which is no stage of {}", path.display(), top.name, row.model, buffer.short);
    }
    Ok(found)
}

// Fixed-seed draws (splitmix64), so every run judges the same points.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed)
    }

    pub fn next_unit(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        (z >> 11) as f64 / (1u64 << 53) as f64
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::ibis::{IvRow, ModelType};

    pub fn row(voltage: f64, typ: f64, simulated: bool) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated }
    }

    // Tables whose values all differ; VDD = 3 V, split at 1 V.
    pub fn model() -> ParsedModel {
        ParsedModel {
            name: "test".into(),
            model_type: ModelType::Io,
            polarity_non_inverting: Some(true),
            enable_active_low: Some(true),
            c_comp: 1e-12,
            voltage_range: 3.0,
            temperature: Some(25.0),
            pulldown: vec![row(-3.0, -0.30, true), row(0.0, 0.001, false), row(3.0, 0.05, true), row(6.0, 0.40, true)],
            pullup: vec![row(-3.0, 0.20, true), row(0.0, -0.002, true), row(3.0, -0.04, false), row(6.0, -0.35, true)],
            gnd_clamp: vec![row(-3.0, -2.0, true), row(0.0, -1e-6, true), row(1.0, -1e-9, true), row(3.0, 0.0, true), row(6.0, 0.0, true)],
            power_clamp: vec![row(-3.0, 1.5, true), row(0.0, 2e-6, true), row(2.0, 0.0, true), row(6.0, 0.0, true)],
            ramp: None,
            vinl: None,
            vinh: None,
            waveforms: Vec::new(),
            schedule: Vec::new(),
        }
    }

    #[test]
    fn each_cell_is_simulated_from_the_one_file_that_holds_it() {
        let folder = std::env::temp_dir().join(format!("anvil-cells-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (a, b, c) = (folder.join("cell_a.spice"), folder.join("cell_b.spice"), folder.join("cell_c.spice"));
        std::fs::write(&a, ".subckt shared x\n.ends shared\n.subckt cell_a x y\nX1 x shared\n.ends cell_a\n").unwrap();
        std::fs::write(&b, ".subckt shared x\n.ends shared\n.subckt cell_b x\nX1 x shared\n.ends cell_b\n").unwrap();
        std::fs::write(&c, ".subckt cell_b x\n.ends cell_b\n").unwrap();
        let list = folder.join("cells.spice");
        std::fs::write(&list, format!("* cells\n{}\n{}\n", include_line(&a), include_line(&b))).unwrap();
        let cells = cell_files(&list, Path::new("/nokit")).unwrap();
        assert_eq!(holding(&cells, &list, "cell_a").unwrap().0, a);
        assert_eq!(holding(&cells, &list, "cell_b").unwrap().0, b);
        assert!(holding(&cells, &list, "nokit_cell").unwrap_err().to_string().contains("no netlist that"));
        assert!(holding(&cells, &list, "shared").unwrap_err().to_string().starts_with("2 netlists"));
        std::fs::write(&list, format!("{}\n{}\n", include_line(&c), include_line(&b))).unwrap();
        let cells = cell_files(&list, Path::new("/nokit")).unwrap();
        assert!(holding(&cells, &list, "cell_b").unwrap_err().to_string().starts_with("2 netlists"));
        // A netlist file that includes nothing is itself the one file
        let cells = cell_files(&a, Path::new("/nokit")).unwrap();
        assert_eq!(holding(&cells, &a, "cell_a").unwrap().0, a);
        std::fs::write(&list, format!("{}\n", include_line(&folder.join("nokit_missing.spice")))).unwrap();
        assert!(cell_files(&list, Path::new("/nokit")).is_err());
        std::fs::remove_dir_all(folder).unwrap();
    }

    // The parser's schedule case with its stages named as the writer names
    // them; a stage of the description that the file lacks fails with its name
    #[test]
    fn scheduled_model_missing_from_the_file_fails_with_its_name() {
        let text = include_str!("../../tests/cases/ibis/schedule.ibs").replace("small_fast", "small_typ_fast").replace("small_slow", "small_typ_slow");
        let file = crate::ibis::parser::parse(&text).unwrap();
        let top = file.model("small_typ").unwrap();
        let path = Path::new("schedule.ibs");
        let with_stages = |names: &[&str]| -> Buffer {
            let mut buffer: Buffer = toml::from_str(include_str!("../../tests/cases/buffer/small.toml")).unwrap();
            buffer.stage = names.iter().map(|name| crate::buffer::Stage { name: name.to_string(), pulldown: Some(format!("Vpd_{name}")), pullup: None, reason: "a stage for the test".into() }).collect();
            buffer
        };
        let found = scheduled_models(&file, path, &with_stages(&["fast", "slow"]), &top).unwrap();
        assert_eq!(found.iter().map(|(_, model)| model.name.as_str()).collect::<Vec<_>>(), ["small_typ_fast", "small_typ_slow"]);
        let missing = scheduled_models(&file, path, &with_stages(&["fast", "slow", "late"]), &top).unwrap_err().to_string();
        assert!(missing.contains("names no model small_typ_late for stage late"), "{missing}");
        let extra = scheduled_models(&file, path, &with_stages(&["fast"]), &top).unwrap_err().to_string();
        assert!(extra.contains("names small_typ_slow, which is no stage of top"), "{extra}");
    }

    #[test]
    fn draws_repeat_and_stay_in_range() {
        let first: Vec<f64> = { let mut draw = Draw::new(7); (0..100).map(|_| draw.next_unit()).collect() };
        let second: Vec<f64> = { let mut draw = Draw::new(7); (0..100).map(|_| draw.next_unit()).collect() };
        assert_eq!(first, second);
        assert!(first.iter().all(|&value| (0.0..1.0).contains(&value)));
        let mut other = Draw::new(8);
        assert_ne!(other.next_unit(), first[0]);
    }
}
