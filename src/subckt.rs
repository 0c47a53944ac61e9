// ------------------------------------------------------------------
// subckt.rs: IBIS model as a behavioural SPICE subcircuit
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context as _, Result};
use nalgebra::{Matrix2, Vector2};

use crate::deck::{number, pwl_points};
use crate::ibis::parser::RESERVED_MODELS;
use crate::ibis::{IbisFile, IvRow, ParsedModel, Table, Waveform};
use crate::interp::{interp_linear, rows_linear, slopes_linear};

// Union rows closer than this are one row
const SAME_TIME: f64 = 10e-15;
// The value just before a row stands this far ahead of it
const JUMP: f64 = 1e-15;
// Determinant against its two product terms
const SINGULAR: f64 = 1e-9;
// An age node runs 1 V per ns: 1 mA into 1 pF
const AGE_SCALE: f64 = 1e9;
// Age limit beyond the last table time, in ns
const AGE_MARGIN: f64 = 1.0;

// ------------------------------------------------------------------
// Switching coefficients
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Coefficients {
    pub times: Vec<f64>,
    pub ku: Vec<f64>,
    pub kd: Vec<f64>,
}

fn edge_keyword(rising: bool) -> &'static str {
    if rising {
        "[Rising Waveform]"
    } else {
        "[Falling Waveform]"
    }
}

fn pair(model: &ParsedModel, rising: bool) -> Result<[&Waveform; 2]> {
    let keyword = edge_keyword(rising);
    let found: Vec<&Waveform> = model.waveforms.iter().filter(|waveform| waveform.rising == rising).collect();
    let [first, second] = found[..] else {
        bail!("model {} has {} {keyword} tables; the switching coefficients need exactly two, into two different fixtures", model.name, found.len());
    };
    ensure!(
        first.r_fixture != second.r_fixture || first.v_fixture != second.v_fixture,
        "both {keyword} tables of model {} are into {} ohm to {} V; the switching coefficients need two different fixtures",
        model.name,
        first.r_fixture,
        first.v_fixture
    );
    for waveform in [first, second] {
        ensure!(waveform.rows.len() >= 2, "a {keyword} table of model {} has {} rows, at least 2 are needed", model.name, waveform.rows.len());
        ensure!(waveform.rows[0].time >= 0.0, "a {keyword} table of model {} starts before t = 0", model.name);
    }
    Ok([first, second])
}

// V(pad), and dV/dt just before and just after the time. Outside its rows a
// table holds its end value with no slope.
fn wave_at(waveform: &Waveform, time: f64) -> Result<(f64, [f64; 2])> {
    let times: Vec<f64> = waveform.rows.iter().map(|row| row.time).collect();
    let volts: Vec<f64> = waveform.rows.iter().map(|row| row.typ).collect();
    let (first, last) = (times[0], times[times.len() - 1]);
    if time < first {
        return Ok((volts[0], [0.0; 2]));
    }
    if time > last {
        return Ok((volts[volts.len() - 1], [0.0; 2]));
    }
    let (before, after) = slopes_linear(&times, &volts, time)?;
    let before = if time == first { 0.0 } else { before };
    let after = if time == last { 0.0 } else { after };
    Ok((interp_linear(&times, &volts, time)?, [before, after]))
}

fn table_at(rows: &[IvRow], table: Table, volts: f64) -> Result<f64> {
    rows_linear(rows, volts).with_context(|| format!("{} at {volts:.4} V", table.keyword()))
}

fn clamp_at(rows: &[IvRow], table: Table, volts: f64) -> Result<f64> {
    if rows.is_empty() {
        Ok(0.0)
    } else {
        table_at(rows, table, volts)
    }
}

fn describe_time(time: f64) -> String {
    format!("t = {:.4} ns", time * 1e9)
}

