// ------------------------------------------------------------------
// model.rs: buffer model and IBIS file data types
// ------------------------------------------------------------------

use std::fmt;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IvRow {
    pub voltage: f64,
    pub typ: f64,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub simulated: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ModelType {
    Io,
    Input,
    Output,
    ThreeState,
}

impl ModelType {
    pub fn text(self) -> &'static str {
        match self {
            ModelType::Io => "I/O",
            ModelType::Input => "Input",
            ModelType::Output => "Output",
            ModelType::ThreeState => "3-state",
        }
    }

    pub fn from_text(text: &str) -> Option<ModelType> {
        match text.to_ascii_lowercase().as_str() {
            "i/o" => Some(ModelType::Io),
            "input" => Some(ModelType::Input),
            "output" => Some(ModelType::Output),
            "3-state" => Some(ModelType::ThreeState),
            _ => None,
        }
    }

    pub fn drives(self) -> bool {
        matches!(
            self,
            ModelType::Io | ModelType::Output | ModelType::ThreeState
        )
    }
}

impl fmt::Display for ModelType {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(self.text())
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub dv_r: f64,
    pub dt_r: f64,
    pub dv_f: f64,
    pub dt_f: f64,
    pub r_load: f64,
}

// One row of a V-t table: time in seconds, V(pad) in volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct VtRow {
    pub time: f64,
    pub typ: f64,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

// [Rising Waveform] or [Falling Waveform]: the pad into R_fixture to V_fixture,
// with no fixture capacitance or inductance and no package
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    pub rising: bool,
    pub r_fixture: f64,
    pub v_fixture: f64,
    pub rows: Vec<VtRow>,
}

impl Waveform {
    pub fn keyword(&self) -> &'static str {
        if self.rising {
            "[Rising Waveform]"
        } else {
            "[Falling Waveform]"
        }
    }
}

// One row of [Driver Schedule]: delays in seconds after the input edge,
// None where the file has NA
#[derive(Debug, Clone, PartialEq)]
pub struct ScheduleRow {
    pub model: String,
    pub rise_on: Option<f64>,
    pub rise_off: Option<f64>,
    pub fall_on: Option<f64>,
    pub fall_off: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ModelSpec {
    pub name: String,
    pub model_type: ModelType,
    pub polarity_non_inverting: bool,
    pub enable_active_low: bool,
    pub c_comp: f64,
    pub voltage_range: f64,
    pub temperature: f64,
    pub vinl: Option<f64>,
    pub vinh: Option<f64>,
    pub pulldown: Vec<IvRow>,
    pub pullup: Vec<IvRow>,
    pub gnd_clamp: Vec<IvRow>,
    pub power_clamp: Vec<IvRow>,
    pub ramp: Option<Ramp>,
    pub waveforms: Vec<Waveform>,
    pub schedule: Vec<ScheduleRow>,
}

// The scheduled models follow the [Pin]'s model, and only its
// [Driver Schedule] names them.
#[derive(Debug, Clone, PartialEq)]
pub struct FileSpec {
    pub file_name: String,
    pub file_rev: String,
    pub source: String,
    pub notes: Vec<String>,
    pub component: String,
    pub manufacturer: String,
    pub pin_name: String,
    pub signal_name: String,
    pub model: ModelSpec,
    pub scheduled: Vec<ModelSpec>,
}

// Polarity, Enable and temperature are None when the file leaves
// them out, so a caller can tell an IBIS default from a written value.
#[derive(Debug, Clone, PartialEq)]
pub struct ParsedModel {
    pub name: String,
    pub model_type: ModelType,
    pub polarity_non_inverting: Option<bool>,
    pub enable_active_low: Option<bool>,
    pub c_comp: f64,
    pub voltage_range: f64,
    pub temperature: Option<f64>,
    pub pulldown: Vec<IvRow>,
    pub pullup: Vec<IvRow>,
    pub gnd_clamp: Vec<IvRow>,
    pub power_clamp: Vec<IvRow>,
    pub ramp: Option<Ramp>,
    pub vinl: Option<f64>,
    pub vinh: Option<f64>,
    pub waveforms: Vec<Waveform>,
    pub schedule: Vec<ScheduleRow>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Table {
    Pulldown,
    Pullup,
    GndClamp,
    PowerClamp,
}

impl Table {
    pub const ALL: [Table; 4] = [
        Table::Pulldown,
        Table::Pullup,
        Table::GndClamp,
        Table::PowerClamp,
    ];

