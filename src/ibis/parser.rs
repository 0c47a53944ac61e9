// ------------------------------------------------------------------
// parser.rs: lossless IBIS reader with a typed model view
// ------------------------------------------------------------------

use std::fmt;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_till, take_till1};
use nom::character::complete::{char, space0};
use nom::combinator::recognize;
use nom::sequence::tuple;
use nom::IResult;

use super::model::{IvRow, ModelType, ParsedModel, Ramp, ScheduleRow, Table, VtRow, Waveform};
use super::number::parse_number;

pub const IV_TABLE_ROW_LIMIT: usize = 100;
pub const VT_TABLE_ROW_LIMIT: usize = 1000;

// IBIS 4.2 allows up to 100 [Rising Waveform] and 100 [Falling Waveform]
// sections in one model.
const WAVEFORM_LIMIT: usize = 100;

// IBIS 4.2, section 3, item 4: at most 120 characters a line since
// version 4.0, and 80 before it. The line ending is not counted.
pub const LINE_LIMIT: usize = 120;
const OLD_LINE_LIMIT: usize = 80;
const VERSIONS: [&str; 6] = ["1.1", "2.1", "3.2", "4.0", "4.1", "4.2"];

const DEFAULT_COMMENT_CHAR: char = '|';
const COMMENT_CHARS: &str = "!\"#$%&'()*,:;<>?@\\^`{|}~";
const DEFAULT_R_LOAD: f64 = 50.0;
pub const RESERVED_MODELS: [&str; 3] = ["power", "gnd", "nc"];
const SCHEDULE_COLUMNS: [&str; 5] = [
    "Model_name",
    "Rise_on_dly",
    "Rise_off_dly",
    "Fall_on_dly",
    "Fall_off_dly",
];

// ------------------------------------------------------------------
// Keywords
// ------------------------------------------------------------------

// Where a keyword may stand. A file runs through the scopes in this
// order, and every model keyword follows its [Model].
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Scope {
    Header,
    Component,
    Model,
    End,
}

// What a keyword holds on its own line and on the lines below
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Shape {
    Text,
    Line,
    Bare,
    Package,
    Pins,
    Model,
    Schedule,
    Range,
    Table,
    Ramp,
    Waveform,
}

const SUPPORTED: [(&str, Scope, Shape); 25] = [
    ("ibis ver", Scope::Header, Shape::Line),
    ("comment char", Scope::Header, Shape::Line),
    ("file name", Scope::Header, Shape::Line),
    ("file rev", Scope::Header, Shape::Line),
    ("date", Scope::Header, Shape::Text),
    ("source", Scope::Header, Shape::Text),
    ("notes", Scope::Header, Shape::Text),
    ("disclaimer", Scope::Header, Shape::Text),
    ("copyright", Scope::Header, Shape::Text),
    ("component", Scope::Component, Shape::Line),
    ("manufacturer", Scope::Component, Shape::Line),
    ("package", Scope::Component, Shape::Package),
    ("pin", Scope::Component, Shape::Pins),
    ("model", Scope::Model, Shape::Model),
    ("driver schedule", Scope::Model, Shape::Schedule),
    ("temperature range", Scope::Model, Shape::Range),
    ("voltage range", Scope::Model, Shape::Range),
    ("pulldown", Scope::Model, Shape::Table),
    ("pullup", Scope::Model, Shape::Table),
    ("gnd clamp", Scope::Model, Shape::Table),
    ("power clamp", Scope::Model, Shape::Table),
    ("ramp", Scope::Model, Shape::Ramp),
    ("rising waveform", Scope::Model, Shape::Waveform),
    ("falling waveform", Scope::Model, Shape::Waveform),
    ("end", Scope::End, Shape::Bare),
];

// Keywords of IBIS 4.2 (sections 4 to 8) that this parser does not read.
// A file that holds one is refused, so that a partial read is never taken
// for a full one. A keyword missing here is refused as unknown.
const UNSUPPORTED: [&str; 73] = [
    "package model",
    "alternate package models",
    "end alternate package models",
    "pin mapping",
    "diff pin",
    "series pin mapping",
    "series switch groups",
    "model selector",
    "model spec",
    "receiver thresholds",
    "add submodel",
    "pullup reference",
    "pulldown reference",
    "power clamp reference",
    "gnd clamp reference",
    "external reference",
    "ttgnd",
    "ttpower",
    "rgnd",
    "rpower",
    "rac",
    "cac",
    "on",
    "off",
    "r series",
    "l series",
    "rl series",
    "c series",
    "lc series",
    "rc series",
    "series current",
    "series mosfet",
    "test data",
    "rising waveform near",
    "falling waveform near",
    "rising waveform far",
    "falling waveform far",
    "diff rising waveform near",
    "diff falling waveform near",
    "diff rising waveform far",
    "diff falling waveform far",
    "test load",
    "submodel",
    "submodel spec",
    "gnd pulse table",
    "power pulse table",
    "external model",
    "end external model",
    "external circuit",
    "end external circuit",
    "node declarations",
    "end node declarations",
    "circuit call",
    "end circuit call",
    "define package model",
    "end package model",
    "oem",
    "description",
    "number of sections",
    "number of pins",
    "pin numbers",
    "model data",
    "end model data",
    "resistance matrix",
    "inductance matrix",
    "capacitance matrix",
    "bandwidth",
    "row",
    "begin board description",
    "end board description",
    "path description",
    "reference designator map",
    "pin list",
];

// Subparameters of [Model] that IBIS 4.2 defines and this parser does not read
const UNSUPPORTED_MODEL_PARAMETERS: [&str; 18] = [
    "vmeas",
    "vref",
    "cref",
    "rref",
    "cref_rising",
    "cref_falling",
    "rref_rising",
    "rref_falling",
    "vref_rising",
    "vref_falling",
    "vmeas_rising",
    "vmeas_falling",
    "rref_diff",
    "cref_diff",
    "c_comp_pullup",
    "c_comp_pulldown",
    "c_comp_power_clamp",
    "c_comp_gnd_clamp",
];

// Subparameters of [Rising Waveform] and [Falling Waveform] that IBIS 4.2
// defines and this parser does not read
const UNSUPPORTED_WAVEFORM_PARAMETERS: [&str; 7] = [
    "v_fixture_min",
    "v_fixture_max",
    "c_fixture",
    "l_fixture",
    "r_dut",
    "l_dut",
    "c_dut",
];

fn rule(keyword: &str) -> Option<(Scope, Shape)> {
    SUPPORTED
        .iter()
        .find(|(name, _, _)| *name == keyword)
        .map(|&(_, scope, shape)| (scope, shape))
}

// ------------------------------------------------------------------
// Lossless line structure
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Token {
    pub text: String,
    pub space: String,
}

/// One source line. Concatenating indent, each token with its trailing
/// space, the comment and the ending gives back the original bytes.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Line {
    pub indent: String,
    pub tokens: Vec<Token>,
    pub comment: Option<String>,
    pub ending: String,
}

impl Line {
    fn write_to(&self, output: &mut String) {
        output.push_str(&self.indent);
        for token in &self.tokens {
            output.push_str(&token.text);
            output.push_str(&token.space);
        }
        if let Some(comment) = &self.comment {
            output.push_str(comment);
        }
        output.push_str(&self.ending);
    }

    fn width(&self) -> usize {
        let mut text = String::new();
        self.write_to(&mut text);
        text.chars().count() - self.ending.len()
    }

    /// Normalized keyword when the line opens with one in column 1.
    pub fn keyword(&self) -> Option<String> {
        let first = self.tokens.first()?;
        (self.indent.is_empty() && first.text.starts_with('['))
            .then(|| normalize_keyword(&first.text))
    }

    pub fn comment_text(&self) -> Option<&str> {
        let comment = self.comment.as_deref()?;
        let marker = comment.chars().next()?;
        Some(comment[marker.len_utf8()..].trim())
    }

    fn fields(&self) -> Vec<&str> {
        self.tokens
            .iter()
            .map(|token| token.text.as_str())
            .filter(|text| *text != "=")
            .collect()
    }

    fn argument_text(&self) -> String {
        let mut text = String::new();
        for token in self.tokens.iter().skip(1) {
            text.push_str(&token.text);
            text.push_str(&token.space);
        }
        text.trim_end().to_string()
    }

    fn declared_comment_char(&self) -> Option<char> {
        if self.keyword()? != "comment char" {
            return None;
        }
        let argument = self.tokens.get(1)?.text.as_str();
        let mut chars = argument.chars();
        let marker = chars.next()?;
        let valid = COMMENT_CHARS.contains(marker) && chars.as_str().eq_ignore_ascii_case("_char");
        valid.then_some(marker)
    }
}

fn normalize_keyword(text: &str) -> String {
    let inner = text.trim_start_matches('[').trim_end_matches(']');
    let spaced = inner.to_ascii_lowercase().replace('_', " ");
    spaced.split_whitespace().collect::<Vec<_>>().join(" ")
}

// ------------------------------------------------------------------
// Tokens
// ------------------------------------------------------------------

fn blanks(input: &str) -> (&str, &str) {
    space0::<_, nom::error::Error<&str>>(input).unwrap_or((input, ""))
}

fn bracketed(input: &str) -> IResult<&str, &str> {
    recognize(tuple((char('['), take_till(|c| c == ']'), char(']'))))(input)
}

fn word(comment: char) -> impl Fn(&str) -> IResult<&str, &str> {
    move |input| {
        alt((
            tag("="),
            take_till1(|c| c == ' ' || c == '\t' || c == '=' || c == comment),
        ))(input)
    }
}

fn plain_word(input: &str) -> IResult<&str, &str> {
    take_till1(|c| c == ' ' || c == '\t')(input)
}

// The argument of [Comment Char] holds the comment character itself, so
// it is read as a plain word rather than as the start of a comment.
fn tokenize_line(content: &str, ending: &str, comment: char) -> Line {
    let (mut rest, indent) = blanks(content);
    let mut tokens = Vec::new();
    let mut plain_next = false;

    if indent.is_empty() {
        if let Ok((after, keyword)) = bracketed(rest) {
            plain_next = normalize_keyword(keyword) == "comment char";
            let (after, space) = blanks(after);
            tokens.push(Token {
                text: keyword.to_string(),
                space: space.to_string(),
            });
            rest = after;
        }
    }

    while !rest.is_empty() && (plain_next || !rest.starts_with(comment)) {
        let parsed = if plain_next {
            plain_word(rest)
        } else {
            word(comment)(rest)
        };
        plain_next = false;
        let Ok((after, text)) = parsed else { break };
        let (after, space) = blanks(after);
        tokens.push(Token {
            text: text.to_string(),
            space: space.to_string(),
        });
        rest = after;
    }

    Line {
        indent: indent.to_string(),
        tokens,
        comment: (!rest.is_empty()).then(|| rest.to_string()),
        ending: ending.to_string(),
    }
}

