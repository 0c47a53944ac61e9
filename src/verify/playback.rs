// ------------------------------------------------------------------
// playback.rs: the IBIS model played back against the transistor pad
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context as _, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::buffer::State;
use crate::deck::{number, Context};
use crate::dut::Dut;
use crate::ibis::{self, IbisFile, IvRow, ParsedModel};
use crate::interp::{interp_linear, rows_linear};
use crate::spice::Job;
use crate::subckt::Driver;
use crate::verify::iv::Figure;
use crate::verify::{chosen_corners, judged_models, model_path, worst_written, Model, Setting};
use crate::vt::{self, EDGE, T_IN};

// Bound: 5 % of (t50_pad - t_trigger), or 2 ps
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;
// Steps: the pad as in the waveform runs, the model finer
pub const PAD_STEP: f64 = 100e-12;
pub const MODEL_STEP: f64 = 1e-12;
// The model's data input swings 0 to 1 V and switches at 0.5 V
pub const INPUT_HIGH: f64 = 1.0;
pub const THRESHOLD: f64 = 0.5;
const INPUT_EDGE: f64 = 1e-12;
const PUSH: f64 = 1e3;

// ------------------------------------------------------------------
// Loads
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Shape {
    // resistance to a share of VDD
    Thevenin { resistance: f64, share: f64 },
    // resistance to ground with a capacitance beside it
    Parallel { resistance: f64, capacitance: f64 },
    // lossless line open at its far end
    Line { impedance: f64, delay: f64 },
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Load {
    pub name: &'static str,
    pub shape: Shape,
    pub about: &'static str,
}

// The gate load, the two loads of the diagnosis and the four scoring loads,
// fixed before any remedy was tried
pub const LOADS: [Load; 7] = [
    Load { name: "gate", shape: Shape::Thevenin { resistance: 50.0, share: 0.5 }, about: "50 ohm to VDD / 2, the sign-off load" },
    Load { name: "r30", shape: Shape::Thevenin { resistance: 30.0, share: 0.5 }, about: "30 ohm to VDD / 2, for the diagnosis" },
    Load { name: "r150", shape: Shape::Thevenin { resistance: 150.0, share: 0.5 }, about: "150 ohm to VDD / 2, for the diagnosis" },
    Load { name: "r33", shape: Shape::Thevenin { resistance: 33.0, share: 0.35 }, about: "33 ohm to 0.35 VDD, scoring" },
    Load { name: "r100", shape: Shape::Thevenin { resistance: 100.0, share: 0.65 }, about: "100 ohm to 0.65 VDD, scoring" },
    Load { name: "rc", shape: Shape::Parallel { resistance: 50.0, capacitance: 10e-12 }, about: "50 ohm to ground beside 10 pF, scoring" },
    Load { name: "line", shape: Shape::Line { impedance: 65.0, delay: 1e-9 }, about: "65 ohm lossless line of 1 ns open at its far end, scoring" },
];

pub fn load(name: &str) -> Result<Load> {
    LOADS.iter().copied().find(|load| load.name == name).ok_or_else(|| {
        anyhow!("there is no playback load {name}; the loads are: {}", LOADS.iter().map(|load| load.name).collect::<Vec<_>>().join(", "))
    })
}

impl Load {
    // SPICE lines from node pad; the far end of a line is held by 1 Gohm for the operating point.
    // The line is ngspice's LTRA without loss, because the pad into a T element
    // stops with "timestep too small" once it has settled (17 to 24 ns at typ).
    pub fn lines(&self, vdd: f64) -> String {
        match self.shape {
            Shape::Thevenin { resistance, share } => format!("Rload pad load {}\nVload load 0 dc {}\n", number(resistance), number(share * vdd)),
            Shape::Parallel { resistance, capacitance } => format!("Rload pad 0 {}\nCload pad 0 {:e}\n", number(resistance), capacitance),
            Shape::Line { impedance, delay } => format!(
                "Oload pad 0 far 0 line_load\n.model line_load ltra r=0 g=0 l={:e} c={:e} len=1\nRfar far 0 1e9\n",
                impedance * delay,
                delay / impedance
            ),
        }
    }
}

// ------------------------------------------------------------------
// Common shift
// ------------------------------------------------------------------

// The text of [Notes], its lines joined by spaces
pub fn notes_text(file: &IbisFile) -> String {
    let mut words = Vec::new();
    let mut inside = false;
    for line in file.lines() {
        if let Some(keyword) = line.keyword() {
            inside = keyword == "notes";
            continue;
        }
        if inside {
            words.extend(line.tokens.iter().map(|token| token.text.clone()));
        }
    }
    words.join(" ")
}

// D as [Notes] states it: "common D = 0.4509 ns"
pub fn common_shift(notes: &str) -> Result<f64> {
    const MARK: &str = "common D = ";
    let mut found = notes.match_indices(MARK);
    let (at, _) = found.next().ok_or_else(|| anyhow!("[Notes] states no common shift ('{MARK}... ns')"))?;
    ensure!(found.next().is_none(), "[Notes] states the common shift twice");
    let rest = &notes[at + MARK.len()..];
    let mut words = rest.split_whitespace();
    let value = words.next().ok_or_else(|| anyhow!("[Notes] gives no value after '{MARK}'"))?;
    let unit = words.next().map(|word| word.trim_end_matches([':', ',', '.', ';']));
    ensure!(unit == Some("ns"), "[Notes] gives the common shift as '{value} {}', not in ns", unit.unwrap_or(""));
    let shift: f64 = value.parse().map_err(|_| anyhow!("[Notes] gives the common shift as '{value}', which is not a number"))?;
    ensure!(shift.is_finite() && shift >= 0.0, "[Notes] gives a common shift of {shift} ns");
    Ok(shift * 1e-9)
}

// ------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub rising: bool,
    pub trigger: f64,
    pub pad: f64,
    pub model: f64,
}

