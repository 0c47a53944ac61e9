// ------------------------------------------------------------------
// liberty.rs: Liberty reader for the kit's pad timing tables
// ------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};

use crate::interp::interp_linear;
use crate::kit::{Corner, Kit};

pub const LIBRARY_FOLDER: &str = "libs.ref/sky130_fd_io/lib";
pub const TRANSITION_VARIABLE: &str = "input_net_transition";
pub const LOAD_VARIABLE: &str = "total_output_net_capacitance";
pub const SCALAR_TEMPLATE: &str = "scalar";

const TIME_UNITS: [(&str, f64); 3] = [("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)];
const CAPACITANCE_UNITS: [(&str, f64); 2] = [("ff", 1e-15), ("pf", 1e-12)];

// ------------------------------------------------------------------
// Syntax tree
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn name(&self) -> &str {
        self.args.first().map_or("", String::as_str)
    }

    // A repeated attribute is refused rather than read as its first or last copy.
    pub fn attribute(&self, name: &str) -> Result<Option<&Attribute>> {
        let mut found = self.attributes.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let (Some(first), Some(second)) = (first, found.next()) {
            bail!(
                "line {}: {name} is given twice in {} ({}), at lines {} and {}",
                self.line,
                self.kind,
                self.name(),
                first.line,
                second.line
            );
        }
        Ok(first)
    }

    pub fn simple(&self, name: &str) -> Result<Option<&str>> {
        match self.attribute(name)? {
            None => Ok(None),
            Some(Attribute { value: Value::Simple(text), .. }) => Ok(Some(text)),
            Some(attribute) => bail!("line {}: {name} must be written as {name} : value ;", attribute.line),
        }
    }

    pub fn complex(&self, name: &str) -> Result<Option<&[String]>> {
        match self.attribute(name)? {
            None => Ok(None),
            Some(Attribute { value: Value::Complex(args), .. }) => Ok(Some(args)),
            Some(attribute) => bail!("line {}: {name} must be written as {name} (values) ;", attribute.line),
        }
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    fn attribute_line(&self, name: &str) -> usize {
        self.attributes
            .iter()
            .find(|attribute| attribute.name == name)
            .map_or(self.line, |attribute| attribute.line)
    }
}

// ------------------------------------------------------------------
// Tokens
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Open,
    Close,
    OpenBrace,
    CloseBrace,
    Colon,
    Semicolon,
    Comma,
}

impl fmt::Display for Token {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Token::Word(word) => write!(formatter, "{word}"),
            Token::Text(text) => write!(formatter, "\"{text}\""),
            Token::Open => write!(formatter, "("),
            Token::Close => write!(formatter, ")"),
            Token::OpenBrace => write!(formatter, "{{"),
            Token::CloseBrace => write!(formatter, "}}"),
            Token::Colon => write!(formatter, ":"),
            Token::Semicolon => write!(formatter, ";"),
            Token::Comma => write!(formatter, ","),
        }
    }
}

// The statement line stays put across a backslash continuation, so that an
// attribute may end at a line break without its semicolon.
#[derive(Debug, Clone)]
struct Lexeme {
    token: Token,
    line: usize,
    statement_line: usize,
}

fn is_word_char(c: char) -> bool {
    !c.is_whitespace() && !"(){}:;,\"\\".contains(c)
}

fn tokenize(text: &str) -> Result<Vec<Lexeme>> {
    let chars: Vec<char> = text.chars().collect();
    let mut lexemes = Vec::new();
    let mut line = 1;
    let mut statement_line = 1;
    let mut index = 0;

    while index < chars.len() {
        let c = chars[index];
        let single = match c {
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            '{' => Some(Token::OpenBrace),
            '}' => Some(Token::CloseBrace),
            ':' => Some(Token::Colon),
            ';' => Some(Token::Semicolon),
            ',' => Some(Token::Comma),
            _ => None,
        };
        if let Some(token) = single {
            lexemes.push(Lexeme { token, line, statement_line });
            index += 1;
            continue;
        }

        match c {
            '\n' => {
                line += 1;
                statement_line = line;
                index += 1;
            }
            c if c.is_whitespace() => index += 1,

            // comment
            '/' if chars.get(index + 1) == Some(&'*') => {
                let start = line;
                index += 2;
                loop {
                    match chars.get(index) {
                        None => bail!("line {start}: comment is not closed"),
                        Some('*') if chars.get(index + 1) == Some(&'/') => break,
                        Some('\n') => line += 1,
                        Some(_) => {}
                    }
                    index += 1;
                }
                index += 2;
                if line != start {
                    statement_line = line;
                }
            }

            // line continuation
            '\\' => {
                let mut next = index + 1;
                while matches!(chars.get(next), Some(' ' | '\t' | '\r')) {
                    next += 1;
                }
                match chars.get(next) {
                    Some('\n') => line += 1,
                    None => {}
                    Some(_) => bail!("line {line}: a backslash must end its line"),
                }
                index = next + 1;
            }

            // quoted string
            '"' => {
                let start = line;
                let mut text = String::new();
                index += 1;
                loop {
                    match chars.get(index) {
                        None => bail!("line {start}: string is not closed"),
                        Some('"') => break,
                        Some('\\') if chars.get(index + 1) == Some(&'\n') => {
                            line += 1;
                            index += 1;
                        }
                        Some('\\') if chars.get(index + 1) == Some(&'\r') && chars.get(index + 2) == Some(&'\n') => {
                            line += 1;
                            index += 2;
                        }
                        Some('\\') if chars.get(index + 1) == Some(&'"') => {
                            text.push('"');
                            index += 1;
                        }
                        Some('\n') => {
                            line += 1;
                            text.push('\n');
                        }
                        Some(&other) => text.push(other),
                    }
                    index += 1;
                }
                index += 1;
                lexemes.push(Lexeme { token: Token::Text(text), line: start, statement_line });
            }

            _ => {
                let start = index;
                while index < chars.len()
                    && is_word_char(chars[index])
                    && !(chars[index] == '/' && chars.get(index + 1) == Some(&'*'))
                {
                    index += 1;
                }
                let word: String = chars[start..index].iter().collect();
                lexemes.push(Lexeme { token: Token::Word(word), line, statement_line });
            }
        }
    }
    Ok(lexemes)
}

// ------------------------------------------------------------------
// Statements
// ------------------------------------------------------------------

struct Parser {
    lexemes: Vec<Lexeme>,
    position: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Lexeme> {
        self.lexemes.get(self.position)
    }

    fn next(&mut self) -> Option<Lexeme> {
        let lexeme = self.lexemes.get(self.position).cloned();
        self.position += 1;
        lexeme
    }