fn split_lines(text: &str) -> Vec<Line> {
    let mut lines = Vec::new();
    let mut comment = DEFAULT_COMMENT_CHAR;
    let mut rest = text;

    while !rest.is_empty() {
        let (body, ending, after) = match rest.find('\n') {
            Some(position) => (&rest[..position], "\n", &rest[position + 1..]),
            None => (rest, "", ""),
        };
        let (content, ending) = match body.strip_suffix('\r') {
            Some(content) if !ending.is_empty() => (content, "\r\n"),
            _ => (body, ending),
        };
        let line = tokenize_line(content, ending, comment);
        if let Some(declared) = line.declared_comment_char() {
            comment = declared;
        }
        lines.push(line);
        rest = after;
    }
    lines
}

// ------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParseError {
    pub line: usize,
    pub message: String,
}

impl ParseError {
    fn new(line: usize, message: impl Into<String>) -> ParseError {
        ParseError {
            line,
            message: message.into(),
        }
    }
}

impl fmt::Display for ParseError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "line {}: {}", self.line, self.message)
    }
}

impl std::error::Error for ParseError {}

fn number_at(token: &str, line: usize) -> Result<Option<f64>, ParseError> {
    parse_number(token).map_err(|error| ParseError::new(line, error.to_string()))
}

fn required_at(token: &str, line: usize, what: &str) -> Result<f64, ParseError> {
    number_at(token, line)?.ok_or_else(|| ParseError::new(line, format!("{} is NA", what)))
}

// ------------------------------------------------------------------
// Characters
// ------------------------------------------------------------------

// IBIS files are ASCII with tab, LF and CR LF (IBIS 4.2, section 3).
// A byte-order mark or a lone CR is named as such, because both come
// from editors and would otherwise show as a garbled first keyword or
// as one long line.
fn check_characters(text: &str) -> Result<(), ParseError> {
    if text.starts_with('\u{feff}') {
        return Err(ParseError::new(
            1,
            "the file starts with a UTF-8 byte-order mark; IBIS files are plain ASCII",
        ));
    }
    let mut line = 1;
    let mut characters = text.chars().peekable();
    while let Some(character) = characters.next() {
        match character {
            '\n' => line += 1,
            '\r' if characters.peek() == Some(&'\n') => {}
            '\r' => {
                return Err(ParseError::new(
                    line,
                    "the line ends in a lone carriage return (CR); IBIS lines end in LF or CR LF",
                ))
            }
            '\t' | ' '..='~' => {}
            other => {
                return Err(ParseError::new(
                    line,
                    format!(
                        "character U+{:04X} is not printable ASCII",
                        u32::from(other)
                    ),
                ))
            }
        }
    }
    Ok(())
}

fn line_of_byte(bytes: &[u8], position: usize) -> usize {
    1 + bytes[..position]
        .iter()
        .filter(|&&byte| byte == b'\n')
        .count()
}

// ------------------------------------------------------------------
// Sections
// ------------------------------------------------------------------

// Line indices are 0-based here. Every message carries index + 1.
struct Section {
    keyword: String,
    title: String,
    scope: Scope,
    shape: Shape,
    start: usize,
    end: usize,
}

impl Section {
    fn body<'a>(&self, lines: &'a [Line]) -> impl Iterator<Item = (usize, &'a Line)> {
        (self.start + 1..self.end)
            .map(move |index| (index + 1, &lines[index]))
            .filter(|(_, line)| !line.fields().is_empty())
    }

    fn line_number(&self) -> usize {
        self.start + 1
    }

    fn arguments<'a>(&self, lines: &'a [Line]) -> Vec<&'a str> {
        lines[self.start].fields().into_iter().skip(1).collect()
    }

    fn refuse_arguments(&self, lines: &[Line]) -> Result<(), ParseError> {
        match self.arguments(lines).first() {
            Some(first) => Err(ParseError::new(
                self.line_number(),
                format!(
                    "{} takes nothing on its own line (found '{}'); its data go on the lines below",
                    self.title, first
                ),
            )),
            None => Ok(()),
        }
    }

    fn refuse_body(&self, lines: &[Line]) -> Result<(), ParseError> {
        match self.body(lines).next() {
            Some((number, line)) => Err(unread(number, line, &self.title)),
            None => Ok(()),
        }
    }
}

fn unread(number: usize, line: &Line, title: &str) -> ParseError {
    let text = line.fields().join(" ");
    ParseError::new(number, format!("'{}' is not part of {}", text, title))
}

fn unsupported_parameter(number: usize, name: &str, title: &str) -> ParseError {
    ParseError::new(
        number,
        format!(
            "{} is an IBIS 4.2 subparameter of {} that this parser does not read",
            name, title
        ),
    )
}

fn keyword_rule(keyword: &str, title: &str, line: usize) -> Result<(Scope, Shape), ParseError> {
    if let Some(found) = rule(keyword) {
        return Ok(found);
    }
    if UNSUPPORTED.contains(&keyword) {
        return Err(ParseError::new(
            line,
            format!(
                "{} is an IBIS 4.2 keyword that this parser does not read",
                title
            ),
        ));
    }
    Err(ParseError::new(line, format!("unknown keyword {}", title)))
}

// Every keyword is known, stands in its scope, and a keyword of the
// header or the component appears once.
fn sections(lines: &[Line], end: usize) -> Result<Vec<Section>, ParseError> {
    let mut sections: Vec<Section> = Vec::new();
    for (index, line) in lines.iter().enumerate().take(end + 1) {
        let Some(keyword) = line.keyword() else {
            continue;
        };
        let number = index + 1;
        let title = line.tokens[0].text.clone();
        if !title.ends_with(']') {
            return Err(ParseError::new(
                number,
                format!("unterminated keyword '{}'", title),
            ));
        }
        let (scope, shape) = keyword_rule(&keyword, &title, number)?;

        if scope < Scope::Model {
            if let Some(earlier) = sections.iter().find(|section| section.keyword == keyword) {
                return Err(ParseError::new(
                    number,
                    format!(
                        "{} appears twice (first on line {})",
                        title,
                        earlier.line_number()
                    ),
                ));
            }
        }
        if let Some(later) = sections.iter().find(|section| section.scope > scope) {
            return Err(ParseError::new(
                number,
                format!(
                    "{} must come before {} (line {})",
                    title,
                    later.title,
                    later.line_number()
                ),
            ));
        }
        if scope == Scope::Model
            && keyword != "model"
            && !sections.iter().any(|section| section.keyword == "model")
        {
            return Err(ParseError::new(
                number,
                format!("{} stands outside a [Model]", title),
            ));
        }
        if keyword == "comment char" && line.declared_comment_char().is_none() {
            let argument = line.tokens.get(1).map_or("", |token| token.text.as_str());
            return Err(ParseError::new(
                number,
                format!("bad [Comment Char] argument '{}'", argument),
            ));
        }

        if let Some(previous) = sections.last_mut() {
            previous.end = index;
        }
        sections.push(Section {
            keyword,
            title,
            scope,
            shape,
            start: index,
            end: end + 1,
        });
    }
    Ok(sections)
}

// ------------------------------------------------------------------
// Header and component
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Package {
    pub r_pkg: f64,
    pub l_pkg: f64,
    pub c_pkg: f64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub signal: String,
    pub model: String,
}

fn read_line_keyword(lines: &[Line], section: &Section) -> Result<String, ParseError> {
    section.refuse_body(lines)?;
    let argument = lines[section.start].argument_text();
    if argument.is_empty() {
        return Err(ParseError::new(
            section.line_number(),
            format!("{} without a value", section.title),
        ));
    }
    let single = ["ibis ver", "file name"].contains(&section.keyword.as_str());
    if single && section.arguments(lines).len() > 1 {
        return Err(ParseError::new(
            section.line_number(),
            format!("{} takes one value, found '{}'", section.title, argument),
        ));
    }
    Ok(argument)
}

fn check_version(version: &str, line: usize) -> Result<usize, ParseError> {
    if !VERSIONS.contains(&version) {
        return Err(ParseError::new(
            line,
            format!(
                "[IBIS Ver] '{}' is not a version up to 4.2 ({})",
                version,
                VERSIONS.join(", ")
            ),
        ));
    }
    Ok(if version < "4.0" {
        OLD_LINE_LIMIT
    } else {
        LINE_LIMIT
    })
}

// IBIS 4.2, section 3, item 3, and [File Name]: lower case, with the
// extension .ibs.
fn check_file_name(name: &str, line: usize) -> Result<(), ParseError> {
    let lower = name.to_ascii_lowercase();
    if name != lower || !lower.ends_with(".ibs") || name.len() <= 4 {
        return Err(ParseError::new(
            line,
            format!("[File Name] '{}' must be lower case and end in .ibs", name),
        ));
    }
    Ok(())
}

fn read_package(lines: &[Line], section: &Section) -> Result<Package, ParseError> {
    section.refuse_arguments(lines)?;
    let mut values: [Option<f64>; 3] = [None; 3];
    let names = ["r_pkg", "l_pkg", "c_pkg"];
    for (number, line) in section.body(lines) {
        let fields = line.fields();
        let name = fields[0].to_ascii_lowercase();
        let Some(position) = names.iter().position(|wanted| *wanted == name) else {
            return Err(unread(number, line, &section.title));
        };
        if values[position].is_some() {
            return Err(ParseError::new(
                number,
                format!("{} appears twice", fields[0]),
            ));
        }
        values[position] = Some(typ_of_three(&fields[1..], number, fields[0])?);
    }
    let missing =
        |what: &str| ParseError::new(section.line_number(), format!("[Package] has no {}", what));
    Ok(Package {
        r_pkg: values[0].ok_or_else(|| missing("R_pkg"))?,
        l_pkg: values[1].ok_or_else(|| missing("L_pkg"))?,
        c_pkg: values[2].ok_or_else(|| missing("C_pkg"))?,
    })
}

