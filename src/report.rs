// ------------------------------------------------------------------
// report.rs: run reports of the characteriser
// ------------------------------------------------------------------

use anyhow::{Context as _, Result};
use std::fmt::Write as _;
use std::path::Path;

use crate::ramp::Ramps;
use crate::ibis::IvRow;
use crate::iv::{Extraction, StageTables};
use crate::buffer::State;
use crate::kit::Corner;

#[derive(Default)]
pub struct Unit {
    pub short: String,
    pub corner: Corner,
    pub extraction: Option<Extraction>,
    pub ccomp: Option<f64>,
    pub ccomp_charge: Option<f64>,
    // Capacitance behind each stage meter, in the order of iv::stage_curves
    pub behind_meters: Vec<f64>,
    pub ramps: Option<Ramps>,
    pub vt: Option<crate::vt::Waves>,
    pub vt_miss: Option<String>,
    // The reason of a withheld model, which goes to build/withheld/
    pub withheld: Option<String>,
    pub stages: Vec<crate::stage::StageModel>,
    pub processes: usize,
}

pub fn text(unit: &Unit, edits: &[String]) -> String {
    let corner = &unit.corner;
    let mut text = String::new();
    let _ = writeln!(text, "{} at {} (process {}, VDDIO {} V, VCCD {} V, {} C)\n", unit.short, corner.name, corner.process, corner.vdd, corner.vccd, corner.temp);
    let _ = writeln!(text, "Netlist edits applied");
    for edit in edits {
        let _ = writeln!(text, "  {edit}");
    }
    if let Some(ramps) = &unit.ramps {
        let _ = writeln!(text, "\nSlow ramp (1 ms up, 1 ms down, one run per state)");
        let _ = writeln!(text, "  slope               {:.4} V/ms, largest step between samples {:.4} mV", ramps.slope() * 1e-3, ramps.largest_step() * 1e3);
        for run in &ramps.runs {
            let _ = writeln!(text, "  state {:<13} samples every {} mV or less, largest step {:.4} mV", run.state.name(), crate::deck::number(run.sample * 1e3), run.largest_step * 1e3);
        }
        if let Some(farads) = unit.ccomp {
            let _ = writeln!(text, "  C_comp x slope      {:.5} uA (bound {} uA)", farads * ramps.slope() * 1e6, crate::ramp::GUARD_UA);
        }
        match ramps.thresholds {
            Some(thresholds) => {
                let _ = writeln!(text, "  Vinh (upward)       {:.4} V, on a ramp of its own from ground to VDD, {} mV samples", thresholds.vinh, crate::deck::number(crate::ramp::THRESHOLD_STEP * 1e3));
                let _ = writeln!(text, "  Vinl (downward)     {:.4} V", thresholds.vinl);
                let _ = writeln!(text, "  hysteresis          {:.4} V", thresholds.vinh - thresholds.vinl);
            }
            None => {
                let _ = writeln!(text, "  Vinl, Vinh          not measured (no receiver)");
            }
        }
        let _ = writeln!(text, "  findings at the table rows  {}", ramps.differences.len());
        for difference in &ramps.differences {
            let _ = writeln!(text, "    {}", crate::ramp::describe(difference));
        }
    }
    if let Some(extraction) = &unit.extraction {
        let run = &extraction.run;
        let _ = writeln!(text, "\nDC method, guided by the ramp");
        let states: Vec<String> = extraction.state_points.iter().map(|(state, count)| format!("{} {count}", state.name())).collect();
        let _ = writeln!(text, "  rounds              {} ({} sweeps); points simulated per state: {}", run.rounds, extraction.sweeps, states.join(", "));
        let _ = writeln!(text, "  {:<20} {:>7} {:>8} {:>7} {:>11} {:>9}", "curve", "points", "round 0", "rounds", "unresolved", "findings");
        for curve in &run.curves {
            let _ = writeln!(text, "  {:<20} {:>7} {:>8} {:>7} {:>11} {:>9}", curve.name, curve.voltages.len(), curve.initial, curve.rounds, curve.unresolved.len(), curve.findings.len());
        }
        for curve in &run.curves {
            for finding in &curve.findings {
                let _ = writeln!(
                    text,
                    "    {} {:?} between DC points {:.4} V and {:.4} V: at {:.4} V DC {:.4e} A, ramp {:.4e} A",
                    curve.name, finding.kind, finding.lo, finding.hi, finding.voltage, finding.dc, finding.ramp
                );
            }
        }
        let _ = writeln!(text, "  clamp split         {:.4} V", extraction.split);
        let simulated = extraction.gnd_clamp.iter().filter(|row| row.simulated).count();
        let _ = writeln!(text, "  rows per table      {} ([GND Clamp]: {} sim, {} pred)", extraction.gnd_clamp.len(), simulated, extraction.gnd_clamp.len() - simulated);
    }
    if let Some(farads) = unit.ccomp {
        let _ = writeln!(text, "\nC_comp at V(pad) = VDD / 2, high impedance");
        let _ = writeln!(text, "  AC admittance at 10 MHz (written)  {:.4} pF", farads * 1e12);
        if let Some(charge) = unit.ccomp_charge {
            let _ = writeln!(text, "  charge of a 1 V/ns ramp of 0.5 V   {:.4} pF ({:+.2} % of the AC value)", charge * 1e12, (charge - farads) / farads * 100.0);
        }
    }
    if let Some(miss) = &unit.vt_miss {
        let _ = writeln!(text, "\nV-t waveforms: MISS, the model is left out\n  {miss}");
    }
    if let Some(waves) = &unit.vt {
        text += &vt_text(waves);
    }
    if let (false, Some(extraction)) = (unit.stages.is_empty(), &unit.extraction) {
        text += &stage_text(unit, extraction);
    }
    let _ = writeln!(text, "\nngspice processes   {}", unit.processes);
    text
}

