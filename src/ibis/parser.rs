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

use super::model::{IvRow, ModelType, ParsedModel, Ramp, Table};
use super::number::parse_number;

pub const IV_TABLE_ROW_LIMIT: usize = 100;

const DEFAULT_COMMENT_CHAR: char = '|';
const COMMENT_CHARS: &str = "!\"#$%&'()*,:;<>?@\\^`{|}~";
const DEFAULT_R_LOAD: f64 = 50.0;

const FILE_KEYWORDS: [&str; 8] = [
    "[IBIS Ver]",
    "[File Name]",
    "[File Rev]",
    "[Component]",
    "[Manufacturer]",
    "[Package]",
    "[Pin]",
    "[Model]",
];
const MODEL_CLOSERS: [&str; 4] = ["model", "end", "component", "model selector"];
const SINGLE_KEYWORDS: [&str; 7] = [
    "pulldown",
    "pullup",
    "gnd clamp",
    "power clamp",
    "temperature range",
    "voltage range",
    "ramp",
];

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
// Sections
// ------------------------------------------------------------------

// Line indices are 0-based here. Every message carries index + 1.
struct Section {
    keyword: String,
    title: String,
    start: usize,
    end: usize,
}

impl Section {
    fn body<'a>(&self, lines: &'a [Line]) -> impl Iterator<Item = (usize, &'a Line)> {
        (self.start + 1..self.end)
            .map(move |index| (index + 1, &lines[index]))
            .filter(|(_, line)| !line.fields().is_empty())
    }
}

fn sections(lines: &[Line], end: usize) -> Result<Vec<Section>, ParseError> {
    let mut sections: Vec<Section> = Vec::new();
    for (index, line) in lines.iter().enumerate().take(end + 1) {
        let Some(keyword) = line.keyword() else {
            continue;
        };
        let title = line.tokens[0].text.clone();
        if !title.ends_with(']') {
            return Err(ParseError::new(
                index + 1,
                format!("unterminated keyword '{}'", title),
            ));
        }
        if keyword == "comment char" && line.declared_comment_char().is_none() {
            let argument = line.tokens.get(1).map_or("", |token| token.text.as_str());
            return Err(ParseError::new(
                index + 1,
                format!("bad [Comment Char] argument '{}'", argument),
            ));
        }
        if let Some(previous) = sections.last_mut() {
            previous.end = index;
        }
        sections.push(Section {
            keyword,
            title,
            start: index,
            end: end + 1,
        });
    }
    Ok(sections)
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

struct TableRow<'a> {
    line: usize,
    axis: f64,
    values: Vec<Option<f64>>,
    source: &'a Line,
}

fn read_table<'a>(
    lines: &'a [Line],
    section: &Section,
    shape: &TableShape,
) -> Result<Vec<TableRow<'a>>, ParseError> {
    let mut rows: Vec<TableRow> = Vec::new();
    for (number, line) in section.body(lines) {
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
        if let Some(previous) = rows.last().map(|row| row.axis) {
            if axis <= previous {
                let message = format!(
                    "{} {} does not increase on the row above ({})",
                    shape.axis, fields[0], previous
                );
                return Err(ParseError::new(number, message));
            }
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
            section.start + 1,
            format!("{} has no rows", section.title),
        ));
    }
    Ok(rows)
}

fn iv_rows(lines: &[Line], section: &Section) -> Result<Vec<IvRow>, ParseError> {
    read_table(lines, section, &IV_SHAPE)?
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
    if fields.len() != 3 {
        return Err(ParseError::new(
            line,
            format!("{} needs typ, min and max values", what),
        ));
    }
    for field in &fields[1..] {
        number_at(field, line)?;
    }
    required_at(fields[0], line, &format!("typ {}", what))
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
    Ok(Some((
        required_at(rise, line, "dV")?,
        required_at(time, line, "dt")?,
    )))
}

fn read_ramp(lines: &[Line], section: &Section) -> Result<Ramp, ParseError> {
    let mut rise = None;
    let mut fall = None;
    let mut r_load = DEFAULT_R_LOAD;

    for (number, line) in section.body(lines) {
        let fields = line.fields();
        let name = fields[0].to_ascii_lowercase();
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
                if name == "dv/dt_r" {
                    rise = Some(typ);
                } else {
                    fall = Some(typ);
                }
            }
            "r_load" => {
                let value = fields
                    .get(1)
                    .ok_or_else(|| ParseError::new(number, "R_load without a value"))?;
                r_load = required_at(value, number, "R_load")?;
            }
            _ => {}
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
        r_load,
    })
}