impl Crossing {
    // D is copied from the transistor run, so the bound counts from the trigger
    pub fn bound(&self) -> Result<f64> {
        ensure!(self.pad > self.trigger, "the pad crosses 50 % at {:e} s, not after the trigger at {:e} s", self.pad, self.trigger);
        Ok((SHARE * (self.pad - self.trigger)).max(FLOOR))
    }

    pub fn ratio(&self) -> Result<f64> {
        ensure!(self.model.is_finite() && self.pad.is_finite(), "a crossing time is not finite");
        Ok((self.model - self.pad).abs() / self.bound()?)
    }
}

// A series read linearly at a time no earlier than the last one read
fn read_walking(series: &(Vec<f64>, Vec<f64>), cursor: &mut usize, time: f64) -> f64 {
    while *cursor + 2 < series.0.len() && series.0[*cursor + 1] <= time {
        *cursor += 1;
    }
    let (t0, t1) = (series.0[*cursor], series.0[*cursor + 1]);
    let share = ((time - t0) / (t1 - t0)).clamp(0.0, 1.0);
    series.1[*cursor] + share * (series.1[*cursor + 1] - series.1[*cursor])
}

// Largest |model - pad| from `from` on, as a share of the swing: both read
// linearly at every sample of either, walked once in time order
pub fn worst_difference(pad: &(Vec<f64>, Vec<f64>), model: &(Vec<f64>, Vec<f64>), from: f64, swing: f64) -> Result<f64> {
    ensure!(swing.abs() > 1e-3, "a swing of {swing} V is no edge");
    for (times, volts) in [pad, model] {
        ensure!(times.len() >= 2 && times.len() == volts.len(), "{} samples of {} times", volts.len(), times.len());
        ensure!(times.windows(2).all(|pair| pair[1] > pair[0]), "sample times do not increase");
    }
    let until = pad.0[pad.0.len() - 1].min(model.0[model.0.len() - 1]);
    let mut times: Vec<f64> = pad.0.iter().chain(&model.0).copied().filter(|&time| time >= from && time <= until).collect();
    ensure!(!times.is_empty(), "no samples between {from:e} and {until:e} s");
    times.sort_by(f64::total_cmp);
    let (mut at_model, mut at_pad) = (0, 0);
    let mut worst: f64 = 0.0;
    for time in times {
        worst = worst.max((read_walking(model, &mut at_model, time) - read_walking(pad, &mut at_pad, time)).abs());
    }
    Ok(worst / swing.abs())
}

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