fn read_pins(lines: &[Line], section: &Section) -> Result<Vec<(usize, Pin)>, ParseError> {
    let header: Vec<String> = section
        .arguments(lines)
        .iter()
        .map(|text| text.to_ascii_lowercase())
        .collect();
    let columns =
        match header.iter().map(String::as_str).collect::<Vec<_>>()[..] {
            ["signal_name", "model_name"] => 3,
            ["signal_name", "model_name", "r_pin", "l_pin", "c_pin"] => 6,
            _ => return Err(ParseError::new(
                section.line_number(),
                "[Pin] needs the columns signal_name model_name, and optionally R_pin L_pin C_pin",
            )),
        };
    let mut pins: Vec<(usize, Pin)> = Vec::new();
    for (number, line) in section.body(lines) {
        let fields = line.fields();
        if fields.len() != columns {
            return Err(ParseError::new(
                number,
                format!(
                    "[Pin] row has {} columns, expected {}",
                    fields.len(),
                    columns
                ),
            ));
        }
        for field in &fields[3..] {
            number_at(field, number)?;
        }
        if let Some((earlier, _)) = pins.iter().find(|(_, pin)| pin.name == fields[0]) {
            return Err(ParseError::new(
                number,
                format!(
                    "pin {} appears twice (first on line {})",
                    fields[0], earlier
                ),
            ));
        }
        pins.push((
            number,
            Pin {
                name: fields[0].to_string(),
                signal: fields[1].to_string(),
                model: fields[2].to_string(),
            },
        ));
    }
    if pins.is_empty() {
        return Err(ParseError::new(section.line_number(), "[Pin] has no rows"));
    }
    Ok(pins)
}

// ------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------

struct TableShape {
    columns: usize,
    row_limit: usize,
    axis: &'static str,
}

const IV_SHAPE: TableShape = TableShape {
    columns: 4,
    row_limit: IV_TABLE_ROW_LIMIT,
    axis: "voltage",
};

const VT_SHAPE: TableShape = TableShape {
    columns: 4,
    row_limit: VT_TABLE_ROW_LIMIT,
    axis: "time",
};

struct TableRow<'a> {
    line: usize,
    axis: f64,
    values: Vec<Option<f64>>,
    source: &'a Line,
}

fn read_table<'a>(
    body: impl Iterator<Item = (usize, &'a Line)>,
    section: &Section,
    shape: &TableShape,
) -> Result<Vec<TableRow<'a>>, ParseError> {
    let mut rows: Vec<TableRow> = Vec::new();
    for (number, line) in body {
        if rows.len() == shape.row_limit {
            let message = format!("{} has more than {} rows", section.title, shape.row_limit);
            return Err(ParseError::new(number, message));
        }
        let fields = line.fields();
        if fields.len() != shape.columns {
            let message = format!(
                "{} row has {} columns, expected {}",
                section.title,
                fields.len(),
                shape.columns
            );
            return Err(ParseError::new(number, message));
        }

        let axis = required_at(fields[0], number, shape.axis)?;
        let values = fields[1..]
            .iter()
            .map(|field| number_at(field, number))
            .collect::<Result<_, _>>()?;
        if let Some(previous) = rows.last().filter(|previous| axis <= previous.axis) {
            let message = format!(
                "{} {} does not increase on the row above ({})",
                shape.axis,
                fields[0],
                previous.source.fields()[0]
            );
            return Err(ParseError::new(number, message));
        }
        rows.push(TableRow {
            line: number,
            axis,
            values,
            source: line,
        });
    }
    if rows.is_empty() {
        return Err(ParseError::new(
            section.line_number(),
            format!("{} has no rows", section.title),
        ));
    }
    Ok(rows)
}

fn iv_rows(lines: &[Line], section: &Section) -> Result<Vec<IvRow>, ParseError> {
    section.refuse_arguments(lines)?;
    read_table(section.body(lines), section, &IV_SHAPE)?
        .into_iter()
        .map(|row| {
            let typ =
                row.values[0].ok_or_else(|| ParseError::new(row.line, "typ current is NA"))?;
            Ok(IvRow {
                voltage: row.axis,
                typ,
                min: row.values[1],
                max: row.values[2],
                simulated: row.source.comment_text() == Some("sim"),
            })
        })
        .collect()
}

// ------------------------------------------------------------------
// Model
// ------------------------------------------------------------------

fn typ_of_three(fields: &[&str], line: usize, what: &str) -> Result<f64, ParseError> {
    Ok(typ_min_max(fields, line, what)?[0].expect("typ is required"))
}

fn typ_min_max(fields: &[&str], line: usize, what: &str) -> Result<[Option<f64>; 3], ParseError> {
    if fields.len() != 3 {
        return Err(ParseError::new(
            line,
            format!(
                "{} needs typ, min and max values, found {}",
                what,
                fields.len()
            ),
        ));
    }
    let typ = required_at(fields[0], line, &format!("typ {}", what))?;
    Ok([
        Some(typ),
        number_at(fields[1], line)?,
        number_at(fields[2], line)?,
    ])
}

// Values are named as written, so the message shows the token at fault
fn positive(tokens: &[&str], line: usize, what: &str) -> Result<(), ParseError> {
    for token in tokens {
        if number_at(token, line)?.is_some_and(|value| value <= 0.0) {
            return Err(ParseError::new(
                line,
                format!("{} must be positive, found {}", what, token),
            ));
        }
    }
    Ok(())
}

fn fraction(field: &str, line: usize) -> Result<Option<(f64, f64)>, ParseError> {
    if field == "NA" {
        return Ok(None);
    }
    let (rise, time) = field.split_once('/').ok_or_else(|| {
        ParseError::new(
            line,
            format!("expected a dV/dt fraction, found '{}'", field),
        )
    })?;
    let dv = required_at(rise, line, "dV")?;
    let dt = required_at(time, line, "dt")?;
    positive(&[rise, time], line, "dV and dt")?;
    Ok(Some((dv, dt)))
}

fn read_ramp(lines: &[Line], section: &Section) -> Result<Ramp, ParseError> {
    section.refuse_arguments(lines)?;
    let mut rise = None;
    let mut fall = None;
    let mut r_load = None;

    for (number, line) in section.body(lines) {
        let fields = line.fields();
        let name = fields[0].to_ascii_lowercase();
        let twice = || ParseError::new(number, format!("{} appears twice", fields[0]));
        match name.as_str() {
            "dv/dt_r" | "dv/dt_f" => {
                if fields.len() != 4 {
                    return Err(ParseError::new(
                        number,
                        format!("{} needs typ, min and max values", fields[0]),
                    ));
                }
                fraction(fields[2], number)?;
                fraction(fields[3], number)?;
                let typ = fraction(fields[1], number)?
                    .ok_or_else(|| ParseError::new(number, format!("typ {} is NA", fields[0])))?;
                let slot = if name == "dv/dt_r" {
                    &mut rise
                } else {
                    &mut fall
                };
                if slot.replace(typ).is_some() {
                    return Err(twice());
                }
            }
            "r_load" => {
                if fields.len() != 2 {
                    return Err(ParseError::new(number, "R_load takes one value"));
                }
                let value = required_at(fields[1], number, "R_load")?;
                positive(&fields[1..], number, "R_load")?;
                if r_load.replace(value).is_some() {
                    return Err(twice());
                }
            }
            _ => return Err(unread(number, line, &section.title)),
        }
    }

    let missing = |what: &str| ParseError::new(section.end, format!("[Ramp] has no {}", what));
    let (dv_r, dt_r) = rise.ok_or_else(|| missing("dV/dt_r"))?;
    let (dv_f, dt_f) = fall.ok_or_else(|| missing("dV/dt_f"))?;
    Ok(Ramp {
        dv_r,
        dt_r,
        dv_f,
        dt_f,
        r_load: r_load.unwrap_or(DEFAULT_R_LOAD),
    })
}

// A table row opens with a number or NA, a subparameter with its name
fn opens_row(line: &Line) -> bool {
    let first = line.fields()[0];
    first == "NA" || first.starts_with(|c: char| c.is_ascii_digit() || "+-.".contains(c))
}

fn read_waveform(lines: &[Line], section: &Section) -> Result<Waveform, ParseError> {
    section.refuse_arguments(lines)?;
    let mut body = section.body(lines).peekable();
    let mut r_fixture: Option<(usize, f64)> = None;
    let mut v_fixture: Option<(usize, f64)> = None;

    // subparameters
    while let Some((number, line)) = body.next_if(|(_, line)| !opens_row(line)) {
        let fields = line.fields();
        let name = fields[0].to_ascii_lowercase();
        if UNSUPPORTED_WAVEFORM_PARAMETERS.contains(&name.as_str()) {
            return Err(unsupported_parameter(number, fields[0], &section.title));
        }
        let slot = match name.as_str() {
            "r_fixture" => &mut r_fixture,
            "v_fixture" => &mut v_fixture,
            _ => return Err(unread(number, line, &section.title)),
        };
        if fields.len() != 2 {
            return Err(ParseError::new(
                number,
                format!("{} takes one value", fields[0]),
            ));
        }
        let value = required_at(fields[1], number, fields[0])?;
        if name == "r_fixture" {
            positive(&fields[1..], number, fields[0])?;
        }
        if let Some((earlier, _)) = slot.replace((number, value)) {
            return Err(ParseError::new(
                number,
                format!("{} appears twice (first on line {})", fields[0], earlier),
            ));
        }
    }
    let missing = |what: &str| {
        ParseError::new(
            section.line_number(),
            format!("{} has no {}", section.title, what),
        )
    };
    let (_, r_fixture) = r_fixture.ok_or_else(|| missing("R_fixture"))?;
    let (_, v_fixture) = v_fixture.ok_or_else(|| missing("V_fixture"))?;

    // table
    let body: Vec<(usize, &Line)> = body.collect();
    let known = |name: &str| {
        ["r_fixture", "v_fixture"].contains(&name)
            || UNSUPPORTED_WAVEFORM_PARAMETERS.contains(&name)
    };
    if let Some((number, line)) = body
        .iter()
        .find(|(_, line)| known(&line.fields()[0].to_ascii_lowercase()))
    {
        return Err(ParseError::new(
            *number,
            format!("{} must come before the table rows", line.fields()[0]),
        ));
    }
    let rows = read_table(body.into_iter(), section, &VT_SHAPE)?
        .into_iter()
        .map(|row| {
            let typ =
                row.values[0].ok_or_else(|| ParseError::new(row.line, "typ voltage is NA"))?;
            Ok(VtRow {
                time: row.axis,
                typ,
                min: row.values[1],
                max: row.values[2],
            })
        })
        .collect::<Result<_, ParseError>>()?;

    Ok(Waveform {
        rising: section.keyword == "rising waveform",
        r_fixture,
        v_fixture,
        rows,
    })
}

