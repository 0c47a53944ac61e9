// ------------------------------------------------------------------
// mod.rs: IBIS 4.2 model files, written and read
// ------------------------------------------------------------------

pub mod model;
pub mod number;
pub mod parser;
pub mod writer;

pub use model::{FileSpec, IvRow, ModelSpec, ModelType, ParsedModel, Ramp, Table};
pub use number::{parse_number, NumberError};
pub use parser::{parse, IbisFile, Line, ParseError, Token, IV_TABLE_ROW_LIMIT};
pub use writer::write;