    fn end_line(&self) -> usize {
        self.lexemes.last().map_or(1, |lexeme| lexeme.line)
    }

    // Attributes and groups up to the closing brace of the group opened at
    // `opened` (line and kind), or up to the end of the text at top level
    fn body(&mut self, opened: Option<(usize, &str)>) -> Result<(Vec<Attribute>, Vec<Group>)> {
        let mut attributes = Vec::new();
        let mut groups = Vec::new();
        loop {
            let Some(lexeme) = self.next() else {
                if let Some((line, kind)) = opened {
                    bail!("line {line}: group {kind} is not closed by the end of the text");
                }
                break;
            };
            match lexeme.token {
                Token::CloseBrace if opened.is_some() => break,
                Token::CloseBrace => bail!("line {}: }} closes no group", lexeme.line),
                Token::Semicolon => {}
                Token::Word(name) => match self.statement(name, lexeme.line)? {
                    Statement::Attribute(attribute) => attributes.push(attribute),
                    Statement::Group(group) => groups.push(group),
                },
                other => bail!("line {}: expected an attribute or group name, found {other}", lexeme.line),
            }
        }
        Ok((attributes, groups))
    }

    fn statement(&mut self, name: String, line: usize) -> Result<Statement> {
        match self.next() {
            Some(Lexeme { token: Token::Colon, statement_line, .. }) => {
                let mut words = Vec::new();
                while let Some(lexeme) = self.peek() {
                    match &lexeme.token {
                        Token::Word(word) | Token::Text(word) if lexeme.statement_line == statement_line => {
                            words.push(word.clone());
                            self.position += 1;
                        }
                        _ => break,
                    }
                }
                ensure!(!words.is_empty(), "line {line}: attribute {name} has no value");
                self.end_statement(&name, statement_line)?;
                Ok(Statement::Attribute(Attribute { name, value: Value::Simple(words.join(" ")), line }))
            }
            Some(Lexeme { token: Token::Open, .. }) => {
                let args = self.args(&name, line)?;
                if matches!(self.peek(), Some(Lexeme { token: Token::OpenBrace, .. })) {
                    self.position += 1;
                    let (attributes, groups) = self.body(Some((line, &name)))?;
                    return Ok(Statement::Group(Group { kind: name, args, line, attributes, groups }));
                }
                let statement_line = self.lexemes[self.position - 1].statement_line;
                self.end_statement(&name, statement_line)?;
                Ok(Statement::Attribute(Attribute { name, value: Value::Complex(args), line }))
            }
            Some(other) => bail!("line {}: expected : or ( after {name}, found {}", other.line, other.token),
            None => bail!("line {line}: {name} is cut off by the end of the text"),
        }
    }

    fn args(&mut self, name: &str, line: usize) -> Result<Vec<String>> {
        let mut args = Vec::new();
        if matches!(self.peek(), Some(Lexeme { token: Token::Close, .. })) {
            self.position += 1;
            return Ok(args);
        }
        loop {
            match self.next() {
                Some(Lexeme { token: Token::Word(word) | Token::Text(word), .. }) => args.push(word),
                Some(other) => bail!("line {}: {name} (...) expected a value, found {}", other.line, other.token),
                None => bail!("line {line}: {name} (... is not closed by the end of the text"),
            }
            match self.next() {
                Some(Lexeme { token: Token::Comma, .. }) => {}
                Some(Lexeme { token: Token::Close, .. }) => return Ok(args),
                Some(other) => bail!("line {}: {name} (...) expected , or ), found {}", other.line, other.token),
                None => bail!("line {line}: {name} (... is not closed by the end of the text"),
            }
        }
    }

    // A statement ends at its semicolon or, without one, at a line break.
    fn end_statement(&mut self, name: &str, statement_line: usize) -> Result<()> {
        match self.peek() {
            Some(Lexeme { token: Token::Semicolon, .. }) => self.position += 1,
            Some(Lexeme { token: Token::CloseBrace, .. }) | None => {}
            Some(lexeme) if lexeme.statement_line == statement_line => {
                bail!("line {}: {name} expected ; found {}", lexeme.line, lexeme.token)
            }
            Some(_) => {}
        }
        Ok(())
    }
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

// Parse Liberty text into its one library group.
pub fn parse(text: &str) -> Result<Group> {
    let mut parser = Parser { lexemes: tokenize(text)?, position: 0 };
    let (attributes, groups) = parser.body(None)?;
    if let Some(attribute) = attributes.first() {
        bail!("line {}: attribute {} stands outside the library group", attribute.line, attribute.name);
    }
    match groups.as_slice() {
        [library] if library.kind == "library" => Ok(library.clone()),
        [] => bail!("line {}: the text holds no library group", parser.end_line()),
        [other] => bail!("line {}: the text holds {} ({}), not a library group", other.line, other.kind, other.name()),
        [_, second, ..] => bail!("line {}: a second group follows the library group", second.line),
    }
}

// ------------------------------------------------------------------
// Numbers and units
// ------------------------------------------------------------------

fn number(text: &str, line: usize, what: &str) -> Result<f64> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| anyhow!("line {line}: {what}: {text:?} is not a number"))?;
    ensure!(value.is_finite(), "line {line}: {what}: {text:?} is not finite");
    Ok(value)
}

// Numbers of a list such as index_1 ("0.01, 0.26, 0.51"), in one or several strings
fn number_list(args: &[String], line: usize, what: &str) -> Result<Vec<f64>> {
    args.iter()
        .flat_map(|arg| arg.split(|c: char| c == ',' || c.is_whitespace()))
        .filter(|item| !item.is_empty())
        .map(|item| number(item, line, what))
        .collect()
}

fn required<'a>(group: &'a Group, name: &str) -> Result<&'a str> {
    group
        .simple(name)?
        .ok_or_else(|| anyhow!("line {}: {} {} has no {name}", group.line, group.kind, group.name()))
}

fn parse_time_unit(text: &str, line: usize) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    for (suffix, scale) in TIME_UNITS {
        if let Some(count) = lower.strip_suffix(suffix) {
            let count = number(count, line, "time_unit")?;
            ensure!(count > 0.0, "line {line}: time_unit {text} is not positive");
            return Ok(count * scale);
        }
    }
    bail!("line {line}: time_unit {text} has no unit of ps, ns or us")
}

fn parse_capacitance_unit(args: &[String], line: usize) -> Result<f64> {
    let [count, unit] = args else {
        bail!("line {line}: capacitive_load_unit needs a number and a unit, found {} values", args.len());
    };
    let count = number(count, line, "capacitive_load_unit")?;
    ensure!(count > 0.0, "line {line}: capacitive_load_unit {count} is not positive");
    let lower = unit.trim().to_ascii_lowercase();
    let Some((_, scale)) = CAPACITANCE_UNITS.iter().find(|(name, _)| *name == lower) else {
        bail!("line {line}: capacitive_load_unit {unit} is neither ff nor pf");
    };
    Ok(count * scale)
}

