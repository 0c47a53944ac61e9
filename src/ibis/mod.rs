// ------------------------------------------------------------------
// mod.rs: IBIS 4.2 model files, written and read
// ------------------------------------------------------------------

pub mod model;
pub mod number;
pub mod parser;
pub mod writer;

pub use model::{FileSpec, IvRow, ModelSpec, ModelType, ParsedModel, Ramp, ScheduleRow, Table, VtRow, Waveform};
pub use number::{parse_number, NumberError};
pub use writer::write;
pub use parser::{parse, parse_bytes, IbisFile, Line, Package, ParseError, Pin, Token, IV_TABLE_ROW_LIMIT, LINE_LIMIT, VT_TABLE_ROW_LIMIT};

use anyhow::{anyhow, Context as _, Result};
use std::path::Path;

// A file as a user hands it over: ASCII bytes, and [File Name] equal to its own name
pub fn read(path: &Path) -> Result<IbisFile> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    let name = path.file_name().and_then(|name| name.to_str()).unwrap_or_default();
    let file = parse_bytes(&bytes).and_then(|file| file.check_name(name).map(|_| file));
    file.map_err(|error| anyhow!("{}: {error}", path.display()))
}
