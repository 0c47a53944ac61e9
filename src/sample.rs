// ------------------------------------------------------------------
// sample.rs: the fixed sample of models that CI builds
// ------------------------------------------------------------------

use anyhow::{bail, Context as _, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

use crate::buffer::Buffer;
use crate::kit::{self, Corner};

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SampleFile {
    model: Vec<Entry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    buffer: String,
    corners: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub path: PathBuf,
    // (short name, corner) in the file's order
    pub models: Vec<(String, String)>,
}

impl Sample {
    // A sample file below root, checked against the descriptions and locked corners there
    pub fn load(root: &Path, path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(root.join(path)).with_context(|| format!("reading {}", path.display()))?;
        let buffers = Buffer::load_all(root)?;
        let corners = kit::load_corners(root)?;
        let models = parse(&text, &buffers, &corners).with_context(|| path.display().to_string())?;
        Ok(Sample { path: path.to_path_buf(), models })
    }

    pub fn holds(&self, short: &str, corner: &str) -> bool {
        self.models.iter().any(|(name, at)| name == short && at == corner)
    }
}

pub fn parse(text: &str, buffers: &[Buffer], corners: &[Corner]) -> Result<Vec<(String, String)>> {
    let file: SampleFile = toml::from_str(text)?;
    if file.model.is_empty() {
        bail!("the sample names no [[model]]");
    }

    let mut models: Vec<(String, String)> = Vec::new();
    for entry in &file.model {
        let Some(buffer) = buffers.iter().find(|buffer| buffer.short == entry.buffer) else {
            let names: Vec<&str> = buffers.iter().map(|buffer| buffer.short.as_str()).collect();
            bail!("buffer {} is described by no buffers/*.toml; the buffers are: {}", entry.buffer, names.join(", "));
        };
        if entry.corners.is_empty() {
            bail!("the [[model]] of {} names no corner", entry.buffer);
        }
        for corner in &entry.corners {
            if !buffer.characterised().iter().any(|(name, _)| name == corner) {
                let withheld: Vec<&str> = buffer.withheld.keys().map(String::as_str).collect();
                bail!(
                    "{} at {corner} is neither declared nor withheld in its description (declared: {}; withheld: {})",
                    buffer.short,
                    or_none(&buffer.corners.iter().map(String::as_str).collect::<Vec<_>>()),
                    or_none(&withheld)
                );
            }
            if models.iter().any(|(name, at)| name == &buffer.short && at == corner) {
                bail!("{} at {corner} is named twice", buffer.short);
            }
            models.push((buffer.short.clone(), corner.clone()));
        }
    }

    // Finding R23: every bench runs at every locked corner and gates on the
    // written models, so each corner needs a written I/O model.
    for corner in corners {
        let found = models.iter().any(|(short, at)| {
            at == &corner.name && buffers.iter().any(|buffer| &buffer.short == short && buffer.is_io() && !buffer.is_withheld(at))
        });
        if !found {
            bail!("the sample holds no written model of Model_type I/O at corner {}, where every bench runs", corner.name);
        }
    }
    Ok(models)
}

fn or_none(names: &[&str]) -> String {
    if names.is_empty() { "none".to_string() } else { names.join(", ") }
}