// ------------------------------------------------------------------
// Library
// ------------------------------------------------------------------

// Thresholds in % of the swing
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

// Units in seconds and farads
#[derive(Debug, Clone)]
pub struct Library {
    pub name: String,
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub thresholds: Thresholds,
    pub root: Group,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Library::parse(&text).with_context(|| path.display().to_string())
    }

    pub fn parse(text: &str) -> Result<Library> {
        let root = parse(text)?;
        let name = root.name().to_string();

        let time_unit = match root.simple("time_unit")? {
            Some(text) => parse_time_unit(text, root.attribute_line("time_unit"))?,
            None => bail!("library {name} has no time_unit"),
        };
        let capacitance_unit = match root.complex("capacitive_load_unit")? {
            Some(args) => parse_capacitance_unit(args, root.attribute_line("capacitive_load_unit"))?,
            None => bail!("library {name} has no capacitive_load_unit"),
        };

        let threshold = |attribute: &str| -> Result<f64> {
            let Some(text) = root.simple(attribute)? else {
                bail!("library {name} has no {attribute}");
            };
            let line = root.attribute_line(attribute);
            let value = number(text, line, attribute)?;
            ensure!(value > 0.0 && value < 100.0, "line {line}: {attribute} {value} lies outside 0 to 100 %");
            Ok(value)
        };
        let thresholds = Thresholds {
            input_rise: threshold("input_threshold_pct_rise")?,
            input_fall: threshold("input_threshold_pct_fall")?,
            output_rise: threshold("output_threshold_pct_rise")?,
            output_fall: threshold("output_threshold_pct_fall")?,
            slew_lower_rise: threshold("slew_lower_threshold_pct_rise")?,
            slew_lower_fall: threshold("slew_lower_threshold_pct_fall")?,
            slew_upper_rise: threshold("slew_upper_threshold_pct_rise")?,
            slew_upper_fall: threshold("slew_upper_threshold_pct_fall")?,
        };

        Ok(Library { name, time_unit, capacitance_unit, thresholds, root })
    }

    pub fn cell(&self, name: &str) -> Result<&Group> {
        self.root
            .groups("cell")
            .find(|cell| cell.name() == name)
            .ok_or_else(|| anyhow!("library {} has no cell {name}", self.name))
    }

    // A pin may also stand inside a bus or bundle group of the cell.
    pub fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        fn find<'a>(group: &'a Group, pin: &str) -> Option<&'a Group> {
            group.groups.iter().find_map(|child| match child.kind.as_str() {
                "pin" if child.args.iter().any(|name| name == pin) => Some(child),
                "bus" | "bundle" => find(child, pin),
                _ => None,
            })
        }
        find(self.cell(cell)?, pin).ok_or_else(|| anyhow!("cell {cell} has no pin {pin}"))
    }

    // In farads
    pub fn pin_capacitance(&self, cell: &str, pin: &str) -> Result<f64> {
        let group = self.pin(cell, pin)?;
        let Some(text) = group.simple("capacitance")? else {
            bail!("line {}: pin {pin} of cell {cell} has no capacitance", group.line);
        };
        let value = number(text, group.attribute_line("capacitance"), "capacitance")?;
        ensure!(value >= 0.0, "line {}: pin {pin} of cell {cell} has a negative capacitance", group.line);
        Ok(value * self.capacitance_unit)
    }

    // Every delay and transition table of the timing groups of `pin` whose
    // related_pin names `related_pin`, with the pin's own capacitance
    pub fn arcs(&self, cell: &str, pin: &str, related_pin: &str) -> Result<Arcs> {
        let group = self.pin(cell, pin)?;
        let capacitance = self.pin_capacitance(cell, pin)?;

        let mut tables = Vec::new();
        let mut timing_groups = 0;
        for timing in group.groups("timing") {
            let Some(related) = timing.simple("related_pin")? else {
                bail!("line {}: a timing group of pin {pin} of cell {cell} has no related_pin", timing.line);
            };
            if !related.split_whitespace().any(|name| name == related_pin) {
                continue;
            }
            timing_groups += 1;
            for kind in TableKind::ALL {
                let mut found = timing.groups(kind.name());
                if let Some(table) = found.next() {
                    if let Some(second) = found.next() {
                        bail!("line {}: the timing group at line {} holds {kind} twice", second.line, timing.line);
                    }
                    let table = self
                        .table(timing, table, kind)
                        .with_context(|| format!("{kind} of pin {pin} from {related_pin}, line {}", table.line))?;
                    tables.push(table);
                }
            }
        }
        ensure!(
            timing_groups > 0,
            "line {}: pin {pin} of cell {cell} has no timing group from {related_pin}",
            group.line
        );

        Ok(Arcs {
            cell: cell.to_string(),
            pin: pin.to_string(),
            related_pin: related_pin.to_string(),
            capacitance,
            tables,
        })
    }

    fn template(&self, name: &str, line: usize) -> Result<&Group> {
        self.root
            .groups("lu_table_template")
            .find(|template| template.name() == name)
            .ok_or_else(|| anyhow!("line {line}: template {name} is not defined by the library"))
    }

    fn table(&self, timing: &Group, group: &Group, kind: TableKind) -> Result<Table> {
        let line = group.line;
        let when = timing.simple("when")?.map(str::to_string);
        let timing_type = timing.simple("timing_type")?.map(str::to_string);
        ensure!(!group.args.is_empty(), "line {line}: {kind} names no template");
        if group.name() == SCALAR_TEMPLATE {
            return self.scalar_table(group, kind, when, timing_type);
        }
        let template = self.template(group.name(), line)?;

        // axes from the template's variables
        let variables = (required(template, "variable_1")?, required(template, "variable_2")?);
        let transition_first = match variables {
            (TRANSITION_VARIABLE, LOAD_VARIABLE) => true,
            (LOAD_VARIABLE, TRANSITION_VARIABLE) => false,
            (first, second) => bail!(
                "line {}: template {} has variables {first} and {second}, \
                 not {TRANSITION_VARIABLE} and {LOAD_VARIABLE}",
                template.line,
                template.name()
            ),
        };

        // indices of the table, else of the template
        let index = |name: &str| -> Result<Vec<f64>> {
            let (owner, args) = match group.complex(name)? {
                Some(args) => (group, args),
                None => match template.complex(name)? {
                    Some(args) => (template, args),
                    None => bail!("line {line}: {kind} has no {name}, nor has template {}", template.name()),
                },
            };
            let index_line = owner.attribute_line(name);
            let values = number_list(args, index_line, name)?;
            ensure!(values.len() >= 2, "line {index_line}: {name} has {} points, at least 2 are needed", values.len());
            if let Some(position) = values.windows(2).position(|pair| pair[1] <= pair[0]) {
                bail!("line {index_line}: {name} does not rise at point {}", position + 2);
            }
            Ok(values)
        };
        let index_1 = index("index_1")?;
        let index_2 = index("index_2")?;

        // rows of index_1, columns of index_2
        let Some(rows) = group.complex("values")? else {
            bail!("line {line}: {kind} has no values");
        };
        let values_line = group.attribute_line("values");
        ensure!(
            rows.len() == index_1.len(),
            "line {values_line}: {kind} has {} rows, index_1 has {} points",
            rows.len(),
            index_1.len()
        );
        let mut grid = Vec::new();
        for (row_number, row) in rows.iter().enumerate() {
            let values = number_list(std::slice::from_ref(row), values_line, "values")?;
            ensure!(
                values.len() == index_2.len(),
                "line {values_line}: {kind} row {} has {} values, index_2 has {} points",
                row_number + 1,
                values.len(),
                index_2.len()
            );
            grid.push(values);
        }

        // file units to seconds and farads, rows by transition
        let (transitions, loads) = if transition_first { (index_1, index_2) } else { (index_2, index_1) };
        let mut values = vec![vec![0.0; loads.len()]; transitions.len()];
        for (row, row_values) in grid.iter().enumerate() {
            for (column, value) in row_values.iter().enumerate() {
                let (transition, load) = if transition_first { (row, column) } else { (column, row) };
                values[transition][load] = value * self.time_unit;
            }
        }
        Ok(Table {
            kind,
            when,
            timing_type,
            line,
            transitions: transitions.iter().map(|value| value * self.time_unit).collect(),
            loads: loads.iter().map(|value| value * self.capacitance_unit).collect(),
            values,
        })
    }

    // The kit writes some transitions of its three-state arcs as one value.
    fn scalar_table(
        &self,
        group: &Group,
        kind: TableKind,
        when: Option<String>,
        timing_type: Option<String>,
    ) -> Result<Table> {
        let Some(args) = group.complex("values")? else {
            bail!("line {}: {kind} has no values", group.line);
        };
        let values = number_list(args, group.attribute_line("values"), "values")?;
        let [value] = values.as_slice() else {
            bail!("line {}: scalar {kind} has {} values, not 1", group.attribute_line("values"), values.len());
        };
        Ok(Table {
            kind,
            when,
            timing_type,
            line: group.line,
            transitions: Vec::new(),
            loads: Vec::new(),
            values: vec![vec![value * self.time_unit]],
        })
    }
}

