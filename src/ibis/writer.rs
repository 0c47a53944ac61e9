// ------------------------------------------------------------------
// writer.rs: IBIS 4.2 text from a model description
// ------------------------------------------------------------------

use super::model::{FileSpec, IvRow, ModelSpec, Ramp, ScheduleRow, Table, Waveform};
use super::number::{
    format_capacitance, format_current, format_resistance, format_significant, format_time,
    format_voltage, format_waveform_time,
};

const LINE_WIDTH: usize = 80;
const LABEL_WIDTH: usize = 20;
const VALUE_WIDTH: usize = 13;
const VOLTAGE_WIDTH: usize = 12;
const FRACTION_WIDTH: usize = 25;
const SCHEDULE_NAME_WIDTH: usize = 22;

const DISCLAIMER: &str = "This model describes the die alone and was derived from \
                          transistor-level simulation.";
const PACKAGE_NOTE: &str = "| The model is of the die alone, because the kit defines no package.";

pub fn write(spec: &FileSpec) -> String {
    let model = &spec.model;
    let mut text = String::new();

    // header
    text += &aligned(&["[IBIS Ver]", "4.2"], &[LABEL_WIDTH]);
    text += &aligned(&["[Comment Char]", "|_char"], &[LABEL_WIDTH]);
    text += &aligned(&["[File Name]", &spec.file_name], &[LABEL_WIDTH]);
    text += &aligned(&["[File Rev]", &spec.file_rev], &[LABEL_WIDTH]);
    text += "[Source]\n";
    text += &paragraph(&spec.source);
    text += "[Notes]\n";
    for note in &spec.notes {
        text += &paragraph(note);
    }
    text += "[Disclaimer]\n";
    text += &paragraph(DISCLAIMER);
    text += "|\n";

    // component
    text += &aligned(&["[Component]", &spec.component], &[LABEL_WIDTH]);
    text += &aligned(&["[Manufacturer]", &spec.manufacturer], &[LABEL_WIDTH]);
    text += "[Package]\n";
    text += &typ_min_max_header();
    for parameter in ["R_pkg", "L_pkg", "C_pkg"] {
        text += &typ_only(parameter, "0");
    }
    text += PACKAGE_NOTE;
    text += "\n|\n";
    text += &aligned(
        &["[Pin]", "signal_name", "model_name"],
        &[LABEL_WIDTH, VALUE_WIDTH],
    );
    text += &aligned(
        &[&spec.pin_name, &spec.signal_name, &model.name],
        &[LABEL_WIDTH, VALUE_WIDTH],
    );
    text += "|\n";

    // models
    text += &model_section(model);
    for scheduled in &spec.scheduled {
        text += &model_section(scheduled);
    }

    text += "[End]\n";
    text
}

fn model_section(model: &ModelSpec) -> String {
    let mut text = model_header(model);
    text += &iv_table(Table::Pulldown.keyword(), &model.pulldown);
    text += &iv_table(Table::Pullup.keyword(), &model.pullup);
    text += &iv_table(Table::GndClamp.keyword(), &model.gnd_clamp);
    text += &iv_table(Table::PowerClamp.keyword(), &model.power_clamp);
    if let Some(ramp) = &model.ramp {
        text += &ramp_block(ramp);
    }
    for waveform in &model.waveforms {
        text += &waveform_table(waveform);
    }
    text
}

fn model_header(model: &ModelSpec) -> String {
    let mut text = aligned(&["[Model]", &model.name], &[LABEL_WIDTH]);
    text += &aligned(&["Model_type", model.model_type.text()], &[LABEL_WIDTH]);
    if model.model_type.drives() {
        let polarity = if model.polarity_non_inverting {
            "Non-Inverting"
        } else {
            "Inverting"
        };
        let enable = if model.enable_active_low {
            "Active-Low"
        } else {
            "Active-High"
        };
        text += &aligned(&["Polarity", polarity], &[LABEL_WIDTH]);
        text += &aligned(&["Enable", enable], &[LABEL_WIDTH]);
    }
    if let Some(vinl) = model.vinl {
        text += &format!("Vinl = {}\n", format_voltage(vinl));
    }
    if let Some(vinh) = model.vinh {
        text += &format!("Vinh = {}\n", format_voltage(vinh));
    }
    text += &typ_min_max_header();
    text += &typ_only("C_comp", &format_capacitance(model.c_comp));
    text += &schedule_table(&model.schedule);
    text += &typ_only(
        "[Temperature Range]",
        &format_significant(model.temperature),
    );
    text += &typ_only("[Voltage Range]", &format_voltage(model.voltage_range));
    text += "|\n";
    text
}