fn stage_text(unit: &Unit, extraction: &Extraction) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "\nDriver stages, written as scheduled models with delays 0");
    let meters = unit.stages.iter().flat_map(|stage| [stage.tables.pulldown.is_empty(), stage.tables.pullup.is_empty()]).filter(|empty| !empty).count();
    if unit.behind_meters.len() == meters {
        let behind: Vec<String> = unit.behind_meters.iter().map(|farads| format!("{:.1}", farads * 1e15)).collect();
        let _ = writeln!(text, "  capacitance behind each meter (pull-downs, then pull-ups), fF: {}", behind.join(", "));
    }
    let _ = writeln!(text, "  {:<12} {:>11} {:>11} {:>15} {:>15} {:>15} {:>15}", "stage", "dV/dt_r", "dV/dt_f", "k pu rising", "k pd rising", "k pu falling", "k pd falling");
    for stage in &unit.stages {
        let span = |rising: bool, state: State| {
            stage.spans.iter().find(|(edge, side, _, _)| *edge == rising && *side == state).map_or("-".to_string(), |(_, _, least, greatest)| format!("{least:.3} to {greatest:.3}"))
        };
        let _ = writeln!(
            text,
            "  {:<12} {:>11.4} {:>11.4} {:>15} {:>15} {:>15} {:>15}",
            stage.tables.name,
            stage.ramp.dv_r / stage.ramp.dt_r * 1e-9,
            stage.ramp.dv_f / stage.ramp.dt_f * 1e-9,
            span(true, State::High),
            span(true, State::Low),
            span(false, State::High),
            span(false, State::Low)
        );
    }
    let rows: Vec<String> = unit.stages.iter().map(|stage| format!("{} {}", stage.tables.name, stage.waveforms.iter().map(|wave| wave.rows.len().to_string()).collect::<Vec<_>>().join("/"))).collect();
    let _ = writeln!(text, "  V-t rows (rising GND, falling VDD, rising VDD, falling GND): {}", rows.join(", "));
    let tables: Vec<StageTables> = unit.stages.iter().map(|stage| stage.tables.clone()).collect();
    match stage_sums(&extraction.pulldown, &extraction.pullup, &extraction.meters, &tables) {
        Ok(sums) => {
            for sum in sums {
                let _ = writeln!(text, "  meters' sum against {:<11} worst {:.3} of the iv tolerance at {:.4} V on its axis", sum.keyword, sum.meters.0, sum.meters.1);
                let _ = writeln!(text, "  stages' sum against {:<11} worst {:.3} of the iv tolerance at {:.4} V on its axis", sum.keyword, sum.stages.0, sum.stages.1);
            }
        }
        Err(error) => {
            let _ = writeln!(text, "  stages against the driver tables: {error:#}");
        }
    }
    text
}