// ------------------------------------------------------------------
// Timing tables
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub const ALL: [TableKind; 4] =
        [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];

    pub fn name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }
}

impl fmt::Display for TableKind {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

// Transitions and values in seconds, loads in farads; values[transition][load]
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub kind: TableKind,
    pub when: Option<String>,
    pub timing_type: Option<String>,
    pub line: usize,
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn is_scalar(&self) -> bool {
        self.transitions.is_empty()
    }

    // Bilinear, and refused outside the grid; a scalar table holds at every point
    pub fn at(&self, transition: f64, load: f64) -> Result<f64> {
        if self.is_scalar() {
            return Ok(self.values[0][0]);
        }
        let column = self
            .values
            .iter()
            .map(|row| interp_linear(&self.loads, row, load))
            .collect::<Result<Vec<f64>>>()
            .with_context(|| format!("{} at line {}: load {load:e} F", self.kind, self.line))?;
        interp_linear(&self.transitions, &column, transition)
            .with_context(|| format!("{} at line {}: input transition {transition:e} s", self.kind, self.line))
    }

    // A table without `when` holds in every mode.
    pub fn matches(&self, mode: &Mode) -> Result<bool> {
        let Some(when) = &self.when else {
            return Ok(true);
        };
        let condition = Condition::parse(when)
            .with_context(|| format!("{} at line {}: when \"{when}\"", self.kind, self.line))?;
        let mut unset = Vec::new();
        match condition.evaluate(mode, &mut unset) {
            Some(value) => Ok(value),
            None => bail!(
                "{} at line {}: when \"{when}\" depends on {}, which mode {mode} does not set",
                self.kind,
                self.line,
                unset.join(", ")
            ),
        }
    }
}

// Tables from one related pin to one pin, capacitance in farads
#[derive(Debug, Clone)]
pub struct Arcs {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub capacitance: f64,
    pub tables: Vec<Table>,
}

impl Arcs {
    // The one table of this kind whose `when` holds in the mode
    pub fn table(&self, kind: TableKind, mode: &Mode) -> Result<&Table> {
        let mut matching = Vec::new();
        for table in self.tables.iter().filter(|table| table.kind == kind) {
            if table.matches(mode)? {
                matching.push(table);
            }
        }
        match matching.as_slice() {
            [table] => Ok(table),
            [] => bail!(
                "no {kind} arc from {} to pin {} of cell {} matches mode {mode}",
                self.related_pin,
                self.pin,
                self.cell
            ),
            several => bail!(
                "{} {kind} arcs from {} to pin {} of cell {} match mode {mode}, at lines {}",
                several.len(),
                self.related_pin,
                self.pin,
                self.cell,
                several.iter().map(|table| table.line.to_string()).collect::<Vec<_>>().join(", ")
            ),
        }
    }

    pub fn model_load(&self, index: f64) -> Result<f64> {
        model_load(index, self.capacitance)
            .with_context(|| format!("pin {} of cell {}", self.pin, self.cell))
    }
}

// Finding R29: a load index is the total output net capacitance and holds
// the pin's own capacitance, which the model carries as C_comp, so the model
// run is loaded with the index less the pin capacitance.
pub fn model_load(index: f64, pin_capacitance: f64) -> Result<f64> {
    ensure!(
        index >= pin_capacitance,
        "load index {index:e} F lies below the pin capacitance {pin_capacitance:e} F"
    );
    Ok(index - pin_capacitance)
}

// ------------------------------------------------------------------
// Modes and when conditions
// ------------------------------------------------------------------

// Pin values such as "DM=110 SLOW=0 OE_N=0", where a value of several digits
// sets a bus from its highest bit down (DM[2]=1 DM[1]=1 DM[0]=0)
#[derive(Debug, Clone, PartialEq)]
pub struct Mode {
    text: String,
    pins: Vec<(String, bool)>,
}

