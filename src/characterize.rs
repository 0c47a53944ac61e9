// ------------------------------------------------------------------
// characterize.rs: every declared and withheld model, from netlist to .ibs
// ------------------------------------------------------------------

use anyhow::{anyhow, Context as _, Result};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::buffer::{Buffer, Integration, State};
use crate::deck::{include_line, number, Context};
use crate::dut::Dut;
use crate::ibis::{self, FileSpec, ModelSpec, ModelType, ScheduleRow};
use crate::iv::{self, Extraction};
use crate::surrogate::Departure;
use crate::ramp::{self, Ramp, Ramps};
use crate::kit::{self, Corner, Kit};
use crate::netlist;
use crate::report;
use crate::sample::Sample;
use crate::spice::Runner;
use crate::vt::{self, Kind, Simulated};
use crate::{ccomp, loadline, stage, verify};

pub struct Options {
    pub root: PathBuf,
    pub kit: String,
    pub jobs: usize,
    pub buffers: Vec<String>,
    pub corners: Vec<String>,
    pub sample: Option<Sample>,
}

enum Task {
    Dc,
    Thresholds,
    Ccomp,
    Levels(bool),
    Wave(Kind),
}

enum Outcome {
    Dc(Box<(Extraction, Ramps)>, usize),
    Thresholds(Option<ramp::Thresholds>, usize),
    Ccomp(f64, Vec<f64>, f64, usize),
    Levels(bool, (f64, f64), usize),
    Wave(Kind, vt::Samples, usize),
}

// The settled levels and raw waveforms of one buffer and corner
#[derive(Default)]
struct Waves {
    levels: Vec<(bool, (f64, f64))>,
    raw: Vec<(Kind, vt::Samples)>,
}

struct Unit {
    buffer: Buffer,
    corner: Corner,
    dut: Dut,
}

// Every name asked for must exist, so a misspelt selection never narrows a run unseen.
pub fn check_names(kind: &str, asked: &[String], known: &[String]) -> Result<()> {
    let unknown: Vec<&String> = asked.iter().filter(|name| !known.contains(name)).collect();
    if !unknown.is_empty() {
        let names: Vec<&str> = unknown.iter().map(|name| name.as_str()).collect();
        return Err(anyhow!("unknown {kind} {}; the {kind}s are: {}", names.join(", "), known.join(", ")));
    }
    Ok(())
}

// Declared and withheld buffer and corner pairs that the selection asks for
pub fn select(buffers: &[Buffer], corners: &[Corner], asked_buffers: &[String], asked_corners: &[String], sample: Option<&Sample>) -> Result<Vec<(Buffer, Corner)>> {
    let buffer_names: Vec<String> = buffers.iter().map(|buffer| buffer.short.clone()).collect();
    let corner_names: Vec<String> = corners.iter().map(|corner| corner.name.clone()).collect();
    check_names("buffer", asked_buffers, &buffer_names)?;
    check_names("corner", asked_corners, &corner_names)?;

    let mut chosen = Vec::new();
    for buffer in buffers {
        if !asked_buffers.is_empty() && !asked_buffers.contains(&buffer.short) {
            continue;
        }
        for (name, _) in verify::chosen_corners(buffer, sample) {
            if asked_corners.is_empty() || asked_corners.contains(&name) {
                chosen.push((buffer.clone(), kit::find_corner(corners, &name)?.clone()));
            }
        }
    }
    if chosen.is_empty() {
        let characterised: Vec<String> = buffers
            .iter()
            .map(|buffer| {
                let names: Vec<String> = buffer.characterised().into_iter().map(|(name, written)| if written { name } else { format!("{name} (withheld)") }).collect();
                format!("{} at {}", buffer.short, if names.is_empty() { "none".to_string() } else { names.join(", ") })
            })
            .collect();
        return Err(anyhow!(
            "no declared or withheld model matches --buffer {} --corner {}{}; characterised are {}",
            if asked_buffers.is_empty() { "(any)".to_string() } else { asked_buffers.join(",") },
            if asked_corners.is_empty() { "(any)".to_string() } else { asked_corners.join(",") },
            sample.map_or(String::new(), |sample| format!(" --sample {}", sample.path.display())),
            characterised.join("; ")
        ));
    }
    Ok(chosen)
}

struct Prepared {
    kit: Kit,
    units: Vec<Unit>,
    // Declared and withheld corners of the chosen I/O buffers that were not
    // chosen: their waveforms share the common shift
    others: Vec<Unit>,
    netlists: Vec<netlist::CellNetlist>,
}

impl Prepared {
    fn netlist(&self, cell: &str) -> &netlist::CellNetlist {
        // prepare() wrote one for every described cell
        self.netlists.iter().find(|written| written.cell == cell).expect("a prepared netlist for every described cell")
    }
}

fn prepare(options: &Options) -> Result<Prepared> {
    let root = &options.root;
    let kit = Kit::open(&options.kit)?;
    let corners = kit::load_corners(root)?;
    let buffers = Buffer::load_all(root)?;
    let chosen = select(&buffers, &corners, &options.buffers, &options.corners, options.sample.as_ref())?;
    let mut others = Vec::new();
    for (buffer, _) in chosen.iter().filter(|(buffer, _)| buffer.is_io()) {
        for (name, _) in buffer.characterised() {
            let taken = chosen.iter().any(|(chosen_buffer, corner)| chosen_buffer.short == buffer.short && corner.name == name);
            let listed = others.iter().any(|(other, corner): &(Buffer, Corner)| other.short == buffer.short && corner.name == name);
            if !taken && !listed {
                others.push((buffer.clone(), kit::find_corner(&corners, &name)?.clone()));
            }
        }
    }

    // Every described cell is prepared, not only the chosen ones, because the
    // edit list is checked against all of them and fails on a meter of a cell
    // that a --buffer choice left out.
    let netlists = netlist::prepare(root, &kit.io_netlist(), &Buffer::cells(&buffers))?;
    for written in &netlists {
        eprintln!("netlist {}: {} edits applied", written.path.display(), written.edits.len());
    }

    // units of work
    let unit = |(buffer, corner): (Buffer, Corner)| -> Result<Unit> {
        let written = netlists.iter().find(|written| written.cell == buffer.cell).expect("a prepared netlist for every described cell");
        let ports = netlist::ports(&written.text, &buffer.cell)?;
        let dut = Dut::from_buffer(&buffer, &ports, &corner)?;
        Ok(Unit { buffer, corner, dut })
    };
    let units = chosen.into_iter().map(unit).collect::<Result<Vec<Unit>>>()?;
    let others = others.into_iter().map(unit).collect::<Result<Vec<Unit>>>()?;
    Ok(Prepared { kit, units, others, netlists })
}

fn contexts<'a>(prepared: &Prepared, runner: &'a Runner, root: &Path) -> Vec<Context<'a>> {
    prepared.units.iter().map(|unit| unit_context(prepared, unit, runner, root, String::new())).collect()
}

fn unit_context<'a>(prepared: &Prepared, unit: &Unit, runner: &'a Runner, root: &Path, suffix: String) -> Context<'a> {
    Context {
        runner,
        root: root.to_path_buf(),
        header: prepared.kit.header(&unit.corner),
        netlist: include_line(&prepared.netlist(&unit.buffer.cell).path),
        label: format!("{}_{}{suffix}", unit.buffer.short, unit.corner.name),
    }
}