fn vt_text(waves: &crate::vt::Waves) -> String {
    let set = &waves.set;
    let mut text = String::new();
    let _ = writeln!(text, "\nV-t waveforms into 50 ohm, the data pin's 10 ps edge at {} ns", crate::vt::T_IN * 1e9);
    let _ = writeln!(text, "  common shift D      {:.4} ns (t = 0 is D after the start of the data edge)", set.shift * 1e9);
    let _ = writeln!(text, "  window              {:.3} ns, half the period {:.3} ns", set.window * 1e9, set.half_period * 1e9);
    let _ = writeln!(text, "  {:<26} {:>9} {:>9} {:>8} {:>9} {:>5} {:>9} {:>9} {:>7} {:>8} {:>8}", "waveform", "1 % at", "settled", "tail at", "tail tau", "rows", "row err", "end-tab", "ratio", "moved 0", "moved 1");
    let _ = writeln!(text, "  {:<26} {:>9} {:>9} {:>8} {:>9} {:>5} {:>9} {:>9} {:>7} {:>8} {:>8}", "", "ns", "ns", "10 ns %", "ns", "", "% swing", "mV", "", "mV", "mV");
    for wave in &waves.written {
        let swing = (wave.levels.1 - wave.levels.0).abs();
        let (gap, ratio) = wave.end_gap.unwrap_or((f64::NAN, f64::NAN));
        let (before, after) = wave.moved();
        let (left, tau) = wave.measured.tail.map_or(("none".to_string(), "-".to_string()), |tail| (format!("{:.1}", tail.left * 100.0), format!("{:.1}", tail.tau * 1e9)));
        let _ = writeln!(
            text,
            "  {:<26} {:>9.4} {:>9.3} {:>8} {:>9} {:>5} {:>9.3} {:>9.2} {:>7.3} {:>8.2} {:>8.2}",
            wave.measured.simulated.kind.describe(),
            wave.departure(set) * 1e9,
            wave.settled(set).unwrap_or(f64::NAN) * 1e9,
            left,
            tau,
            wave.rows.len(),
            wave.row_error / swing * 100.0,
            gap * 1e3,
            ratio,
            before * 1e3,
            after * 1e3
        );
    }
    let (rising, falling) = &waves.edges;
    for (name, edge) in [("rising to GND", rising), ("falling to VDD", falling)] {
        let _ = writeln!(
            text,
            "  [Ramp] {name:<15} dV {:.4} V, t20 {:.4} ns, t80 {:.4} ns after the data edge, dV/dt {:.4} V/ns",
            edge.dv,
            (edge.t20 - crate::vt::T_IN) * 1e9,
            (edge.t80 - crate::vt::T_IN) * 1e9,
            edge.dv / edge.dt() * 1e-9
        );
    }
    let _ = writeln!(text, "  first departures by 1 % of the swing and settling to 2 % over the whole set, on the table's axis");
    for (name, at, settled) in &waves.departures {
        let settled = settled.map_or("not settled".to_string(), |time| format!("settled {:.3} ns", time * 1e9));
        let _ = writeln!(text, "    {name:<34} {:.4} ns   {settled}", at * 1e9);
    }
    text
}