impl Mode {
    pub fn parse(text: &str) -> Result<Mode> {
        let mut pins: Vec<(String, bool)> = Vec::new();
        let mut entries = Vec::new();
        for entry in text.split(|c: char| c == ',' || c.is_whitespace()).filter(|entry| !entry.is_empty()) {
            let Some((name, bits)) = entry.split_once('=') else {
                bail!("mode {text}: {entry} is not NAME=VALUE");
            };
            ensure!(
                !name.is_empty() && !bits.is_empty() && bits.chars().all(|c| c == '0' || c == '1'),
                "mode {text}: {entry} is not NAME=VALUE with a value of 0 and 1 digits"
            );
            let width = bits.len();
            for (position, bit) in bits.chars().enumerate() {
                let pin = if width == 1 { name.to_string() } else { format!("{name}[{}]", width - 1 - position) };
                ensure!(!pins.iter().any(|(known, _)| *known == pin), "mode {text}: {pin} is set twice");
                pins.push((pin, bit == '1'));
            }
            entries.push(entry);
        }
        ensure!(!pins.is_empty(), "mode {text:?} sets no pin");
        Ok(Mode { text: entries.join(" "), pins })
    }

    pub fn value(&self, pin: &str) -> Option<bool> {
        self.pins.iter().find(|(name, _)| name == pin).map(|&(_, value)| value)
    }
}

impl fmt::Display for Mode {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.text)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Condition {
    Constant(bool),
    Pin(String),
    Not(Box<Condition>),
    And(Box<Condition>, Box<Condition>),
    Or(Box<Condition>, Box<Condition>),
    Xor(Box<Condition>, Box<Condition>),
}

impl Condition {
    // Liberty's boolean syntax: ! and ' invert, ^ before & (also * or a
    // space), before | (also +)
    fn parse(text: &str) -> Result<Condition> {
        let mut parser = ConditionParser { chars: text.chars().collect(), position: 0 };
        let condition = parser.or()?;
        if let Some(c) = parser.peek() {
            bail!("unexpected {c} at column {}", parser.position + 1);
        }
        Ok(condition)
    }

    // Three-valued: None when the value depends on a pin the mode leaves unset
    fn evaluate(&self, mode: &Mode, unset: &mut Vec<String>) -> Option<bool> {
        match self {
            Condition::Constant(value) => Some(*value),
            Condition::Pin(name) => {
                let value = mode.value(name);
                if value.is_none() && !unset.contains(name) {
                    unset.push(name.clone());
                }
                value
            }
            Condition::Not(inner) => inner.evaluate(mode, unset).map(|value| !value),
            Condition::And(left, right) => match (left.evaluate(mode, unset), right.evaluate(mode, unset)) {
                (Some(false), _) | (_, Some(false)) => Some(false),
                (Some(true), Some(true)) => Some(true),
                _ => None,
            },
            Condition::Or(left, right) => match (left.evaluate(mode, unset), right.evaluate(mode, unset)) {
                (Some(true), _) | (_, Some(true)) => Some(true),
                (Some(false), Some(false)) => Some(false),
                _ => None,
            },
            Condition::Xor(left, right) => {
                let (left, right) = (left.evaluate(mode, unset), right.evaluate(mode, unset));
                Some(left? ^ right?)
            }
        }
    }
}

struct ConditionParser {
    chars: Vec<char>,
    position: usize,
}

impl ConditionParser {
    fn peek(&mut self) -> Option<char> {
        while self.chars.get(self.position).is_some_and(|c| c.is_whitespace()) {
            self.position += 1;
        }
        self.chars.get(self.position).copied()
    }

    fn or(&mut self) -> Result<Condition> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some('|' | '+')) {
            self.position += 1;
            left = Condition::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Condition> {
        let mut left = self.and()?;
        while self.peek() == Some('^') {
            self.position += 1;
            left = Condition::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Condition> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some('&' | '*') => self.position += 1,
                Some(c) if c == '!' || c == '(' || c == '_' || c.is_ascii_alphanumeric() => {}
                _ => break,
            }
            left = Condition::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Condition> {
        let mut condition = match self.peek() {
            Some('!') => {
                self.position += 1;
                Condition::Not(Box::new(self.unary()?))
            }
            Some('(') => {
                self.position += 1;
                let inner = self.or()?;
                ensure!(self.peek() == Some(')'), "expected ) at column {}", self.position + 1);
                self.position += 1;
                inner
            }
            Some(c) if c == '_' || c.is_ascii_alphanumeric() => self.operand()?,
            Some(c) => bail!("expected a pin name at column {}, found {c}", self.position + 1),
            None => bail!("expected a pin name at the end"),
        };
        while self.peek() == Some('\'') {
            self.position += 1;
            condition = Condition::Not(Box::new(condition));
        }
        Ok(condition)
    }

    fn operand(&mut self) -> Result<Condition> {
        let start = self.position;
        while self.chars.get(self.position).is_some_and(|&c| c == '_' || c.is_ascii_alphanumeric()) {
            self.position += 1;
        }
        let word: String = self.chars[start..self.position].iter().collect();
        if self.peek() == Some('[') {
            self.position += 1;
            let bit_start = self.position;
            while self.chars.get(self.position).is_some_and(|c| c.is_ascii_digit()) {
                self.position += 1;
            }
            let bit: String = self.chars[bit_start..self.position].iter().collect();
            ensure!(!bit.is_empty() && self.peek() == Some(']'), "bus pin {word} needs [bit] at column {}", start + 1);
            self.position += 1;
            return Ok(Condition::Pin(format!("{word}[{bit}]")));
        }
        match word.as_str() {
            "0" => Ok(Condition::Constant(false)),
            "1" => Ok(Condition::Constant(true)),
            _ if word.starts_with(|c: char| c.is_ascii_digit()) => {
                bail!("{word} at column {} is neither 0, 1 nor a pin name", start + 1)
            }
            _ => Ok(Condition::Pin(word)),
        }
    }
}

// ------------------------------------------------------------------
// Kit views
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum View {
    Found(PathBuf),
    Missing { corner: String, path: PathBuf },
}

impl View {
    pub fn path(&self) -> &Path {
        match self {
            View::Found(path) | View::Missing { path, .. } => path,
        }
    }
}

impl fmt::Display for View {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            View::Found(path) => write!(formatter, "{}", path.display()),
            View::Missing { corner, path } => {
                write!(formatter, "no Liberty view at corner {corner} (looked for {})", path.display())
            }
        }
    }
}