// A delay is a time or NA. A number in another unit (1nV) is refused, though
// parse_number reads past the unit.
fn delay(token: &str, line: usize, column: &str) -> Result<Option<f64>, ParseError> {
    let other_unit =
        token != "NA" && (token.ends_with(['V', 'A', 'F', 'H']) || token.ends_with("hm"));
    let value = parse_number(token)
        .ok()
        .filter(|_| !other_unit)
        .ok_or_else(|| {
            ParseError::new(line, format!("{} '{}' is not a time or NA", column, token))
        })?;
    if value.is_some_and(|value| value < 0.0) {
        return Err(ParseError::new(
            line,
            format!("{} is negative ({})", column, token),
        ));
    }
    Ok(value)
}

// Where a [Driver Schedule] and each of its rows stand, for the checks
// across models
struct ScheduleLines {
    keyword: usize,
    rows: Vec<usize>,
}

fn read_schedule(
    lines: &[Line],
    section: &Section,
) -> Result<(ScheduleLines, Vec<ScheduleRow>), ParseError> {
    section.refuse_arguments(lines)?;
    let mut found = ScheduleLines {
        keyword: section.line_number(),
        rows: Vec::new(),
    };
    let mut rows = Vec::new();

    for (number, line) in section.body(lines) {
        let fields = line.fields();
        if fields.len() != SCHEDULE_COLUMNS.len() {
            let message = format!(
                "{} row has {} columns, expected {}",
                section.title,
                fields.len(),
                SCHEDULE_COLUMNS.len()
            );
            return Err(ParseError::new(number, message));
        }
        let delays = fields[1..]
            .iter()
            .zip(&SCHEDULE_COLUMNS[1..])
            .map(|(token, column)| delay(token, number, column))
            .collect::<Result<Vec<_>, _>>()?;
        if delays[0].is_none() && delays[2].is_none() {
            return Err(ParseError::new(
                number,
                format!("Rise_on_dly and Fall_on_dly of {} are both NA", fields[0]),
            ));
        }

        // each off delay after its on delay, by column
        for on in [1, 3] {
            let off = on + 1;
            let message = match (delays[on - 1], delays[off - 1]) {
                (None, Some(_)) => format!(
                    "{} {} is given without {}",
                    SCHEDULE_COLUMNS[off], fields[off], SCHEDULE_COLUMNS[on]
                ),
                (Some(start), Some(stop)) if stop <= start => format!(
                    "{} {} is not later than {} {}",
                    SCHEDULE_COLUMNS[off], fields[off], SCHEDULE_COLUMNS[on], fields[on]
                ),
                _ => continue,
            };
            return Err(ParseError::new(number, message));
        }

        found.rows.push(number);
        rows.push(ScheduleRow {
            model: fields[0].to_string(),
            rise_on: delays[0],
            rise_off: delays[1],
            fall_on: delays[2],
            fall_off: delays[3],
        });
    }
    if rows.is_empty() {
        return Err(ParseError::new(
            section.line_number(),
            format!("{} has no rows", section.title),
        ));
    }
    Ok((found, rows))
}

fn switch(value: &str, line: usize, name: &str, on: &str, off: &str) -> Result<bool, ParseError> {
    if value.eq_ignore_ascii_case(on) {
        Ok(true)
    } else if value.eq_ignore_ascii_case(off) {
        Ok(false)
    } else {
        Err(ParseError::new(
            line,
            format!("{} must be {} or {}", name, on, off),
        ))
    }
}

// Missing keywords of a model are reported on the line of the keyword
// that closes it, which is where they were expected at the latest.
fn read_model(
    lines: &[Line],
    sections: &[Section],
    closing_line: usize,
) -> Result<(ParsedModel, Option<ScheduleLines>), ParseError> {
    let head = &sections[0];
    let head_line = head.line_number();
    let name = lines[head.start].argument_text();
    if name.is_empty() {
        return Err(ParseError::new(head_line, "[Model] without a name"));
    }
    if head.arguments(lines).len() > 1 {
        return Err(ParseError::new(
            head_line,
            format!("[Model] name '{}' holds a space", name),
        ));
    }

    let mut model_type = None;
    let mut polarity_non_inverting = None;
    let mut enable_active_low = None;
    let mut vinl = None;
    let mut vinh = None;
    let mut c_comp = None;
    let mut temperature = None;
    let mut voltage_range = None;
    let mut tables: [Vec<IvRow>; 4] = Default::default();
    let mut ramp = None;
    let mut waveforms = Vec::new();
    let mut schedule = Vec::new();
    let mut schedule_lines = None;

    // subparameters
    let mut seen: Vec<(String, usize)> = Vec::new();
    for (number, line) in head.body(lines) {
        let fields = line.fields();
        let parameter = fields[0].to_ascii_lowercase();
        if UNSUPPORTED_MODEL_PARAMETERS.contains(&parameter.as_str()) {
            return Err(unsupported_parameter(number, fields[0], "[Model]"));
        }
        let known = ["model_type", "polarity", "enable", "vinl", "vinh", "c_comp"];
        if !known.contains(&parameter.as_str()) {
            return Err(unread(number, line, &head.title));
        }
        if let Some((_, earlier)) = seen.iter().find(|(name, _)| *name == parameter) {
            return Err(ParseError::new(
                number,
                format!(
                    "{} appears twice in [Model] {} (first on line {})",
                    fields[0], name, earlier
                ),
            ));
        }
        seen.push((parameter.clone(), number));

        if parameter == "c_comp" {
            let values = typ_min_max(&fields[1..], number, "C_comp")?;
            if let Some(negative) = fields[1..]
                .iter()
                .zip(values)
                .find(|(_, value)| value.is_some_and(|value| value < 0.0))
            {
                return Err(ParseError::new(
                    number,
                    format!("C_comp is negative ({})", negative.0),
                ));
            }
            c_comp = values[0];
            continue;
        }
        let value = match fields[1..] {
            [value] => value,
            [] => {
                return Err(ParseError::new(
                    number,
                    format!("{} without a value", fields[0]),
                ))
            }
            _ => {
                return Err(ParseError::new(
                    number,
                    format!("{} takes one value", fields[0]),
                ))
            }
        };
        match parameter.as_str() {
            "model_type" => {
                let parsed = ModelType::from_text(value).ok_or_else(|| {
                    ParseError::new(number, format!("unsupported Model_type '{}'", value))
                })?;
                model_type = Some(parsed);
            }
            "polarity" => {
                polarity_non_inverting = Some(switch(
                    value,
                    number,
                    "Polarity",
                    "Non-Inverting",
                    "Inverting",
                )?);
            }
            "enable" => {
                enable_active_low = Some(switch(
                    value,
                    number,
                    "Enable",
                    "Active-Low",
                    "Active-High",
                )?);
            }
            "vinl" => vinl = Some(required_at(value, number, "Vinl")?),
            _ => vinh = Some(required_at(value, number, "Vinh")?),
        }
    }
    let model_type = model_type
        .ok_or_else(|| ParseError::new(head_line, format!("[Model] {} has no Model_type", name)))?;
    let c_comp = c_comp
        .ok_or_else(|| ParseError::new(head_line, format!("[Model] {} has no C_comp", name)))?;

    // keywords, of which only the waveforms may repeat
    let mut seen: Vec<&Section> = Vec::new();
    for section in &sections[1..] {
        let line_number = section.line_number();
        let mut earlier = seen
            .iter()
            .filter(|earlier| earlier.keyword == section.keyword);
        if section.shape == Shape::Waveform {
            if earlier.count() == WAVEFORM_LIMIT {
                return Err(ParseError::new(
                    line_number,
                    format!(
                        "{} appears more than {} times in [Model] {}",
                        section.title, WAVEFORM_LIMIT, name
                    ),
                ));
            }
        } else if let Some(earlier) = earlier.next() {
            return Err(ParseError::new(
                line_number,
                format!(
                    "{} appears twice in [Model] {} (first on line {})",
                    section.title,
                    name,
                    earlier.line_number()
                ),
            ));
        }
        seen.push(section);

        let fields = lines[section.start].fields();
        match section.shape {
            Shape::Table => {
                let position = Table::ALL
                    .iter()
                    .position(|table| normalize_keyword(table.keyword()) == section.keyword)
                    .expect("every table keyword is a Table");
                tables[position] = iv_rows(lines, section)?;
            }
            Shape::Range => {
                section.refuse_body(lines)?;
                let values = typ_min_max(&fields[1..], line_number, &section.title)?;
                if section.keyword == "voltage range" {
                    positive(&fields[1..], line_number, &section.title)?;
                    voltage_range = values[0];
                } else {
                    temperature = values[0];
                }
            }
            Shape::Ramp => ramp = Some(read_ramp(lines, section)?),
            Shape::Waveform => waveforms.push(read_waveform(lines, section)?),
            Shape::Schedule => {
                let (found, rows) = read_schedule(lines, section)?;
                schedule_lines = Some(found);
                schedule = rows;
            }
            _ => unreachable!("sections of a model hold model keywords only"),
        }
    }

    let missing =
        |what: &str| ParseError::new(closing_line, format!("[Model] {} has no {}", name, what));
    let voltage_range = voltage_range.ok_or_else(|| missing("[Voltage Range]"))?;
    let [pulldown, pullup, gnd_clamp, power_clamp] = tables;
    if model_type.drives() {
        for (keyword, present) in [
            ("[Pulldown]", !pulldown.is_empty()),
            ("[Pullup]", !pullup.is_empty()),
            ("[Ramp]", ramp.is_some()),
        ] {
            if !present {
                return Err(missing(keyword));
            }
        }
    }

    let model = ParsedModel {
        name,
        model_type,
        polarity_non_inverting,
        enable_active_low,
        c_comp,
        voltage_range,
        temperature,
        pulldown,
        pullup,
        gnd_clamp,
        power_clamp,
        ramp,
        vinl,
        vinh,
        waveforms,
        schedule,
    };
    Ok((model, schedule_lines))
}

// Every scheduled model is a [Model] of the file, holds no schedule of
// its own and is named by no [Pin].
fn check_schedules(
    models: &[ParsedModel],
    schedules: &[Option<ScheduleLines>],
    pins: &[(usize, Pin)],
) -> Result<(), ParseError> {
    let position = |name: &str| {
        models
            .iter()
            .position(|model| model.name.eq_ignore_ascii_case(name))
    };
    let mut scheduled: Vec<(usize, usize)> = Vec::new();
    for (model, found) in models.iter().zip(schedules) {
        let Some(found) = found else {
            continue;
        };
        for (row, &number) in model.schedule.iter().zip(&found.rows) {
            let index = position(&row.model).ok_or_else(|| {
                ParseError::new(
                    number,
                    format!(
                        "[Driver Schedule] names model {}, which the file does not hold",
                        row.model
                    ),
                )
            })?;
            scheduled.push((index, number));
        }
    }

    for &(index, row_line) in &scheduled {
        if let Some(nested) = &schedules[index] {
            return Err(ParseError::new(
                nested.keyword,
                format!(
                    "[Model] {} holds a [Driver Schedule], but line {} schedules it; schedules do not nest",
                    models[index].name, row_line
                ),
            ));
        }
    }
    for (number, pin) in pins {
        if let Some((_, row_line)) = scheduled
            .iter()
            .find(|(index, _)| models[*index].name.eq_ignore_ascii_case(&pin.model))
        {
            return Err(ParseError::new(
                *number,
                format!(
                    "pin {} names model {}, which line {} schedules; a scheduled model takes no pin",
                    pin.name, pin.model, row_line
                ),
            ));
        }
    }
    Ok(())
}

