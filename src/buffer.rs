// ------------------------------------------------------------------
// buffer.rs: buffer descriptions and their pin connections
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::character::complete::{alpha1, alphanumeric0, char, multispace0};
use nom::combinator::{all_consuming, map, recognize};
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{delimited, pair};
use nom::IResult;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

use crate::kit::{self, Corner};

pub const STATES: [State; 3] = [State::High, State::Low, State::Z];

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum State {
    High,
    Low,
    Z,
}

impl State {
    pub fn name(self) -> &'static str {
        match self {
            State::High => "high",
            State::Low => "low",
            State::Z => "z",
        }
    }
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(untagged)]
pub enum Connection {
    Expression(String),
    Tie { tie: String, #[serde(default)] reason: String },
    PerState { high: String, low: String, z: String },
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Buffer {
    pub cell: String,
    pub short: String,
    pub model_type: String,
    pub source: String,
    pub pad: String,
    pub data: String,
    pub corners: Vec<String>,
    // Corners whose models are characterised and judged but not written, each
    // with its reason (the measured error and the run that measured it)
    #[serde(default)]
    pub withheld: BTreeMap<String, String>,
    pub supplies: BTreeMap<String, String>,
    pub pins: BTreeMap<String, Connection>,
    #[serde(default)]
    pub frequency: Option<Frequency>,
    #[serde(default)]
    pub receiver: Option<Receiver>,
    #[serde(default)]
    pub stage: Vec<Stage>,
    // A staged driver's top-level model played back alone, without its
    // [Driver Schedule]: the measured figure and the run that measured it
    #[serde(default)]
    pub top_level_alone: Option<String>,
    #[serde(default)]
    pub dc: Option<Dc>,
    #[serde(default)]
    pub transient: Option<Transient>,
    #[serde(default)]
    pub ramp: Option<RampSteps>,
}

// How each DC point of the pad is solved
#[derive(Debug, Clone, Copy, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum OperatingPoint {
    // Newton from coarse gmin steps
    #[default]
    Newton,
    // ngspice's transient operating point from rest, before any Newton step
    Transient,
}

impl OperatingPoint {
    // The first control line of a DC run
    pub fn control_line(self) -> &'static str {
        match self {
            OperatingPoint::Newton => "",
            OperatingPoint::Transient => "optran 0 0 0 100n 10u 0\n",
        }
    }
}

// How the transistor edges are integrated
#[derive(Debug, Clone, Copy, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Integration {
    #[default]
    Trap,
    Gear,
}

impl Integration {
    // Appended to the edge decks' option line
    pub fn option(self) -> &'static str {
        match self {
            Integration::Trap => "",
            Integration::Gear => " method=gear",
        }
    }
}

// The waveform runs' truncation-error tolerance unless a buffer asks for another
pub const TRTOL: f64 = 1.0;

// An integration method or a waveform trtol other than the default, with its reason
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Transient {
    #[serde(default)]
    pub integration: Integration,
    #[serde(default)]
    pub trtol: Option<f64>,
    pub reason: String,
}

// A DC method other than the default, with its reason: the points above
// `above_vdd` times the corner's VDD are each solved alone from rest by the
// transient operating point, and Newton serves the rest of the range
// (architecture section 5.2)
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Dc {
    pub operating_point: OperatingPoint,
    pub above_vdd: f64,
    pub reason: String,
}

// Table ramps sampled more coarsely than the default 2 mV, state by state
// where the coarser step was proved, with the run that proved it
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct RampSteps {
    #[serde(default)]
    pub high_mv: Option<f64>,
    #[serde(default)]
    pub low_mv: Option<f64>,
    #[serde(default)]
    pub z_mv: Option<f64>,
    pub reason: String,
}

impl RampSteps {
    fn of(&self, state: State) -> Option<f64> {
        match state {
            State::High => self.high_mv,
            State::Low => self.low_mv,
            State::Z => self.z_mv,
        }
    }
}

// A driver stage: the output devices whose gates one pre-driver net drives,
// each side read by a meter of the edit list (its path below the cell)
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub name: String,
    #[serde(default)]
    pub pulldown: Option<String>,
    #[serde(default)]
    pub pullup: Option<String>,
    pub reason: String,
}

impl Buffer {
    pub fn operating_point(&self) -> OperatingPoint {
        self.dc.as_ref().map_or(OperatingPoint::Newton, |dc| dc.operating_point)
    }

    // The pad voltage above which each DC point is solved alone from rest, at a corner's VDD
    pub fn alone_above(&self, vdd: f64) -> Option<f64> {
        self.dc.as_ref().map(|dc| dc.above_vdd * vdd)
    }

    pub fn integration(&self) -> Integration {
        self.transient.as_ref().map_or(Integration::Trap, |transient| transient.integration)
    }

    pub fn trtol(&self) -> f64 {
        self.transient.as_ref().and_then(|transient| transient.trtol).unwrap_or(TRTOL)
    }