// The kit names a view by process twice, temperature, VCCD and VDDIO, as in
// CELL_tt_tt_025C_1v80_3v30.lib, with n for a temperature below zero.
pub fn view_name(cell: &str, corner: &Corner) -> Result<String> {
    let degrees = corner.temp.round();
    ensure!(
        (corner.temp - degrees).abs() < 1e-9,
        "corner {}: temperature {} is not a whole degree, so no view name can be formed",
        corner.name,
        corner.temp
    );
    let temperature = if degrees < 0.0 {
        format!("n{:02}C", -degrees as i64)
    } else {
        format!("{:03}C", degrees as i64)
    };
    let volts = |value: f64, supply: &str| -> Result<String> {
        let hundredths = (value * 100.0).round();
        ensure!(
            (value * 100.0 - hundredths).abs() < 1e-6 && hundredths > 0.0,
            "corner {}: {supply} {value} V is not a positive multiple of 10 mV",
            corner.name
        );
        let hundredths = hundredths as i64;
        Ok(format!("{}v{:02}", hundredths / 100, hundredths % 100))
    };
    Ok(format!(
        "{cell}_{process}_{process}_{temperature}_{vccd}_{vdd}.lib",
        process = corner.process,
        vccd = volts(corner.vccd, "vccd")?,
        vdd = volts(corner.vdd, "vdd")?,
    ))
}

// A corner whose view the kit does not ship gives View::Missing, not an
// error, because the kit bench names it and goes on.
pub fn find_view(kit: &Kit, cell: &str, corner: &Corner) -> Result<View> {
    let folder = kit.root.join(LIBRARY_FOLDER);
    ensure!(folder.is_dir(), "kit {}: {} is missing, so the kit has no Liberty views", kit.name, folder.display());
    let path = folder.join(view_name(cell, corner)?);
    if path.is_file() {
        Ok(View::Found(path))
    } else {
        Ok(View::Missing { corner: corner.name.clone(), path })
    }
}