// Ku and Kd from the two fixtures at one time, each fixture at its V(pad) and dV/dt
fn solve(model: &ParsedModel, waveforms: [&Waveform; 2], points: [(f64, f64); 2]) -> Result<(f64, f64)> {
    let vdd = model.voltage_range;
    let mut matrix = Matrix2::zeros();
    let mut load = Vector2::zeros();
    for (row, (waveform, (volts, slope))) in waveforms.iter().zip(points).enumerate() {
        matrix[(row, 0)] = table_at(&model.pullup, Table::Pullup, vdd - volts)?;
        matrix[(row, 1)] = table_at(&model.pulldown, Table::Pulldown, volts)?;
        load[row] = (waveform.v_fixture - volts) / waveform.r_fixture
            - clamp_at(&model.gnd_clamp, Table::GndClamp, volts)?
            - clamp_at(&model.power_clamp, Table::PowerClamp, vdd - volts)?
            - model.c_comp * slope;
    }
    let scale = (matrix[(0, 0)] * matrix[(1, 1)]).abs() + (matrix[(0, 1)] * matrix[(1, 0)]).abs();
    ensure!(matrix.determinant().abs() > SINGULAR * scale, "the two fixtures give a singular system");
    let solution = matrix.lu().solve(&load).ok_or_else(|| anyhow!("the two fixtures give a singular system"))?;
    ensure!(solution.iter().all(|value| value.is_finite()), "Ku {} and Kd {} are not both finite", solution[0], solution[1]);
    Ok((solution[0], solution[1]))
}

// At each time of the union of the pair's rows, each fixture gives
//   Ku Ipu(VDD - V) + Kd Ipd(V) = (V_fixture - V) / R_fixture - Igc(V) - Ipc(VDD - V) - C_comp dV/dt
// Where a row changes a slope, the coefficients are solved with the slope of
// each side and step there, the earlier value standing 1 fs ahead of the row.
// Solving with one slope per row left a lag of up to 1.6 % of the swing on
// gpiov2, because the interpolated capacitive current then runs ahead of or
// behind the interval's own. Time 0 is always a row, and the last row takes
// the last interval's slope.
pub fn coefficients(model: &ParsedModel, rising: bool) -> Result<Coefficients> {
    let waveforms = pair(model, rising)?;
    let keyword = edge_keyword(rising);

    let mut times: Vec<f64> = std::iter::once(0.0).chain(waveforms.iter().flat_map(|waveform| waveform.rows.iter().map(|row| row.time))).collect();
    times.sort_by(f64::total_cmp);
    times.dedup_by(|later, earlier| *later - *earlier < SAME_TIME);

    let mut solved = Coefficients { times: Vec::new(), ku: Vec::new(), kd: Vec::new() };
    for (index, &time) in times.iter().enumerate() {
        let context = || format!("{keyword} pair of model {} at {}", model.name, describe_time(time));
        let readings = [wave_at(waveforms[0], time).with_context(context)?, wave_at(waveforms[1], time).with_context(context)?];
        let steps = readings.iter().any(|(_, [before, after])| before != after);
        let sides = if index == 0 {
            vec![(time, 1)]
        } else if index + 1 == times.len() || !steps {
            vec![(time, 0)]
        } else {
            vec![(time - JUMP, 0), (time, 1)]
        };
        for (at, side) in sides {
            let (ku, kd) = solve(model, waveforms, readings.map(|(volts, slopes)| (volts, slopes[side]))).with_context(context)?;
            solved.times.push(at);
            solved.ku.push(ku);
            solved.kd.push(kd);
        }
    }
    Ok(solved)
}

// ------------------------------------------------------------------
// Driver stages
// ------------------------------------------------------------------

// One stage at the pad, switched its on-delay after the trigger
#[derive(Debug, Clone, PartialEq)]
pub struct Driver {
    pub pullup: Vec<IvRow>,
    pub pulldown: Vec<IvRow>,
    pub rising: Coefficients,
    pub falling: Coefficients,
    pub rise_on: f64,
    pub fall_on: f64,
}

impl Driver {
    // A model without a schedule: one stage, switched at the trigger
    pub fn plain(model: &ParsedModel) -> Result<Driver> {
        Ok(Driver {
            pullup: model.pullup.clone(),
            pulldown: model.pulldown.clone(),
            rising: coefficients(model, true)?,
            falling: coefficients(model, false)?,
            rise_on: 0.0,
            fall_on: 0.0,
        })
    }