// ------------------------------------------------------------------
// File
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct IbisFile {
    lines: Vec<Line>,
    version: String,
    file_name: String,
    component: String,
    package: Package,
    pins: Vec<Pin>,
    models: Vec<ParsedModel>,
    file_name_line: usize,
    pin_line: usize,
}

impl IbisFile {
    pub fn to_text(&self) -> String {
        let mut text = String::new();
        for line in &self.lines {
            line.write_to(&mut text);
        }
        text
    }

    pub fn models(&self) -> Vec<ParsedModel> {
        self.models.clone()
    }

    /// The one model that the [Pin] rows name: with a [Driver Schedule],
    /// the top-level model.
    pub fn pin_model(&self) -> Result<ParsedModel, ParseError> {
        let named: Vec<&ParsedModel> = self
            .models
            .iter()
            .filter(|model| {
                self.pins
                    .iter()
                    .any(|pin| pin.model.eq_ignore_ascii_case(&model.name))
            })
            .collect();
        match named[..] {
            [model] => Ok(model.clone()),
            _ => Err(ParseError::new(
                self.pin_line,
                format!("[Pin] names {} models, expected one", named.len()),
            )),
        }
    }

    pub fn model(&self, name: &str) -> Option<ParsedModel> {
        self.models
            .iter()
            .find(|model| model.name.eq_ignore_ascii_case(name))
            .cloned()
    }

    pub fn component(&self) -> &str {
        &self.component
    }

    pub fn version(&self) -> &str {
        &self.version
    }

    pub fn file_name(&self) -> &str {
        &self.file_name
    }

    pub fn package(&self) -> Package {
        self.package
    }

    pub fn pins(&self) -> &[Pin] {
        &self.pins
    }

    pub fn lines(&self) -> &[Line] {
        &self.lines
    }

    /// Text after the first occurrence of a keyword, e.g. "[File Rev]".
    pub fn keyword_argument(&self, keyword: &str) -> Option<String> {
        let wanted = normalize_keyword(keyword);
        self.lines
            .iter()
            .find(|line| line.keyword().as_deref() == Some(wanted.as_str()))
            .map(Line::argument_text)
    }

    /// [File Name] must be the name of the file that holds it.
    pub fn check_name(&self, actual: &str) -> Result<(), ParseError> {
        if self.file_name != actual {
            return Err(ParseError::new(
                self.file_name_line,
                format!(
                    "[File Name] is {}, but the file is named {}",
                    self.file_name, actual
                ),
            ));
        }
        Ok(())
    }
}

/// Reads the bytes of a file: anything that is not ASCII is refused with its line.
pub fn parse_bytes(bytes: &[u8]) -> Result<IbisFile, ParseError> {
    match std::str::from_utf8(bytes) {
        Ok(text) => parse(text),
        Err(error) => Err(ParseError::new(
            line_of_byte(bytes, error.valid_up_to()),
            "a byte that is not UTF-8, so not ASCII either",
        )),
    }
}