fn iv_table(keyword: &str, rows: &[IvRow]) -> String {
    const WIDTHS: [usize; 4] = [VOLTAGE_WIDTH, VALUE_WIDTH, VALUE_WIDTH, VALUE_WIDTH];

    if rows.is_empty() {
        return String::new();
    }
    let mut text = format!("{}\n", keyword);
    text += &aligned(&["| Voltage", "I(typ)", "I(min)", "I(max)"], &WIDTHS[..3]);
    for row in rows {
        let min = row.min.map_or("NA".to_string(), format_current);
        let max = row.max.map_or("NA".to_string(), format_current);
        let origin = if row.simulated { "| sim" } else { "| pred" };
        text += &aligned(
            &[
                &format_voltage(row.voltage),
                &format_current(row.typ),
                &min,
                &max,
                origin,
            ],
            &WIDTHS,
        );
    }
    text += "|\n";
    text
}

fn schedule_table(rows: &[ScheduleRow]) -> String {
    const WIDTHS: [usize; 4] = [SCHEDULE_NAME_WIDTH, VALUE_WIDTH, VALUE_WIDTH, VALUE_WIDTH];

    if rows.is_empty() {
        return String::new();
    }
    let delay = |seconds: Option<f64>| seconds.map_or("NA".to_string(), format_waveform_time);
    let mut text = "[Driver Schedule]\n".to_string();
    text += &aligned(
        &[
            "| Model_name",
            "Rise_on_dly",
            "Rise_off_dly",
            "Fall_on_dly",
            "Fall_off_dly",
        ],
        &WIDTHS,
    );
    for row in rows {
        text += &aligned(
            &[
                &row.model,
                &delay(row.rise_on),
                &delay(row.rise_off),
                &delay(row.fall_on),
                &delay(row.fall_off),
            ],
            &WIDTHS,
        );
    }
    text += "|\n";
    text
}

fn ramp_block(ramp: &Ramp) -> String {
    const WIDTHS: [usize; 3] = [LABEL_WIDTH, FRACTION_WIDTH, VALUE_WIDTH];

    let rise = format!(
        "{}/{}",
        format_significant(ramp.dv_r),
        format_time(ramp.dt_r)
    );
    let fall = format!(
        "{}/{}",
        format_significant(ramp.dv_f),
        format_time(ramp.dt_f)
    );
    let mut text = "[Ramp]\n".to_string();
    text += &aligned(&["|", "typ", "min", "max"], &WIDTHS);
    text += &aligned(&["dV/dt_r", &rise, "NA", "NA"], &WIDTHS);
    text += &aligned(&["dV/dt_f", &fall, "NA", "NA"], &WIDTHS);
    text += &format!("R_load = {}\n", format_resistance(ramp.r_load));
    text += "|\n";
    text
}

fn waveform_table(waveform: &Waveform) -> String {
    const WIDTHS: [usize; 3] = [VOLTAGE_WIDTH, VALUE_WIDTH, VALUE_WIDTH];

    if waveform.rows.is_empty() {
        return String::new();
    }
    let mut text = format!("{}\n", waveform.keyword());
    text += &format!("R_fixture = {}\n", format_significant(waveform.r_fixture));
    text += &format!("V_fixture = {}\n", format_voltage(waveform.v_fixture));
    text += &aligned(&["| time", "V(typ)", "V(min)", "V(max)"], &WIDTHS);
    for row in &waveform.rows {
        let min = row.min.map_or("NA".to_string(), format_voltage);
        let max = row.max.map_or("NA".to_string(), format_voltage);
        text += &aligned(
            &[
                &format_waveform_time(row.time),
                &format_voltage(row.typ),
                &min,
                &max,
            ],
            &WIDTHS,
        );
    }
    text += "|\n";
    text
}

// ------------------------------------------------------------------
// Layout helpers
// ------------------------------------------------------------------

fn typ_min_max_header() -> String {
    aligned(
        &["|", "typ", "min", "max"],
        &[LABEL_WIDTH, VALUE_WIDTH, VALUE_WIDTH],
    )
}

fn typ_only(label: &str, typ: &str) -> String {
    aligned(
        &[label, typ, "NA", "NA"],
        &[LABEL_WIDTH, VALUE_WIDTH, VALUE_WIDTH],
    )
}