    fn check(&self, stage: usize) -> Result<()> {
        for (table, rows) in [(Table::Pullup, &self.pullup), (Table::Pulldown, &self.pulldown)] {
            ensure!(rows.len() >= 2, "stage {stage}: {} has {} rows, at least 2 are needed", table.keyword(), rows.len());
        }
        for (word, delay) in [("rise_on", self.rise_on), ("fall_on", self.fall_on)] {
            ensure!(delay.is_finite() && delay >= 0.0, "stage {stage}: {word} {delay} s is not a delay");
        }
        for (rising, coefficients) in [(true, &self.rising), (false, &self.falling)] {
            let keyword = edge_keyword(rising);
            let Coefficients { times, ku, kd } = coefficients;
            ensure!(times.len() >= 2 && times.len() == ku.len() && times.len() == kd.len(), "stage {stage}: {keyword} coefficients have {} times, {} Ku and {} Kd", times.len(), ku.len(), kd.len());
            ensure!(times[0] == 0.0, "stage {stage}: {keyword} coefficients start at {}, not at t = 0", describe_time(times[0]));
            ensure!(times.windows(2).all(|pair| pair[1] - pair[0] > 0.5 * JUMP), "stage {stage}: {keyword} coefficient times do not increase by 0.5 fs at least");
            ensure!(times.iter().chain(ku).chain(kd).all(|value| value.is_finite()), "stage {stage}: a {keyword} coefficient is not finite");
        }
        Ok(())
    }
}

// ------------------------------------------------------------------
// Subcircuit text
// ------------------------------------------------------------------

fn last_time(coefficients: &Coefficients) -> f64 {
    coefficients.times[coefficients.times.len() - 1]
}

fn pwl_text(argument: &str, points: &[(f64, f64)]) -> String {
    format!("pwl({argument},\n+ {})", pwl_points(points))
}

// One coefficient of one edge against its age: the level before the edge
// until the on-delay, the table from there, the new level after it
fn coefficient_line(node: &str, age: &str, delay: f64, times: &[f64], values: &[f64], before: f64, after: f64) -> String {
    let delay = delay * AGE_SCALE;
    let points: Vec<(f64, f64)> = times.iter().zip(values).map(|(time, value)| (time * AGE_SCALE, *value)).collect();
    let end = delay + times[times.len() - 1] * AGE_SCALE;
    let argument = if delay > 0.0 { format!("v({age}) - {}", number(delay)) } else { format!("v({age})") };
    let table = format!("v({age}) > {} ? {} : {}", number(end), number(after), pwl_text(&argument, &points));
    let expression = if delay > 0.0 { format!("v({age}) < {} ? {} : ({table})", number(delay), number(before)) } else { table };
    format!("B{node} {node} 0 V = {expression}\n")
}

fn current_line(name: &str, from: &str, to: &str, factor: &str, axis: &str, rows: &[IvRow]) -> String {
    let points: Vec<(f64, f64)> = rows.iter().map(|row| (row.voltage, row.typ)).collect();
    format!("B{name} {from} {to} I = {factor}{}\n", pwl_text(axis, &points))
}

fn check_name(name: &str) -> Result<()> {
    ensure!(
        !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || "_-.".contains(c)),
        "'{name}' cannot name a SPICE subcircuit; letters, digits, '_', '-' and '.' can"
    );
    Ok(())
}