    // Largest pad step between samples of one state's table ramp, in volts
    pub fn ramp_step(&self, state: State) -> f64 {
        self.ramp.as_ref().and_then(|steps| steps.of(state)).map_or(crate::ramp::DEFAULT_STEP, |millivolts| millivolts * 1e-3)
    }

    pub fn ramp_steps(&self) -> crate::ramp::Steps {
        crate::ramp::Steps { high: self.ramp_step(State::High), low: self.ramp_step(State::Low), z: self.ramp_step(State::Z) }
    }

    // Every stage meter, pull-downs first, in the order the stage curves take
    pub fn meters(&self) -> Vec<String> {
        [State::Low, State::High].into_iter().flat_map(|state| self.stage.iter().filter_map(move |stage| stage.current(state))).collect()
    }
}

impl Stage {
    // The meter of one side as ngspice names its current, below instance Xdut
    pub fn current(&self, state: State) -> Option<String> {
        let path = match state {
            State::High => self.pullup.as_ref(),
            State::Low => self.pulldown.as_ref(),
            State::Z => None,
        }?;
        Some(format!("i(v.xdut.{})", path.to_ascii_lowercase()))
    }

    pub fn meters(&self) -> Vec<(State, String)> {
        [State::High, State::Low].into_iter().filter_map(|state| self.current(state).map(|current| (state, current))).collect()
    }
}

// The highest frequency that the description states for the buffer, with its
// reason: the project's own specification value, because the kit states none
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Frequency {
    pub highest: f64,
    pub reason: String,
}

impl Frequency {
    // The longest V-t table that the window rule allows
    pub fn half_period(&self) -> f64 {
        0.5 / self.highest
    }
}

// The input path's core-side output, read against half its supply for Vinl and Vinh
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Receiver {
    pub pin: String,
    pub supply: String,
}

// Pin levels
#[derive(Debug, Clone, PartialEq)]
pub enum Node {
    Driven(f64),
    Net(String),
    Open,
    Pad,
}

// SPICE node name of a pin
pub fn node_name(port: &str) -> String {
    port.to_ascii_lowercase().chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect::<String>().trim_end_matches('_').to_string()
}