pub fn edge_name(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

fn direction(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

// The pad's settled levels with the load, low and high
pub fn pad_levels(context: &Context, dut: &Dut, load: &Load, vdd: f64) -> Result<(f64, f64)> {
    let job = vt::levels_job(context, dut, &load.lines(vdd), &format!("playback_{}_levels", load.name))?;
    let levels = context.runner.run(&job)?;
    Ok((levels["level_low"], levels["level_high"]))
}

pub fn pad_job(context: &Context, dut: &Dut, load: &Load, vdd: f64, rising: bool, v50: f64, stop: f64) -> Result<Job> {
    let to = if rising { State::High } else { State::Low };
    let mut values = BTreeMap::new();
    values.insert("sources", dut.edge_lines(to, T_IN, EDGE)?);
    values.insert("load", load.lines(vdd));
    values.insert("dut", dut.instance.clone());
    values.insert("integration", dut.integration.option().to_string());
    values.insert("trtol", number(dut.trtol));
    values.insert("step", format!("{PAD_STEP:e}"));
    values.insert("stop", format!("{stop:e}"));
    values.insert("v50", number(v50));
    values.insert("edge", direction(rising).to_string());
    values.insert("after", format!("{T_IN:e}"));
    let deck = context.render("playback_pad.sp", &format!("pad {} edge into {}", edge_name(rising), load.name), values)?;
    Ok(Job { label: context.job_label(&format!("playback_{}_pad_{}", load.name, edge_name(rising))), deck, expect: vec!["t50".into()] })
}

pub fn model_job(context: &Context, subckt: &str, name: &str, load: &Load, vdd: f64, rising: bool, v50: f64, trigger: f64, stop: f64) -> Result<Job> {
    let (from, to) = if rising { (0.0, INPUT_HIGH) } else { (INPUT_HIGH, 0.0) };
    let mut values = BTreeMap::new();
    values.insert("subckt", subckt.to_string());
    values.insert("name", name.to_string());
    values.insert("vdd", number(vdd));
    values.insert("in_from", number(from));
    values.insert("in_to", number(to));
    values.insert("in_start", format!("{:e}", trigger - 0.5 * INPUT_EDGE));
    values.insert("in_end", format!("{:e}", trigger + 0.5 * INPUT_EDGE));
    values.insert("load", load.lines(vdd));
    values.insert("step", format!("{MODEL_STEP:e}"));
    values.insert("stop", format!("{stop:e}"));
    values.insert("push", number(if rising { PUSH } else { -PUSH }));
    values.insert("v50", number(v50));
    values.insert("edge", direction(rising).to_string());
    values.insert("after", format!("{T_IN:e}"));
    let deck = spice_render(context, "playback_model.sp", &format!("model {} edge into {}", edge_name(rising), load.name), values)?;
    Ok(Job { label: context.job_label(&format!("playback_{}_model_{}", load.name, edge_name(rising))), deck, expect: vec!["t50".into()] })
}

// The model deck holds no kit header or netlist
fn spice_render(context: &Context, template: &str, title: &str, mut values: BTreeMap<&str, String>) -> Result<String> {
    values.insert("title", format!("{title} ({})", context.label));
    crate::spice::render(&crate::spice::template(&context.root, template)?, &values)
}

fn wave(context: &Context, job: &Job) -> Result<(f64, (Vec<f64>, Vec<f64>))> {
    let (measures, files, _) = context.runner.run_products(job, &[vt::WAVE_FILE])?;
    let text = std::fs::read_to_string(&files[0]).with_context(|| format!("reading {}", files[0].display()))?;
    let samples = vt::samples_merging_repeats(&text).with_context(|| format!("{}: {}", job.label, files[0].display()))?;
    Ok((measures["t50"], samples))
}

// ------------------------------------------------------------------
// One model
// ------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Edge {
    pub crossing: Crossing,
    pub ratio: f64,
    pub difference: f64,
    // with --currents: the top-level model alone, then the written one
    pub windows: Vec<Window>,
}

// Windows of the current decomposition, from the trigger
pub const WINDOW: f64 = 0.25e-9;
pub const WINDOWS: usize = 24;

pub struct Played {
    pub levels: (f64, f64),
    pub edges: Vec<Edge>,
}

// The behavioural buffer of a file's model, as `anvil subckt` writes it; plain
// takes the top-level model's own tables and waveforms, as a simulator that
// does not read [Driver Schedule] would
pub fn subcircuit(file: &IbisFile, name: &str, plain: bool) -> Result<String> {
    if plain {
        let model = file.pin_model()?;
        return crate::subckt::subcircuit(&model, &[crate::subckt::Driver::plain(&model)?], name, THRESHOLD);
    }
    crate::subckt::for_file(file, None, name, THRESHOLD)
}

pub fn play(context: &Context, dut: &Dut, file: &IbisFile, model: &ParsedModel, load: &Load, vdd: f64, plain: bool, currents: bool) -> Result<Played> {
    let shift = common_shift(&notes_text(file))?;
    let window = model.waveforms.iter().filter_map(|waveform| waveform.rows.last().map(|row| row.time)).fold(0.0, f64::max);
    ensure!(window > 0.0, "{} has no V-t table, so it cannot be played back", model.name);
    let trigger = T_IN + shift;
    let stop = trigger + window;
    let levels = pad_levels(context, dut, load, vdd)?;
    let (low, high) = levels;
    ensure!(high - low > 1e-3, "{}: the pad's levels into {} are {low} V and {high} V, no swing", context.label, load.name);
    let v50 = 0.5 * (low + high);
    let name = format!("{}_{}", model.name, if plain { "plain" } else { "buffer" });
    let subckt = subcircuit(file, &name, plain)?;

    let edge = |rising: bool| -> Result<Edge> {
        let (t50_pad, pad) = wave(context, &pad_job(context, dut, load, vdd, rising, v50, stop)?)?;
        let (t50_model, played) = wave(context, &model_job(context, &subckt, &name, load, vdd, rising, v50, trigger, stop)?)?;
        let crossing = Crossing { rising, trigger, pad: t50_pad, model: t50_model };
        let ratio = crossing.ratio().with_context(|| format!("{} {} edge into {}", context.label, edge_name(rising), load.name))?;
        let difference = worst_difference(&pad, &played, trigger, high - low)?;
        let windows = if currents && matches!(load.shape, Shape::Thevenin { .. }) {
            let alone = [crate::subckt::Driver::plain(model)?];
            let written = crate::subckt::drivers(file, model)?;
            current_windows(load, vdd, &pad, trigger, rising, model, &[&alone, &written], WINDOW, WINDOWS)?
        } else {
            Vec::new()
        };
        Ok(Edge { crossing, ratio, difference, windows })
    };
    let (rising, falling) = rayon::join(|| edge(true), || edge(false));
    Ok(Played { levels, edges: vec![rising?, falling?] })
}

pub fn figures(short: &str, played: &Played) -> Vec<Figure> {
    let mut figures = Vec::new();
    for edge in &played.edges {
        let name = edge_name(edge.crossing.rising);
        let after = |time: f64| (time - edge.crossing.trigger) * 1e9;
        for (figure, value) in [
            ("t50_pad_ns", after(edge.crossing.pad)),
            ("t50_model_ns", after(edge.crossing.model)),
            ("ratio", edge.ratio),
            ("worst_dv_share", edge.difference),
        ] {
            figures.push(Figure { name: format!("{short}_{name}_{figure}"), value });
        }
    }
    figures
}

// Every model of a buffer states the same D, written or withheld
pub fn check_shared_shift(short: &str, files: &[(String, PathBuf)]) -> Result<f64> {
    let mut found: Option<(String, f64)> = None;
    for (corner, path) in files {
        let file = ibis::read(&path).with_context(|| format!("{} cannot be read", path.display()))?;
        let shift = common_shift(&notes_text(&file)).with_context(|| path.display().to_string())?;
        match &found {
            None => found = Some((corner.clone(), shift)),
            Some((first, value)) => ensure!(
                (shift - value).abs() < 1e-15,
                "{short}: D is {:.4} ns at {first} but {:.4} ns at {corner}; the V-t tables of one buffer share one common shift",
                value * 1e9,
                shift * 1e9
            ),
        }
    }
    found.map(|(_, shift)| shift).ok_or_else(|| anyhow!("{short} has no model to compare"))
}

// ------------------------------------------------------------------
// Current along the pad's own trajectory
// ------------------------------------------------------------------

// One driver's coefficients at `age` after its trigger: the table's, the
// settled ones before it and after its end
fn coefficients_at(driver: &Driver, rising: bool, age: f64) -> Result<(f64, f64)> {
    let (before, after) = if rising { ((0.0, 1.0), (1.0, 0.0)) } else { ((1.0, 0.0), (0.0, 1.0)) };
    let (delay, table) = if rising { (driver.rise_on, &driver.rising) } else { (driver.fall_on, &driver.falling) };
    let age = age - delay;
    if age < 0.0 {
        return Ok(before);
    }
    if age > *table.times.last().expect("coefficients have times") {
        return Ok(after);
    }
    Ok((interp_linear(&table.times, &table.ku, age)?, interp_linear(&table.times, &table.kd, age)?))
}

// The current into the pad that the model draws at V(pad) and dV/dt, `age`
// after the trigger: every driver's tables scaled by its coefficients, the
// clamps and C_comp
pub fn model_current(model: &ParsedModel, drivers: &[Driver], rising: bool, age: f64, pad: f64, slope: f64) -> Result<f64> {
    let vdd = model.voltage_range;
    let read = |rows: &[IvRow], at: f64| if rows.is_empty() { Ok(0.0) } else { rows_linear(rows, at) };
    let mut current = read(&model.gnd_clamp, pad)? + read(&model.power_clamp, vdd - pad)? + model.c_comp * slope;
    for driver in drivers {
        let (ku, kd) = coefficients_at(driver, rising, age)?;
        current += ku * rows_linear(&driver.pullup, vdd - pad)? + kd * rows_linear(&driver.pulldown, pad)?;
    }
    Ok(current)
}

// One window of the edge: the pad's own current into a Thevenin load, and
// the mean and largest error of each model's current along the same V(pad)
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub from: f64,
    pub pad: f64,
    // C_comp dV/dt, the part of every model's current that its tables do not give
    pub capacitive: f64,
    pub errors: Vec<(f64, f64)>,
}