// Each edge has an age node that runs 1 V per ns from the data level's last
// change to it, held at 0 otherwise and limited a little beyond the last
// table time. A stage reads its coefficients against the age of the present
// level, so that the operating point and the time after the table stand at
// the settled level, and a stage holds the earlier level until its on-delay.
// The ground pin is named vss inside, because ngspice takes any node named
// gnd for its global ground.
pub fn subcircuit(model: &ParsedModel, drivers: &[Driver], name: &str, threshold: f64) -> Result<String> {
    check_name(name)?;
    ensure!(!drivers.is_empty(), "a subcircuit needs at least one driver stage");
    ensure!(threshold.is_finite(), "the threshold {threshold} V is not a voltage");
    for (index, driver) in drivers.iter().enumerate() {
        driver.check(index + 1)?;
    }
    for table in [Table::GndClamp, Table::PowerClamp] {
        let rows = table.rows(model).len();
        ensure!(rows != 1, "{} of model {} has one row, at least 2 are needed", table.keyword(), model.name);
    }
    ensure!(model.c_comp.is_finite() && model.c_comp >= 0.0, "C_comp {} F of model {} is not a capacitance", model.c_comp, model.name);

    let limit = drivers
        .iter()
        .flat_map(|driver| [driver.rise_on + last_time(&driver.rising), driver.fall_on + last_time(&driver.falling)])
        .fold(0.0, f64::max)
        * AGE_SCALE
        + AGE_MARGIN;
    let (high, low) = if model.polarity_non_inverting.unwrap_or(true) { (1, 0) } else { (0, 1) };

    let mut text = format!(
        "* {name}: behavioural buffer of IBIS model {}\n\
         * pins: pad, data input, VDD rail, ground rail\n\
         * VDD {} V, C_comp {:e} F, data switched at {} V above the ground rail\n\
         .subckt {name} pad in vdd vss\n",
        model.name,
        number(model.voltage_range),
        model.c_comp,
        number(threshold)
    );

    // data level and edge ages
    text += &format!("Blevel level 0 V = v(in,vss) > {} ? {high} : {low}\n", number(threshold));
    let charge = |age: &str| format!("min(1m, 0.1*({} - v({age})))", number(limit));
    text += &format!("Bage_rise 0 age_rise I = v(level) > 0.5 ? {} : -v(age_rise)\n", charge("age_rise"));
    text += &format!("Bage_fall 0 age_fall I = v(level) > 0.5 ? -v(age_fall) : {}\n", charge("age_fall"));
    // The leak gives each age node a DC path, so that the operating point is
    // not singular. Its time constant is 1 s, so an age lags by under 10 fs at 130 ns.
    for age in ["age_rise", "age_fall"] {
        text += &format!("C{age} {age} 0 1p\nR{age} {age} 0 1T\n");
    }

    // stages
    for (index, driver) in drivers.iter().enumerate() {
        let stage = index + 1;
        text += &format!("* stage {stage}, on {} ns after a rising edge, {} ns after a falling one\n", number(driver.rise_on * AGE_SCALE), number(driver.fall_on * AGE_SCALE));
        for (edge, age, delay, coefficients, (ku_before, ku_after)) in
            [("rise", "age_rise", driver.rise_on, &driver.rising, (0.0, 1.0)), ("fall", "age_fall", driver.fall_on, &driver.falling, (1.0, 0.0))]
        {
            let Coefficients { times, ku, kd } = coefficients;
            text += &coefficient_line(&format!("ku_{edge}_{stage}"), age, delay, times, ku, ku_before, ku_after);
            text += &coefficient_line(&format!("kd_{edge}_{stage}"), age, delay, times, kd, ku_after, ku_before);
        }
        for k in ["ku", "kd"] {
            text += &format!("B{k}_{stage} {k}_{stage} 0 V = v(level) > 0.5 ? v({k}_rise_{stage}) : v({k}_fall_{stage})\n");
        }
        text += &current_line(&format!("pullup_{stage}"), "pad", "vdd", &format!("v(ku_{stage})*"), "v(vdd,pad)", &driver.pullup);
        text += &current_line(&format!("pulldown_{stage}"), "pad", "vss", &format!("v(kd_{stage})*"), "v(pad,vss)", &driver.pulldown);
    }

    // clamps and C_comp
    text += "* clamps and C_comp of the model\n";
    if !model.gnd_clamp.is_empty() {
        text += &current_line("gnd_clamp", "pad", "vss", "", "v(pad,vss)", &model.gnd_clamp);
    }
    if !model.power_clamp.is_empty() {
        text += &current_line("power_clamp", "pad", "vdd", "", "v(vdd,pad)", &model.power_clamp);
    }
    text += &format!("Ccomp pad vss {:e}\n.ends {name}\n", model.c_comp);
    Ok(text)
}