impl Buffer {
    pub fn load(path: &Path) -> Result<Buffer> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let buffer: Buffer = toml::from_str(&text).with_context(|| path.display().to_string())?;
        buffer.check_rules().with_context(|| path.display().to_string())?;
        Ok(buffer)
    }

    pub fn load_all(root: &Path) -> Result<Vec<Buffer>> {
        let mut paths: Vec<_> = std::fs::read_dir(root.join("buffers"))
            .context("reading buffers/")?
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
            .collect();
        paths.sort();
        if paths.is_empty() {
            bail!("buffers/ holds no description");
        }
        let locked = kit::load_corners(root)?;
        let mut buffers = Vec::new();
        for path in &paths {
            let buffer = Buffer::load(path)?;
            buffer.check_corners(&locked).with_context(|| path.display().to_string())?;
            buffers.push(buffer);
        }
        Ok(buffers)
    }

    // The corners whose models are characterised, declared first, each with
    // whether its model is written
    pub fn characterised(&self) -> Vec<(String, bool)> {
        self.corners.iter().map(|name| (name.clone(), true)).chain(self.withheld.keys().map(|name| (name.clone(), false))).collect()
    }

    pub fn is_withheld(&self, corner: &str) -> bool {
        self.withheld.contains_key(corner)
    }

    pub fn check_corners(&self, locked: &[Corner]) -> Result<()> {
        for (name, written) in self.characterised() {
            if !locked.iter().any(|corner| corner.name == name) {
                let names: Vec<&str> = locked.iter().map(|corner| corner.name.as_str()).collect();
                bail!(
                    "{}: {} corner {name} is no locked corner of {}; the corners are: {}",
                    self.short,
                    if written { "declared" } else { "withheld" },
                    kit::LIMITS_FILE,
                    names.join(", ")
                );
            }
        }
        Ok(())
    }

    // The cells of the descriptions, each once, in the descriptions' order
    pub fn cells(buffers: &[Buffer]) -> Vec<String> {
        let mut cells: Vec<String> = Vec::new();
        for buffer in buffers {
            if !cells.contains(&buffer.cell) {
                cells.push(buffer.cell.clone());
            }
        }
        cells
    }

    pub fn is_io(&self) -> bool {
        self.model_type == "I/O"
    }

    pub fn is_analog_inout(pin: &str) -> bool {
        pin.starts_with("PAD_A_") || pin.starts_with("AMUXBUS_")
    }

    pub(crate) fn check_rules(&self) -> Result<()> {
        if !["I/O", "Input"].contains(&self.model_type.as_str()) {
            bail!("model_type {} is neither I/O nor Input", self.model_type);
        }
        if !self.short.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            bail!("short name {} must be lowercase letters, digits and _", self.short);
        }
        for (corner, reason) in &self.withheld {
            if self.corners.contains(corner) {
                bail!("corner {corner} is both declared (corners) and withheld ([withheld]); its model is either written or withheld");
            }
            if reason.trim().is_empty() {
                bail!("withheld corner {corner} has an empty reason; give the measured error and the run that measured it");
            }
        }
        if self.source.split_whitespace().count() < 3 {
            bail!("the source of the pin connections must be named");
        }
        for (pin, connection) in &self.pins {
            if pin == &self.pad {
                continue;
            }
            match connection {
                Connection::Expression(text) if text == "open" => {}
                Connection::Tie { tie, reason } => {
                    if !self.pins.contains_key(tie) && !self.supplies.contains_key(tie) {
                        bail!("pin {pin} is tied to {tie}, which is no pin of the cell");
                    }
                    if Self::is_analog_inout(pin) && reason.split_whitespace().count() < 3 {
                        bail!("analog inout {pin} is tied without a written reason");
                    }
                }
                _ if Self::is_analog_inout(pin) => {
                    bail!("analog inout {pin} is driven; it reaches the pad through 150 ohm or less, so leave it open or tie it with a reason")
                }
                Connection::Expression(text) => self.check_level(pin, text)?,
                Connection::PerState { high, low, z } => {
                    for text in [high, low, z] {
                        self.check_level(pin, text)?;
                    }
                }
            }
        }
        if self.pins.get(&self.pad) != Some(&Connection::Expression("pad".into())) {
            bail!("the pad pin {} must be given as \"pad\"", self.pad);
        }
        if self.is_io() {
            let data = self.pins.get(&self.data).ok_or_else(|| anyhow!("data pin {} has no connection", self.data))?;
            if !matches!(data, Connection::PerState { .. }) {
                bail!("data pin {} must differ between the states", self.data);
            }
            for (pin, connection) in &self.pins {
                if let Connection::PerState { high, low, .. } = connection {
                    if pin != &self.data && high != low {
                        bail!("pin {pin} differs between high and low; only the data pin {} may", self.data);
                    }
                }
            }
        }
        for (supply, text) in &self.supplies {
            evaluate(text, 1.0, 1.0).with_context(|| format!("supply {supply}"))?;
        }
        match &self.frequency {
            Some(frequency) => {
                if !(frequency.highest.is_finite() && frequency.highest > 0.0) {
                    bail!("the highest stated frequency must be positive, found {}", frequency.highest);
                }
                if frequency.reason.split_whitespace().count() < 3 {
                    bail!("the highest stated frequency needs its reason");
                }
            }
            None if self.is_io() => bail!("an I/O buffer states its highest frequency ([frequency] highest and reason) before any waveform is simulated"),
            None => {}
        }
        for (index, stage) in self.stage.iter().enumerate() {
            if stage.name.is_empty() || !stage.name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
                bail!("stage name '{}' must be lowercase letters, digits and _", stage.name);
            }
            if self.stage[..index].iter().any(|other| other.name == stage.name) {
                bail!("stage {} is declared twice", stage.name);
            }
            if !self.is_io() {
                bail!("stage {}: only a driver has stages", stage.name);
            }
            if stage.meters().is_empty() {
                bail!("stage {} names no meter for its pull-down or pull-up", stage.name);
            }
            for path in [&stage.pulldown, &stage.pullup].into_iter().flatten() {
                let element = path.rsplit('.').next().unwrap_or("");
                if !element.to_ascii_lowercase().starts_with('v') || path.split('.').any(|part| part.is_empty() || !part.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')) {
                    bail!("stage {}: meter {path} must be a path of instances ending in a voltage source", stage.name);
                }
            }
            if stage.reason.split_whitespace().count() < 3 {
                bail!("stage {} needs a written reason", stage.name);
            }
        }
        if let Some(alone) = &self.top_level_alone {
            if self.stage.is_empty() {
                bail!("top_level_alone describes the top-level model of a staged driver, but no [[stage]] is declared");
            }
            if alone.split_whitespace().count() < 3 {
                bail!("top_level_alone needs the measured playback figure and its run");
            }
        }
        if let Some(dc) = &self.dc {
            if dc.operating_point == OperatingPoint::Newton {
                bail!("[dc] asks for Newton, which every point takes without it");
            }
            if !dc.above_vdd.is_finite() || !(-1.0..2.0).contains(&dc.above_vdd) {
                bail!("[dc] above_vdd = {} leaves no point of -VDD to 2 VDD to solve alone", dc.above_vdd);
            }
            if dc.reason.split_whitespace().count() < 3 {
                bail!("the DC method needs its reason");
            }
        }
        if let Some(transient) = &self.transient {
            if transient.integration == Integration::Trap && transient.trtol.is_none() {
                bail!("[transient] asks for neither another integration method nor another trtol");
            }
            if let Some(trtol) = transient.trtol {
                if !trtol.is_finite() || trtol <= 0.0 {
                    bail!("trtol {trtol} is not a positive number");
                }
            }
            if transient.reason.split_whitespace().count() < 3 {
                bail!("the integration method needs its reason");
            }
        }
        if let Some(steps) = &self.ramp {
            let given: Vec<(State, f64)> = STATES.iter().filter_map(|&state| steps.of(state).map(|millivolts| (state, millivolts))).collect();
            if given.is_empty() {
                bail!("[ramp] names no state's step");
            }
            for (state, millivolts) in given {
                if !(millivolts.is_finite() && millivolts > 0.0 && millivolts * 1e-3 <= crate::ramp::MAX_STEP * (1.0 + 1e-9)) {
                    bail!("the {} ramp's step of {millivolts} mV is not above 0 and at most {} mV", state.name(), crate::ramp::MAX_STEP * 1e3);
                }
            }
            if steps.reason.split_whitespace().count() < 3 {
                bail!("the ramp steps need their reason");
            }
        }
        if let Some(receiver) = &self.receiver {
            if self.pins.get(&receiver.pin) != Some(&Connection::Expression("open".into())) {
                bail!("receiver pin {} must be an output of the cell, given as \"open\"", receiver.pin);
            }
            evaluate(&receiver.supply, 1.0, 1.0).with_context(|| format!("receiver supply of {}", receiver.pin))?;
        }
        Ok(())
    }

    // Node and switching level of the receiver's output at a corner
    pub fn receiver_probe(&self, corner: &Corner) -> Result<Option<(String, f64)>> {
        let Some(receiver) = &self.receiver else { return Ok(None) };
        let level = 0.5 * evaluate(&receiver.supply, corner.vdd, corner.vccd)?;
        Ok(Some((format!("open_{}", node_name(&receiver.pin)), level)))
    }

    // Control inputs with the _H (or _H_N) suffix sit at VDDIO level, the others at VCCD level.
    fn check_level(&self, pin: &str, text: &str) -> Result<()> {
        let high_voltage = evaluate(text, 3.3, 1.8).with_context(|| format!("pin {pin}"))?;
        let high_side = pin.ends_with("_H") || pin.ends_with("_H_N");
        let wanted = if high_side { 3.3 } else { 1.8 };
        if high_voltage != 0.0 && (high_voltage - wanted).abs() > 1e-9 {
            bail!("pin {pin} = {text} is not at its level ({})", if high_side { "vdd" } else { "vccd" });
        }
        Ok(())
    }

    pub fn check_ports(&self, ports: &[String]) -> Result<()> {
        if let Some(twice) = self.pins.keys().find(|pin| self.supplies.contains_key(*pin)) {
            bail!("{}: {twice} is named both as a supply and as a pin", self.short);
        }
        for port in ports {
            if !self.pins.contains_key(port) && !self.supplies.contains_key(port) {
                bail!("{}: port {port} of {} has no connection", self.short, self.cell);
            }
        }
        for name in self.pins.keys().chain(self.supplies.keys()) {
            if !ports.contains(name) {
                bail!("{}: {name} is no port of {}", self.short, self.cell);
            }
        }
        Ok(())
    }

    pub fn node(&self, port: &str, state: State, corner: &Corner) -> Result<Node> {
        if let Some(text) = self.supplies.get(port) {
            return Ok(Node::Driven(evaluate(text, corner.vdd, corner.vccd)?));
        }
        let connection = self.pins.get(port).ok_or_else(|| anyhow!("port {port} has no connection"))?;
        Ok(match connection {
            Connection::Expression(text) if text == "pad" => Node::Pad,
            Connection::Expression(text) if text == "open" => Node::Open,
            Connection::Tie { tie, .. } => Node::Net(tie.clone()),
            Connection::Expression(text) => Node::Driven(evaluate(text, corner.vdd, corner.vccd)?),
            Connection::PerState { high, low, z } => {
                let text = match state {
                    State::High => high,
                    State::Low => low,
                    State::Z => z,
                };
                Node::Driven(evaluate(text, corner.vdd, corner.vccd)?)
            }
        })
    }
}