pub fn current_windows(load: &Load, vdd: f64, samples: &(Vec<f64>, Vec<f64>), trigger: f64, rising: bool, model: &ParsedModel, models: &[&[Driver]], width: f64, count: usize) -> Result<Vec<Window>> {
    let Shape::Thevenin { resistance, share } = load.shape else { bail!("the pad's current is read from a resistive load only, not from {}", load.name) };
    let (times, volts) = samples;
    ensure!(times.len() >= 2 && width > 0.0, "no samples to window");
    let mut windows = Vec::new();
    for index in 0..count {
        let from = trigger + index as f64 * width;
        let inside: Vec<usize> = (0..times.len() - 1).filter(|&k| times[k] >= from && times[k] < from + width).collect();
        ensure!(!inside.is_empty(), "no sample between {:.3} and {:.3} ns", from * 1e9, (from + width) * 1e9);
        let mut pad_sum = 0.0;
        let mut capacitive = 0.0;
        let mut errors: Vec<(f64, f64)> = vec![(0.0, 0.0); models.len()];
        for &k in &inside {
            let slope = (volts[k + 1] - volts[k]) / (times[k + 1] - times[k]);
            let pad = (share * vdd - volts[k]) / resistance;
            pad_sum += pad;
            capacitive += model.c_comp * slope;
            for (error, drivers) in errors.iter_mut().zip(models) {
                let difference = model_current(model, drivers, rising, times[k] - trigger, volts[k], slope)? - pad;
                error.0 += difference;
                if difference.abs() > error.1.abs() {
                    error.1 = difference;
                }
            }
        }
        let count = inside.len() as f64;
        windows.push(Window { from: from - trigger, pad: pad_sum / count, capacitive: capacitive / count, errors: errors.into_iter().map(|(sum, worst)| (sum / count, worst)).collect() });
    }
    Ok(windows)
}