pub fn write(root: &Path, unit: &Unit, edits: &[String]) -> Result<()> {
    let folder = root.join("build/report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(format!("{}_{}.txt", unit.short, unit.corner.name)), text(unit, edits))?;
    Ok(())
}

pub struct Totals {
    pub wall_seconds: f64,
    pub processes: usize,
    pub ngspice_seconds: f64,
    pub ngspice_cpu_seconds: f64,
    pub cached: usize,
}

// One summary per selection, so that runs side by side keep their own
pub fn summary_name(buffers: &[String], corners: &[String]) -> String {
    let parts: Vec<&str> = std::iter::once("summary").chain(buffers.iter().chain(corners).map(String::as_str)).collect();
    format!("{}.txt", parts.join("_"))
}

pub fn write_summary(root: &Path, name: &str, units: &[Unit], totals: &Totals) -> Result<()> {
    let mut text = String::new();
    let _ = writeln!(text, "{:<10} {:<6} {:>7} {:>7} {:>5} {:>9} {:>10}  {}", "buffer", "corner", "DC ops", "rounds", "rows", "C_comp_pF", "processes", "model");
    for unit in units {
        let (points, rounds, rows) = unit.extraction.as_ref().map_or((0, 0, 0), |extraction| (extraction.state_points.iter().map(|(_, count)| count).sum(), extraction.run.rounds, extraction.gnd_clamp.len()));
        let model = match (&unit.vt_miss, &unit.withheld) {
            (Some(_), _) => "left out",
            (None, Some(_)) => "withheld",
            (None, None) => "written",
        };
        let _ = writeln!(text, "{:<10} {:<6} {:>7} {:>7} {:>5} {:>9.4} {:>10}  {model}", unit.short, unit.corner.name, points, rounds, rows, unit.ccomp.unwrap_or(0.0) * 1e12, unit.processes);
    }
    let withheld: Vec<String> = units.iter().filter_map(|unit| unit.withheld.as_ref().map(|reason| format!("  {} at {}: {reason}", unit.short, unit.corner.name))).collect();
    if !withheld.is_empty() {
        let _ = writeln!(text, "\nWithheld models (build/withheld/), judged by the benches but not gated:\n{}", withheld.join("\n"));
    }
    let _ = writeln!(
        text,
        "\nngspice processes started {}, their ngspice time {:.0} s wall and {:.0} s CPU, results taken from the cache {}, wall time {:.0} s",
        totals.processes, totals.ngspice_seconds, totals.ngspice_cpu_seconds, totals.cached, totals.wall_seconds
    );
    let folder = root.join("build/report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(name), &text)?;
    eprint!("{text}");
    Ok(())
}

// One side's meters and written stage tables against the buffer's table:
// (worst ratio to the iv tolerance, voltage on the table's axis)
#[derive(Debug)]
pub struct StageSum {
    pub keyword: &'static str,
    pub meters: (f64, f64),
    pub stages: (f64, f64),
}

pub fn stage_sums<'a>(pulldown: &[IvRow], pullup: &[IvRow], meters: &'a [StageTables], stages: &'a [StageTables]) -> Result<Vec<StageSum>> {
    let mut sums = Vec::new();
    for (keyword, top, low) in [("[Pulldown]", pulldown, true), ("[Pullup]", pullup, false)] {
        let side = |tables: &'a [StageTables]| -> Vec<&'a [IvRow]> { tables.iter().map(|table| table.side(low)).filter(|rows| !rows.is_empty()).collect() };
        let (metered, written) = (side(meters), side(stages));
        if written.is_empty() && metered.is_empty() {
            continue;
        }
        let all = (f64::NEG_INFINITY, f64::INFINITY);
        let meters = crate::stage::sum_against(top, &metered, all).with_context(|| format!("the meters against {keyword}"))?;
        let stages = crate::stage::sum_against(top, &written, all).with_context(|| format!("the stages against {keyword}"))?;
        sums.push(StageSum { keyword, meters, stages });
    }
    Ok(sums)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(voltage: f64, typ: f64) -> IvRow {
        IvRow { voltage, typ, min: None, max: None, simulated: true }
    }

    // Meters that miss [Pulldown] by 0.26 of the tolerance at 1 V (0.052 mA
    // of 0.2 mA) are reported with their ratio, never refused, and the
    // stages' shares still add up
    #[test]
    fn meters_off_the_table_are_reported() {
        let top = vec![row(0.0, 0.0), row(1.0, 1.0e-3), row(2.0, 10e-3)];
        let meters = vec![
            StageTables { name: "first".into(), pulldown: vec![row(0.0, 0.0), row(1.0, 0.452e-3), row(2.0, 6e-3)], pullup: Vec::new() },
            StageTables { name: "second".into(), pulldown: vec![row(0.0, 0.0), row(1.0, 0.6e-3), row(2.0, 4e-3)], pullup: Vec::new() },
        ];
        let stages = crate::iv::shared(&top, &[], &meters).unwrap();
        let sums = stage_sums(&top, &[], &meters, &stages).unwrap();
        assert_eq!(sums.len(), 1);
        assert_eq!(sums[0].keyword, "[Pulldown]");
        assert!((sums[0].meters.0 - 0.26).abs() < 1e-9 && sums[0].meters.1 == 1.0, "{:?}", sums[0]);
        assert!(sums[0].stages.0 < 1e-9, "{:?}", sums[0]);
        let short = vec![StageTables { name: "first".into(), pulldown: vec![row(0.0, 0.0)], pullup: Vec::new() }];
        assert!(stage_sums(&top, &[], &short, &stages).is_err());
    }

    #[test]
    fn summary_is_named_by_selection() {
        assert_eq!(summary_name(&[], &[]), "summary.txt");
        assert_eq!(summary_name(&[], &["typ".into()]), "summary_typ.txt");
        assert_eq!(summary_name(&["gpiov2".into()], &["min".into(), "max".into()]), "summary_gpiov2_min_max.txt");
    }
}