// ------------------------------------------------------------------
// Supply expressions
// ------------------------------------------------------------------

fn expression<'a>(vdd: f64, vccd: f64) -> impl FnMut(&'a str) -> IResult<&'a str, f64> {
    move |input| {
        let (input, first) = term(vdd, vccd)(input)?;
        let (input, rest) = many0(pair(delimited(multispace0, alt((char('+'), char('-'))), multispace0), term(vdd, vccd)))(input)?;
        Ok((input, rest.into_iter().fold(first, |sum, (sign, value)| if sign == '+' { sum + value } else { sum - value })))
    }
}

fn term<'a>(vdd: f64, vccd: f64) -> impl FnMut(&'a str) -> IResult<&'a str, f64> {
    move |input| {
        let (input, first) = factor(vdd, vccd)(input)?;
        let (input, rest) = many0(pair(delimited(multispace0, alt((char('*'), char('/'))), multispace0), factor(vdd, vccd)))(input)?;
        Ok((input, rest.into_iter().fold(first, |product, (sign, value)| if sign == '*' { product * value } else { product / value })))
    }
}

fn factor<'a>(vdd: f64, vccd: f64) -> impl FnMut(&'a str) -> IResult<&'a str, f64> {
    move |input| {
        alt((
            double,
            delimited(char('('), delimited(multispace0, expression(vdd, vccd), multispace0), char(')')),
            map(recognize(pair(alpha1, alphanumeric0)), |name: &str| match name {
                "vdd" => vdd,
                "vccd" => vccd,
                _ => f64::NAN,
            }),
        ))(input)
    }
}