// ------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------

pub fn bench(setting: &Setting, loads: &[Load], plain: bool, currents: bool) -> Result<Vec<Figure>> {
    let models = judged_models(setting)?;
    let vdd = setting.corner.vdd;
    let mut figures = Vec::new();
    let mut ratios = Vec::new();
    for Model { buffer, file, parsed: model, written, .. } in &models {
        if !model.model_type.drives() {
            // an input model is driven through 50 ohm, with the gate load's bound
            if !loads.iter().any(|load| load.name == "gate") {
                eprintln!("[playback] {} at {} is an input model; it is played back only with the gate load, which these loads leave out", buffer.short, setting.corner.name);
                continue;
            }
            let context = setting.context(buffer)?;
            let dut = setting.dut(buffer)?;
            eprintln!("[playback] {} at {} is an input model, driven through 50 ohm from -0.2 VDD to 1.2 VDD and back", buffer.short, setting.corner.name);
            let played = setting.runner.install(|| crate::verify::input_playback::play(&context, &dut, file, model, vdd))?;
            for (crossing, ratio) in played.crossings.iter().zip(played.ratios) {
                eprintln!(
                    "[playback] {} {}: t50 pad {:.4} ns, model {:.4} ns after the source's, ratio {ratio:.3}",
                    context.label,
                    edge_name(crossing.rising),
                    (crossing.pad - crossing.trigger) * 1e9,
                    (crossing.model - crossing.trigger) * 1e9
                );
            }
            eprintln!("[playback] {}: peak pad {:.4} V, model {:.4} V; trough pad {:.4} V, model {:.4} V", context.label, played.pad.peak, played.model.peak, played.pad.trough, played.model.trough);
            figures.extend(crate::verify::input_playback::figures(&buffer.short, &played));
            ratios.extend(played.ratios.iter().map(|ratio| (*written, *ratio)));
            continue;
        }
        let files: Vec<(String, PathBuf)> = chosen_corners(buffer, setting.sample.as_ref())
            .into_iter()
            .map(|(corner, written)| {
                let path = model_path(&setting.root, &buffer.short, &corner, written);
                (corner, path)
            })
            .collect();
        check_shared_shift(&buffer.short, &files)?;
        let dut = setting.dut(buffer)?;
        for load in loads {
            let context = setting.context(buffer)?;
            eprintln!("[playback] {} at {} into {}", buffer.short, setting.corner.name, load.about);
            let played = setting.runner.install(|| play(&context, &dut, file, model, load, vdd, plain, currents))?;
            let prefix = if load.name == "gate" { buffer.short.clone() } else { format!("{}_{}", buffer.short, load.name) };
            figures.extend(figures_of(&prefix, &played));
            for edge in played.edges.iter().filter(|edge| !edge.windows.is_empty()) {
                let name = format!("{prefix}_{}", edge_name(edge.crossing.rising));
                let mut lines = String::from("from_ns,pad_ma,ccomp_ma,alone_mean_ma,alone_worst_ma,written_mean_ma,written_worst_ma\n");
                for window in &edge.windows {
                    let errors: Vec<String> = window.errors.iter().flat_map(|(mean, worst)| [format!("{:.4}", mean * 1e3), format!("{:.4}", worst * 1e3)]).collect();
                    lines += &format!("{:.3},{:.4},{:.4},{}\n", window.from * 1e9, window.pad * 1e3, window.capacitive * 1e3, errors.join(","));
                }
                std::fs::write(setting.folder.join(format!("currents_{name}.csv")), lines)?;
                for (index, which) in ["alone", "written"].iter().enumerate() {
                    let worst = edge.windows.iter().map(|window| window.errors[index].0.abs()).fold(0.0, f64::max);
                    figures.push(Figure { name: format!("{name}_{which}_worst_window_ma"), value: worst * 1e3 });
                }
            }
            if load.name == "gate" {
                ratios.extend(played.edges.iter().map(|edge| (*written, edge.ratio)));
            }
        }
    }
    if loads.iter().any(|load| load.name == "gate") {
        let Some(worst) = worst_written(&ratios) else { bail!("no written model at corner {} was played back, so nothing is gated", setting.corner.name) };
        figures.push(Figure { name: "worst_ratio".into(), value: worst });
    }
    Ok(figures)
}