// The behavioural pad of an input model: its two clamp tables and C_comp
// between the pad and the rails. Its pins are pad, VDD rail and ground rail.
pub fn input_subcircuit(model: &ParsedModel, name: &str) -> Result<String> {
    check_name(name)?;
    ensure!(!model.model_type.drives(), "model {} drives the pad; its behavioural buffer takes a data input", model.name);
    for table in [Table::GndClamp, Table::PowerClamp] {
        let rows = table.rows(model).len();
        ensure!(rows >= 2, "{} of model {} has {rows} rows, at least 2 are needed", table.keyword(), model.name);
    }
    ensure!(model.c_comp.is_finite() && model.c_comp >= 0.0, "C_comp {} F of model {} is not a capacitance", model.c_comp, model.name);
    let mut text = format!(
        "* {name}: behavioural pad of IBIS input model {}\n\
         * pins: pad, VDD rail, ground rail\n\
         * VDD {} V, C_comp {:e} F\n\
         .subckt {name} pad vdd vss\n",
        model.name,
        number(model.voltage_range),
        model.c_comp
    );
    text += "* clamps and C_comp of the model\n";
    text += &current_line("gnd_clamp", "pad", "vss", "", "v(pad,vss)", &model.gnd_clamp);
    text += &current_line("power_clamp", "pad", "vdd", "", "v(vdd,pad)", &model.power_clamp);
    text += &format!("Ccomp pad vss {:e}\n.ends {name}\n", model.c_comp);
    Ok(text)
}

// The drivers of a model: each stage of its [Driver Schedule] with its own
// tables and coefficients, or the model alone
pub fn drivers(file: &IbisFile, model: &ParsedModel) -> Result<Vec<Driver>> {
    if model.schedule.is_empty() {
        return Ok(vec![Driver::plain(model)?]);
    }
    let mut drivers = Vec::new();
    for row in &model.schedule {
        ensure!(
            row.rise_off.is_none() && row.fall_off.is_none(),
            "{}: scheduled model {} turns off again after its delay, which this playback does not model",
            model.name,
            row.model
        );
        let (Some(rise_on), Some(fall_on)) = (row.rise_on, row.fall_on) else {
            bail!("{}: scheduled model {} follows only one edge (an on-delay is NA), which this playback does not model", model.name, row.model);
        };
        let stage = file.model(&row.model).ok_or_else(|| anyhow!("{}: the schedule names {}, which the file does not hold", model.name, row.model))?;
        let coefficients = |rising: bool| coefficients(&stage, rising).with_context(|| format!("scheduled model {}", stage.name));
        drivers.push(Driver { pullup: stage.pullup.clone(), pulldown: stage.pulldown.clone(), rising: coefficients(true)?, falling: coefficients(false)?, rise_on, fall_on });
    }
    Ok(drivers)
}

// The behavioural buffer of a file's model, with its stages
// An input model's has no data input (input_subcircuit).
pub fn for_file(file: &IbisFile, model_name: Option<&str>, name: &str, threshold: f64) -> Result<String> {
    let model = choose_model(file, model_name)?;
    if !model.model_type.drives() {
        return input_subcircuit(&model, name);
    }
    subcircuit(&model, &drivers(file, &model)?, name, threshold)
}

// The named model, or the one that the pins name
pub fn choose_model(file: &IbisFile, name: Option<&str>) -> Result<ParsedModel> {
    let models = file.models();
    let held = || models.iter().map(|model| model.name.as_str()).collect::<Vec<_>>().join(", ");
    let wanted = match name {
        Some(name) => name.to_string(),
        None => {
            let mut named: Vec<&str> = Vec::new();
            for pin in file.pins() {
                let reserved = RESERVED_MODELS.contains(&pin.model.to_ascii_lowercase().as_str());
                if !reserved && !named.iter().any(|seen| seen.eq_ignore_ascii_case(&pin.model)) {
                    named.push(&pin.model);
                }
            }
            let [only] = named[..] else {
                bail!("the pins name {} models ({}); choose one with --model (the file holds {})", named.len(), named.join(", "), held());
            };
            only.to_string()
        }
    };
    models
        .iter()
        .find(|model| model.name.eq_ignore_ascii_case(&wanted))
        .cloned()
        .ok_or_else(|| anyhow!("the file holds no model {wanted}; it holds {}", held()))
}

