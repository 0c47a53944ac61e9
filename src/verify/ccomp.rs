// ------------------------------------------------------------------
// ccomp.rs: C_comp of the file against both fresh methods
// ------------------------------------------------------------------

use anyhow::{bail, ensure, Context as _, Result};

use crate::ccomp;
use crate::verify::iv::Figure;
use crate::verify::{judged_models, worst_written, Model, Setting};

// The file holds the AC value, so only its rounding may separate the two.
pub const FILE_PCT: f64 = 1.0;

pub fn worst_of(values: &[f64]) -> Option<f64> {
    values.iter().fold(None, |worst: Option<f64>, &value| Some(worst.map_or(value, |current| current.max(value))))
}

// The file's C_comp against the fresh AC value, in %
pub fn check_file(label: &str, ac: f64, file: f64) -> Result<f64> {
    let difference = ccomp::compare(ac, file).with_context(|| format!("{label}: C_comp of the file"))?;
    if difference > FILE_PCT {
        bail!(
            "{label}: the file's C_comp of {:.4} pF is {difference:.2} % from the fresh AC value of {:.4} pF, more than {FILE_PCT} %",
            file * 1e12,
            ac * 1e12
        );
    }
    Ok(difference)
}

// ------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------

pub fn bench(setting: &Setting) -> Result<Vec<Figure>> {
    let models = judged_models(setting)?;
    let vdd = setting.corner.vdd;
    let mut figures = Vec::new();
    let mut differences = Vec::new();
    for Model { buffer, parsed: model, written, .. } in &models {
        let context = setting.context(buffer)?;
        let dut = setting.dut(buffer)?;
        eprintln!("[ccomp] {} at {}", buffer.short, setting.corner.name);
        let (ac, charge) = setting
            .runner
            .install(|| rayon::join(|| ccomp::measure(&context, &dut, vdd, &buffer.meters()), || ccomp::measure_charge(&context, &dut, vdd)));
        let (ac, charge) = (ac?.0, charge?.0);
        check_file(&context.label, ac, model.c_comp)?;
        let difference = ccomp::compare(ac, charge).with_context(|| context.label.clone())?;
        for (name, value) in [("ac_pf", ac * 1e12), ("charge_pf", charge * 1e12), ("file_pf", model.c_comp * 1e12), ("pct", difference)] {
            figures.push(Figure { name: format!("{}_{name}", buffer.short), value });
        }
        differences.push((*written, difference));

        // C_comp against the kit's Liberty PAD pin capacitance, reported
        let kit = crate::kit::Kit::open_in(&setting.runner.kit_root, crate::kit::DEFAULT_KIT)?;
        match crate::liberty::find_view(&kit, &buffer.cell, &setting.corner)? {
            crate::liberty::View::Found(path) => {
                let library = crate::liberty::Library::read(&path)?;
                let pad = library.pin_capacitance(&buffer.cell, &buffer.pad)?;
                let share = kit_share(model.c_comp, pad)?;
                eprintln!("[ccomp] {}: C_comp {:.4} pF against {:.4} pF of pin {} in {} ({share:.1} %)", context.label, model.c_comp * 1e12, pad * 1e12, buffer.pad, path.display());
                figures.push(Figure { name: format!("{}_kit_pad_pf", buffer.short), value: pad * 1e12 });
                figures.push(Figure { name: format!("{}_kit_pad_share_pct", buffer.short), value: share });
            }
            missing => eprintln!("[ccomp] {}: {missing}, so C_comp is not compared with the kit", context.label),
        }
    }
    let Some(worst) = worst_written(&differences) else { bail!("no written model at corner {} was judged, so nothing is gated", setting.corner.name) };
    figures.push(Figure { name: "worst_pct".into(), value: worst });
    Ok(figures)
}

// C_comp as a share of the kit's Liberty pin capacitance, in %
pub fn kit_share(c_comp: f64, pin: f64) -> Result<f64> {
    ensure!(c_comp.is_finite() && c_comp >= 0.0, "C_comp {c_comp:e} F is not a capacitance");
    ensure!(pin.is_finite() && pin > 0.0, "the kit's pin capacitance {pin:e} F is not a capacitance");
    Ok(c_comp / pin * 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    // gpiov2 at typ by hand: 0.606399 pF of 1.117215 pF is 54.28 %
    #[test]
    fn kit_share_by_hand() {
        assert!((kit_share(0.606399e-12, 1.117215e-12).unwrap() - 54.278).abs() < 0.001);
        assert!(kit_share(0.6e-12, 0.0).is_err());
        assert!(kit_share(f64::NAN, 1e-12).is_err());
    }

    #[test]
    fn worst_is_taken_in_both_orders() {
        assert_eq!(worst_of(&[0.4, 7.5]), Some(7.5));
        assert_eq!(worst_of(&[7.5, 0.4]), Some(7.5));
        assert_eq!(worst_of(&[3.0]), Some(3.0));
        assert_eq!(worst_of(&[]), None);
    }

    #[test]
    fn file_must_hold_the_ac_value() {
        assert!(check_file("pad", 1e-12, 1.0099e-12).is_ok());
        assert!(check_file("pad", 1e-12, 0.9901e-12).is_ok());
        assert!(check_file("pad", 1e-12, 1.0101e-12).is_err());
        assert!(check_file("pad", 1e-12, 0.9899e-12).is_err());
        assert!(check_file("pad", 1e-12, 0.0).is_err());
    }
}