fn figures_of(prefix: &str, played: &Played) -> Vec<Figure> {
    let mut list = figures(prefix, played);
    list.push(Figure { name: format!("{prefix}_level_low_v"), value: played.levels.0 });
    list.push(Figure { name: format!("{prefix}_level_high_v"), value: played.levels.1 });
    list
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::ccomp::worst_of;

    fn crossing(pad: f64, model: f64) -> Crossing {
        Crossing { rising: true, trigger: 1.4509e-9, pad, model }
    }

    // t50_pad 2 ns after the trigger: the bound is 100 ps
    #[test]
    fn ratio_just_past_five_percent() {
        let pad = 1.4509e-9 + 2e-9;
        assert!((crossing(pad, pad + 100e-12).ratio().unwrap() - 1.0).abs() < 1e-6);
        assert!(crossing(pad, pad + 100.2e-12).ratio().unwrap() > 1.0);
        assert!(crossing(pad, pad - 100.2e-12).ratio().unwrap() > 1.0);
        assert!(crossing(pad, pad - 99.8e-12).ratio().unwrap() < 1.0);
    }

    // 20 ps after the trigger, 5 % is 1 ps, so the 2 ps floor holds
    #[test]
    fn ratio_just_past_the_floor() {
        let pad = 1.4509e-9 + 20e-12;
        assert!((crossing(pad, pad + 2e-12).bound().unwrap() - 2e-12).abs() < 1e-18);
        assert!(crossing(pad, pad + 2.01e-12).ratio().unwrap() > 1.0);
        assert!(crossing(pad, pad + 1.99e-12).ratio().unwrap() < 1.0);
    }

    // Finding R8: a bound taken from the data edge would have passed a model
    // 10 % slow in the modelled part; from the trigger it fails
    #[test]
    fn bound_counts_from_the_trigger() {
        let trigger = T_IN + 1.2e-9;
        let pad = trigger + 1e-9;
        let slow = Crossing { rising: false, trigger, pad, model: pad + 0.1e-9 };
        assert!((slow.ratio().unwrap() - 2.0).abs() < 1e-9);
        let from_data_edge = (slow.model - slow.pad).abs() / (SHARE * (slow.pad - T_IN));
        assert!(from_data_edge < 1.0);
        assert!(Crossing { rising: true, trigger, pad: trigger - 1e-12, model: trigger }.ratio().is_err());
    }

    #[test]
    fn worst_is_taken_in_both_orders() {
        assert_eq!(worst_of(&[0.4, 1.3]), Some(1.3));
        assert_eq!(worst_of(&[1.3, 0.4]), Some(1.3));
    }

    #[test]
    fn difference_by_hand() {
        let pad = (vec![0.0, 1e-9, 2e-9], vec![0.0, 1.0, 2.0]);
        let model = (vec![0.0, 1.5e-9, 2e-9], vec![0.0, 1.2, 2.0]);
        // at 1 ns the model reads 0.8 V, at 1.5 ns the pad reads 1.5 V
        let worst = worst_difference(&pad, &model, 0.0, 2.0).unwrap();
        assert!((worst - 0.3 / 2.0).abs() < 1e-12, "{worst}");
        assert!(worst_difference(&pad, &model, 0.0, 0.0).is_err());
        // the pad's last interval holds the model's 1.75 ns sample: 1.75 V against 1.6 V
        let late = (vec![0.0, 1.75e-9, 2e-9], vec![0.0, 1.6, 2.0]);
        let worst = worst_difference(&pad, &late, 1.6e-9, 2.0).unwrap();
        assert!((worst - 0.15 / 2.0).abs() < 1e-12, "{worst}");
        let backwards = (vec![0.0, 2e-9, 1e-9], vec![0.0, 1.0, 2.0]);
        assert!(worst_difference(&pad, &backwards, 0.0, 2.0).is_err());
        assert!(worst_difference(&pad, &model, 3e-9, 2.0).is_err());
    }

    #[test]
    fn shift_read_from_notes() {
        let notes = "All V-t tables of gpiov2 (typ, min, max) are shifted by one common D = 0.4509 ns: t = 0 lies D after";
        assert!((common_shift(notes).unwrap() - 0.4509e-9).abs() < 1e-18);
        assert!(common_shift("no shift here").is_err());
        assert!(common_shift("common D = banana ns").is_err());
        assert!(common_shift("common D = 0.4509 ps").is_err());
        assert!(common_shift("common D = 0.4509 ns and common D = 0.5 ns").is_err());
        assert!(common_shift("common D = -0.1 ns").is_err());
    }

    // One driver whose tables are linear (VDD = 3 V), halfway through its
    // rising edge at 1 ns: 0.5 x pullup(3 - 1) + 0.5 x pulldown(1) + clamps
    // + C dV/dt = 0.5 x (-0.02) + 0.5 x 0.02 + 1e-6 + 1 pF x 1 V/ns = 1.001 mA
    #[test]
    fn model_current_by_hand() {
        let mut model = crate::verify::tests::model();
        model.pullup = vec![row(-3.0, 0.03), row(6.0, -0.06)];
        model.pulldown = vec![row(-3.0, -0.06), row(6.0, 0.12)];
        model.gnd_clamp = vec![row(-3.0, 1e-6), row(6.0, 1e-6)];
        model.power_clamp.clear();
        let half = crate::subckt::Coefficients { times: vec![0.0, 2e-9], ku: vec![0.0, 1.0], kd: vec![1.0, 0.0] };
        let driver = Driver { pullup: model.pullup.clone(), pulldown: model.pulldown.clone(), rising: half.clone(), falling: half, rise_on: 0.0, fall_on: 0.0 };
        let current = model_current(&model, &[driver.clone()], true, 1e-9, 1.0, 1e9).unwrap();
        assert!((current - 1.001e-3).abs() < 1e-12, "{current}");
        // before the trigger the low state holds, after the table the high one
        let low = model_current(&model, &[driver.clone()], true, -1e-9, 1.0, 0.0).unwrap();
        assert!((low - (0.02 + 1e-6)).abs() < 1e-12, "{low}");
        let high = model_current(&model, &[driver.clone()], true, 3e-9, 1.0, 0.0).unwrap();
        assert!((high - (-0.02 + 1e-6)).abs() < 1e-12, "{high}");
        // a delayed copy has not started yet
        let late = Driver { rise_on: 1.5e-9, ..driver };
        assert!((model_current(&model, &[late], true, 1e-9, 1.0, 0.0).unwrap() - low).abs() < 1e-12);
    }

    // The pad's current into 50 ohm to 1.5 V, at 1 V: 10 mA; a model that
    // draws exactly that has no error
    #[test]
    fn windows_of_a_model_that_matches() {
        let mut model = crate::verify::tests::model();
        model.voltage_range = 3.0;
        model.pullup = vec![row(-3.0, 0.0), row(6.0, 0.0)];
        model.pulldown = vec![row(-3.0, 0.01), row(6.0, 0.01)];
        model.gnd_clamp = vec![row(-3.0, 0.0), row(6.0, 0.0)];
        model.power_clamp.clear();
        model.c_comp = 0.0;
        let still = crate::subckt::Coefficients { times: vec![0.0, 2e-9], ku: vec![0.0, 0.0], kd: vec![1.0, 1.0] };
        let driver = Driver { pullup: model.pullup.clone(), pulldown: model.pulldown.clone(), rising: still.clone(), falling: still, rise_on: 0.0, fall_on: 0.0 };
        let samples = ((0..=40).map(|k| k as f64 * 0.025e-9).collect::<Vec<f64>>(), vec![1.0; 41]);
        let windows = current_windows(&load("gate").unwrap(), 3.0, &samples, 0.0, true, &model, &[&[driver]], 0.25e-9, 3).unwrap();
        assert_eq!(windows.len(), 3);
        assert!(windows.iter().all(|window| (window.pad - 0.01).abs() < 1e-12 && window.errors[0].0.abs() < 1e-12), "{windows:?}");
        assert!(current_windows(&load("rc").unwrap(), 3.0, &samples, 0.0, true, &model, &[], 0.25e-9, 3).is_err());
        assert!(current_windows(&load("gate").unwrap(), 3.0, &samples, 0.0, true, &model, &[], 0.25e-9, 8).is_err());
    }

    fn row(voltage: f64, typ: f64) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated: true }
    }

    #[test]
    fn loads_by_name() {
        assert_eq!(load("gate").unwrap().lines(3.3), "Rload pad load 50\nVload load 0 dc 1.65\n");
        assert_eq!(load("r33").unwrap().lines(3.0), "Rload pad load 33\nVload load 0 dc 1.05\n");
        assert_eq!(load("rc").unwrap().lines(3.3), "Rload pad 0 50\nCload pad 0 1e-11\n");
        // 65 ohm and 1 ns: L = 65 nH and C = 15.38 pF per unit length, one unit long
        assert_eq!(load("line").unwrap().lines(3.3), "Oload pad 0 far 0 line_load\n.model line_load ltra r=0 g=0 l=6.5e-8 c=1.5384615384615385e-11 len=1\nRfar far 0 1e9\n");
        assert!(load("nokit").unwrap_err().to_string().contains("gate, r30"));
    }
}
