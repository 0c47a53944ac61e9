// ------------------------------------------------------------------
// input_playback.rs: an input model and its transistor pad driven through
// 50 ohm by an edge that overshoots both rails (section 9.2, finding R9)
// ------------------------------------------------------------------

use anyhow::{ensure, Context as _, Result};
use std::collections::BTreeMap;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::{IbisFile, IvRow, ParsedModel};
use crate::interp::interp_linear;
use crate::spice::Job;
use crate::verify::iv::Figure;
use crate::verify::playback::{Crossing, edge_name};

// The source: from -0.2 VDD to 1.2 VDD and back through 50 ohm, each edge
// 0.5 ns from 0 to 100 %, each level held 5 ns
pub const R_SOURCE: f64 = 50.0;
pub const OVERSHOOT: f64 = 0.2;
pub const EDGE: f64 = 0.5e-9;
pub const START: f64 = 1e-9;
pub const HOLD: f64 = 5e-9;
pub const STEP: f64 = 1e-12;
// the settled levels are read this long before each edge and before the stop
const BEFORE: f64 = 0.1e-9;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Source {
    pub low: f64,
    pub high: f64,
    pub fall_start: f64,
    pub stop: f64,
}

impl Source {
    pub fn new(vdd: f64) -> Source {
        let fall_start = START + EDGE + HOLD;
        Source { low: -OVERSHOOT * vdd, high: (1.0 + OVERSHOOT) * vdd, fall_start, stop: fall_start + EDGE + HOLD }
    }

    pub fn lines(&self) -> String {
        let points = [(0.0, self.low), (START, self.low), (START + EDGE, self.high), (self.fall_start, self.high), (self.fall_start + EDGE, self.low)];
        let pwl: Vec<String> = points.iter().map(|(time, volts)| format!("{}p {}", number(time * 1e12), number(*volts))).collect();
        format!("Vsrc src 0 pwl({})\nRsrc src pad {}\n", pwl.join(" "), number(R_SOURCE))
    }
}

// What each run measures: the pad's and the source's 50 % times on both
// edges, the pad's peak and trough, and its settled levels
pub const MEASURES: [&str; 8] = ["t50_rise", "t50_fall", "src_rise", "src_fall", "peak", "trough", "level_high", "level_low"];

pub fn measure_lines(source: &Source, v50: f64) -> String {
    format!(
        "meas tran t50_rise when v(pad)={v} rise=1\nmeas tran t50_fall when v(pad)={v} fall=1\n\
         meas tran src_rise when v(src)={v} rise=1\nmeas tran src_fall when v(src)={v} fall=1\n\
         meas tran peak max v(pad)\nmeas tran trough min v(pad)\n\
         meas tran level_high find v(pad) at={}p\nmeas tran level_low find v(pad) at={}p\nwrdata wave.txt v(pad)\n",
        number((source.fall_start - BEFORE) * 1e12),
        number((source.stop - BEFORE) * 1e12),
        v = number(v50)
    )
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reading {
    pub t50_rise: f64,
    pub t50_fall: f64,
    pub src_rise: f64,
    pub src_fall: f64,
    pub peak: f64,
    pub trough: f64,
    pub level_high: f64,
    pub level_low: f64,
}

impl Reading {
    pub fn from(measures: &BTreeMap<String, f64>) -> Result<Reading> {
        let get = |name: &str| measures.get(name).copied().ok_or_else(|| anyhow::anyhow!("the run gave no {name}"));
        Ok(Reading {
            t50_rise: get("t50_rise")?,
            t50_fall: get("t50_fall")?,
            src_rise: get("src_rise")?,
            src_fall: get("src_fall")?,
            peak: get("peak")?,
            trough: get("trough")?,
            level_high: get("level_high")?,
            level_low: get("level_low")?,
        })
    }
}

fn values(source: &Source, v50: f64) -> BTreeMap<&'static str, String> {
    let mut values = BTreeMap::new();
    values.insert("source", source.lines());
    values.insert("step", format!("{STEP:e}"));
    values.insert("stop", format!("{}p", number(source.stop * 1e12)));
    values.insert("measures", measure_lines(source, v50));
    values
}