pub fn parse(text: &str) -> Result<IbisFile, ParseError> {
    check_characters(text)?;
    let lines = split_lines(text);
    let last_line = lines.len().max(1);

    // version first, because it sets the line limit
    let first = lines.iter().position(|line| line.keyword().is_some());
    let version_line = first.map_or(last_line, |index| index + 1);
    if let Some(title) = first
        .map(|index| &lines[index].tokens[0].text)
        .filter(|title| !title.ends_with(']'))
    {
        return Err(ParseError::new(
            version_line,
            format!("unterminated keyword '{}'", title),
        ));
    }
    if first.and_then(|index| lines[index].keyword()).as_deref() != Some("ibis ver") {
        let found = first.map_or("no keyword".to_string(), |index| {
            lines[index].tokens[0].text.clone()
        });
        return Err(ParseError::new(
            version_line,
            format!(
                "{} comes before [IBIS Ver], which must be the first keyword",
                found
            ),
        ));
    }
    let version = lines[version_line - 1].argument_text();
    let limit = check_version(&version, version_line)?;
    if let Some((index, line)) = lines
        .iter()
        .enumerate()
        .find(|(_, line)| line.width() > limit)
    {
        return Err(ParseError::new(
            index + 1,
            format!(
                "the line holds {} characters; IBIS {} allows {}",
                line.width(),
                version,
                limit
            ),
        ));
    }

    let end = lines
        .iter()
        .position(|line| line.keyword().as_deref() == Some("end"))
        .ok_or_else(|| ParseError::new(last_line, "missing [End], the file is truncated"))?;
    if let Some((index, line)) = lines
        .iter()
        .enumerate()
        .skip(end + 1)
        .find(|(_, line)| !line.tokens.is_empty())
    {
        return Err(ParseError::new(
            index + 1,
            format!(
                "'{}' stands after [End] (line {})",
                line.fields().join(" "),
                end + 1
            ),
        ));
    }
    let sections = sections(&lines, end)?;

    for keyword in [
        "[File Name]",
        "[File Rev]",
        "[Component]",
        "[Manufacturer]",
        "[Package]",
        "[Pin]",
        "[Model]",
    ] {
        let wanted = normalize_keyword(keyword);
        if !sections.iter().any(|section| section.keyword == wanted) {
            return Err(ParseError::new(end + 1, format!("missing {}", keyword)));
        }
    }

    // header and component
    let mut file_name = String::new();
    let mut file_name_line = 0;
    let mut component = String::new();
    let mut package = None;
    let mut pins = Vec::new();
    let mut pin_line = 0;
    for section in &sections {
        match section.shape {
            Shape::Line => {
                let argument = read_line_keyword(&lines, section)?;
                match section.keyword.as_str() {
                    "file name" => {
                        check_file_name(&argument, section.line_number())?;
                        file_name = argument;
                        file_name_line = section.line_number();
                    }
                    "component" => component = argument,
                    _ => {}
                }
            }
            Shape::Bare => section.refuse_arguments(&lines)?,
            Shape::Package => package = Some(read_package(&lines, section)?),
            Shape::Pins => {
                pins = read_pins(&lines, section)?;
                pin_line = section.line_number();
            }
            _ => {}
        }
    }

    // models
    let mut models: Vec<ParsedModel> = Vec::new();
    let mut schedules = Vec::new();
    for (index, section) in sections.iter().enumerate() {
        if section.keyword != "model" {
            continue;
        }
        let close = sections[index + 1..]
            .iter()
            .position(|next| next.keyword == "model" || next.scope != Scope::Model)
            .map_or(sections.len(), |offset| index + 1 + offset);
        let closing_line = sections
            .get(close)
            .map_or(end + 1, |next| next.line_number());
        let name = lines[section.start].argument_text();
        if let Some(earlier) = models
            .iter()
            .find(|earlier| earlier.name.eq_ignore_ascii_case(&name))
        {
            return Err(ParseError::new(
                section.line_number(),
                format!("[Model] {} appears twice", earlier.name),
            ));
        }
        let (model, schedule) = read_model(&lines, &sections[index..close], closing_line)?;
        models.push(model);
        schedules.push(schedule);
    }

    // every pin names a model of the file
    for (number, pin) in &pins {
        let reserved = RESERVED_MODELS.contains(&pin.model.to_ascii_lowercase().as_str());
        if !reserved
            && !models
                .iter()
                .any(|model| model.name.eq_ignore_ascii_case(&pin.model))
        {
            return Err(ParseError::new(
                *number,
                format!(
                    "pin {} names model {}, which the file does not hold",
                    pin.name, pin.model
                ),
            ));
        }
    }
    check_schedules(&models, &schedules, &pins)?;

    Ok(IbisFile {
        lines,
        version,
        file_name,
        component,
        package: package.expect("[Package] is required"),
        pins: pins.into_iter().map(|(_, pin)| pin).collect(),
        models,
        file_name_line,
        pin_line,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::model::{sample_spec, scheduled_spec, FileSpec, ModelSpec};
    use crate::ibis::number::format_waveform_time;
    use crate::ibis::writer::write;

    const GOOD: &str = include_str!("../../tests/cases/ibis/good.ibs");
    const ODD_LAYOUT: &str = include_str!("../../tests/cases/ibis/odd_layout.ibs");
    const TRUNCATED: &str = include_str!("../../tests/cases/ibis/truncated.ibs");
    const UNIT_X: &str = include_str!("../../tests/cases/ibis/unit_x.ibs");
    const WAVEFORMS: &str = include_str!("../../tests/cases/ibis/waveforms.ibs");

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines()
            .position(|line| line.starts_with(needle))
            .expect("needle in text")
            + 1
    }

    fn with_line(text: &str, number: usize, replacement: &str) -> String {
        let mut lines: Vec<&str> = text.lines().collect();
        lines[number - 1] = replacement;
        lines.join("\n") + "\n"
    }

    fn refusal(text: &str) -> ParseError {
        parse(text).expect_err("text must be refused")
    }

    fn only_model(text: &str) -> ParsedModel {
        let models = parse(text).expect("text parses").models();
        assert_eq!(models.len(), 1);
        models[0].clone()
    }

    fn ramp_rows(count: usize) -> Vec<IvRow> {
        (0..count)
            .map(|index| IvRow {
                voltage: -3.3 + 0.05 * index as f64,
                typ: 1e-3 * index as f64,
                min: None,
                max: None,
                simulated: true,
            })
            .collect()
    }

    fn with_pulldown(rows: Vec<IvRow>) -> FileSpec {
        let mut spec = sample_spec();
        spec.model.pulldown = rows;
        spec
    }

    fn close(read: f64, written: f64) -> bool {
        (read - written).abs() <= 5e-6 * written.abs()
    }

    fn close_voltage(read: f64, written: f64) -> bool {
        (read - written).abs() <= 5e-5
    }

    fn rows_match(read: &[IvRow], written: &[IvRow]) -> bool {
        let optional = |read: Option<f64>, written: Option<f64>| match (read, written) {
            (Some(read), Some(written)) => close(read, written),
            (None, None) => true,
            _ => false,
        };
        read.len() == written.len()
            && read.iter().zip(written).all(|(read, written)| {
                close_voltage(read.voltage, written.voltage)
                    && close(read.typ, written.typ)
                    && optional(read.min, written.min)
                    && optional(read.max, written.max)
                    && read.simulated == written.simulated
            })
    }

    // ------------------------------------------------------------------
    // Round trips
    // ------------------------------------------------------------------

    #[test]
    fn written_model_reads_back() {
        let spec = sample_spec();
        let written: &ModelSpec = &spec.model;
        let read = only_model(&write(&spec));

        assert_eq!(read.name, written.name);
        assert_eq!(read.model_type, written.model_type);
        assert_eq!(read.polarity_non_inverting, Some(true));
        assert_eq!(read.enable_active_low, Some(true));
        assert!(close(read.c_comp, written.c_comp));
        assert!(close_voltage(read.voltage_range, written.voltage_range));
        assert!(close(read.temperature.unwrap(), written.temperature));
        assert!(close_voltage(read.vinl.unwrap(), written.vinl.unwrap()));
        assert!(close_voltage(read.vinh.unwrap(), written.vinh.unwrap()));
    }

    #[test]
    fn written_tables_read_back() {
        let spec = sample_spec();
        let read = only_model(&write(&spec));
        assert!(rows_match(&read.pulldown, &spec.model.pulldown));
        assert!(rows_match(&read.pullup, &spec.model.pullup));
        assert!(rows_match(&read.gnd_clamp, &spec.model.gnd_clamp));
        assert!(rows_match(&read.power_clamp, &spec.model.power_clamp));
    }

    #[test]
    fn written_ramp_reads_back() {
        let spec = sample_spec();
        let written = spec.model.ramp.unwrap();
        let read = only_model(&write(&spec)).ramp.unwrap();
        assert!(close(read.dv_r, written.dv_r) && close(read.dt_r, written.dt_r));
        assert!(close(read.dv_f, written.dv_f) && close(read.dt_f, written.dt_f));
        assert_eq!(read.r_load, written.r_load);
    }

    #[test]
    fn written_header_reads_back() {
        let spec = sample_spec();
        let file = parse(&write(&spec)).unwrap();
        assert_eq!(file.component(), spec.component);
        assert_eq!(
            file.keyword_argument("[File Name]").unwrap(),
            spec.file_name
        );
        assert_eq!(file.keyword_argument("[file_rev]").unwrap(), spec.file_rev);
        assert_eq!(
            file.keyword_argument("[Manufacturer]").unwrap(),
            spec.manufacturer
        );
    }

    #[test]
    fn written_text_is_kept_byte_for_byte() {
        let text = write(&sample_spec());
        assert!(text.contains("[Rising Waveform]") && text.contains("[Falling Waveform]"));
        assert_eq!(parse(&text).unwrap().to_text(), text);
    }

    #[test]
    fn odd_layout_is_kept_byte_for_byte() {
        assert_eq!(parse(ODD_LAYOUT).unwrap().to_text(), ODD_LAYOUT);
    }

    #[test]
    fn crlf_text_is_kept_byte_for_byte() {
        let text = write(&sample_spec()).replace('\n', "\r\n");
        let file = parse(&text).unwrap();
        assert_eq!(file.to_text(), text);
        assert_eq!(file.component(), "sky130_fd_io__top_gpiov2");
    }

    #[test]
    fn odd_layout_values() {
        let model = only_model(ODD_LAYOUT);
        assert_eq!(model.model_type, ModelType::Io);
        assert_eq!(model.voltage_range, 3.6);
        assert_eq!(model.temperature, Some(-40.0));
        assert_eq!(model.c_comp, 2.2e-12);
        assert_eq!((model.vinl, model.vinh), (Some(0.8), Some(2.0)));
        assert_eq!(model.pulldown[0].typ, -40.1e-3);
        assert_eq!(model.pulldown[3].typ, 45.0e-3);
        let flags: Vec<bool> = model.pulldown.iter().map(|row| row.simulated).collect();
        assert_eq!(flags, [true, true, false, false]);
        assert_eq!(model.pullup.len(), 3);
        assert_eq!(model.ramp.unwrap().dt_f, 312.5e-12);
    }

    #[test]
    fn keywords_ignore_case_and_underscores() {
        assert_eq!(
            normalize_keyword("[Voltage Range]"),
            normalize_keyword("[voltage_range]")
        );
        assert_eq!(normalize_keyword("[GND  Clamp]"), "gnd clamp");
    }

    #[test]
    fn other_comment_char() {
        let text = write(&sample_spec()).replace('|', "#");
        let file = parse(&text).unwrap();
        assert_eq!(file.to_text(), text);
        let flags: Vec<bool> = file.models()[0]
            .pulldown
            .iter()
            .map(|row| row.simulated)
            .collect();
        assert_eq!(flags, [true, true, false]);
    }

    #[test]
    fn input_model_needs_no_tables() {
        let mut spec = sample_spec();
        spec.model.model_type = ModelType::Input;
        spec.model.pulldown.clear();
        spec.model.pullup.clear();
        spec.model.ramp = None;
        let model = only_model(&write(&spec));
        assert_eq!(model.model_type, ModelType::Input);
        assert!(model.pulldown.is_empty() && model.ramp.is_none());
    }

    // ------------------------------------------------------------------
    // Four distinct tables
    // ------------------------------------------------------------------

    #[test]
    fn four_tables_through_accessors() {
        let model = only_model(GOOD);
        let typ =
            |table: Table| -> Vec<f64> { table.rows(&model).iter().map(|row| row.typ).collect() };
        assert_eq!(
            typ(Table::Pulldown),
            [-31.204e-3, 0.0, 24.517e-3, 38.9021e-3]
        );
        assert_eq!(typ(Table::Pullup), [44.102e-3, 0.0, -19.88e-3, -33.05e-3]);
        assert_eq!(typ(Table::GndClamp), [-1.2015, -42e-6, -1.5e-9, 2.2e-9]);
        assert_eq!(
            typ(Table::PowerClamp),
            [980.4e-3, 15.6e-6, 610e-12, -3.1e-9]
        );
    }

    #[test]
    fn min_and_max_columns() {
        let model = only_model(GOOD);
        let row = Table::Pulldown.rows(&model)[0];
        assert_eq!((row.min, row.max), (Some(-28.1e-3), Some(-34.9e-3)));
        assert_eq!(Table::Pulldown.rows(&model)[1].min, None);
        assert_eq!(model.c_comp, 2.418e-12);
    }

    #[test]
    fn good_file_round_trips() {
        assert_eq!(parse(GOOD).unwrap().to_text(), GOOD);
    }

    // ------------------------------------------------------------------
    // Waveforms
    // ------------------------------------------------------------------

    fn vt_rows(count: usize) -> Vec<VtRow> {
        (0..count)
            .map(|index| VtRow {
                time: 1e-9 * index as f64,
                typ: 1e-3 * index as f64,
                min: None,
                max: None,
            })
            .collect()
    }

    fn with_rising(rows: Vec<VtRow>) -> FileSpec {
        let mut spec = sample_spec();
        spec.model.waveforms = vec![Waveform {
            rising: true,
            r_fixture: 50.0,
            v_fixture: 0.0,
            rows,
        }];
        spec
    }

    // The written sample with one line of its [Rising Waveform] replaced,
    // counted from the keyword line
    fn rising_refused(offset: usize, replacement: &str, expected: usize, message: &str) {
        let text = write(&sample_spec());
        let keyword = line_of(&text, "[Rising Waveform]");
        refused_with(
            &with_line(&text, keyword + offset, replacement),
            keyword + expected,
            message,
        );
    }

    #[test]
    fn written_waveforms_read_back() {
        let spec = sample_spec();
        let read = only_model(&write(&spec)).waveforms;
        let written = &spec.model.waveforms;
        let optional = |read: Option<f64>, written: Option<f64>| match (read, written) {
            (Some(read), Some(written)) => close_voltage(read, written),
            (None, None) => true,
            _ => false,
        };
        assert_eq!(read.len(), written.len());
        for (read, written) in read.iter().zip(written) {
            assert_eq!(read.keyword(), written.keyword());
            assert_eq!(read.r_fixture, written.r_fixture);
            assert_eq!(read.v_fixture, written.v_fixture);
            assert_eq!(read.rows.len(), written.rows.len());
            for (read, written) in read.rows.iter().zip(&written.rows) {
                assert!((read.time - written.time).abs() <= 0.05e-12);
                assert!(close_voltage(read.typ, written.typ));
                assert!(optional(read.min, written.min) && optional(read.max, written.max));
            }
        }
    }

    #[test]
    fn waveforms_kept_in_file_order() {
        let file = parse(WAVEFORMS).unwrap();
        assert_eq!(file.to_text(), WAVEFORMS);
        let waveforms = file.models()[0].waveforms.clone();
        let order: Vec<(bool, f64)> = waveforms
            .iter()
            .map(|waveform| (waveform.rising, waveform.v_fixture))
            .collect();
        assert_eq!(order, [(true, 0.0), (false, 3.0), (true, 3.0)]);
        assert_eq!(waveforms[0].rows[2].time, 1.5e-9);
        assert_eq!(waveforms[0].rows[1].max, Some(1.21));
        assert_eq!(waveforms[1].r_fixture, 50.0);
        assert_eq!(waveforms[2].rows[1].typ, 2.41);
    }

    #[test]
    fn waveform_row_limit() {
        let text = write(&with_rising(vt_rows(VT_TABLE_ROW_LIMIT)));
        assert_eq!(
            only_model(&text).waveforms[0].rows.len(),
            VT_TABLE_ROW_LIMIT
        );

        let rows = vt_rows(VT_TABLE_ROW_LIMIT + 1);
        let text = write(&with_rising(rows.clone()));
        let last_row = format_waveform_time(rows[VT_TABLE_ROW_LIMIT].time);
        refused_with(&text, line_of(&text, &last_row), "more than 1000 rows");
    }

    #[test]
    fn waveform_row_columns() {
        rising_refused(4, "0.0 0.0021 NA", 4, "3 columns, expected 4");
        rising_refused(4, "0.0 0.0021 NA NA NA", 4, "5 columns, expected 4");
        rising_refused(4, "0.0 NA 0.1 0.2", 4, "typ voltage is NA");
    }

    #[test]
    fn waveform_times_increase() {
        rising_refused(5, "0.0 0.0187 NA NA", 5, "time 0.0 does not increase");
        rising_refused(6, "40p 0.8734 NA NA", 6, "time 40p does not increase");
    }

    #[test]
    fn waveform_fixture() {
        rising_refused(1, "|", 0, "[Rising Waveform] has no R_fixture");
        rising_refused(2, "|", 0, "[Rising Waveform] has no V_fixture");
        rising_refused(1, "R_fixture = -50", 1, "must be positive, found -50");
        rising_refused(2, "V_fixture = 0 1", 2, "V_fixture takes one value");
        rising_refused(2, "R_fixture = 75", 2, "R_fixture appears twice");
    }

    #[test]
    fn waveform_subparameters() {
        rising_refused(
            3,
            "C_fixture = 1p",
            3,
            "C_fixture is an IBIS 4.2 subparameter of [Rising Waveform] that this parser does not read",
        );
        rising_refused(
            3,
            "R_fixtur = 50",
            3,
            "'R_fixtur 50' is not part of [Rising Waveform]",
        );
        rising_refused(
            8,
            "V_fixture = 0",
            8,
            "V_fixture must come before the table rows",
        );
    }

    #[test]
    fn waveform_count_limit() {
        let mut spec = sample_spec();
        let single = with_rising(vt_rows(1)).model.waveforms.remove(0);
        spec.model.waveforms = vec![single; WAVEFORM_LIMIT + 1];
        let text = write(&spec);
        let last = text
            .lines()
            .enumerate()
            .filter(|(_, line)| *line == "[Rising Waveform]")
            .map(|(index, _)| index + 1)
            .last()
            .unwrap();
        refused_with(&text, last, "appears more than 100 times");
        spec.model.waveforms.pop();
        assert_eq!(only_model(&write(&spec)).waveforms.len(), WAVEFORM_LIMIT);
    }

    // ------------------------------------------------------------------
    // Driver schedule
    // ------------------------------------------------------------------

    // What was read, in the form the writer takes
    fn written_form(read: &ParsedModel) -> ModelSpec {
        ModelSpec {
            name: read.name.clone(),
            model_type: read.model_type,
            polarity_non_inverting: read.polarity_non_inverting.unwrap(),
            enable_active_low: read.enable_active_low.unwrap(),
            c_comp: read.c_comp,
            voltage_range: read.voltage_range,
            temperature: read.temperature.unwrap(),
            vinl: read.vinl,
            vinh: read.vinh,
            pulldown: read.pulldown.clone(),
            pullup: read.pullup.clone(),
            gnd_clamp: read.gnd_clamp.clone(),
            power_clamp: read.power_clamp.clone(),
            ramp: read.ramp,
            waveforms: read.waveforms.clone(),
            schedule: read.schedule.clone(),
        }
    }

    // The written schedule with one line replaced, counted from the keyword line
    fn with_schedule_line(offset: usize, replacement: &str) -> (String, usize) {
        let text = write(&scheduled_spec());
        let keyword = line_of(&text, "[Driver Schedule]");
        (
            with_line(&text, keyword + offset, replacement),
            keyword + offset,
        )
    }

    fn slow_row(replacement: &str) -> ScheduleRow {
        let (text, _) = with_schedule_line(3, replacement);
        let file = parse(&text).expect("schedule row is read");
        file.pin_model().unwrap().schedule[1].clone()
    }

    fn slow_row_refused(replacement: &str, message: &str) {
        let (text, number) = with_schedule_line(3, replacement);
        refused_with(&text, number, message);
    }

    #[test]
    fn scheduled_file_is_written_again_byte_for_byte() {
        let spec = scheduled_spec();
        let text = write(&spec);
        let file = parse(&text).unwrap();
        assert_eq!(file.to_text(), text);
        let names: Vec<String> = file.models().into_iter().map(|model| model.name).collect();
        assert_eq!(names, ["gpiov2_typ", "gpiov2_typ_fast", "gpiov2_typ_slow"]);

        let top = file.pin_model().unwrap();
        let scheduled = top
            .schedule
            .iter()
            .map(|row| written_form(&file.model(&row.model).unwrap()))
            .collect();
        let again = FileSpec {
            model: written_form(&top),
            scheduled,
            ..spec.clone()
        };
        assert_eq!(again, spec);
        assert_eq!(write(&again), text);
    }

    #[test]
    fn schedule_delays_at_their_limits() {
        let row = slow_row("gpiov2_typ_slow 0 1.2n 0 0.95n");
        assert_eq!((row.rise_on, row.fall_on), (Some(0.0), Some(0.0)));
        slow_row_refused(
            "gpiov2_typ_slow -1p 1.2n 80p 0.95n",
            "Rise_on_dly is negative (-1p)",
        );
        slow_row_refused(
            "gpiov2_typ_slow 0.25n 1.2n 80p -1p",
            "Fall_off_dly is negative (-1p)",
        );

        let row = slow_row("gpiov2_typ_slow 0.25n 250.1p 80p 80.1p");
        assert_eq!(
            (row.rise_off, row.fall_off),
            (Some(250.1e-12), Some(80.1e-12))
        );
        slow_row_refused(
            "gpiov2_typ_slow 0.25n 250p 80p 0.95n",
            "Rise_off_dly 250p is not later than Rise_on_dly 0.25n",
        );
        slow_row_refused(
            "gpiov2_typ_slow 0.25n 1.2n 80p 79.9p",
            "Fall_off_dly 79.9p is not later than Fall_on_dly 80p",
        );
        slow_row_refused(
            "gpiov2_typ_slow 0.25n 1.2n NA 0.95n",
            "Fall_off_dly 0.95n is given without Fall_on_dly",
        );

        let row = slow_row("gpiov2_typ_slow NA NA 80ps NA");
        assert_eq!((row.rise_on, row.fall_on), (None, Some(80e-12)));
        slow_row_refused(
            "gpiov2_typ_slow NA NA NA 0.95n",
            "Rise_on_dly and Fall_on_dly of gpiov2_typ_slow are both NA",
        );
    }

    #[test]
    fn schedule_delays_garbled() {
        for token in [
            "fast", "0.2n5", "1nV", "2pF", "50ohm", "1e", "--1n", "N/A", "na",
        ] {
            slow_row_refused(
                &format!("gpiov2_typ_slow {token} 1.2n 80p 0.95n"),
                &format!("Rise_on_dly '{token}' is not a time or NA"),
            );
        }
    }

    #[test]
    fn schedule_columns() {
        slow_row_refused(
            "gpiov2_typ_slow 0.25n 1.2n 80p",
            "[Driver Schedule] row has 4 columns, expected 5",
        );
        slow_row_refused(
            "gpiov2_typ_slow 0.25n 1.2n 80p 0.95n 1n",
            "[Driver Schedule] row has 6 columns, expected 5",
        );
        slow_row_refused(
            "gpiov2_typ_slow",
            "[Driver Schedule] row has 1 columns, expected 5",
        );
        let (text, number) = with_schedule_line(0, "[Driver Schedule] gpiov2_typ_fast");
        refused_with(&text, number, "takes nothing on its own line");
        let (text, number) = with_schedule_line(2, "|");
        let text = with_line(&text, number + 1, "|");
        refused_with(&text, number - 2, "[Driver Schedule] has no rows");
    }

    // Today a model that nothing names is read, and a schedule keeps that
    #[test]
    fn unnamed_model_is_kept() {
        let mut spec = scheduled_spec();
        spec.model.schedule.pop();
        let file = parse(&write(&spec)).unwrap();
        assert_eq!(file.models().len(), 3);
        assert_eq!(file.pin_model().unwrap().schedule.len(), 1);
        assert_eq!(
            file.model("gpiov2_typ_slow").unwrap().pullup,
            spec.scheduled[1].pullup
        );
    }

    #[test]
    fn pin_model_is_one_model() {
        let mut spec = scheduled_spec();
        spec.model.schedule.pop();
        let text = write(&spec);
        let pin_line = line_of(&text, "[Pin]");

        let pins = "1 PAD gpiov2_typ\n2 PAD2 gpiov2_typ_slow";
        let two = with_line(&text, pin_line + 1, pins);
        let error = parse(&two).unwrap().pin_model().unwrap_err();
        assert_eq!(error.line, pin_line);
        assert_eq!(error.message, "[Pin] names 2 models, expected one");

        let none = with_line(&text, pin_line + 1, "1 VDDIO POWER");
        let error = parse(&none).unwrap().pin_model().unwrap_err();
        assert_eq!(error.message, "[Pin] names 0 models, expected one");
    }

    // ------------------------------------------------------------------
    // Refusals
    // ------------------------------------------------------------------

    #[test]
    fn row_limit_allows_one_hundred() {
        let text = write(&with_pulldown(ramp_rows(IV_TABLE_ROW_LIMIT)));
        assert_eq!(only_model(&text).pulldown.len(), IV_TABLE_ROW_LIMIT);
    }

    #[test]
    fn row_limit_refuses_one_hundred_and_one() {
        let rows = ramp_rows(IV_TABLE_ROW_LIMIT + 1);
        let text = write(&with_pulldown(rows.clone()));
        let error = refusal(&text);
        let last_row = format!("{:.4} ", rows[IV_TABLE_ROW_LIMIT].voltage);
        assert_eq!(error.line, line_of(&text, &last_row));
        assert!(error.message.contains("more than 100 rows"), "{}", error);
    }

    #[test]
    fn row_of_three_columns() {
        let number = line_of(GOOD, "1.5000      24.5170m");
        let text = with_line(GOOD, number, "1.5000      24.5170m     NA    | sim");
        let error = refusal(&text);
        assert_eq!(error.line, number);
        assert!(error.message.contains("3 columns"), "{}", error);
    }

    #[test]
    fn row_of_five_columns() {
        let number = line_of(GOOD, "-0.7000     15.6000u");
        let text = with_line(GOOD, number, "-0.7000     15.6000u     NA    NA    NA");
        let error = refusal(&text);
        assert_eq!(error.line, number);
        assert!(error.message.contains("5 columns"), "{}", error);
    }

    #[test]
    fn unknown_suffix() {
        let error = refusal(UNIT_X);
        assert_eq!(error.line, line_of(UNIT_X, "1.5000      1.0x"));
        assert_eq!(error.message, "unknown unit suffix 'x'");
    }

    #[test]
    fn equal_voltages() {
        let number = line_of(GOOD, "1.5000      24.5170m");
        let text = with_line(GOOD, number, "0.0000      24.5170m     NA           NA");
        let error = refusal(&text);
        assert_eq!(error.line, number);
        assert!(error.message.contains("does not increase"), "{}", error);
    }

    #[test]
    fn decreasing_voltages() {
        let mut rows = ramp_rows(5);
        rows[3].voltage = rows[1].voltage;
        let text = write(&with_pulldown(rows.clone()));
        let error = refusal(&text);
        let pulldown = line_of(&text, "[Pulldown]");
        assert_eq!(error.line, pulldown + 5);
    }

    #[test]
    fn cut_before_end() {
        let text = GOOD.replace("[End]\n", "");
        let error = refusal(&text);
        assert_eq!(error.line, text.lines().count());
        assert!(error.message.contains("[End]"), "{}", error);
    }

    #[test]
    fn cut_inside_table() {
        let error = refusal(TRUNCATED);
        assert_eq!(error.line, TRUNCATED.lines().count());
        assert!(error.message.contains("[End]"), "{}", error);
    }

    #[test]
    fn io_model_without_ramp() {
        let mut spec = sample_spec();
        spec.model.ramp = None;
        let text = write(&spec);
        let error = refusal(&text);
        assert_eq!(error.line, line_of(&text, "[End]"));
        assert!(error.message.contains("[Ramp]"), "{}", error);
    }

    #[test]
    fn model_without_c_comp() {
        let number = line_of(GOOD, "C_comp");
        let error = refusal(&with_line(GOOD, number, "|"));
        assert_eq!(error.line, line_of(GOOD, "[Model]"));
        assert!(error.message.contains("C_comp"), "{}", error);
    }

    #[test]
    fn file_without_package() {
        let text = GOOD.replace("[Package]", "| no package");
        let error = refusal(&text);
        assert_eq!(error.line, line_of(&text, "[End]"));
        assert_eq!(error.message, "missing [Package]");
    }

    // ------------------------------------------------------------------
    // Refusals of a changed line
    // ------------------------------------------------------------------

    fn refused_with(text: &str, expected: usize, message: &str) {
        let error = refusal(text);
        assert_eq!(error.line, expected, "{}", error);
        assert!(error.message.contains(message), "{}", error);
    }

    // The GOOD file with one line replaced must be refused on `expected`.
    fn refused_at(number: usize, replacement: &str, expected: usize, message: &str) {
        refused_with(&with_line(GOOD, number, replacement), expected, message);
    }

    #[test]
    fn text_after_end() {
        let text = format!("{GOOD}| a comment is kept\n[Pulldown]\n");
        refused_with(&text, text.lines().count(), "stands after [End]");
        assert_eq!(
            parse(&format!("{GOOD}| a comment is kept\n"))
                .unwrap()
                .models()
                .len(),
            1
        );
    }

    #[test]
    fn model_keyword_outside_a_model() {
        let number = line_of(GOOD, "[Pin]");
        let text = GOOD.replacen("[Pin]", "[Voltage Range] 3.0 NA NA\n[Pin]", 1);
        refused_with(&text, number, "outside a [Model]");
    }

    #[test]
    fn header_keyword_after_the_component() {
        let number = line_of(GOOD, "[Package]");
        let text = GOOD.replacen("[Package]", "[Copyright] late\n[Package]", 1);
        refused_with(&text, number, "[Copyright] must come before [Component]");
    }

    #[test]
    fn second_component() {
        let text = GOOD.replacen("[End]", "[Component] other\n[End]", 1);
        refused_with(
            &text,
            line_of(&text, "[Component] other"),
            "[Component] appears twice",
        );
    }

    #[test]
    fn second_table_of_a_model() {
        let text = GOOD.replacen("[Ramp]", "[Pullup]\n0.0 1m NA NA\n[Ramp]", 1);
        refused_with(
            &text,
            line_of(&text, "[Ramp]") - 2,
            "[Pullup] appears twice",
        );
    }

    #[test]
    fn r_load_twice_or_negative() {
        let number = line_of(GOOD, "R_load");
        let text = GOOD.replacen("R_load = 50\n", "R_load = 50\nR_load = 75\n", 1);
        assert_eq!(refusal(&text).line, number + 1);
        refused_at(number, "R_load = -50", number, "R_load must be positive");
        refused_at(number, "R_load = 50 60", number, "R_load takes one value");
    }

    #[test]
    fn ramp_min_column_is_checked() {
        let number = line_of(GOOD, "dV/dt_f");
        refused_at(
            number,
            "dV/dt_f 0.835/0.498n -0.8/0.5n NA",
            number,
            "must be positive, found -0.8",
        );
        refused_at(
            number,
            "dV/dt_f 0.835/0.498n NA",
            number,
            "needs typ, min and max",
        );
    }

    #[test]
    fn pin_table_is_read() {
        let number = line_of(GOOD, "[Pin]");
        refused_at(
            number,
            "[Pin] signal_name",
            number,
            "[Pin] needs the columns",
        );
        refused_at(
            number + 1,
            "1 PAD",
            number + 1,
            "[Pin] row has 2 columns, expected 3",
        );
        let text = GOOD.replacen(
            "1                   PAD          gpiov2_ss\n",
            "1 PAD gpiov2_ss\n2 VDD POWER\n1 GND GND\n",
            1,
        );
        refused_with(&text, number + 3, "pin 1 appears twice");
        let wide = GOOD.replacen("[Pin]               signal_name  model_name\n1                   PAD          gpiov2_ss\n", "[Pin] signal_name model_name R_pin L_pin C_pin\n1 PAD gpiov2_ss 0.1 1n NA\n2 VDD power NA NA NA\n", 1);
        let file = parse(&wide).unwrap();
        assert_eq!(file.pins().len(), 2);
        assert_eq!(file.pins()[1].model, "power");
    }

    #[test]
    fn package_is_read() {
        let number = line_of(GOOD, "L_pkg");
        refused_at(
            number,
            "L_pk 0 NA NA",
            number,
            "'L_pk 0 NA NA' is not part of [Package]",
        );
        refused_at(number, "R_pkg 0 NA NA", number, "R_pkg appears twice");
        refused_at(
            number,
            "|",
            line_of(GOOD, "[Package]"),
            "[Package] has no L_pkg",
        );
        refused_at(
            line_of(GOOD, "[Package]"),
            "[Package] 0",
            line_of(GOOD, "[Package]"),
            "takes nothing on its own line",
        );
        assert_eq!(
            parse(GOOD).unwrap().package(),
            Package {
                r_pkg: 0.0,
                l_pkg: 0.0,
                c_pkg: 0.0
            }
        );
    }

    #[test]
    fn model_subparameters_take_their_values() {
        let number = line_of(GOOD, "Vinl");
        refused_at(number, "Vinl = 0.75 0.7", number, "Vinl takes one value");
        refused_at(number, "Vinl", number, "Vinl without a value");
        refused_at(
            number,
            "Vmeas = 1.5",
            number,
            "Vmeas is an IBIS 4.2 subparameter of [Model] that this parser does not read",
        );
        refused_at(
            line_of(GOOD, "C_comp"),
            "C_comp 2.418p NA",
            line_of(GOOD, "C_comp"),
            "C_comp needs typ, min and max",
        );
        refused_at(
            line_of(GOOD, "C_comp"),
            "C_comp 2.418p -1p NA",
            line_of(GOOD, "C_comp"),
            "C_comp is negative (-1p)",
        );
        refused_at(
            line_of(GOOD, "[Model]"),
            "[Model] gpiov2 ss",
            line_of(GOOD, "[Model]"),
            "holds a space",
        );
    }

    #[test]
    fn header_values() {
        refused_at(
            1,
            "[IBIS Ver] 4.2 4.1",
            1,
            "'4.2 4.1' is not a version up to 4.2",
        );
        refused_at(1, "[IBIS Ver] 5.0", 1, "is not a version up to 4.2");
        refused_at(1, "[IBIS Ver]", 1, "is not a version up to 4.2");
        refused_at(1, "[IBIS Ver 4.2", 1, "unterminated keyword '[IBIS'");
        refused_at(
            2,
            "[Comment Char |_char",
            2,
            "unterminated keyword '[Comment'",
        );
        refused_at(
            3,
            "[File Name] Gpiov2_ss.ibs",
            3,
            "must be lower case and end in .ibs",
        );
        refused_at(
            3,
            "[File Name] gpiov2_ss.txt",
            3,
            "must be lower case and end in .ibs",
        );
        refused_at(3, "[File Name]", 3, "[File Name] without a value");
        let text = GOOD.replacen(
            "[File Rev]          0.3\n",
            "[File Rev]          0.3\n0.4\n",
            1,
        );
        refused_with(&text, 5, "'0.4' is not part of [File Rev]");
    }

    #[test]
    fn file_name_is_compared() {
        let file = parse(GOOD).unwrap();
        assert!(file.check_name("good.ibs").is_ok());
        let error = file.check_name("other.ibs").unwrap_err();
        assert_eq!(error.line, 3);
        assert_eq!(
            error.message,
            "[File Name] is good.ibs, but the file is named other.ibs"
        );
    }

    #[test]
    fn line_limit_follows_the_version() {
        let note = |width: usize| {
            GOOD.replacen("[Notes]\n", &format!("[Notes]\n{}\n", "n".repeat(width)), 1)
        };
        assert!(parse(&note(LINE_LIMIT)).is_ok());
        assert_eq!(refusal(&note(LINE_LIMIT + 1)).line, 8);
        let old = |width: usize| {
            note(width).replacen("[IBIS Ver]          4.2", "[IBIS Ver]          3.2", 1)
        };
        assert!(parse(&old(80)).is_ok());
        refused_with(&old(81), 8, "IBIS 3.2 allows 80");
        let crlf = note(LINE_LIMIT).replace('\n', "\r\n");
        assert!(parse(&crlf).is_ok(), "the line ending is not counted");
    }

    #[test]
    fn characters_outside_ascii() {
        let text = with_line(GOOD, 8, "Corner ss at 100 \u{b0}C");
        refused_with(&text, 8, "U+00B0");
        let error = refusal(&with_line(GOOD, 9, "a form feed \u{c}"));
        assert_eq!(error.line, 9);
        let mut bytes = GOOD.as_bytes().to_vec();
        let at = GOOD.find("[Notes]").unwrap();
        bytes[at + 1] = 0xff;
        let error = parse_bytes(&bytes).unwrap_err();
        assert_eq!(error.line, 7);
        assert!(error.message.contains("not UTF-8"), "{}", error);
    }

    #[test]
    fn whole_file_in_lone_cr() {
        refused_with(&GOOD.replace('\n', "\r"), 1, "lone carriage return");
    }

    #[test]
    fn error_display() {
        let error = ParseError {
            line: 12,
            message: "unknown unit suffix 'x'".to_string(),
        };
        assert_eq!(error.to_string(), "line 12: unknown unit suffix 'x'");
    }
}