// The DC surrogate with and without the ramp's guidance, on the same netlist in one run
pub fn compare_guidance(options: &Options) -> Result<()> {
    let root = &options.root;
    let prepared = prepare(options)?;
    let runner = Runner::new(root.join("build/runs"), root.join("build/cache"), prepared.kit.root.clone(), options.jobs)?;
    let contexts = contexts(&prepared, &runner, root);
    let mut text = String::from("DC points and rounds per curve, with the ramp's guidance and without it (the even 25-point start)\n");
    for (unit, context) in prepared.units.iter().zip(&contexts) {
        let vdd = unit.corner.vdd;
        let io = unit.buffer.is_io();
        let (guided, unguided) = runner.install(|| -> Result<_> {
            let (ramps, _) = slow_ramps(unit, context)?;
            let guided = iv::extract(context, &unit.dut, vdd, io, Some(guides(&ramps.runs, vdd, io)?), "", &[])?;
            let unguided = iv::extract(context, &unit.dut, vdd, io, None, "_unguided", &[])?;
            Ok((guided, unguided))
        })?;
        text += &format!("\n{} at {}\n  {:<10} {:>14} {:>14}\n", unit.buffer.short, unit.corner.name, "curve", "guided", "unguided");
        for (with, without) in guided.run.curves.iter().zip(&unguided.run.curves) {
            text += &format!("  {:<10} {:>4} pts {:>2} rd {:>5} pts {:>2} rd\n", with.name, with.voltages.len(), with.rounds, without.voltages.len(), without.rounds);
        }
        let total = |extraction: &Extraction| extraction.state_points.iter().map(|(_, count)| count).sum::<usize>();
        text += &format!("  {:<10} {:>4} ops {:>2} rd {:>5} ops {:>2} rd\n", "all states", total(&guided), guided.run.rounds, total(&unguided), unguided.run.rounds);
    }
    text += &format!(
        "\nngspice time of the processes started here {:.0} s wall and {:.0} s CPU, {} results from the cache\n",
        runner.ngspice_seconds(),
        runner.ngspice_cpu_seconds(),
        runner.cached()
    );
    let folder = root.join("build/report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(report::summary_name(&options.buffers, &options.corners).replace("summary", "guidance")), &text)?;
    print!("{text}");
    Ok(())
}

// One state's table ramp at a coarser step against the 2 mV ramp: the
// worst difference of its table curve at the 2 mV model's table voltages,
// as a share of the iv tolerance, on both halves
fn step_ratio(context: &Context, base: &[Ramp], coarse: &[Ramp], state: State, voltages: &[f64]) -> Result<(f64, f64)> {
    let (fine_up, fine_down) = ramp::read_at(context, find(base, state)?, voltages)?;
    let (rough_up, rough_down) = ramp::read_at(context, find(coarse, state)?, voltages)?;
    let (z_up, z_down) = if state == State::Z { (vec![0.0; voltages.len()], vec![0.0; voltages.len()]) } else { ramp::read_at(context, find(base, State::Z)?, voltages)? };
    let up = worst_step_ratio(voltages, &fine_up, &rough_up, &z_up)?;
    let down = worst_step_ratio(voltages, &fine_down, &rough_down, &z_down)?;
    Ok(if down.0 > up.0 { down } else { up })
}

// Worst abs(rough - fine) / tolerance(fine - z) of the table curve (state
// less high impedance) over the voltages, with its voltage
pub fn worst_step_ratio(voltages: &[f64], fine: &[f64], rough: &[f64], z: &[f64]) -> Result<(f64, f64)> {
    let count = voltages.len();
    if count == 0 || fine.len() != count || rough.len() != count || z.len() != count {
        return Err(anyhow!("{count} voltages against {}, {} and {} currents", fine.len(), rough.len(), z.len()));
    }
    let mut worst = (0.0, voltages[0]);
    for index in 0..count {
        let reference = fine[index] - z[index];
        let ratio = (rough[index] - z[index] - reference).abs() / crate::surrogate::tolerance(reference);
        if !ratio.is_finite() {
            return Err(anyhow!("no current to compare at {} V", voltages[index]));
        }
        if ratio > worst.0 {
            worst = (ratio, voltages[index]);
        }
    }
    Ok(worst)
}

// A state's coarser ramp is proved at a corner when its currents stay within
// the bound, the halves' findings are kept, and no departure is new
pub fn step_proved(ratio: f64, findings_kept: bool, new_departures: usize) -> bool {
    ratio <= STEP_BOUND && findings_kept && new_departures == 0
}

fn find(runs: &[Ramp], state: State) -> Result<&Ramp> {
    runs.iter().find(|run| run.state == state).ok_or_else(|| anyhow!("there is no {} ramp", state.name()))
}

// The table curves that a state's ramp enters
fn fed_by(state: State) -> &'static [&'static str] {
    match state {
        State::High => &["[Pullup]"],
        State::Low => &["[Pulldown]"],
        State::Z => &["[Pullup]", "[Pulldown]", "clamps"],
    }
}

fn surrogate_curve(name: &str) -> &str {
    match name {
        "pullup" => "[Pullup]",
        "pulldown" => "[Pulldown]",
        "clamp" => "clamps",
        other => other,
    }
}

// Two lists of findings agree when they hold as many per curve, and each
// range of one lies within `slack` of a range of the other at both ends
pub fn same_findings(first: &[ramp::Difference], second: &[ramp::Difference], slack: f64) -> bool {
    let matched = |one: &[ramp::Difference], other: &[ramp::Difference]| {
        one.iter().all(|item| other.iter().any(|candidate| candidate.what == item.what && candidate.pair == item.pair && (candidate.low - item.low).abs() <= slack && (candidate.high - item.high).abs() <= slack))
    };
    first.len() == second.len() && matched(first, second) && matched(second, first)
}