pub fn pad_job(context: &Context, dut: &Dut, vdd: f64) -> Result<Job> {
    let source = Source::new(vdd);
    let mut values = values(&source, 0.5 * vdd);
    values.insert("sources", dut.source_lines(State::Z));
    values.insert("dut", dut.instance.clone());
    values.insert("integration", dut.integration.option().to_string());
    values.insert("trtol", number(dut.trtol));
    let deck = context.render("playback_input_pad.sp", "input pad driven through 50 ohm", values)?;
    Ok(Job { label: context.job_label("playback_input_pad"), deck, expect: MEASURES.iter().map(|name| name.to_string()).collect() })
}

pub fn model_job(context: &Context, subckt: &str, name: &str, vdd: f64) -> Result<Job> {
    let source = Source::new(vdd);
    let mut values = values(&source, 0.5 * vdd);
    values.insert("subckt", subckt.to_string());
    values.insert("name", name.to_string());
    values.insert("vdd", number(vdd));
    values.insert("title", format!("input model driven through 50 ohm ({})", context.label));
    let deck = crate::spice::render(&crate::spice::template(&context.root, "playback_input_model.sp")?, &values)?;
    Ok(Job { label: context.job_label("playback_input_model"), deck, expect: MEASURES.iter().map(|name| name.to_string()).collect() })
}

pub struct Played {
    pub pad: Reading,
    pub model: Reading,
    pub crossings: [Crossing; 2],
    pub ratios: [f64; 2],
}

// Each edge's crossing counts from the source's own 50 % time in the pad's run
pub fn judge(pad: Reading, model: Reading) -> Result<([Crossing; 2], [f64; 2])> {
    let rising = Crossing { rising: true, trigger: pad.src_rise, pad: pad.t50_rise, model: model.t50_rise };
    let falling = Crossing { rising: false, trigger: pad.src_fall, pad: pad.t50_fall, model: model.t50_fall };
    let ratios = [rising.ratio().context("rising edge")?, falling.ratio().context("falling edge")?];
    Ok(([rising, falling], ratios))
}

pub fn play(context: &Context, dut: &Dut, file: &IbisFile, model: &ParsedModel, vdd: f64) -> Result<Played> {
    ensure!(!model.model_type.drives(), "{} drives the pad; it is played back by its data edges", model.name);
    let name = format!("{}_pad", model.name);
    let subckt = crate::subckt::for_file(file, Some(&model.name), &name, crate::verify::playback::THRESHOLD)?;
    let pad_job = pad_job(context, dut, vdd)?;
    let model_job = model_job(context, &subckt, &name, vdd)?;
    let (pad, model) = rayon::join(|| context.runner.run(&pad_job), || context.runner.run(&model_job));
    let (pad, model) = (Reading::from(&pad?)?, Reading::from(&model?)?);
    let (crossings, ratios) = judge(pad, model).with_context(|| context.label.clone())?;
    Ok(Played { pad, model, crossings, ratios })
}

pub fn figures(short: &str, played: &Played) -> Vec<Figure> {
    let mut figures = Vec::new();
    for (crossing, ratio) in played.crossings.iter().zip(played.ratios) {
        let after = |time: f64| (time - crossing.trigger) * 1e9;
        let name = edge_name(crossing.rising);
        for (figure, value) in [("t50_pad_ns", after(crossing.pad)), ("t50_model_ns", after(crossing.model)), ("ratio", ratio)] {
            figures.push(Figure { name: format!("{short}_input_{name}_{figure}"), value });
        }
    }
    for (figure, pad, model) in [
        ("peak", played.pad.peak, played.model.peak),
        ("trough", played.pad.trough, played.model.trough),
        ("level_high", played.pad.level_high, played.model.level_high),
        ("level_low", played.pad.level_low, played.model.level_low),
    ] {
        figures.push(Figure { name: format!("{short}_input_{figure}_pad_v"), value: pad });
        figures.push(Figure { name: format!("{short}_input_{figure}_model_v"), value: model });
    }
    figures
}