    pub fn keyword(self) -> &'static str {
        match self {
            Table::Pulldown => "[Pulldown]",
            Table::Pullup => "[Pullup]",
            Table::GndClamp => "[GND Clamp]",
            Table::PowerClamp => "[POWER Clamp]",
        }
    }

    pub fn short_name(self) -> &'static str {
        match self {
            Table::Pulldown => "pulldown",
            Table::Pullup => "pullup",
            Table::GndClamp => "gnd_clamp",
            Table::PowerClamp => "power_clamp",
        }
    }

    pub fn rows(self, model: &ParsedModel) -> &[IvRow] {
        match self {
            Table::Pulldown => &model.pulldown,
            Table::Pullup => &model.pullup,
            Table::GndClamp => &model.gnd_clamp,
            Table::PowerClamp => &model.power_clamp,
        }
    }
}

#[cfg(test)]
pub(crate) fn sample_spec() -> FileSpec {
    let row = |voltage: f64, typ: f64, simulated: bool| IvRow {
        voltage,
        typ,
        min: None,
        max: None,
        simulated,
    };
    let vt_row = |time: f64, typ: f64, min: Option<f64>, max: Option<f64>| VtRow {
        time,
        typ,
        min,
        max,
    };
    FileSpec {
        file_name: "gpiov2_typ.ibs".to_string(),
        file_rev: "0.1".to_string(),
        source: "ANVIL from ngspice runs of sky130_fd_io__top_gpiov2".to_string(),
        notes: vec!["Corner tt at 27 C.".to_string(), "VDDIO 3.3 V.".to_string()],
        component: "sky130_fd_io__top_gpiov2".to_string(),
        manufacturer: "SkyWater".to_string(),
        pin_name: "1".to_string(),
        signal_name: "PAD".to_string(),
        model: ModelSpec {
            name: "gpiov2_typ".to_string(),
            model_type: ModelType::Io,
            polarity_non_inverting: true,
            enable_active_low: true,
            c_comp: 2.53718e-12,
            voltage_range: 3.3,
            temperature: 27.0,
            vinl: Some(0.8),
            vinh: Some(2.0),
            pulldown: vec![
                row(-3.3, -36.5912e-3, true),
                IvRow {
                    voltage: 0.0,
                    typ: 0.0,
                    min: Some(-1.2e-9),
                    max: Some(3.4e-9),
                    simulated: true,
                },
                row(3.3, 41.0173e-3, false),
            ],
            pullup: vec![
                row(-3.3, 52.2911e-3, true),
                row(0.0, 1.93604, true),
                row(6.6, -612.345e-9, false),
            ],
            gnd_clamp: vec![
                row(-3.3, -1.48213, true),
                row(-0.5, -3.7e-6, true),
                row(3.3, 0.0, false),
            ],
            power_clamp: vec![
                row(-3.3, 2.75661, true),
                row(-0.4, 8.125e-6, true),
                row(3.3, -4.2e-12, false),
            ],
            ramp: Some(Ramp {
                dv_r: 0.912,
                dt_r: 0.38e-9,
                dv_f: 0.9015,
                dt_f: 0.41237e-9,
                r_load: 50.0,
            }),
            waveforms: vec![
                Waveform {
                    rising: true,
                    r_fixture: 50.0,
                    v_fixture: 0.0,
                    rows: vec![
                        vt_row(0.0, 0.0021, None, None),
                        vt_row(45e-12, 0.0187, None, None),
                        vt_row(0.35e-9, 0.8734, Some(0.6512), Some(1.0418)),
                        vt_row(1.2e-9, 1.6487, None, None),
                    ],
                },
                Waveform {
                    rising: false,
                    r_fixture: 50.0,
                    v_fixture: 3.3,
                    rows: vec![
                        vt_row(20e-12, 3.2968, None, None),
                        vt_row(0.41e-9, 2.4415, Some(2.5873), Some(2.2906)),
                        vt_row(1.5e-9, 1.7032, None, None),
                        vt_row(2.75e-9, 1.6904, None, None),
                    ],
                },
            ],
            schedule: Vec::new(),
        },
        scheduled: Vec::new(),
    }
}