pub fn evaluate(text: &str, vdd: f64, vccd: f64) -> Result<f64> {
    let parsed = all_consuming(delimited(multispace0, expression(vdd, vccd), multispace0))(text);
    match parsed {
        Ok((_, value)) if value.is_finite() => Ok(value),
        Ok(_) => bail!("'{text}' names something other than vdd and vccd"),
        Err(_) => bail!("'{text}' is not a supply expression"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn typ() -> Corner {
        Corner { name: "typ".into(), process: "tt".into(), vdd: 3.3, temp: 25.0, vccd: 1.8 }
    }

    const DESCRIPTION: &str = include_str!("../tests/cases/buffer/small.toml");

    fn parse(text: &str) -> Result<Buffer> {
        let buffer: Buffer = toml::from_str(text)?;
        buffer.check_rules()?;
        Ok(buffer)
    }

    #[test]
    fn expressions() {
        assert_eq!(evaluate("vdd", 3.3, 1.8).unwrap(), 3.3);
        assert_eq!(evaluate("vdd / 2", 3.3, 1.8).unwrap(), 1.65);
        assert!((evaluate("(vdd - vccd) * 2", 3.3, 1.8).unwrap() - 3.0).abs() < 1e-12);
        assert_eq!(evaluate("0", 3.3, 1.8).unwrap(), 0.0);
        assert!(evaluate("vddx", 3.3, 1.8).is_err());
        assert!(evaluate("vdd +", 3.3, 1.8).is_err());
        assert!(evaluate("", 3.3, 1.8).is_err());
    }

    #[test]
    fn nodes_per_state() {
        let buffer = parse(DESCRIPTION).unwrap();
        assert_eq!(buffer.node("OUT", State::High, &typ()).unwrap(), Node::Driven(1.8));
        assert_eq!(buffer.node("OE_N", State::Z, &typ()).unwrap(), Node::Driven(1.8));
        assert_eq!(buffer.node("INP_DIS", State::Low, &typ()).unwrap(), Node::Net("VSSIO".into()));
        assert_eq!(buffer.node("AMUXBUS_A", State::Low, &typ()).unwrap(), Node::Open);
        assert_eq!(buffer.node("PAD", State::Low, &typ()).unwrap(), Node::Pad);
        assert_eq!(buffer.node("VDDIO", State::Low, &typ()).unwrap(), Node::Driven(3.3));
    }

    // The DC and integration methods: the defaults unless a written reason asks for another
    #[test]
    fn solver_methods_and_their_reasons() {
        assert_eq!(parse(DESCRIPTION).unwrap().operating_point(), OperatingPoint::Newton);
        assert_eq!(parse(DESCRIPTION).unwrap().alone_above(3.3), None);
        let asked = format!("{DESCRIPTION}\n[dc]\noperating_point = \"transient\"\nabove_vdd = 1.0\nreason = \"the pad has several solutions\"\n");
        assert_eq!(parse(&asked).unwrap().operating_point(), OperatingPoint::Transient);
        assert_eq!(parse(&asked).unwrap().alone_above(3.3), Some(3.3));
        let bare = format!("{DESCRIPTION}\n[dc]\noperating_point = \"transient\"\nabove_vdd = 1.0\nreason = \"several\"\n");
        assert!(parse(&bare).unwrap_err().to_string().contains("DC method needs its reason"));
        let unknown = format!("{DESCRIPTION}\n[dc]\noperating_point = \"nokit\"\nabove_vdd = 1.0\nreason = \"the pad has several solutions\"\n");
        assert!(parse(&unknown).is_err());
        let unbounded = format!("{DESCRIPTION}\n[dc]\noperating_point = \"transient\"\nreason = \"the pad has several solutions\"\n");
        assert!(parse(&unbounded).is_err());
        let newton = format!("{DESCRIPTION}\n[dc]\noperating_point = \"newton\"\nabove_vdd = 1.0\nreason = \"the pad has several solutions\"\n");
        assert!(parse(&newton).unwrap_err().to_string().contains("asks for Newton"));
        // just past each end of -VDD to 2 VDD, and the ends themselves
        for (above, fails) in [("-1.001", true), ("-1.0", false), ("1.999", false), ("2.0", true), ("nan", true)] {
            let text = format!("{DESCRIPTION}\n[dc]\noperating_point = \"transient\"\nabove_vdd = {above}\nreason = \"the pad has several solutions\"\n");
            assert_eq!(parse(&text).is_err(), fails, "{above}");
        }
        let gear = format!("{DESCRIPTION}\n[transient]\nintegration = \"gear\"\nreason = \"trap stops at the edge\"\n");
        assert_eq!(parse(&gear).unwrap().integration(), Integration::Gear);
        assert_eq!(parse(DESCRIPTION).unwrap().integration(), Integration::Trap);
        let bare = format!("{DESCRIPTION}\n[transient]\nintegration = \"gear\"\nreason = \"stops\"\n");
        assert!(parse(&bare).unwrap_err().to_string().contains("integration method needs its reason"));
        let unknown = format!("{DESCRIPTION}\n[transient]\nintegration = \"euler\"\nreason = \"trap stops at the edge\"\n");
        assert!(parse(&unknown).is_err());
        assert_eq!(parse(DESCRIPTION).unwrap().trtol(), 1.0);
        assert_eq!(parse(&gear).unwrap().trtol(), 1.0);
        let trtol = format!("{DESCRIPTION}\n[transient]\ntrtol = 7\nreason = \"trap stops at the edge\"\n");
        assert_eq!(parse(&trtol).unwrap().trtol(), 7.0);
        assert_eq!(parse(&trtol).unwrap().integration(), Integration::Trap);
        for bad in ["0", "-1", "nan"] {
            let text = format!("{DESCRIPTION}\n[transient]\ntrtol = {bad}\nreason = \"trap stops at the edge\"\n");
            assert!(parse(&text).unwrap_err().to_string().contains("not a positive number"), "{bad}");
        }
        let empty = format!("{DESCRIPTION}\n[transient]\nreason = \"trap stops at the edge\"\n");
        assert!(parse(&empty).unwrap_err().to_string().contains("neither another integration method nor another trtol"));
        assert_eq!(OperatingPoint::Newton.control_line(), "");
        assert!(OperatingPoint::Transient.control_line().starts_with("optran 0 0 0 "));
    }

    // Table ramps: 2 mV unless a state's coarser step, at most 10 mV, is given with its reason
    #[test]
    fn ramp_steps_and_their_reason() {
        let plain = parse(DESCRIPTION).unwrap();
        assert_eq!(plain.ramp_steps(), crate::ramp::Steps { high: 2e-3, low: 2e-3, z: 2e-3 });
        let coarse = format!("{DESCRIPTION}\n[ramp]\nhigh_mv = 10\nlow_mv = 5\nreason = \"proved at every corner\"\n");
        let steps = parse(&coarse).unwrap().ramp_steps();
        assert_eq!((steps.high, steps.low, steps.z), (10e-3, 5e-3, 2e-3));
        let past = format!("{DESCRIPTION}\n[ramp]\nhigh_mv = 10.01\nreason = \"proved at every corner\"\n");
        assert!(parse(&past).unwrap_err().to_string().contains("at most 10 mV"));
        for bad in ["0", "-2", "nan"] {
            let text = format!("{DESCRIPTION}\n[ramp]\nz_mv = {bad}\nreason = \"proved at every corner\"\n");
            assert!(parse(&text).is_err(), "{bad}");
        }
        let bare = format!("{DESCRIPTION}\n[ramp]\nlow_mv = 10\nreason = \"proved\"\n");
        assert!(parse(&bare).unwrap_err().to_string().contains("need their reason"));
        let empty = format!("{DESCRIPTION}\n[ramp]\nreason = \"proved at every corner\"\n");
        assert!(parse(&empty).unwrap_err().to_string().contains("names no state"));
        let unknown = format!("{DESCRIPTION}\n[ramp]\nhigh = 10\nreason = \"proved at every corner\"\n");
        assert!(parse(&unknown).is_err());
    }

    #[test]
    fn driven_analog_inout_is_refused() {
        let text = DESCRIPTION.replace("AMUXBUS_A = \"open\"", "AMUXBUS_A = \"vdd\"");
        let error = parse(&text).unwrap_err().to_string();
        assert!(error.contains("analog inout AMUXBUS_A is driven"), "{error}");
        let text = DESCRIPTION.replace("AMUXBUS_A = \"open\"", "PAD_A_ESD_0_H = \"vdd\"");
        assert!(parse(&text).is_err());
    }

    #[test]
    fn analog_tie_needs_reason() {
        let text = DESCRIPTION.replace("AMUXBUS_A = \"open\"", "AMUXBUS_A = { tie = \"VSSIO\" }");
        assert!(parse(&text).is_err());
        let text = DESCRIPTION.replace("AMUXBUS_A = \"open\"", "AMUXBUS_A = { tie = \"VSSIO\", reason = \"the cell is used so\" }");
        assert!(parse(&text).is_ok());
    }

    #[test]
    fn wrong_level_is_refused() {
        assert!(parse(&DESCRIPTION.replace("ENABLE_H  = \"vdd\"", "ENABLE_H  = \"vccd\"")).is_err());
        assert!(parse(&DESCRIPTION.replace("low = \"0\", z = \"0\" }", "low = \"0\", z = \"vdd\" }")).is_err());
    }

    #[test]
    fn only_data_pin_differs_between_high_and_low() {
        let text = DESCRIPTION.replace("OE_N      = { high = \"0\", low = \"0\"", "OE_N      = { high = \"vccd\", low = \"0\"");
        assert!(parse(&text).is_err());
    }

    #[test]
    fn ports_must_match() {
        let buffer = parse(DESCRIPTION).unwrap();
        let mut ports: Vec<String> =
            ["VDDIO", "VSSIO", "PAD", "OUT", "OE_N", "DM[2]", "ENABLE_H", "INP_DIS", "INP", "TIE_LO", "AMUXBUS_A"].map(String::from).to_vec();
        buffer.check_ports(&ports).unwrap();
        ports.push("SLOW".into());
        assert!(buffer.check_ports(&ports).is_err());
        ports.retain(|port| port != "SLOW" && port != "OUT");
        assert!(buffer.check_ports(&ports).is_err());
    }

    #[test]
    fn garbled_description_fails() {
        assert!(parse("cell = \"top\"\n").is_err());
        assert!(parse(&DESCRIPTION.replace("pad        = \"PAD\"", "pad        = \"PAD\"\ncolour = \"red\"")).is_err());
    }

    // An I/O buffer states its highest frequency, with a reason, and the half period follows it
    #[test]
    fn io_buffer_states_its_frequency() {
        let buffer = parse(DESCRIPTION).unwrap();
        assert_eq!(buffer.frequency.as_ref().unwrap().half_period(), 125e-9);
        let error = parse(&DESCRIPTION.replace("[frequency]\nhighest = 4e6\nreason  = \"a round figure for unit tests\"\n", "")).unwrap_err().to_string();
        assert!(error.contains("[frequency]"), "{error}");
        assert!(parse(&DESCRIPTION.replace("highest = 4e6", "highest = 0")).is_err());
        assert!(parse(&DESCRIPTION.replace("a round figure for unit tests", "none")).is_err());
        let input = DESCRIPTION.replace("model_type = \"I/O\"", "model_type = \"Input\"").replace("[frequency]\nhighest = 4e6\nreason  = \"a round figure for unit tests\"\n", "");
        assert!(parse(&input).is_ok());
    }

    const STAGES: &str = "\n[[stage]]\nname = \"first\"\npulldown = \"Xdrv.Vmeter_pd\"\npullup = \"Xdrv.Vmeter_pu\"\nreason = \"gates on the first net\"\n\n[[stage]]\nname = \"second\"\npulldown = \"Xdrv.Xstrong.Vmeter_pd\"\nreason = \"gates on the second net\"\n";

    // Each side's meter is read below the cell's instance Xdut
    #[test]
    fn stages_name_their_meters() {
        let buffer = parse(&(DESCRIPTION.to_string() + STAGES)).unwrap();
        assert_eq!(buffer.stage.len(), 2);
        assert_eq!(buffer.stage[0].current(State::High).unwrap(), "i(v.xdut.xdrv.vmeter_pu)");
        assert_eq!(buffer.stage[1].current(State::Low).unwrap(), "i(v.xdut.xdrv.xstrong.vmeter_pd)");
        assert_eq!(buffer.stage[1].current(State::High), None);
        assert_eq!(buffer.stage[0].meters().len(), 2);
        assert_eq!(buffer.meters(), ["i(v.xdut.xdrv.vmeter_pd)", "i(v.xdut.xdrv.xstrong.vmeter_pd)", "i(v.xdut.xdrv.vmeter_pu)"]);
        assert!(parse(DESCRIPTION).unwrap().stage.is_empty());
    }

    // The top-level model alone is described only for a staged driver, and with its figure
    #[test]
    fn top_level_alone_needs_stages_and_a_figure() {
        let alone = "top_level_alone = \"played back alone they miss the bound (run x)\"\n";
        let staged = DESCRIPTION.replacen("pad ", &format!("{alone}pad "), 1) + STAGES;
        assert!(parse(&staged).unwrap().top_level_alone.unwrap().contains("run x"));
        let error = parse(&DESCRIPTION.replacen("pad ", &format!("{alone}pad "), 1)).unwrap_err().to_string();
        assert!(error.contains("no [[stage]]"), "{error}");
        assert!(parse(&(DESCRIPTION.replacen("pad ", "top_level_alone = \"missed\"\npad ", 1) + STAGES)).is_err());
        assert_eq!(parse(&(DESCRIPTION.to_string() + STAGES)).unwrap().top_level_alone, None);
    }

    #[test]
    fn garbled_stages_fail() {
        let with = |from: &str, to: &str| parse(&(DESCRIPTION.to_string() + &STAGES.replace(from, to)));
        assert!(with("name = \"second\"", "name = \"first\"").unwrap_err().to_string().contains("twice"));
        assert!(with("name = \"second\"", "name = \"Second\"").is_err());
        assert!(with("pulldown = \"Xdrv.Xstrong.Vmeter_pd\"\n", "").unwrap_err().to_string().contains("no meter"));
        assert!(with("Xdrv.Xstrong.Vmeter_pd", "Xdrv.Xstrong.Rmeter_pd").is_err());
        assert!(with("Xdrv.Xstrong.Vmeter_pd", "Xdrv..Vmeter_pd").is_err());
        assert!(with("gates on the second net", "none").is_err());
        let input = DESCRIPTION.replace("model_type = \"I/O\"", "model_type = \"Input\"").replace("[frequency]\nhighest = 4e6\nreason  = \"a round figure for unit tests\"\n", "");
        assert!(parse(&(input + STAGES)).unwrap_err().to_string().contains("only a driver"));
    }

    // A description read and checked against a cell's ports
    fn against_ports(text: &str, ports: &[String]) -> Result<Buffer> {
        let buffer: Buffer = toml::from_str(text)?;
        buffer.check_rules()?;
        buffer.check_ports(ports)?;
        Ok(buffer)
    }

    // xres4v2 against the kit's subcircuit line, before any ngspice run: a
    // pin missing, named twice or foreign fails, and PAD_A_ESD_H driven is
    // refused (design review R5: driven, it put 250 ohm on the pad)
    #[test]
    fn xres4v2_pins_against_its_kit_cell() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let Ok(kit) = crate::kit::Kit::open(crate::kit::DEFAULT_KIT) else { panic!("the default kit is not installed") };
        let ports = crate::netlist::ports(&std::fs::read_to_string(kit.io_netlist()).unwrap(), "sky130_fd_io__top_xres4v2").unwrap();
        assert_eq!(ports.len(), 25);
        let text = std::fs::read_to_string(root.join("buffers/xres4v2.toml")).unwrap();
        let parse = |text: &str| against_ports(text, &ports);
        let buffer = parse(&text).unwrap();
        assert!(!buffer.is_io());
        let line = "FILT_IN_H = \"0\"\n";
        assert!(text.contains(line));
        let missing = text.replace(line, "");
        assert!(parse(&missing).unwrap_err().to_string().contains("port FILT_IN_H of sky130_fd_io__top_xres4v2 has no connection"));
        let twice = text.replace(line, &format!("{line}FILT_IN_H = \"vdd\"\n"));
        assert!(parse(&twice).is_err());
        let foreign = text.replace(line, &format!("{line}NOKIT_PIN = \"0\"\n"));
        assert!(parse(&foreign).unwrap_err().to_string().contains("NOKIT_PIN is no port"));
        let driven = text.replace("PAD_A_ESD_H   = \"open\"", "PAD_A_ESD_H   = \"vdd\"");
        assert_ne!(driven, text);
        assert!(parse(&driven).unwrap_err().to_string().contains("analog inout PAD_A_ESD_H is driven"));
    }

    // ovtv2 against the kit's subcircuit line, before any ngspice run
    #[test]
    fn ovtv2_pins_against_its_kit_cell() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let Ok(kit) = crate::kit::Kit::open(crate::kit::DEFAULT_KIT) else { panic!("the default kit is not installed") };
        let ports = crate::netlist::ports(&std::fs::read_to_string(kit.io_netlist()).unwrap(), "sky130_fd_io__top_gpio_ovtv2").unwrap();
        let text = std::fs::read_to_string(root.join("buffers/ovtv2.toml")).unwrap();
        let parse = |text: &str| against_ports(text, &ports);
        parse(&text).unwrap();
        let missing = text.replace("VINREF   = \"0\"\n", "");
        assert_ne!(missing, text);
        assert!(parse(&missing).unwrap_err().to_string().contains("port VINREF of sky130_fd_io__top_gpio_ovtv2 has no connection"));
        let as_supply = text.replace("[supplies]\n", "[supplies]\nVINREF = \"0\"\n");
        assert!(parse(&as_supply).unwrap_err().to_string().contains("VINREF is named both as a supply and as a pin"));
        let twice = text.replace("VINREF   = \"0\"\n", "VINREF   = \"0\"\nVINREF   = \"vccd\"\n");
        assert!(parse(&twice).is_err());
        let foreign = text.replace("VINREF   = \"0\"\n", "VINREF   = \"0\"\nNOKIT_PIN = \"0\"\n");
        assert!(parse(&foreign).unwrap_err().to_string().contains("NOKIT_PIN is no port"));
    }
}