// ------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{load_corners, DEFAULT_KIT};

    const CELL: &str = "small_pad_cell";
    const FAST: &str = "DM=110 SLOW=0 OE_N=0";

    fn case_path(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn case(name: &str) -> Library {
        Library::read(&case_path(name)).unwrap()
    }

    fn case_error(name: &str) -> String {
        format!("{:#}", Library::read(&case_path(name)).unwrap_err())
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    fn mode(text: &str) -> Mode {
        Mode::parse(text).unwrap()
    }

    // ------------------------------------------------------------------
    // Syntax
    // ------------------------------------------------------------------

    #[test]
    fn groups_and_attributes_are_read() {
        let text = "/* header\n spanning lines */\nlibrary (\"lib\") {\n  define(a, library, string);\n  \
                    time_unit : \"1ns\" ;\n  pair (1.5, \\\n    \"pf\") ;\n  loose : a b\n  cell (c) {\n    \
                    pin (\"X[1]\") { when : \"!A & B\" ; }\n  }\n}\n";
        let root = parse(text).unwrap();
        assert_eq!((root.kind.as_str(), root.name(), root.line), ("library", "lib", 3));
        assert_eq!(root.complex("define").unwrap().unwrap(), ["a", "library", "string"]);
        assert_eq!(root.simple("time_unit").unwrap(), Some("1ns"));
        assert_eq!(root.complex("pair").unwrap().unwrap(), ["1.5", "pf"]);
        assert_eq!(root.attribute("pair").unwrap().unwrap().line, 6);
        assert_eq!(root.simple("loose").unwrap(), Some("a b"));
        let pin = &root.groups[0].groups[0];
        assert_eq!((pin.kind.as_str(), pin.name(), pin.line), ("pin", "X[1]", 10));
        assert_eq!(pin.simple("when").unwrap(), Some("!A & B"));
    }

    #[test]
    fn garbled_text_fails_with_its_line() {
        let cases = [
            ("library (l) {\n  a : 1 ;\n  cell (c) {\n    b : 2 ;\n}\n", "line 1:"),
            ("library (l) {\n  a : 1 ;\n  index_1 (\"1, 2\" ;\n}\n", "line 3:"),
            ("library (l) {\n  a : 1 ;\n}\n}\n", "line 4:"),
            ("library (l) {\n  a : 1 ;\n  /* open\n}\n", "line 3:"),
            ("library (l) {\n  a : 1 ;\n  b : \"open ;\n}\n", "line 3:"),
            ("library (l) {\n  a : 1 ;\n  b : 2 { ;\n}\n", "line 3:"),
            ("library (l) {\n  a : 1 ;\n  b c ;\n}\n", "line 3:"),
            ("library (l) {\n  a : ;\n}\n", "line 2:"),
            ("library (l) {\n  a : 1 \\ x ;\n}\n", "line 2:"),
            ("a : 1 ;\nlibrary (l) {\n}\n", "line 1:"),
            ("library (l) {\n}\nlibrary (m) {\n}\n", "line 3:"),
        ];
        for (text, line) in cases {
            let error = parse(text).unwrap_err().to_string();
            assert!(error.starts_with(line), "{text:?} gave {error:?}, expected {line}");
        }
    }

    #[test]
    fn repeated_attribute_is_refused() {
        let root = parse("library (l) {\n  time_unit : \"1ns\" ;\n  time_unit : \"1ps\" ;\n}\n").unwrap();
        let error = root.simple("time_unit").unwrap_err().to_string();
        assert!(error.contains("time_unit") && error.contains("lines 2 and 3"), "{error}");
    }

    // ------------------------------------------------------------------
    // Units and thresholds
    // ------------------------------------------------------------------

    #[test]
    fn units_and_thresholds_are_read() {
        let library = case("small.lib");
        assert_eq!(library.name, "small_pad");
        assert!(close(library.time_unit, 1e-9));
        assert!(close(library.capacitance_unit, 1e-12));
        let expected = Thresholds {
            input_rise: 51.0,
            input_fall: 49.0,
            output_rise: 52.0,
            output_fall: 48.0,
            slew_lower_rise: 10.0,
            slew_lower_fall: 20.0,
            slew_upper_rise: 90.0,
            slew_upper_fall: 80.0,
        };
        assert_eq!(library.thresholds, expected);
    }

    #[test]
    fn other_units_are_converted() {
        let library = case("swapped.lib");
        assert!(close(library.time_unit, 100e-12));
        assert!(close(library.capacitance_unit, 1e-15));
        assert!(close(library.pin_capacitance(CELL, "PAD").unwrap(), 1e-12));
    }

    #[test]
    fn missing_threshold_fails_with_its_name() {
        let error = case_error("missing_threshold.lib");
        assert!(error.contains("no output_threshold_pct_fall"), "{error}");
    }

    #[test]
    fn unknown_units_fail() {
        let head = "library (l) {\n  capacitive_load_unit (1, pf) ;\n  time_unit : \"1 fortnight\" ;\n}\n";
        assert!(Library::parse(head).unwrap_err().to_string().contains("time_unit"));
        let head = "library (l) {\n  time_unit : \"1ns\" ;\n  capacitive_load_unit (1, nh) ;\n}\n";
        assert!(Library::parse(head).unwrap_err().to_string().contains("capacitive_load_unit"));
    }

    // ------------------------------------------------------------------
    // Tables
    // ------------------------------------------------------------------

    // cell_rise of the fast arc, transitions 0.1, 0.5, 1.5 ns by loads
    // 1.5, 3.0, 7.0 pF, every value different:
    //   1.0  1.2  2.0
    //   1.1  1.4  2.5
    //   1.3  1.7  3.1
    // At 1.25 ns and 4.0 pF, both in the last interval, t = 0.75, u = 0.25:
    //   row 0.5 ns: 1.4 + 0.25 (2.5 - 1.4) = 1.675
    //   row 1.5 ns: 1.7 + 0.25 (3.1 - 1.7) = 2.05
    //   1.675 + 0.75 (2.05 - 1.675) = 1.95625 ns
    const HAND_VALUE: f64 = 1.95625e-9;

    #[test]
    fn table_is_interpolated_off_the_grid() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let table = arcs.table(TableKind::CellRise, &mode(FAST)).unwrap();
        assert!(close(table.at(1.25e-9, 4.0e-12).unwrap(), HAND_VALUE));
        assert!(close(table.at(0.1e-9, 1.5e-12).unwrap(), 1.0e-9));
        assert!(close(table.at(1.5e-9, 7.0e-12).unwrap(), 3.1e-9));
        assert!(close(table.at(0.5e-9, 7.0e-12).unwrap(), 2.5e-9));
    }

    // swapped.lib holds the same table in 100 ps and fF, with loads on index_1.
    #[test]
    fn template_decides_which_index_is_the_load() {
        let arcs = case("swapped.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let table = arcs.table(TableKind::CellRise, &mode(FAST)).unwrap();
        assert!(close(table.transitions[2], 1.5e-9) && close(table.loads[2], 7.0e-12));
        assert!(close(table.at(1.25e-9, 4.0e-12).unwrap(), HAND_VALUE));
    }

    #[test]
    fn point_beyond_the_grid_fails() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let table = arcs.table(TableKind::CellRise, &mode(FAST)).unwrap();
        assert!(table.at(1.6e-9, 4.0e-12).unwrap_err().to_string().contains("transition"));
        assert!(format!("{:#}", table.at(1.0e-9, 8.0e-12).unwrap_err()).contains("load"));
    }

    #[test]
    fn template_index_is_used_when_the_table_has_none() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let table = arcs.table(TableKind::FallTransition, &mode(FAST)).unwrap();
        assert_eq!(table.transitions.len(), 3);
        assert!(close(table.transitions[1], 2e-9) && close(table.loads[2], 3e-12));
    }

    #[test]
    fn scalar_table_holds_at_every_point() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OE_N").unwrap();
        let table = arcs.table(TableKind::RiseTransition, &mode(FAST)).unwrap();
        assert!(table.is_scalar());
        assert!(close(table.at(1.0e-9, 5.0e-12).unwrap(), 0.25e-9));
    }

    #[test]
    fn garbled_table_fails_with_its_name() {
        let library = case("garbled_row.lib");
        let error = format!("{:#}", library.arcs(CELL, "PAD", "OUT").unwrap_err());
        assert!(error.contains("cell_fall row 2 has 2 values, index_2 has 3 points"), "{error}");
        assert!(error.contains("line 34"), "{error}");
    }

    // ------------------------------------------------------------------
    // Arc choice
    // ------------------------------------------------------------------

    #[test]
    fn one_matching_arc_is_chosen() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let fast = mode(FAST);
        for kind in TableKind::ALL {
            let table = arcs.table(kind, &fast).unwrap();
            assert_eq!(table.when.as_deref(), Some("( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"));
        }
        let slow = arcs.table(TableKind::CellFall, &mode("DM=110 SLOW=1 OE_N=0")).unwrap();
        assert!(close(slow.values[0][0], 9.0e-9));
    }

    #[test]
    fn no_matching_arc_fails_with_kind_and_mode() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let error = arcs.table(TableKind::CellRise, &mode("DM=011 SLOW=0 OE_N=0")).unwrap_err().to_string();
        assert!(error.contains("no cell_rise arc from OUT") && error.contains("DM=011 SLOW=0 OE_N=0"), "{error}");
    }

    #[test]
    fn two_matching_arcs_fail_with_kind_and_mode() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let error = arcs.table(TableKind::CellRise, &mode("DM=111 SLOW=0 OE_N=0")).unwrap_err().to_string();
        assert!(error.contains("2 cell_rise arcs") && error.contains("DM=111 SLOW=0 OE_N=0"), "{error}");
    }

    #[test]
    fn missing_arc_fails_with_its_name() {
        let arcs = case("missing_arc.lib").arcs(CELL, "PAD", "OUT").unwrap();
        assert!(arcs.table(TableKind::CellRise, &mode(FAST)).is_ok());
        let error = arcs.table(TableKind::CellFall, &mode(FAST)).unwrap_err().to_string();
        assert!(error.contains("no cell_fall arc") && error.contains(FAST), "{error}");

        let error = case("small.lib").arcs(CELL, "PAD", "IN").unwrap_err().to_string();
        assert!(error.contains("no timing group from IN"), "{error}");
    }

    #[test]
    fn other_related_pins_are_left_out() {
        let library = case("small.lib");
        let arcs = library.arcs(CELL, "PAD", "OE_N").unwrap();
        assert_eq!(arcs.tables.len(), 2);
        let from_out = library.arcs(CELL, "PAD", "OUT").unwrap();
        assert!(from_out.tables.iter().all(|table| table.timing_type.as_deref() != Some("three_state_enable")));
    }

    #[test]
    fn when_with_an_unset_pin_fails_with_its_name() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        let error = arcs.table(TableKind::CellRise, &mode("DM=110 OE_N=0")).unwrap_err().to_string();
        assert!(error.contains("depends on SLOW"), "{error}");
    }

    #[test]
    fn when_syntax() {
        let pins = mode("A=1 B=0 C=1");
        let value = |text: &str| Condition::parse(text).unwrap().evaluate(&pins, &mut Vec::new());
        assert_eq!(value("A & !B"), Some(true));
        assert_eq!(value("A B'"), Some(true));
        assert_eq!(value("A * B + C"), Some(true));
        assert_eq!(value("!(A | B)"), Some(false));
        assert_eq!(value("A ^ C"), Some(false));
        assert_eq!(value("B & D"), Some(false));
        assert_eq!(value("A & D"), None);
        assert_eq!(value("1 & !0"), Some(true));
        for garbled in ["A &", "(A & B", "A & 2", "A ) B", "DM[ & A"] {
            assert!(Condition::parse(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn mode_expands_buses() {
        let fast = mode(FAST);
        assert_eq!(fast.value("DM[2]"), Some(true));
        assert_eq!(fast.value("DM[1]"), Some(true));
        assert_eq!(fast.value("DM[0]"), Some(false));
        assert_eq!(fast.value("SLOW"), Some(false));
        assert_eq!(fast.value("DM"), None);
        assert_eq!(fast.to_string(), FAST);
        for garbled in ["DM=112", "DM", "DM=1 DM=0", "", "=1"] {
            assert!(Mode::parse(garbled).is_err(), "{garbled:?}");
        }
    }

    // ------------------------------------------------------------------
    // Load
    // ------------------------------------------------------------------

    // Finding R29: small.lib's timing loads are its power loads plus the PAD
    // capacitance of 1.0 pF, so the model loads are the power loads.
    #[test]
    fn model_load_is_index_less_pin_capacitance() {
        let library = case("small.lib");
        let arcs = library.arcs(CELL, "PAD", "OUT").unwrap();
        assert!(close(arcs.capacitance, 1.0e-12));

        let pin = library.pin(CELL, "PAD").unwrap();
        let power = pin.groups("internal_power").next().unwrap();
        let rise_power = power.groups("rise_power").next().unwrap();
        let power_loads = number_list(rise_power.complex("index_2").unwrap().unwrap(), 0, "index_2").unwrap();

        let table = arcs.table(TableKind::CellRise, &mode(FAST)).unwrap();
        assert_eq!(table.loads.len(), power_loads.len());
        for (index, power_load) in table.loads.iter().zip(power_loads) {
            let load = arcs.model_load(*index).unwrap();
            assert!((load - power_load * 1e-12).abs() < 1e-24, "{load} against {power_load} pF");
        }
    }

    #[test]
    fn load_below_pin_capacitance_fails() {
        let arcs = case("small.lib").arcs(CELL, "PAD", "OUT").unwrap();
        assert_eq!(arcs.model_load(1.0e-12).unwrap(), 0.0);
        let error = format!("{:#}", arcs.model_load(0.9e-12).unwrap_err());
        assert!(error.contains("below the pin capacitance") && error.contains("PAD"), "{error}");
    }

    // ------------------------------------------------------------------
    // Kit views
    // ------------------------------------------------------------------

    const GPIOV2: &str = "sky130_fd_io__top_gpiov2";

    #[test]
    fn view_names_follow_the_locked_corners() {
        let corners = load_corners(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let names: Vec<String> = corners.iter().map(|corner| view_name(GPIOV2, corner).unwrap()).collect();
        assert_eq!(
            names,
            [
                "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib",
                "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib",
                "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_3v60.lib",
            ]
        );
        let odd = Corner { name: "odd".into(), process: "tt".into(), vdd: 3.3, temp: 25.5, vccd: 1.8 };
        assert!(view_name(GPIOV2, &odd).is_err());
    }

    // The kit must be installed: a missing kit fails this test rather than skipping it.
    #[test]
    fn kit_views_at_the_locked_corners() {
        let kit = Kit::open(DEFAULT_KIT).unwrap();
        let corners = load_corners(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let views: Vec<View> = corners.iter().map(|corner| find_view(&kit, GPIOV2, corner).unwrap()).collect();
        let typ = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
        let min = "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib";
        assert!(matches!(&views[0], View::Found(path) if path.ends_with(typ)));
        assert!(matches!(&views[1], View::Found(path) if path.ends_with(min)));
        let missing = views[2].to_string();
        assert!(missing.contains("corner max") && missing.contains("ff_ff_n40C_1v95_3v60.lib"), "{missing}");
        assert!(matches!(views[2], View::Missing { .. }));
    }

    #[test]
    fn kit_named_nokit_fails() {
        let pdk_root = std::env::var("PDK_ROOT").unwrap();
        assert!(Kit::open_in(Path::new(&pdk_root), "nokit").is_err());
        let kit = Kit { name: "nokit".into(), root: Path::new(&pdk_root).join("nokit") };
        let corners = load_corners(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let error = find_view(&kit, GPIOV2, &corners[0]).unwrap_err().to_string();
        assert!(error.contains("kit nokit"), "{error}");
    }

    // Prints the kit's figures with --nocapture.
    #[test]
    fn kit_gpiov2_out_to_pad() {
        let kit = Kit::open(DEFAULT_KIT).unwrap();
        let corners = load_corners(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let fast = mode(FAST);
        for corner in corners.iter().filter(|corner| corner.name != "max") {
            let View::Found(path) = find_view(&kit, GPIOV2, corner).unwrap() else {
                panic!("no view at corner {}", corner.name);
            };
            let library = Library::read(&path).unwrap();
            let arcs = library.arcs(GPIOV2, "PAD", "OUT").unwrap();
            println!("corner {}: {}", corner.name, path.display());
            println!("  time_unit {:e} s, capacitive_load_unit {:e} F", library.time_unit, library.capacitance_unit);
            println!("  thresholds {:?}", library.thresholds);
            println!("  PAD capacitance {:.6} pF", arcs.capacitance * 1e12);
            for kind in TableKind::ALL {
                let table = arcs.table(kind, &fast).unwrap();
                println!("  {kind} line {} when {:?}", table.line, table.when.as_deref().unwrap_or(""));
            }
            let cell_rise = arcs.table(TableKind::CellRise, &fast).unwrap();
            let (transition, index) = (cell_rise.transitions[0], cell_rise.loads[4]);
            println!(
                "  cell_rise at {:.3} ns, index {:.6} pF (model load {:.6} pF): {:.7} ns",
                transition * 1e9,
                index * 1e12,
                arcs.model_load(index).unwrap() * 1e12,
                cell_rise.at(transition, index).unwrap() * 1e9
            );

            assert!(close(library.time_unit, 1e-9) && close(library.capacitance_unit, 1e-12));
            assert_eq!(cell_rise.transitions.len(), 7);
            assert_eq!(cell_rise.loads.len(), 7);
            if corner.name == "typ" {
                assert!(close(arcs.capacitance, 1.117215e-12));
                assert!(close(cell_rise.at(0.01e-9, 15.5797e-12).unwrap(), 4.8931601e-9));
            }
        }
    }
}