// The sample's model as the top level of a two-stage driver, whose stages
// carry no clamps and no C_comp. Every table value differs from every other.
#[cfg(test)]
pub(crate) fn scheduled_spec() -> FileSpec {
    fn stage(name: &str, currents: [[f64; 4]; 2], ramp: Ramp, edges: [[f64; 6]; 4]) -> ModelSpec {
        let rows = |currents: [f64; 4]| -> Vec<IvRow> {
            [-3.3, 0.0, 3.3, 6.6]
                .into_iter()
                .zip(currents)
                .enumerate()
                .map(|(index, (voltage, typ))| IvRow {
                    voltage,
                    typ,
                    min: None,
                    max: None,
                    simulated: index < 3,
                })
                .collect()
        };
        let waveform = |index: usize, edge: [f64; 6]| Waveform {
            rising: index % 2 == 0,
            r_fixture: 50.0,
            v_fixture: if index < 2 { 0.0 } else { 3.3 },
            rows: edge
                .chunks(2)
                .map(|pair| VtRow {
                    time: pair[0],
                    typ: pair[1],
                    min: None,
                    max: None,
                })
                .collect(),
        };
        ModelSpec {
            name: name.to_string(),
            model_type: ModelType::ThreeState,
            polarity_non_inverting: true,
            enable_active_low: true,
            c_comp: 0.0,
            voltage_range: 3.3,
            temperature: 27.0,
            vinl: None,
            vinh: None,
            pulldown: rows(currents[0]),
            pullup: rows(currents[1]),
            gnd_clamp: Vec::new(),
            power_clamp: Vec::new(),
            ramp: Some(ramp),
            waveforms: edges
                .into_iter()
                .enumerate()
                .map(|(index, edge)| waveform(index, edge))
                .collect(),
            schedule: Vec::new(),
        }
    }

    let mut spec = sample_spec();
    spec.model.schedule = vec![
        ScheduleRow {
            model: "gpiov2_typ_fast".to_string(),
            rise_on: Some(0.0),
            rise_off: None,
            fall_on: Some(0.0),
            fall_off: None,
        },
        ScheduleRow {
            model: "gpiov2_typ_slow".to_string(),
            rise_on: Some(0.25e-9),
            rise_off: Some(1.2e-9),
            fall_on: Some(80e-12),
            fall_off: Some(0.95e-9),
        },
    ];
    spec.scheduled = vec![
        stage(
            "gpiov2_typ_fast",
            [
                [-24.183e-3, 12.5e-9, 40.772e-3, 52.331e-3],
                [35.221e-3, -1.225e-6, -28.114e-3, -39.006e-3],
            ],
            Ramp {
                dv_r: 0.512,
                dt_r: 0.21e-9,
                dv_f: 0.4987,
                dt_f: 0.235e-9,
                r_load: 50.0,
            },
            [
                [0.0, 0.0013, 0.15e-9, 0.4821, 0.9e-9, 1.1203],
                [0.0, 1.1178, 0.16e-9, 0.6034, 0.95e-9, 0.0019],
                [0.0, 2.1907, 0.14e-9, 2.7712, 0.85e-9, 3.2986],
                [0.0, 3.2971, 0.17e-9, 2.9146, 1.05e-9, 2.1894],
            ],
        ),
        stage(
            "gpiov2_typ_slow",
            [
                [-9.8712e-3, 4.75e-9, 16.029e-3, 21.442e-3],
                [14.317e-3, -0.582e-6, -11.336e-3, -15.807e-3],
            ],
            Ramp {
                dv_r: 0.441,
                dt_r: 0.61e-9,
                dv_f: 0.4302,
                dt_f: 0.655e-9,
                r_load: 50.0,
            },
            [
                [0.0, 0.0008, 0.45e-9, 0.2213, 1.8e-9, 0.5377],
                [0.0, 0.5361, 0.48e-9, 0.3109, 1.9e-9, 0.0011],
                [0.0, 2.7624, 0.42e-9, 3.0158, 1.7e-9, 3.2992],
                [0.0, 3.2988, 0.5e-9, 3.0447, 2.1e-9, 2.7603],
            ],
        ),
    ];
    spec
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn model_type_text_round_trips() {
        for model_type in [
            ModelType::Io,
            ModelType::Input,
            ModelType::Output,
            ModelType::ThreeState,
        ] {
            assert_eq!(ModelType::from_text(model_type.text()), Some(model_type));
        }
        assert_eq!(ModelType::from_text("i/o"), Some(ModelType::Io));
        assert_eq!(ModelType::from_text("3-State"), Some(ModelType::ThreeState));
        assert_eq!(ModelType::from_text("3-stat"), None);
        assert!(ModelType::ThreeState.drives());
    }

    #[test]
    fn table_keywords() {
        let keywords: Vec<&str> = Table::ALL.iter().map(|table| table.keyword()).collect();
        assert_eq!(
            keywords,
            ["[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]"]
        );
    }
}