// The model's settled pad voltage with the source held at `source` volts:
// where the source's current through 50 ohm equals the clamp tables'
// current into the pad, by bisection from -VDD to 2 VDD
pub fn settled_by_hand(gnd_clamp: &[IvRow], power_clamp: &[IvRow], vdd: f64, source: f64) -> Result<f64> {
    let table = |rows: &[IvRow], volts: f64| -> Result<f64> {
        let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
        let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
        interp_linear(&x, &y, volts)
    };
    let excess = |pad: f64| -> Result<f64> { Ok((source - pad) / R_SOURCE - table(gnd_clamp, pad)? - table(power_clamp, vdd - pad)?) };
    let (mut low, mut high) = (-vdd, 2.0 * vdd);
    ensure!(excess(low)? > 0.0 && excess(high)? < 0.0, "the source at {source} V settles outside -VDD to 2 VDD");
    for _ in 0..80 {
        let middle = 0.5 * (low + high);
        if excess(middle)? > 0.0 { low = middle } else { high = middle }
    }
    Ok(0.5 * (low + high))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(voltage: f64, typ: f64) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated: true }
    }

    // Ideal diodes by hand: 1 A/V beyond 0.6 V on each clamp. With the
    // source at 3.96 V (1.2 VDD at 3.3 V), the pad sits where
    // (3.96 - V) / 50 = V - 3.3 - 0.6, V = (3.96 + 50 * 3.9) / 51
    #[test]
    fn settled_level_by_hand() {
        let vdd = 3.3;
        let gnd = [row(-3.3, -2.7), row(-0.6, 0.0), row(6.6, 0.0)];
        let power = [row(-3.3, 2.7), row(-0.6, 0.0), row(6.6, 0.0)];
        let high = settled_by_hand(&gnd, &power, vdd, 3.96).unwrap();
        assert!((high - (3.96 + 50.0 * 3.9) / 51.0).abs() < 1e-9, "{high}");
        let low = settled_by_hand(&gnd, &power, vdd, -0.66).unwrap();
        assert!((low - (-0.66 - 50.0 * 0.6) / 51.0).abs() < 1e-9, "{low}");
        // between the rails no clamp conducts, and the pad follows the source
        assert!((settled_by_hand(&gnd, &power, vdd, 1.0).unwrap() - 1.0).abs() < 1e-9);
        // a source beyond what the range can hold fails
        assert!(settled_by_hand(&gnd, &power, vdd, 1e6).is_err());
    }

    fn reading(t50_rise: f64, t50_fall: f64) -> Reading {
        Reading { t50_rise, t50_fall, src_rise: 1.25e-9, src_fall: 6.75e-9, peak: 4.0, trough: -0.7, level_high: 3.9, level_low: -0.6 }
    }

    // The bound is 5 % of the pad's delay from the source's 50 % time, or
    // 2 ps; just past it on either edge, in both orders
    #[test]
    fn ratios_just_past_the_bound() {
        let pad = reading(1.25e-9 + 100e-12, 6.75e-9 + 20e-12);
        let (_, inside) = judge(pad, reading(1.25e-9 + 104.9e-12, 6.75e-9 + 21.9e-12)).unwrap();
        assert!(inside[0] < 1.0 && inside[1] < 1.0, "{inside:?}");
        let (_, late) = judge(pad, reading(1.25e-9 + 105.1e-12, 6.75e-9 + 17.9e-12)).unwrap();
        assert!(late[0] > 1.0 && late[1] > 1.0, "{late:?}");
        let (_, swapped) = judge(reading(1.25e-9 + 105.1e-12, 6.75e-9 + 17.9e-12), pad).unwrap();
        assert!(swapped[0] < 1.0 && swapped[1] > 1.0, "{swapped:?}");
        // a pad that crosses before its source's 50 % time is refused
        assert!(judge(reading(1.2e-9, 6.8e-9), pad).is_err());
    }

    #[test]
    fn missing_measure_fails() {
        let mut measures: BTreeMap<String, f64> = MEASURES.iter().map(|name| (name.to_string(), 1.0)).collect();
        assert!(Reading::from(&measures).is_ok());
        measures.remove("trough");
        assert!(Reading::from(&measures).unwrap_err().to_string().contains("no trough"));
    }

    #[test]
    fn source_overshoots_both_rails() {
        let source = Source::new(3.3);
        assert!((source.low + 0.66).abs() < 1e-12 && (source.high - 3.96).abs() < 1e-12);
        let lines = source.lines();
        assert!(lines.starts_with("Vsrc src 0 pwl(0p -0.66 1000p -0.66 1500p 3.96 6500p 3.96 7000p -0.66)\nRsrc src pad 50\n"), "{lines}");
        assert!((source.stop - 12e-9).abs() < 1e-18);
    }
}
