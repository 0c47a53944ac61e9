// ------------------------------------------------------------------
// agreement.rs: DC tables against the slow ramp
// ------------------------------------------------------------------

use anyhow::{bail, Result};

use crate::ibis::ParsedModel;
use crate::ramp::{self, Curves, Ramp};
use crate::interp::rows_linear as at;
use crate::verify::iv::Figure;
use crate::verify::{worst_written, Setting};

// The file's curves on the pad axis at the rows of [GND Clamp]
pub fn file_curves(model: &ParsedModel, vdd: f64) -> Result<Curves> {
    if model.gnd_clamp.len() < 2 || model.power_clamp.len() < 2 {
        bail!("{} has no clamp tables to compare", model.name);
    }
    let voltages: Vec<f64> = model.gnd_clamp.iter().map(|row| row.voltage).collect();
    let mut curves = Curves { voltages: voltages.clone(), ..Default::default() };
    for &voltage in &voltages {
        curves.clamp.push(at(&model.gnd_clamp, voltage)? + at(&model.power_clamp, vdd - voltage)?);
    }
    if !model.pulldown.is_empty() {
        curves.pulldown = Some(voltages.iter().map(|&voltage| at(&model.pulldown, voltage)).collect::<Result<_>>()?);
        curves.pullup = Some(voltages.iter().map(|&voltage| at(&model.pullup, vdd - voltage)).collect::<Result<_>>()?);
    }
    Ok(curves)
}

pub fn bench(setting: &Setting) -> Result<Vec<Figure>> {
    let models = crate::verify::judged_models(setting)?;
    let vdd = setting.corner.vdd;
    let mut figures = Vec::new();
    let mut currents = Vec::new();
    let mut counts = Vec::new();
    for crate::verify::Model { buffer, parsed: model, written, .. } in &models {
        let context = setting.context(buffer)?;
        let dut = setting.dut(buffer)?;
        let (runs, simulated) = setting.runner.install(|| ramp::run_states(&context, &dut, vdd, buffer.is_io(), &buffer.ramp_steps()))?;
        eprintln!("[agreement] {} at {}: {} ramps, {simulated} simulated afresh", buffer.short, setting.corner.name, runs.len());
        let slope = runs.iter().map(Ramp::slope).fold(0.0, f64::max);
        let largest_step = runs.iter().map(|run| run.largest_step).fold(0.0, f64::max);
        let capacitive = ramp::capacitive_ua(model.c_comp, slope)?;
        let differences = ramp::agreement(&context, &runs, &file_curves(model, vdd)?)?;
        for difference in &differences {
            eprintln!("[agreement] {}: {}", buffer.short, ramp::describe(difference));
        }
        figures.push(Figure { name: format!("{}_slope_v_per_ms", buffer.short), value: slope * 1e-3 });
        figures.push(Figure { name: format!("{}_largest_step_mv", buffer.short), value: largest_step * 1e3 });
        figures.push(Figure { name: format!("{}_capacitive_ua", buffer.short), value: capacitive });
        figures.push(Figure { name: format!("{}_findings", buffer.short), value: differences.len() as f64 });
        currents.push((*written, capacitive));
        counts.push((*written, differences.len() as f64));
    }
    let (Some(capacitive), Some(findings)) = (worst_written(&currents), worst_written(&counts)) else {
        bail!("no written model at corner {} was judged, so nothing is gated", setting.corner.name)
    };
    figures.push(Figure { name: "capacitive_ua".into(), value: capacitive });
    figures.push(Figure { name: "findings".into(), value: findings });
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::tests::model;

    #[test]
    fn file_curves_read_each_table_on_its_axis() {
        let curves = file_curves(&model(), 3.0).unwrap();
        assert_eq!(curves.voltages, [-3.0, 0.0, 1.0, 3.0, 6.0]);
        let pullup = curves.pullup.unwrap();
        assert!((pullup[1] + 0.04).abs() < 1e-12, "pad 0 V reads [Pullup] at 3 V: {}", pullup[1]);
        assert!((pullup[4] - 0.20).abs() < 1e-12, "pad 6 V reads [Pullup] at -3 V: {}", pullup[4]);
        assert!((curves.pulldown.unwrap()[4] - 0.40).abs() < 1e-12);
        assert!((curves.clamp[4] - 1.5).abs() < 1e-12 && (curves.clamp[0] + 2.0).abs() < 1e-12);
    }

    #[test]
    fn model_without_clamps_fails() {
        let mut bare = model();
        bare.power_clamp.clear();
        assert!(file_curves(&bare, 3.0).is_err());
    }
}