// Table ramps at a coarser step in the named states against today's 2 mV
// ramps: the ramp currents at the table voltages, the two halves'
// comparison, the bracketed departures, and the DC points and rounds per
// curve that each guidance gives, side by side
pub fn compare_ramp_steps(options: &Options, millivolts: f64, states: &[State]) -> Result<()> {
    let sample = millivolts * 1e-3;
    if !(sample > 0.0 && sample <= ramp::MAX_STEP * (1.0 + 1e-9)) {
        return Err(anyhow!("a table ramp's step must be above 0 and at most {} mV, not {millivolts} mV", ramp::MAX_STEP * 1e3));
    }
    if states.is_empty() {
        return Err(anyhow!("name at least one state to ramp at {millivolts} mV"));
    }
    let root = &options.root;
    let prepared = prepare(options)?;
    let runner = Runner::new(root.join("build/runs"), root.join("build/cache"), prepared.kit.root.clone(), options.jobs)?;
    let names: Vec<&str> = states.iter().map(|state| state.name()).collect();
    let mut text = format!(
        "Generated by anvil ramp-step --mv {} --state {}: table ramps at {} mV in state {} against the 2 mV ramps; the other states stay at 2 mV.\nA state is proved at a corner when its table curve at every table voltage of the 2 mV model lies within {} of the iv tolerance of the 2 mV ramp's on both halves, the two halves' comparison and the DC-ramp findings are unchanged, and no bracketed departure is new on a curve that it enters.\n",
        number(millivolts),
        names.join(" --state "),
        number(millivolts),
        names.join(", "),
        STEP_BOUND
    );
    let mut verdicts = Vec::new();
    for unit in &prepared.units {
        let vdd = unit.corner.vdd;
        let io = unit.buffer.is_io();
        let context = unit_context(&prepared, unit, &runner, root, String::new());
        let coarse_context = unit_context(&prepared, unit, &runner, root, "_coarse".to_string());
        let steps = ramp::Steps::default().with(states, sample);
        let outcome = runner.install(|| -> Result<_> {
            let (base, _) = ramp::run_states(&context, &unit.dut, vdd, io, &ramp::Steps::default())?;
            let (coarse, _) = ramp::run_states(&coarse_context, &unit.dut, vdd, io, &steps)?;
            for run in base.iter().chain(&coarse) {
                ramp::check_samples(run).with_context(|| context.label.clone())?;
            }
            let fine_dc = iv::extract(&context, &unit.dut, vdd, io, Some(guides(&base, vdd, io)?), "", &unit.buffer.stage)?;
            let coarse_dc = iv::extract(&coarse_context, &unit.dut, vdd, io, Some(guides(&coarse, vdd, io)?), "", &unit.buffer.stage)?;
            let fine_curves = dc_curves(&fine_dc, io);
            let mut ratios = Vec::new();
            for state in states {
                ratios.push((*state, step_ratio(&context, &base, &coarse, *state, &fine_curves.voltages)?));
            }
            let fine_found = ramp::agreement(&context, &base, &fine_curves)?;
            let coarse_found = ramp::agreement(&coarse_context, &coarse, &dc_curves(&coarse_dc, io))?;
            Ok((base, coarse, fine_dc, coarse_dc, ratios, fine_found, coarse_found))
        })?;
        let (base, coarse, fine_dc, coarse_dc, ratios, fine_found, coarse_found) = outcome;

        text += &format!("\n{} at {}\n", unit.buffer.short, unit.corner.name);
        for (fine, rough) in base.iter().zip(&coarse) {
            text += &format!("  ramp {:<5} largest step {:.4} mV at 2 mV, {:.4} mV at {} mV\n", fine.state.name(), fine.largest_step * 1e3, rough.largest_step * 1e3, number(rough.sample * 1e3));
        }
        text += &format!("  {:<22} {:>16} {:>16}\n", "curve", "2 mV guidance", format!("{} mV guidance", number(millivolts)));
        for (fine, rough) in fine_dc.run.curves.iter().zip(&coarse_dc.run.curves) {
            text += &format!("  {:<22} {:>4} pts {:>2} rd {:>8} pts {:>2} rd   departures {} and {}\n", fine.name, fine.voltages.len(), fine.rounds, rough.voltages.len(), rough.rounds, fine.findings.len(), rough.findings.len());
        }
        let total = |extraction: &Extraction| extraction.state_points.iter().map(|(_, count)| count).sum::<usize>();
        text += &format!("  {:<22} {:>4} ops {:>2} rd {:>8} ops {:>2} rd\n", "all states", total(&fine_dc), fine_dc.run.rounds, total(&coarse_dc), coarse_dc.run.rounds);
        for (name, found) in [("2 mV", &fine_found), (&format!("{} mV", number(millivolts)) as &str, &coarse_found)] {
            text += &format!("  findings with {name} ramps: {}\n", found.len());
            for difference in found.iter() {
                text += &format!("    {}\n", ramp::describe(difference));
            }
        }
        for (state, (ratio, at)) in &ratios {
            let curves = fed_by(*state);
            let fed = |difference: &&ramp::Difference| curves.contains(&difference.what.as_str());
            let fine_fed: Vec<ramp::Difference> = fine_found.iter().filter(fed).cloned().collect();
            let coarse_fed: Vec<ramp::Difference> = coarse_found.iter().filter(fed).cloned().collect();
            let halves_kept = same_findings(&fine_fed, &coarse_fed, 2.0 * sample);
            let new_departures: usize = fine_dc
                .run
                .curves
                .iter()
                .zip(&coarse_dc.run.curves)
                .filter(|(fine, _)| curves.contains(&surrogate_curve(&fine.name)))
                .map(|(fine, rough)| rough.findings.len().saturating_sub(fine.findings.len()))
                .sum();
            let proved = step_proved(*ratio, halves_kept, new_departures);
            text += &format!(
                "  state {:<5} worst {:.4} of the iv tolerance at {:.4} V; findings {}; {} new departures: {}\n",
                state.name(),
                ratio,
                at,
                if halves_kept { "unchanged" } else { "changed" },
                new_departures,
                if proved { "proved" } else { "not proved" }
            );
            verdicts.push((unit.corner.name.clone(), *state, proved));
        }
    }
    text += "\n";
    for state in states {
        let corners: Vec<&(String, State, bool)> = verdicts.iter().filter(|(_, found, _)| found == state).collect();
        let failed: Vec<&str> = corners.iter().filter(|(_, _, proved)| !proved).map(|(corner, _, _)| corner.as_str()).collect();
        text += &format!(
            "state {}: {}\n",
            state.name(),
            if failed.is_empty() { format!("proved at {}", corners.iter().map(|(corner, _, _)| corner.as_str()).collect::<Vec<_>>().join(", ")) } else { format!("not proved at {}", failed.join(", ")) }
        );
    }
    text += &format!("\nngspice time of the processes started here {:.0} s wall and {:.0} s CPU, {} results from the cache\n", runner.ngspice_seconds(), runner.ngspice_cpu_seconds(), runner.cached());
    let folder = root.join("build/report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(report::summary_name(&options.buffers, &options.corners).replace("summary", "ramp_step")), &text)?;
    print!("{text}");
    Ok(())
}

// A coarser table ramp stays within a quarter of the iv tolerance of the 2 mV one
pub const STEP_BOUND: f64 = 0.25;

pub fn run(options: &Options) -> Result<()> {
    let started = Instant::now();
    let root = &options.root;
    let prepared = prepare(options)?;
    let runner = Runner::new(root.join("build/runs"), root.join("build/cache"), prepared.kit.root.clone(), options.jobs)?;
    let contexts = contexts(&prepared, &runner, root);
    let units = &prepared.units;
    let kit = &prepared.kit;

    // Long DC chains first, coldest corner first: every DC point is a fresh
    // operating point, and at -40 C each one takes a gmin ladder.
    let mut chains: Vec<usize> = (0..units.len()).collect();
    chains.sort_by(|a, b| units[*a].corner.temp.total_cmp(&units[*b].corner.temp));
    let mut tasks: Vec<(usize, Task)> = chains.into_iter().map(|index| (index, Task::Dc)).collect();
    for (index, unit) in units.iter().enumerate() {
        tasks.extend(wave_tasks(index, unit));
        tasks.push((index, Task::Thresholds));
        tasks.push((index, Task::Ccomp));
    }

    // par_bridge hands out the tasks in order as workers come free
    let mut outcomes: Vec<(usize, Result<Outcome>)> = runner.install(|| {
        tasks
            .iter()
            .enumerate()
            .par_bridge()
            .map(|(position, (index, task))| {
                // a failure is printed when it happens, so that a long run shows it at once
                let outcome = perform(&units[*index], &contexts[*index], task);
                if let Err(error) = &outcome {
                    eprintln!("[{}] failed: {error:#}", contexts[*index].label);
                }
                (position, outcome)
            })
            .collect()
    });
    outcomes.sort_by_key(|(position, _)| *position);

    // assemble per buffer and corner
    let mut results: Vec<report::Unit> = units
        .iter()
        .map(|unit| report::Unit {
            short: unit.buffer.short.clone(),
            corner: unit.corner.clone(),
            withheld: unit.buffer.withheld.get(&unit.corner.name).cloned(),
            ..Default::default()
        })
        .collect();
    let mut waves: Vec<Waves> = units.iter().map(|_| Waves::default()).collect();
    let mut failures = Vec::new();
    let mut thresholds = vec![None; units.len()];
    for ((index, _), (_, outcome)) in tasks.iter().zip(outcomes) {
        let result = &mut results[*index];
        match outcome {
            Ok(Outcome::Dc(outcome, processes)) => {
                let (extraction, ramps) = *outcome;
                result.processes += extraction.processes + processes;
                result.extraction = Some(extraction);
                result.ramps = Some(ramps);
            }
            Ok(Outcome::Thresholds(found, processes)) => {
                result.processes += processes;
                thresholds[*index] = found;
            }
            Ok(Outcome::Ccomp(ac, behind, charge, processes)) => {
                result.processes += processes;
                result.ccomp = Some(ac);
                result.ccomp_charge = Some(charge);
                result.behind_meters = behind;
            }
            Ok(Outcome::Levels(at_vdd, levels, processes)) => {
                result.processes += processes;
                waves[*index].levels.push((at_vdd, levels));
            }
            Ok(Outcome::Wave(kind, samples, processes)) => {
                result.processes += processes;
                waves[*index].raw.push((kind, samples));
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        return Err(anyhow!("characterisation failed:\n  {}", failures.join("\n  ")));
    }
    for (result, found) in results.iter_mut().zip(thresholds) {
        if let Some(ramps) = result.ramps.as_mut() {
            ramps.thresholds = found;
        }
    }

    // The waveforms of the declared corners that were not chosen, for the
    // common shift: from the cache when another run has simulated them.
    // Their run folders carry this process's number, so that runs side by
    // side never share one.
    let others = &prepared.others;
    let other_contexts: Vec<Context> = others.iter().map(|unit| unit_context(&prepared, unit, &runner, root, format!("_p{}", std::process::id()))).collect();
    let other_tasks: Vec<(usize, Task)> = others.iter().enumerate().flat_map(|(index, unit)| wave_tasks(index, unit)).collect();
    let other_outcomes: Vec<Result<Outcome>> = runner.install(|| other_tasks.par_iter().map(|(index, task)| perform(&others[*index], &other_contexts[*index], task)).collect());
    let mut other_waves: Vec<Waves> = others.iter().map(|_| Waves::default()).collect();
    for ((index, _), outcome) in other_tasks.iter().zip(other_outcomes) {
        match outcome? {
            Outcome::Levels(at_vdd, levels, _) => other_waves[*index].levels.push((at_vdd, levels)),
            Outcome::Wave(kind, samples, _) => other_waves[*index].raw.push((kind, samples)),
            _ => unreachable!("only waveform tasks run for the other corners"),
        }
    }

    // One common shift per buffer, over every declared and withheld corner
    let mut misses = Vec::new();
    let mut written: Vec<Option<vt::Waves>> = units.iter().map(|_| None).collect();
    let mut shorts: Vec<String> = units.iter().filter(|unit| unit.buffer.is_io()).map(|unit| unit.buffer.short.clone()).collect();
    shorts.sort();
    shorts.dedup();
    for short in &shorts {
        let members: Vec<(&Unit, &Waves, Option<usize>)> = units
            .iter()
            .zip(&waves)
            .enumerate()
            .map(|(index, (unit, waves))| (unit, waves, Some(index)))
            .chain(others.iter().zip(&other_waves).map(|(unit, waves)| (unit, waves, None)))
            .filter(|(unit, _, _)| &unit.buffer.short == short)
            .collect();
        let assembled = assemble(&members, &results)?;
        for (index, outcome) in assembled {
            match outcome {
                Ok(waves) => written[index] = Some(waves),
                Err(miss) => {
                    misses.push(format!("{}_{}: {miss:#}", units[index].buffer.short, units[index].corner.name));
                    results[index].vt_miss = Some(format!("{miss:#}"));
                }
            }
        }
    }

    for ((unit, result), waves) in units.iter().zip(&mut results).zip(written) {
        result.vt = waves;
        if let (Some(waves), Some(extraction)) = (&result.vt, &result.extraction) {
            if !extraction.stages.is_empty() {
                let meters: Vec<(String, State)> = iv::stage_curves(&unit.buffer.stage).into_iter().map(|curve| (curve.stage, curve.state)).collect();
                let runs: Vec<&vt::Simulated> = waves.written.iter().map(|wave| &wave.measured.simulated).collect();
                result.stages = stage::build(&extraction.stages, &meters, &result.behind_meters, &runs, unit.corner.vdd, waves.set.t0())
                    .with_context(|| format!("{}_{}: driver stages", unit.buffer.short, unit.corner.name))?;
            }
        }
        report::write(root, result, &prepared.netlist(&unit.buffer.cell).edits)?;
        let written = result.withheld.is_none();
        let path = verify::model_path(root, &unit.buffer.short, &unit.corner.name, written);
        let _ = std::fs::remove_file(verify::model_path(root, &unit.buffer.short, &unit.corner.name, !written));
        if result.vt_miss.is_some() {
            let _ = std::fs::remove_file(&path);
            eprintln!("left out {}: {}", path.display(), result.vt_miss.as_deref().unwrap_or_default());
            continue;
        }
        let spec = file_spec(unit, result, &kit, &prepared.netlist(&unit.buffer.cell).edits)?;
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, ibis::write(&spec)).with_context(|| format!("writing {}", path.display()))?;
        eprintln!("wrote {}", path.display());
    }
    let totals = report::Totals {
        wall_seconds: started.elapsed().as_secs_f64(),
        processes: runner.processes(),
        ngspice_seconds: runner.ngspice_seconds(),
        ngspice_cpu_seconds: runner.ngspice_cpu_seconds(),
        cached: runner.cached(),
    };
    report::write_summary(root, &report::summary_name(&options.buffers, &options.corners), &results, &totals)?;
    if !misses.is_empty() {
        return Err(anyhow!(
            "these models miss the V-t window and are left out of the written models; list each in signoff/pending and take it out of its buffer's corners and [withheld] until it passes:\n  {}",
            misses.join("\n  ")
        ));
    }
    Ok(())
}

// The settled levels with each fixture, then the four waveforms
fn wave_tasks(index: usize, unit: &Unit) -> Vec<(usize, Task)> {
    if !unit.buffer.is_io() {
        return Vec::new();
    }
    let mut tasks: Vec<(usize, Task)> = vt::KINDS.iter().map(|kind| (index, Task::Wave(*kind))).collect();
    tasks.extend([false, true].map(|at_vdd| (index, Task::Levels(at_vdd))));
    tasks
}

// The waveforms of one buffer at every declared corner: one common shift,
// then the window and rows of each. Each chosen corner gets its waveforms, or
// the miss that leaves its model out.
fn assemble(members: &[(&Unit, &Waves, Option<usize>)], results: &[report::Unit]) -> Result<Vec<(usize, Result<vt::Waves>)>> {
    let mut measured: Vec<(Option<usize>, vt::Measured)> = Vec::new();
    let mut half_period = None;
    for (unit, waves, index) in members {
        let frequency = unit.buffer.frequency.as_ref().ok_or_else(|| anyhow!("{} states no highest frequency", unit.buffer.short))?;
        half_period = Some(frequency.half_period());
        for kind in vt::KINDS {
            let level = |at_vdd: bool| waves.levels.iter().find(|(at, _)| *at == at_vdd).map(|(_, levels)| *levels).ok_or_else(|| anyhow!("no settled levels"));
            let (low, high) = level(kind.fixture_at_vdd)?;
            let samples = waves.raw.iter().find(|(found, _)| *found == kind).map(|(_, samples)| samples.clone()).ok_or_else(|| anyhow!("no {} waveform", kind.describe()))?;
            let vt::Samples { times, volts, meters } = samples;
            let (start, end) = if kind.rising() { (low, high) } else { (high, low) };
            let simulated = Simulated { kind, fixture: kind.fixture(unit.corner.vdd), start, end, times, volts, meters };
            measured.push((*index, vt::measure(&unit.corner.name, simulated)?));
        }
    }
    let half_period = half_period.ok_or_else(|| anyhow!("no waveform to assemble"))?;
    let all: Vec<vt::Measured> = measured.iter().map(|(_, wave)| wave.clone()).collect();
    let set = vt::set(&all, half_period)?;
    let mut outcomes = Vec::new();
    for (unit, _, index) in members {
        let Some(index) = *index else { continue };
        let mine: Vec<vt::Measured> = measured.iter().filter(|(at, _)| *at == Some(index)).map(|(_, wave)| wave.clone()).collect();
        outcomes.push((index, written_waves(unit, &results[index], mine, &set, &all)));
    }
    Ok(outcomes)
}

fn written_waves(unit: &Unit, result: &report::Unit, mine: Vec<vt::Measured>, set: &vt::Set, all: &[vt::Measured]) -> Result<vt::Waves> {
    let extraction = result.extraction.as_ref().ok_or_else(|| anyhow!("no I-V extraction"))?;
    let tables = vt::Tables { vdd: unit.corner.vdd, pulldown: &extraction.pulldown, pullup: &extraction.pullup, gnd_clamp: &extraction.gnd_clamp, power_clamp: &extraction.power_clamp };
    let levels = |wave: &vt::Measured| -> Result<(f64, f64)> {
        let simulated = &wave.simulated;
        let from = if simulated.kind.rising() { State::Low } else { State::High };
        Ok((tables.level(from, simulated.fixture)?, tables.level(simulated.kind.to, simulated.fixture)?))
    };

    // every waveform of the corner is judged, so a miss names them all
    let outcomes: Vec<Result<vt::Written>> = mine
        .into_iter()
        .map(|wave| {
            let found = levels(&wave).with_context(|| wave.name())?;
            vt::write_rows(wave, set, found)
        })
        .collect();
    let errors: Vec<String> = outcomes.iter().filter_map(|outcome| outcome.as_ref().err().map(|error| format!("{error:#}"))).collect();
    if !errors.is_empty() {
        return Err(anyhow!("{}", errors.join("; ")));
    }
    let mut written: Vec<vt::Written> = outcomes.into_iter().map(Result::unwrap).collect();
    for wave in &mut written {
        let simulated = &wave.measured.simulated;
        let last = wave.rows.last().expect("a waveform has rows").1;
        wave.end_gap = Some(vt::end_against_tables(&tables, simulated.kind.to, simulated.fixture, last).with_context(|| wave.measured.name())?);
    }
    let edge = |kind: Kind| -> Result<vt::Edge> { vt::edge(&written.iter().find(|wave| wave.measured.simulated.kind == kind).expect("all four kinds are written").measured.simulated) };
    let edges = (edge(vt::KINDS[0])?, edge(vt::KINDS[1])?);
    let ramp = vt::ramp(&edges.0, &edges.1)?;
    let departures = all.iter().map(|wave| (wave.name(), wave.departure - set.t0(), wave.settled.map(|time| time - set.t0()))).collect();
    Ok(vt::Waves { set: *set, written, edges, ramp, departures })
}

fn perform(unit: &Unit, context: &Context, task: &Task) -> Result<Outcome> {
    let vdd = unit.corner.vdd;
    Ok(match task {
        Task::Dc => {
            let (ramps, processes) = slow_ramps(unit, context)?;
            let extraction = iv::extract(context, &unit.dut, vdd, unit.buffer.is_io(), Some(guides(&ramps.runs, vdd, unit.buffer.is_io())?), "", &unit.buffer.stage)?;
            let mut ramps = ramps;
            ramps.differences = ramp::agreement(context, &ramps.runs, &dc_curves(&extraction, unit.buffer.is_io()))?;
            Outcome::Dc(Box::new((extraction, ramps)), processes)
        }
        Task::Thresholds => match unit.buffer.receiver_probe(&unit.corner)? {
            Some(probe) => {
                let (found, simulated) = ramp::run_thresholds(context, &unit.dut, vdd, &probe)?;
                ramp::check_threshold_ramp(&found).with_context(|| context.label.clone())?;
                Outcome::Thresholds(Some(found.thresholds), usize::from(simulated))
            }
            None => Outcome::Thresholds(None, 0),
        },
        Task::Ccomp => {
            let (ac, behind, first) = ccomp::measure(context, &unit.dut, vdd, &unit.buffer.meters())?;
            let (charge, second) = ccomp::measure_charge(context, &unit.dut, vdd)?;
            Outcome::Ccomp(ac, behind, charge, usize::from(first) + usize::from(second))
        }
        Task::Levels(at_vdd) => {
            let fixture = vt::Fixture { resistance: vt::R_LOAD, voltage: if *at_vdd { vdd } else { 0.0 } };
            let (levels, simulated) = vt::levels(context, &unit.dut, fixture, &format!("levels_{}", if *at_vdd { "vdd" } else { "gnd" }))?;
            Outcome::Levels(*at_vdd, levels, usize::from(simulated))
        }
        Task::Wave(kind) => {
            let frequency = unit.buffer.frequency.as_ref().ok_or_else(|| anyhow!("{} states no highest frequency", unit.buffer.short))?;
            let (samples, simulated) = vt::simulate(context, &unit.dut, *kind, vdd, vt::T_IN + frequency.half_period(), &kind.step(), &unit.buffer.meters())?;
            Outcome::Wave(*kind, samples, usize::from(simulated))
        }
    })
}

// One ramp per state, side by side on the runner's workers
fn slow_ramps(unit: &Unit, context: &Context) -> Result<(Ramps, usize)> {
    let (runs, processes) = ramp::run_states(context, &unit.dut, unit.corner.vdd, unit.buffer.is_io(), &unit.buffer.ramp_steps())?;
    for run in &runs {
        ramp::check_samples(run).with_context(|| context.label.clone())?;
    }
    Ok((Ramps { runs, thresholds: None, differences: Vec::new() }, processes))
}

// The ramp's curve of each table curve, on the upward half
pub fn guides(runs: &[Ramp], vdd: f64, io: bool) -> Result<Vec<crate::surrogate::Guide>> {
    let half = |state: State| runs.iter().find(|run| run.state == state).map(|run| &run.up).ok_or_else(|| anyhow!("there is no {} ramp", state.name()));
    let z = half(State::Z)?;
    let clamp = ramp::guide(z, None, -vdd, 2.0 * vdd)?;
    if !io {
        return Ok(vec![clamp]);
    }
    Ok(vec![ramp::guide(half(State::Low)?, Some(z), -vdd, 2.0 * vdd)?, ramp::guide(half(State::High)?, Some(z), -vdd, 2.0 * vdd)?, clamp])
}

// The written tables' DC values on the pad axis, at their rows
pub fn dc_curves(extraction: &Extraction, io: bool) -> ramp::Curves {
    let rows = |table: &[crate::ibis::IvRow]| table.to_vec();
    pad_axis_curves(&rows(&extraction.pulldown), &rows(&extraction.pullup), &rows(&extraction.gnd_clamp), &rows(&extraction.power_clamp), io)
}

// Tables on one grid: [Pullup] and [POWER Clamp] run the other way, VDD-relative
pub fn pad_axis_curves(pulldown: &[crate::ibis::IvRow], pullup: &[crate::ibis::IvRow], gnd: &[crate::ibis::IvRow], power: &[crate::ibis::IvRow], io: bool) -> ramp::Curves {
    let voltages = gnd.iter().map(|row| row.voltage).collect();
    let clamp = gnd.iter().zip(power.iter().rev()).map(|(gnd, power)| gnd.typ + power.typ).collect();
    let pullup = io.then(|| pullup.iter().rev().map(|row| row.typ).collect::<Vec<f64>>());
    let pulldown = io.then(|| pulldown.iter().map(|row| row.typ).collect::<Vec<f64>>());
    ramp::Curves { voltages, pulldown, pullup, clamp }
}

fn file_spec(unit: &Unit, result: &report::Unit, kit: &Kit, edits: &[String]) -> Result<FileSpec> {
    let extraction = result.extraction.as_ref().ok_or_else(|| anyhow!("no I-V extraction"))?;
    let ramps = result.ramps.as_ref().ok_or_else(|| anyhow!("no slow ramps"))?;
    let ccomp = result.ccomp.ok_or_else(|| anyhow!("no C_comp"))?;
    let capacitive = ramp::guard(ccomp, ramps.slope()).with_context(|| format!("{}_{}", unit.buffer.short, unit.corner.name))?;
    let corner = &unit.corner;
    let ramp = result.vt.as_ref().map(|waves| waves.ramp);
    let mut notes = vec![
        format!("Generated by anvil characterize from {}, with {}.", unit.buffer.cell, crate::spice::ngspice_version()?),
        format!("Corner {}: process {}, VDDIO {} V, VCCD {} V, {} C, kit {}.", corner.name, corner.process, corner.vdd, corner.vccd, corner.temp, kit.name),
        "The model is of the die alone, because the kit defines no package.".to_string(),
    ];
    notes.extend(description_notes(&unit.buffer, edits));
    notes.extend([
        "I-V rows marked sim were simulated at that voltage; pred rows come from".to_string(),
        "the surrogate and are proved against fresh ngspice points by the iv bench.".to_string(),
        format!("The clamp current is split at V(pad) = {:.4} V.", extraction.split),
    ]);
    notes.push(dc_note(&unit.buffer));
    match ramps.thresholds {
        Some(thresholds) => {
            let pin = unit.buffer.receiver.as_ref().map_or("the receiver", |receiver| receiver.pin.as_str());
            notes.push(format!("Vinl and Vinh are where {pin} crosses half its supply on the downward and upward halves of a ramp of the pad from ground to VDD and back, 1 ms each way in high impedance, sampled every {} mV; the hysteresis is {:.4} V.", number(ramp::THRESHOLD_STEP * 1e3), thresholds.vinh - thresholds.vinl));
        }
        None => notes.push("Vinl and Vinh are not measured, because the buffer description names no receiver, so the IBIS defaults apply.".to_string()),
    }
    notes.push(format!("The ramp's capacitive current, C_comp times its dV/dt, is {capacitive:.4} uA."));
    notes.push(format!("DC and ramp compared at every row, and the two ramp halves at every sample: {} findings.", ramps.differences.len()));
    for difference in &ramps.differences {
        notes.push(format!("Finding: {}", ramp::describe(difference)));
    }
    let departures: Vec<crate::surrogate::Finding> = extraction.run.curves.iter().flat_map(|curve| merged(&curve.findings)).filter(|finding| finding.kind != Departure::Step).collect();
    if !departures.is_empty() {
        notes.push("Where the ramp departs from the DC curve by more than a quarter of the tolerance between DC points that bracket it, the departure is recorded and no longer refined:".to_string());
    }
    for departure in &departures {
        notes.push(format!(
            "Departure: {} for V(pad) from {:.4} V to {:.4} V: DC {:.4e} A, ramp {:.4e} A at {:.4} V",
            departure.curve, departure.lo, departure.hi, departure.dc, departure.ramp, departure.voltage
        ));
    }
    notes.extend(step_notes(&extraction.run.curves)?);
    if let Some(waves) = &result.vt {
        notes.extend(vt_notes(unit, waves));
    }
    if !result.stages.is_empty() {
        notes.extend(stage_notes(unit, result, extraction)?);
    }
    if unit.buffer.is_io() {
        let tables = vt::Tables { vdd: corner.vdd, pulldown: &extraction.pulldown, pullup: &extraction.pullup, gnd_clamp: &extraction.gnd_clamp, power_clamp: &extraction.power_clamp };
        notes.extend(loadline_notes(&tables)?);
    }
    Ok(FileSpec {
        file_name: format!("{}_{}.ibs", unit.buffer.short, corner.name),
        file_rev: "0.1".to_string(),
        source: format!("ngspice transistor-level simulation of {} (sky130_fd_io)", unit.buffer.cell),
        notes,
        component: unit.buffer.cell.clone(),
        manufacturer: "SkyWater SKY130 open PDK".to_string(),
        pin_name: unit.buffer.pad.clone(),
        signal_name: unit.buffer.pad.clone(),
        model: ModelSpec {
            name: format!("{}_{}", unit.buffer.short, corner.name),
            model_type: if unit.buffer.is_io() { ModelType::Io } else { ModelType::Input },
            polarity_non_inverting: true,
            enable_active_low: true,
            c_comp: ccomp,
            voltage_range: corner.vdd,
            temperature: corner.temp,
            vinl: ramps.thresholds.map(|thresholds| thresholds.vinl),
            vinh: ramps.thresholds.map(|thresholds| thresholds.vinh),
            pulldown: extraction.pulldown.clone(),
            pullup: extraction.pullup.clone(),
            gnd_clamp: extraction.gnd_clamp.clone(),
            power_clamp: extraction.power_clamp.clone(),
            ramp,
            waveforms: result.vt.as_ref().map_or_else(Vec::new, |waves| waves.written.iter().map(|wave| vt::waveform(&wave.measured.simulated, &wave.rows)).collect()),
            schedule: result.stages.iter().map(|stage| ScheduleRow { model: stage::model_name(&format!("{}_{}", unit.buffer.short, corner.name), &stage.tables.name), rise_on: Some(0.0), rise_off: None, fall_on: Some(0.0), fall_off: None }).collect(),
        },
        scheduled: result.stages.iter().map(|stage| stage_spec(unit, stage)).collect(),
    })
}

// A scheduled model: the stage's own tables, [Ramp] and waveforms. C_comp and
// the clamps stay with the top-level model, so the stage has none.
fn stage_spec(unit: &Unit, stage: &stage::StageModel) -> ModelSpec {
    ModelSpec {
        name: stage::model_name(&format!("{}_{}", unit.buffer.short, unit.corner.name), &stage.tables.name),
        model_type: ModelType::ThreeState,
        polarity_non_inverting: true,
        enable_active_low: true,
        c_comp: 0.0,
        voltage_range: unit.corner.vdd,
        temperature: unit.corner.temp,
        vinl: None,
        vinh: None,
        pulldown: stage.tables.pulldown.clone(),
        pullup: stage.tables.pullup.clone(),
        gnd_clamp: Vec::new(),
        power_clamp: Vec::new(),
        ramp: Some(stage.ramp),
        waveforms: stage.waveforms.clone(),
        schedule: Vec::new(),
    }
}

// The load lines of the tables, for [Notes]
fn loadline_notes(tables: &vt::Tables) -> Result<Vec<String>> {
    let mut cases = Vec::new();
    let mut findings = Vec::new();
    for case in loadline::CASES {
        let (solution, words) = loadline::tables_alone(tables, case)?;
        cases.push(format!("{}: {words}", case.describe()));
        if solution.multiple() {
            findings.push(format!("Finding: {} has more than one operating point on these tables: {words}.", case.describe()));
        }
        for tangent in &solution.tangents {
            findings.push(format!(
                "Finding: {}: the tables come within {:.4} mA of the load line at {:.4} V without crossing it (iv tolerance {:.4} mA).",
                case.describe(),
                tangent.gap.abs() * 1e3,
                tangent.at,
                tangent.tolerance * 1e3
            ));
        }
    }
    let mut notes = vec![format!("Load lines against 50 ohm, solved on these tables segment by segment, with the clamps: {}.", cases.join("; "))];
    if findings.is_empty() {
        notes.push("No case has more than one operating point, and no row comes within the iv tolerance of its load line without crossing it. The load-line bench checks each point against the pad's own operating point.".to_string());
    }
    notes.extend(findings);
    Ok(notes)
}

// What the top-level model serves, and what it gives played back alone
fn top_level_note(buffer: &Buffer) -> String {
    let alone = buffer.top_level_alone.as_deref().unwrap_or("played back alone they are not judged against the playback bound");
    format!(
        "Every delay of the schedule is 0, because each stage's waveforms run on the common time axis. C_comp and the clamps belong to this model alone; its own [Pullup], [Pulldown] and waveforms serve a simulator that does not read [Driver Schedule], but {alone}."
    )
}

// The staged driver, for [Notes]
fn stage_notes(unit: &Unit, result: &report::Unit, extraction: &iv::Extraction) -> Result<Vec<String>> {
    let list: Vec<String> = unit.buffer.stage.iter().map(|stage| format!("{} ({})", stage.name, stage.reason)).collect();
    let mut notes = vec![
        format!(
            "Driver stages: the driver is written as a [Driver Schedule] of {} scheduled models, one for each stage of output devices whose gates one pre-driver net drives: {}.",
            result.stages.len(),
            list.join("; ")
        ),
        "Each stage's I-V tables are its share of this model's [Pulldown] and [Pullup], row by row, in proportion to its meter's current (driven less high impedance) from the same DC points, so that the stages add up to this model's tables. Where the meters together carry less than 0.2 mA, each stage keeps its own meter's current. Its switching coefficients are its meter's current in the four waveform runs, less what the capacitance behind the meter draws, against its table at the pad's voltage, fitted over both fixtures of each edge. Its V-t tables are the waveforms that the stage alone, without C_comp or clamps, gives into each fixture with those coefficients, so that solving the two fixtures gives them back.".to_string(),
        top_level_note(&unit.buffer),
    ];
    let tables: Vec<iv::StageTables> = result.stages.iter().map(|stage| stage.tables.clone()).collect();
    for sum in report::stage_sums(&extraction.pulldown, &extraction.pullup, &extraction.meters, &tables)? {
        notes.push(format!(
            "The meters together read {:.3} of the iv tolerance off {} at worst (at {:.4} V on its axis), and the stages' tables add up to it within {:.3}.",
            sum.meters.0, sum.keyword, sum.meters.1, sum.stages.0
        ));
    }
    Ok(notes)
}

// The mode and the netlist edits of the buffer's cell
fn description_notes(buffer: &Buffer, edits: &[String]) -> Vec<String> {
    let mut notes = vec![format!("Mode: {}.", buffer.source)];
    notes.extend(edits.iter().map(|edit| format!("Netlist edit: {edit}.")));
    notes
}

fn dc_note(buffer: &Buffer) -> String {
    let guide = "The upward and downward halves of a slow ramp (1 ms each way) look for two stable states, and guide the DC points.";
    match &buffer.dc {
        None => format!("Each DC point is an independent operating point, simulated once. {guide}"),
        Some(dc) => {
            let bound = if dc.above_vdd == 1.0 { "VDD".to_string() } else { format!("{} VDD", number(dc.above_vdd)) };
            format!(
                "Each DC point up to {bound} is an independent operating point, simulated once. Each point above {bound} is solved alone from rest by ngspice's transient operating point, in an ngspice process of its own, so that its current depends on its voltage alone. The description asks for it because {}. {guide}",
                dc.reason
            )
        }
    }
}

// The stated frequency's basis and the edges' integration
fn edge_notes(buffer: &Buffer) -> Vec<String> {
    let mut notes = Vec::new();
    if let Some(frequency) = &buffer.frequency {
        notes.push(format!("The highest stated frequency is the project's own, because the kit states none: {}.", frequency.reason));
    }
    let method = match buffer.integration() {
        Integration::Trap => "trap",
        Integration::Gear => "gear",
    };
    let settings = format!("The edges are integrated by {method} with trtol = {} and a {} ps step limit", number(buffer.trtol()), number(vt::STEP * 1e12));
    notes.push(match &buffer.transient {
        None => format!("{settings}."),
        Some(transient) => format!("{settings}, because {}.", transient.reason),
    });
    notes
}

// The V-t tables' shift, window and findings, for [Notes]
fn vt_notes(unit: &Unit, waves: &vt::Waves) -> Vec<String> {
    let set = &waves.set;
    let frequency = unit.buffer.frequency.as_ref().map_or(0.0, |frequency| frequency.highest);
    let corners = unit.buffer.characterised().into_iter().map(|(name, _)| name).collect::<Vec<_>>().join(", ");
    let mut notes = vec![
        format!(
            "V-t tables: the pad into 50 ohm to GND and to VDD, without package or fixture capacitance, the data pin switched by a 10 ps edge. All V-t tables of {} ({corners}) are shifted by one common D = {:.4} ns: t = 0 lies D after the start of the data pin's edge, where the earliest of them leaves its initial value by {} % of its swing, so none departs by 1 % before t = 0.",
            unit.buffer.short,
            set.shift * 1e9,
            vt::ROW_TOLERANCE * 100.0
        ),
        format!(
            "Each table runs {:.3} ns, within half the period of the highest stated frequency, {:.3} MHz ({:.3} ns), and each waveform settles to {} % of its swing from the DC level with its fixture inside it. Rows keep linear interpolation within {} % of the swing.",
            set.window * 1e9,
            frequency * 1e-6,
            set.half_period * 1e9,
            vt::SETTLED * 100.0,
            vt::ROW_TOLERANCE * 100.0
        ),
        "Each waveform is moved onto the levels that the written I-V tables give with its fixture: its DC levels before and after the edge go onto the tables' levels, and every sample moves with them in proportion along the swing, so that the switching coefficients start at 0 and 1.".to_string(),
    ];
    notes.extend(edge_notes(&unit.buffer));
    for wave in &waves.written {
        let kind = wave.measured.simulated.kind.describe();
        let settled = wave.settled(set).map_or("never".to_string(), |time| format!("{:.3} ns", time * 1e9));
        let (before, after) = wave.moved();
        let mut line = format!(
            "V-t {kind}: first departure by 1 % at {:.4} ns, settled at {settled}, {} rows, levels moved by {:+.1} and {:+.1} mV",
            wave.departure(set) * 1e9,
            wave.rows.len(),
            before * 1e3,
            after * 1e3
        );
        if let Some((gap, _)) = wave.end_gap {
            line += &format!("; its last value is {:+.1} mV from the level of the written I-V tables", gap * 1e3);
        }
        notes.push(line + ".");
        if let Some(tail) = wave.measured.tail {
            notes.push(format!(
                "Finding: {kind} creeps to its DC level in a slow tail: {:.1} % of the swing is left {:.0} ns after the data edge, with a time constant of {:.1} ns.",
                tail.left * 100.0,
                vt::TAIL_FROM * 1e9,
                tail.tau * 1e9
            ));
        }
    }
    for (edge, kind) in [(&waves.edges.0, vt::KINDS[0]), (&waves.edges.1, vt::KINDS[1])] {
        let tail = waves.written.iter().find(|wave| wave.measured.simulated.kind == kind).and_then(|wave| wave.measured.tail);
        if let Some(share) = tail.map(|tail| vt::tail_at(&tail, edge.t80)) {
            if share >= 0.2 {
                notes.push(format!(
                    "Ramp from {}: the 80 % point, {:.3} ns after the data edge, falls in the tail (the fitted tail holds {:.1} % of the swing there), so dV/dt is slower than the fast part of the edge.",
                    kind.describe(),
                    (edge.t80 - vt::T_IN) * 1e9,
                    share * 100.0
                ));
            }
        }
    }
    notes
}

// Each DC step with both of its currents. An I-V table holds no hysteresis,
// so the table follows the lower point's branch up to it and the upper
// point's branch from it, and the iv bench judges the interval between them
// like any other.
pub fn step_notes(curves: &[crate::surrogate::GuidedCurve]) -> Result<Vec<String>> {
    let mut notes = Vec::new();
    for curve in curves {
        for step in curve.findings.iter().filter(|finding| finding.kind == Departure::Step) {
            let at = |voltage: f64| -> Result<f64> {
                let index = curve.voltages.iter().position(|&point| (point - voltage).abs() < 1e-9).ok_or_else(|| anyhow!("{}: the step at {voltage} V is no DC point of the curve", curve.name))?;
                Ok(curve.values[index])
            };
            notes.push(format!(
                "Step: {} between two DC points solved {:.1} mV apart, {:.4e} A at {:.4} V and {:.4e} A at {:.4} V (ramp {:.4e} A at {:.4} V); the table follows each point's branch to its side of the step.",
                curve.name,
                (step.hi - step.lo) * 1e3,
                at(step.lo)?,
                step.lo,
                at(step.hi)?,
                step.hi,
                step.ramp,
                step.voltage
            ));
        }
    }
    Ok(notes)
}

// Neighbouring departures of one kind are one range, with the largest of them
pub fn merged(findings: &[crate::surrogate::Finding]) -> Vec<crate::surrogate::Finding> {
    let mut ranges: Vec<crate::surrogate::Finding> = Vec::new();
    for finding in findings {
        match ranges.last_mut() {
            Some(last) if last.kind == finding.kind && last.curve == finding.curve && (finding.lo - last.hi).abs() < 1e-9 => {
                let size = |item: &crate::surrogate::Finding| (item.ramp - item.dc).abs();
                if size(finding) > size(last) {
                    (last.voltage, last.dc, last.ramp) = (finding.voltage, finding.dc, finding.ramp);
                }
                last.hi = finding.hi;
            }
            _ => ranges.push(finding.clone()),
        }
    }
    ranges
}

pub fn project_root() -> Result<PathBuf> {
    let here = std::env::current_dir()?;
    if here.join(kit::LIMITS_FILE).is_file() && here.join("buffers").is_dir() {
        return Ok(here);
    }
    Err(anyhow!("run anvil from the project's root (no {} here)", Path::new(kit::LIMITS_FILE).display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    // gpiov2's sentence is the one its committed sample carries; ovtv2, never
    // played back alone, is given no figure
    #[test]
    fn top_level_note_follows_each_description() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let flat = |text: &str| text.split_whitespace().collect::<Vec<_>>().join(" ");
        let gpiov2 = Buffer::load(&root.join("buffers/gpiov2.toml")).unwrap();
        let sample = std::fs::read_to_string(root.join("samples/gpiov2_typ.ibs")).unwrap();
        assert!(flat(&sample).contains(&flat(&top_level_note(&gpiov2))));
        assert!(top_level_note(&gpiov2).contains("6.47 times the bound at max"));
        let ovtv2 = Buffer::load(&root.join("buffers/ovtv2.toml")).unwrap();
        assert!(!ovtv2.stage.is_empty());
        let note = top_level_note(&ovtv2);
        assert!(note.ends_with("but played back alone they are not judged against the playback bound.") && !note.contains("6.47"), "{note}");
    }

    // 12 mA less 2 mA of clamp current: the tolerance is 0.5 mA, a quarter 0.125 mA
    #[test]
    fn step_ratio_by_hand_and_its_worst_in_both_orders() {
        let voltages = [-1.0, 0.5, 2.0];
        let fine = [12e-3, 12e-3, 12e-3];
        let z = [2e-3; 3];
        let (ratio, at) = worst_step_ratio(&voltages, &fine, &[12e-3, 12.125e-3, 11.96e-3], &z).unwrap();
        assert!((ratio - 0.25).abs() < 1e-9 && at == 0.5, "{ratio} at {at}");
        let (ratio, at) = worst_step_ratio(&voltages, &fine, &[11.96e-3, 12.125e-3, 12e-3], &z).unwrap();
        assert!((ratio - 0.25).abs() < 1e-9 && at == 0.5, "{ratio} at {at}");
        let (doubled, _) = worst_step_ratio(&voltages, &fine, &[22e-3, 12e-3, 12e-3], &z).unwrap();
        assert!((doubled - 20.0).abs() < 1e-9, "the curve doubled: {doubled}");
        assert!(worst_step_ratio(&voltages, &fine, &[12e-3, 12e-3], &z).is_err());
        assert!(worst_step_ratio(&[], &[], &[], &[]).is_err());
        assert!(worst_step_ratio(&voltages, &fine, &[12e-3, f64::NAN, 12e-3], &z).is_err());
    }

    #[test]
    fn step_proved_just_past_each_limit() {
        assert!(step_proved(0.25, true, 0));
        assert!(!step_proved(0.2501, true, 0));
        assert!(!step_proved(0.1, false, 0));
        assert!(!step_proved(0.1, true, 1));
    }

    fn finding(what: &str, pair: ramp::Pair, low: f64, high: f64) -> ramp::Difference {
        ramp::Difference { what: what.into(), pair, low, high, first: 0.0, second: 1e-3 }
    }

    #[test]
    fn findings_kept_within_the_slack_in_both_orders() {
        let fine = [finding("clamps", ramp::Pair::UpDown, 2.010, 2.020)];
        let near = [finding("clamps", ramp::Pair::UpDown, 2.029, 2.001)];
        let far = [finding("clamps", ramp::Pair::UpDown, 2.0301, 2.020)];
        assert!(same_findings(&fine, &near, 0.02) && same_findings(&near, &fine, 0.02));
        assert!(!same_findings(&fine, &far, 0.02) && !same_findings(&far, &fine, 0.02));
        assert!(!same_findings(&fine, &[finding("[Pullup]", ramp::Pair::UpDown, 2.010, 2.020)], 0.02), "another curve");
        assert!(!same_findings(&fine, &[finding("clamps", ramp::Pair::DcRamp, 2.010, 2.020)], 0.02), "another pair");
        assert!(!same_findings(&fine, &[], 0.02) && !same_findings(&[], &fine, 0.02));
        assert!(same_findings(&[], &[], 0.02));
    }

    #[test]
    fn steps_of_the_named_states() {
        let steps = ramp::Steps::default().with(&[State::High, State::Low], 10e-3);
        assert_eq!((steps.of(State::High), steps.of(State::Low), steps.of(State::Z)), (10e-3, 10e-3, 2e-3));
        assert_eq!(fed_by(State::Z).len(), 3);
        assert_eq!(surrogate_curve("clamp"), "clamps");
    }

    fn buffer(extra: &str) -> Buffer {
        let text = format!("{}{extra}", include_str!("../tests/cases/buffer/small.toml"));
        let buffer: Buffer = toml::from_str(&text).unwrap();
        buffer.check_rules().unwrap();
        buffer
    }

    // [Notes] carry the mode, every edit, the frequency's basis and the methods with their reasons
    #[test]
    fn notes_give_the_description_and_its_methods() {
        let plain = buffer("");
        let notes = description_notes(&plain, &["cell/XI1: w 5.4 -> 17.5 (no bin)".to_string(), "meter cell/Vm: PAD on 2".to_string()]);
        assert_eq!(notes, ["Mode: the kit's behavioural Verilog model.", "Netlist edit: cell/XI1: w 5.4 -> 17.5 (no bin).", "Netlist edit: meter cell/Vm: PAD on 2."]);
        assert!(dc_note(&plain).starts_with("Each DC point is an independent operating point, simulated once. The upward"));
        let edges = edge_notes(&plain);
        assert_eq!(edges.last().unwrap(), "The edges are integrated by trap with trtol = 1 and a 100 ps step limit.");
        assert!(edges[0].starts_with("The highest stated frequency is the project's own, because the kit states none: "), "{}", edges[0]);
        assert!(edges[0].ends_with(&format!("{}.", plain.frequency.as_ref().unwrap().reason)));

        let asked = buffer("\n[dc]\noperating_point = \"transient\"\nabove_vdd = 1.0\nreason = \"the pad has two states\"\n[transient]\ntrtol = 7\nreason = \"trtol = 1 stops at the edge\"\n");
        assert!(dc_note(&asked).starts_with("Each DC point up to VDD is an independent operating point, simulated once. Each point above VDD is solved alone from rest"), "{}", dc_note(&asked));
        assert!(dc_note(&asked).contains("depends on its voltage alone. The description asks for it because the pad has two states. The upward"));
        let lower = buffer("\n[dc]\noperating_point = \"transient\"\nabove_vdd = 0.5\nreason = \"the pad has two states\"\n");
        assert!(dc_note(&lower).contains("Each point above 0.5 VDD is solved alone"), "{}", dc_note(&lower));
        assert_eq!(edge_notes(&asked).last().unwrap(), "The edges are integrated by trap with trtol = 7 and a 100 ps step limit, because trtol = 1 stops at the edge.");
        let gear = buffer("\n[transient]\nintegration = \"gear\"\nreason = \"trap stops at the edge\"\n");
        assert_eq!(edge_notes(&gear).last().unwrap(), "The edges are integrated by gear with trtol = 1 and a 100 ps step limit, because trap stops at the edge.");
    }

    fn departure(lo: f64, hi: f64, ramp: f64) -> crate::surrogate::Finding {
        crate::surrogate::Finding { curve: "clamp".into(), lo, hi, voltage: lo, dc: 0.0, ramp, kind: crate::surrogate::Departure::Wide }
    }

    // Touching ranges merge and keep their largest departure, in both orders
    #[test]
    fn departures_merge_when_they_touch() {
        let forward = merged(&[departure(0.0, 0.1, 1e-3), departure(0.1, 0.2, 3e-3), departure(0.3, 0.4, 2e-3)]);
        assert_eq!(forward.len(), 2);
        assert_eq!((forward[0].lo, forward[0].hi, forward[0].ramp), (0.0, 0.2, 3e-3));
        let backward = merged(&[departure(0.0, 0.1, 3e-3), departure(0.1, 0.2, 1e-3)]);
        assert_eq!((backward[0].hi, backward[0].ramp), (0.2, 3e-3));
        let mut other = departure(0.1, 0.2, 1e-3);
        other.kind = crate::surrogate::Departure::Bracketed;
        assert_eq!(merged(&[departure(0.0, 0.1, 3e-3), other]).len(), 2);
    }

    fn row(voltage: f64, typ: f64) -> crate::ibis::IvRow {
        crate::ibis::IvRow { voltage, typ, min: None, max: None, simulated: true }
    }

    // VDD = 3 V, rows at 0, 1 and 3 V on the pad: the VDD-relative tables
    // are read backwards, so each pad voltage gets its own row
    #[test]
    fn pad_axis_reverses_the_supply_tables() {
        let pulldown = [row(0.0, 0.0), row(1.0, 10e-3), row(3.0, 20e-3)];
        let pullup = [row(0.0, 0.0), row(2.0, -15e-3), row(3.0, -30e-3)];
        let gnd = [row(0.0, -1e-3), row(1.0, 0.0), row(3.0, 0.0)];
        let power = [row(0.0, 5e-3), row(2.0, 0.0), row(3.0, 0.0)];
        let curves = pad_axis_curves(&pulldown, &pullup, &gnd, &power, true);
        assert_eq!(curves.voltages, [0.0, 1.0, 3.0]);
        assert_eq!(curves.pullup.unwrap(), [-30e-3, -15e-3, 0.0]);
        assert_eq!(curves.pulldown.unwrap(), [0.0, 10e-3, 20e-3]);
        assert_eq!(curves.clamp, [-1e-3, 0.0, 5e-3]);
        assert!(pad_axis_curves(&pulldown, &pullup, &gnd, &power, false).pullup.is_none());
    }

    fn buffers() -> Vec<Buffer> {
        let small: Buffer = toml::from_str(include_str!("../tests/cases/buffer/small.toml")).unwrap();
        let mut other = small.clone();
        other.short = "other".into();
        other.corners = vec!["typ".into(), "min".into()];
        vec![small, other]
    }

    fn corners() -> Vec<Corner> {
        ["typ", "min", "max"].iter().map(|name| Corner { name: name.to_string(), ..Default::default() }).collect()
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn chosen(asked_buffers: &[&str], asked_corners: &[&str]) -> Result<Vec<(String, String)>> {
        let pairs = select(&buffers(), &corners(), &names(asked_buffers), &names(asked_corners), None)?;
        Ok(pairs.into_iter().map(|(buffer, corner)| (buffer.short, corner.name)).collect())
    }

    #[test]
    fn empty_selection_takes_every_declared_model() {
        let pairs = chosen(&[], &[]).unwrap();
        assert_eq!(pairs, [("top".into(), "typ".into()), ("other".into(), "typ".into()), ("other".into(), "min".into())]);
    }

    #[test]
    fn selection_narrows() {
        assert_eq!(chosen(&["other"], &["min"]).unwrap(), [("other".to_string(), "min".to_string())]);
        assert_eq!(chosen(&[], &["min"]).unwrap(), [("other".to_string(), "min".to_string())]);
    }

    #[test]
    fn unknown_buffer_is_named() {
        let error = chosen(&["top", "nobuf"], &[]).unwrap_err().to_string();
        assert!(error.contains("unknown buffer nobuf"), "{error}");
        assert!(error.contains("top, other"), "{error}");
    }

    #[test]
    fn unknown_corner_is_named() {
        let error = chosen(&[], &["typ", "nocorner"]).unwrap_err().to_string();
        assert!(error.contains("unknown corner nocorner"), "{error}");
    }

    // Finding: --buffer ovtv2 stopped on gpiov2's meters
    #[test]
    fn every_described_cell_is_prepared() {
        let mut buffers = buffers();
        buffers[1].cell = "other_cell".into();
        buffers[1].corners.clear();
        assert_eq!(Buffer::cells(&buffers), [buffers[0].cell.clone(), "other_cell".to_string()]);
    }

    #[test]
    fn selection_of_nothing_names_what_was_asked() {
        let error = chosen(&["top"], &["max"]).unwrap_err().to_string();
        assert!(error.contains("--buffer top --corner max"), "{error}");
        assert!(error.contains("top at typ"), "{error}");
    }
}