fn switch(
    value: Option<&str>,
    line: usize,
    name: &str,
    on: &str,
    off: &str,
) -> Result<bool, ParseError> {
    let text = value.unwrap_or("");
    if text.eq_ignore_ascii_case(on) {
        Ok(true)
    } else if text.eq_ignore_ascii_case(off) {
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
) -> Result<ParsedModel, ParseError> {
    let head = &sections[0];
    let head_line = head.start + 1;
    let name = lines[head.start].argument_text();
    if name.is_empty() {
        return Err(ParseError::new(head_line, "[Model] without a name"));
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

    // subparameters
    for (number, line) in head.body(lines) {
        let fields = line.fields();
        let value = fields.get(1).copied();
        let without_value = || ParseError::new(number, format!("{} without a value", fields[0]));
        match fields[0].to_ascii_lowercase().as_str() {
            "model_type" => {
                let text = value.ok_or_else(without_value)?;
                let parsed = ModelType::from_text(text).ok_or_else(|| {
                    ParseError::new(number, format!("unsupported Model_type '{}'", text))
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
            "vinl" => {
                vinl = Some(required_at(
                    value.ok_or_else(without_value)?,
                    number,
                    "Vinl",
                )?)
            }
            "vinh" => {
                vinh = Some(required_at(
                    value.ok_or_else(without_value)?,
                    number,
                    "Vinh",
                )?)
            }
            "c_comp" => c_comp = Some(typ_of_three(&fields[1..], number, "C_comp")?),
            _ => {}
        }
    }
    let model_type = model_type
        .ok_or_else(|| ParseError::new(head_line, format!("[Model] {} has no Model_type", name)))?;
    let c_comp = c_comp
        .ok_or_else(|| ParseError::new(head_line, format!("[Model] {} has no C_comp", name)))?;

    // keywords
    let mut seen: Vec<&str> = Vec::new();
    for section in &sections[1..] {
        let line_number = section.start + 1;
        if SINGLE_KEYWORDS.contains(&section.keyword.as_str()) {
            if seen.contains(&section.keyword.as_str()) {
                return Err(ParseError::new(
                    line_number,
                    format!("{} appears twice", section.title),
                ));
            }
            seen.push(&section.keyword);
        }

        let fields = lines[section.start].fields();
        let table = Table::ALL
            .iter()
            .position(|table| normalize_keyword(table.keyword()) == section.keyword);
        match (table, section.keyword.as_str()) {
            (Some(position), _) => tables[position] = iv_rows(lines, section)?,
            (None, "temperature range") => {
                temperature = Some(typ_of_three(&fields[1..], line_number, &section.title)?);
            }
            (None, "voltage range") => {
                voltage_range = Some(typ_of_three(&fields[1..], line_number, &section.title)?);
            }
            (None, "ramp") => ramp = Some(read_ramp(lines, section)?),
            _ => {}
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

    Ok(ParsedModel {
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
    })
}

// ------------------------------------------------------------------
// File
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct IbisFile {
    lines: Vec<Line>,
    component: String,
    models: Vec<ParsedModel>,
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

    pub fn component(&self) -> &str {
        &self.component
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
}

pub fn parse(text: &str) -> Result<IbisFile, ParseError> {
    let lines = split_lines(text);
    let last_line = lines.len().max(1);

    let end = lines
        .iter()
        .position(|line| line.keyword().as_deref() == Some("end"))
        .ok_or_else(|| ParseError::new(last_line, "missing [End], the file is truncated"))?;
    let sections = sections(&lines, end)?;

    for keyword in FILE_KEYWORDS {
        let wanted = normalize_keyword(keyword);
        if !sections.iter().any(|section| section.keyword == wanted) {
            return Err(ParseError::new(end + 1, format!("missing {}", keyword)));
        }
    }

    let component_section = sections
        .iter()
        .find(|section| section.keyword == "component");
    let component = component_section.map_or(String::new(), |section| {
        lines[section.start].argument_text()
    });
    if component.is_empty() {
        let line = component_section.map_or(end + 1, |section| section.start + 1);
        return Err(ParseError::new(line, "[Component] without a name"));
    }

    let mut models = Vec::new();
    for (index, section) in sections.iter().enumerate() {
        if section.keyword != "model" {
            continue;
        }
        let close = sections[index + 1..]
            .iter()
            .position(|next| MODEL_CLOSERS.contains(&next.keyword.as_str()))
            .map_or(sections.len(), |offset| index + 1 + offset);
        let closing_line = sections.get(close).map_or(end + 1, |next| next.start + 1);
        models.push(read_model(&lines, &sections[index..close], closing_line)?);
    }

    Ok(IbisFile {
        lines,
        component,
        models,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::model::{sample_spec, FileSpec, ModelSpec};
    use crate::ibis::writer::write;

    const GOOD: &str = include_str!("../../tests/cases/ibis/good.ibs");
    const ODD_LAYOUT: &str = include_str!("../../tests/cases/ibis/odd_layout.ibs");
    const TRUNCATED: &str = include_str!("../../tests/cases/ibis/truncated.ibs");
    const UNIT_X: &str = include_str!("../../tests/cases/ibis/unit_x.ibs");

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

    #[test]
    fn error_display() {
        let error = ParseError {
            line: 12,
            message: "unknown unit suffix 'x'".to_string(),
        };
        assert_eq!(error.to_string(), "line 12: unknown unit suffix 'x'");
    }
}