// Pads each cell to its width, keeping at least one space between cells.
// Cells past the end of `widths` are separated by a single space.
fn aligned(cells: &[&str], widths: &[usize]) -> String {
    let mut line = String::new();
    for (index, cell) in cells.iter().enumerate() {
        line += cell;
        if index + 1 < cells.len() {
            let width = widths.get(index).copied().unwrap_or(0);
            let padding = width.saturating_sub(cell.chars().count()).max(1);
            line.push_str(&" ".repeat(padding));
        }
    }
    line.truncate(line.trim_end().len());
    line.push('\n');
    line
}

// Free text is wrapped at word boundaries, since IBIS lines may not exceed
// 80 characters. A single word longer than that stays on its own line. A
// line that would begin with '[' is indented by one space, so that it is not
// read as a keyword.
fn paragraph(text: &str) -> String {
    let mut output = String::new();
    let mut finish = |line: &str| {
        if line.starts_with('[') {
            output.push(' ');
        }
        output += line;
        output.push('\n');
    };
    for source_line in text.lines() {
        let mut line = String::new();
        for word in source_line.split_whitespace() {
            if !line.is_empty() && line.chars().count() + 1 + word.chars().count() > LINE_WIDTH {
                finish(&line);
                line.clear();
            }
            if !line.is_empty() {
                line.push(' ');
            }
            line += word;
        }
        finish(&line);
    }
    output
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::model::{sample_spec as spec, scheduled_spec, ModelType};

    fn row(voltage: f64, typ: f64, simulated: bool) -> IvRow {
        IvRow {
            voltage,
            typ,
            min: None,
            max: None,
            simulated,
        }
    }

    #[test]
    fn ends_with_end_keyword() {
        assert!(write(&spec()).ends_with("\n[End]\n"));
    }

    #[test]
    fn lines_fit_eighty_columns() {
        let mut long = spec();
        long.source = "word ".repeat(60);
        long.notes
            .push("another note that is long enough to need wrapping ".repeat(4));
        let text = write(&long);
        assert!(text.lines().all(|line| line.chars().count() <= LINE_WIDTH));
        assert!(!text.contains('\r'));
    }

    #[test]
    fn vinh_left_out_when_absent() {
        let mut without = spec();
        without.model.vinh = None;
        assert!(!write(&without).contains("Vinh"));
    }

    fn lines_from<'a>(text: &'a str, first: &str, count: usize) -> Vec<&'a str> {
        let start = text.find(first).unwrap();
        text[start..].lines().take(count).collect()
    }

    fn keywords(text: &str) -> Vec<&str> {
        text.lines()
            .filter(|line| line.starts_with('['))
            .map(|line| &line[..line.find(']').unwrap() + 1])
            .collect()
    }

    #[test]
    fn keyword_order() {
        assert_eq!(
            keywords(&write(&spec())),
            [
                "[IBIS Ver]",
                "[Comment Char]",
                "[File Name]",
                "[File Rev]",
                "[Source]",
                "[Notes]",
                "[Disclaimer]",
                "[Component]",
                "[Manufacturer]",
                "[Package]",
                "[Pin]",
                "[Model]",
                "[Temperature Range]",
                "[Voltage Range]",
                "[Pulldown]",
                "[Pullup]",
                "[GND Clamp]",
                "[POWER Clamp]",
                "[Ramp]",
                "[Rising Waveform]",
                "[Falling Waveform]",
                "[End]",
            ]
        );
    }

    // The sample's order, with the schedule under the top-level [Model] and
    // the stages after it
    #[test]
    fn scheduled_keyword_order() {
        let sample = write(&spec());
        let mut expected = keywords(&sample);
        let top = expected.iter().position(|name| *name == "[Model]").unwrap();
        expected.insert(top + 1, "[Driver Schedule]");
        let end = expected.pop().unwrap();
        let stage = [
            "[Model]",
            "[Temperature Range]",
            "[Voltage Range]",
            "[Pulldown]",
            "[Pullup]",
            "[Ramp]",
            "[Rising Waveform]",
            "[Falling Waveform]",
            "[Rising Waveform]",
            "[Falling Waveform]",
        ];
        expected.extend(stage);
        expected.extend(stage);
        expected.push(end);
        assert_eq!(keywords(&write(&scheduled_spec())), expected);
    }

    #[test]
    fn schedule_rows_align() {
        let text = write(&scheduled_spec());
        assert_eq!(
            lines_from(&text, "C_comp ", 7),
            [
                "C_comp              2.53718p     NA           NA",
                "[Driver Schedule]",
                "| Model_name          Rise_on_dly  Rise_off_dly Fall_on_dly  Fall_off_dly",
                "gpiov2_typ_fast       0.0          NA           0.0          NA",
                "gpiov2_typ_slow       0.2500n      1.2000n      80.0p        0.9500n",
                "|",
                "[Temperature Range] 27.0000      NA           NA",
            ]
        );
    }

    #[test]
    fn scheduled_model_without_clamps() {
        let text = write(&scheduled_spec());
        assert_eq!(
            lines_from(&text, "[Model]             gpiov2_typ_fast\n", 11),
            [
                "[Model]             gpiov2_typ_fast",
                "Model_type          3-state",
                "Polarity            Non-Inverting",
                "Enable              Active-Low",
                "|                   typ          min          max",
                "C_comp              0.0f         NA           NA",
                "[Temperature Range] 27.0000      NA           NA",
                "[Voltage Range]     3.3000       NA           NA",
                "|",
                "[Pulldown]",
                "| Voltage   I(typ)       I(min)       I(max)",
            ]
        );
    }

    #[test]
    fn iv_rows_carry_origin() {
        let text = iv_table(
            "[Pulldown]",
            &[row(-3.3, -36.5912e-3, true), row(0.0, 0.0, false)],
        );
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "[Pulldown]");
        assert_eq!(lines[1], "| Voltage   I(typ)       I(min)       I(max)");
        assert_eq!(
            lines[2],
            "-3.3000     -36.5912m    NA           NA           | sim"
        );
        assert_eq!(
            lines[3],
            "0.0000      0.0          NA           NA           | pred"
        );
    }

    #[test]
    fn empty_table_is_left_out() {
        assert_eq!(iv_table("[GND Clamp]", &[]), "");
    }

    #[test]
    fn ramp_as_fractions() {
        let text = write(&spec());
        assert!(text.contains("dV/dt_r             0.912000/0.380000n       NA           NA\n"));
        assert!(text.contains("dV/dt_f             0.901500/0.412370n       NA           NA\n"));
        assert!(text.contains("\nR_load = 50\n"));
    }

    #[test]
    fn waveform_rows_align() {
        let text = write(&spec());
        assert_eq!(
            lines_from(&text, "[Falling Waveform]\n", 9),
            [
                "[Falling Waveform]",
                "R_fixture = 50.0000",
                "V_fixture = 3.3000",
                "| time      V(typ)       V(min)       V(max)",
                "20.0p       3.2968       NA           NA",
                "0.4100n     2.4415       2.5873       2.2906",
                "1.5000n     1.7032       NA           NA",
                "2.7500n     1.6904       NA           NA",
                "|",
            ]
        );
    }

    #[test]
    fn empty_waveform_is_left_out() {
        let mut empty = spec();
        empty.model.waveforms[0].rows.clear();
        let text = write(&empty);
        assert!(!text.contains("[Rising Waveform]"));
        assert!(text.contains("[Falling Waveform]"));
    }

    #[test]
    fn input_model_has_no_polarity() {
        let mut input = spec();
        input.model.model_type = ModelType::Input;
        let text = write(&input);
        assert!(text.contains("Model_type          Input\n"));
        assert!(!text.contains("Polarity"));
        assert!(!text.contains("Enable"));
    }

    #[test]
    fn package_is_zero() {
        let text = write(&spec());
        assert!(text.contains("R_pkg               0            NA           NA\n"));
        assert!(text.contains("C_comp              2.53718p     NA           NA\n"));
        assert!(text.contains("Vinl = 0.8000\n"));
    }

    // A note whose wrapped line would begin with a keyword's bracket is read
    // back as text, and the file keeps its bytes
    #[test]
    fn bracket_at_a_line_start_stays_text() {
        let mut spec = spec();
        let note = format!("{} [Ramp] from rising into 50 ohm to GND.", "word".repeat(19));
        spec.notes.push(note);
        let text = write(&spec);
        assert!(text.contains("\n [Ramp] from rising"), "{text}");
        let parsed = crate::ibis::parse(&text).unwrap();
        assert_eq!(parsed.to_text(), text);
        assert_eq!(parsed.models().len(), 1);
    }
}