// ------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis;

    const LINEAR: &str = include_str!("../tests/cases/subckt/linear.ibs");
    const RISING_ONLY: &str = include_str!("../tests/cases/subckt/rising_only.ibs");
    const GPIOV2: &str = include_str!("../samples/gpiov2_typ.ibs");

    fn model(text: &str) -> ParsedModel {
        ibis::parse(text).unwrap().models().remove(0)
    }

    fn refusal(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // Rising pair of linear.ibs at t = 1 ns, VDD 3 V, C_comp 2 pF:
    //   Ipd(V) = 2m + V/25, Ipu(x) = -1m - x/40, Igc(V) = 0.5m + V/1000, Ipc(x) = -0.2m - x/2000
    //   to 0 V: V = 0.8, Ipu(2.2) = -0.056, Ipd(0.8) = 0.034,
    //           (0 - 0.8)/50 - Igc(0.8) - Ipc(2.2) = -0.016 - 0.0013 + 0.0013 = -0.016
    //           slope after 0.6 V/ns (C dV/dt 1.2 mA), before 0.813 V/ns (1.626 mA)
    //   to 3 V: V = 2.2, Ipu(0.8) = -0.021, Ipd(2.2) = 0.090,
    //           (3 - 2.2)/50 - Igc(2.2) - Ipc(0.8) = 0.016 - 0.0027 + 0.0006 = 0.0139
    //           slope after 0.4 V/ns (0.8 mA), before 1.2374 V/ns (2.4748 mA)
    //   det = -0.056 * 0.090 + 0.034 * 0.021 = -0.004326
    //   after:  b = (-0.0172, 0.0131)
    //           Ku = (-0.0172 * 0.090 - 0.034 * 0.0131) / det = -0.0019934 / det = 0.460795192
    //           Kd = (-0.056 * 0.0131 - 0.021 * 0.0172) / det = -0.0010948 / det = 0.253074434
    //   before: b = (-0.017626, 0.0114252)
    //           Ku = -0.0019747968 / det = 0.456494868, Kd = -0.0010099572 / det = 0.233462136
    #[test]
    fn coefficients_match_hand_solve() {
        let solved = coefficients(&model(LINEAR), true).unwrap();
        let times: Vec<f64> = solved.times.iter().map(|time| (time * 1e15).round()).collect();
        assert_eq!(times, [0.0, 999_999.0, 1e6, 1_999_999.0, 2e6, 3e6]);
        for (index, ku, kd) in [(1, 0.456494868, 0.233462136), (2, 0.460795192, 0.253074434)] {
            assert!((solved.ku[index] - ku).abs() < 1e-8, "Ku {} against {ku}", solved.ku[index]);
            assert!((solved.kd[index] - kd).abs() < 1e-8, "Kd {} against {kd}", solved.kd[index]);
        }
    }

    #[test]
    fn missing_pair_is_named() {
        let model = model(RISING_ONLY);
        assert!(coefficients(&model, true).is_ok());
        let message = refusal(coefficients(&model, false));
        assert!(message.contains("has 0 [Falling Waveform] tables"), "{message}");
        assert!(refusal(Driver::plain(&model)).contains("[Falling Waveform]"));

        let mut one = self::model(LINEAR);
        one.waveforms.remove(0);
        assert!(refusal(coefficients(&one, true)).contains("has 1 [Rising Waveform] tables"));
    }

    #[test]
    fn one_fixture_twice_is_refused() {
        let mut model = model(LINEAR);
        model.waveforms[1].v_fixture = 0.0;
        let message = refusal(coefficients(&model, true));
        assert!(message.contains("both [Rising Waveform] tables of model linear_typ are into 50 ohm to 0 V"), "{message}");
    }

    #[test]
    fn singular_system_names_its_time() {
        let mut model = model(LINEAR);
        for row in &mut model.pulldown {
            row.typ = 0.0;
        }
        let message = refusal(coefficients(&model, false));
        assert!(message.contains("[Falling Waveform] pair of model linear_typ at t = 0.0000 ns: the two fixtures give a singular system"), "{message}");
    }

    #[test]
    fn overflow_is_refused() {
        let mut model = model(LINEAR);
        model.c_comp = 1e300;
        let message = refusal(coefficients(&model, true));
        assert!(message.contains("are not both finite"), "{message}");
    }

    #[test]
    fn plain_subcircuit_text() {
        let model = model(GPIOV2);
        let text = subcircuit(&model, &[Driver::plain(&model).unwrap()], "gpiov2_typ", 0.5).unwrap();
        assert!(text.contains("\n.subckt gpiov2_typ pad in vdd vss\n") && text.ends_with("\n.ends gpiov2_typ\n"));
        assert!(text.contains("\nBlevel level 0 V = v(in,vss) > 0.5 ? 1 : 0\n"));
        assert!(text.contains("\nBku_rise_1 ku_rise_1 0 V = v(age_rise) > 124.5491 ? 1 : pwl(v(age_rise),\n+ 0,"));
        assert!(text.contains("\nBpullup_1 pad vdd I = v(ku_1)*pwl(v(vdd,pad),\n+ -3.3,0.026241, "));
        assert!(text.contains("\nBgnd_clamp pad vss I = pwl(v(pad,vss),\n") && text.contains("\nCcomp pad vss 6.06399e-13\n"));
        let longest = text.lines().map(str::len).max().unwrap();
        assert!(longest <= 160, "a line of {longest} characters");
    }

    #[test]
    fn inverting_buffer_reads_data_low_as_high() {
        let mut model = model(LINEAR);
        model.polarity_non_inverting = Some(false);
        let text = subcircuit(&model, &[Driver::plain(&model).unwrap()], "inverted", 0.9).unwrap();
        assert!(text.contains("\nBlevel level 0 V = v(in,vss) > 0.9 ? 0 : 1\n"));
    }

    #[test]
    fn stages_keep_their_own_delays_and_tables() {
        let model = model(LINEAR);
        let first = Driver::plain(&model).unwrap();
        let second = Driver { rise_on: 2e-9, fall_on: 0.5e-9, ..first.clone() };
        let text = subcircuit(&model, &[first, second], "staged", 0.5).unwrap();
        assert!(text.contains("\nBage_rise 0 age_rise I = v(level) > 0.5 ? min(1m, 0.1*(6 - v(age_rise))) : -v(age_rise)\n"));
        assert!(text.contains("\nBku_rise_1 ku_rise_1 0 V = v(age_rise) > 3 ? 1 : pwl(v(age_rise),\n"));
        assert!(text.contains("\nBku_rise_2 ku_rise_2 0 V = v(age_rise) < 2 ? 0 : (v(age_rise) > 5 ? 1 : pwl(v(age_rise) - 2,\n"));
        assert!(text.contains("\nBkd_fall_2 kd_fall_2 0 V = v(age_fall) < 0.5 ? 0 : (v(age_fall) > 3.5 ? 1 : pwl(v(age_fall) - 0.5,\n"));
        assert!(text.contains("))\nBkd_rise_2 ") && !text.contains("))\nBkd_rise_1 "));
        for stage in [1, 2] {
            assert!(text.contains(&format!("\nBpulldown_{stage} pad vss I = v(kd_{stage})*pwl(v(pad,vss),\n")));
        }
        assert_eq!(text.matches("\nBgnd_clamp ").count(), 1);
        assert_eq!(text.matches("\nCcomp ").count(), 1);
    }

    #[test]
    fn bad_stages_are_refused() {
        let model = model(LINEAR);
        let plain = Driver::plain(&model).unwrap();
        assert!(refusal(subcircuit(&model, &[], "none", 0.5)).contains("at least one driver stage"));
        let late = Driver { fall_on: -1e-9, ..plain.clone() };
        assert!(refusal(subcircuit(&model, &[plain.clone(), late], "late", 0.5)).contains("stage 2: fall_on -0.000000001 s is not a delay"));
        let mut short = plain.clone();
        short.rising.ku.pop();
        assert!(refusal(subcircuit(&model, &[short], "short", 0.5)).contains("stage 1: [Rising Waveform] coefficients have 6 times, 5 Ku and 6 Kd"));
        assert!(refusal(subcircuit(&model, &[plain], "two words", 0.5)).contains("cannot name a SPICE subcircuit"));
    }

    #[test]
    fn model_named_by_pin() {
        let file = ibis::parse(GPIOV2).unwrap();
        assert_eq!(choose_model(&file, None).unwrap().name, "gpiov2_typ");
        assert_eq!(choose_model(&file, Some("GPIOV2_TYP")).unwrap().name, "gpiov2_typ");
        assert!(refusal(choose_model(&file, Some("other"))).contains("the file holds no model other; it holds gpiov2_typ"));
    }
}
