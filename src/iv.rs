// ------------------------------------------------------------------
// iv.rs: DC extraction of the I-V tables
// ------------------------------------------------------------------

use anyhow::{bail, Context as _, Result};
use std::collections::BTreeMap;

use crate::buffer::{OperatingPoint, Stage, State};
use crate::cache::Measures;
use crate::deck::{pwl_pairs, Context};
use crate::dut::Dut;
use crate::ibis::IvRow;
use crate::surrogate::{self, Budget, CurveSpec, GuidedCurve, GuidedRun, Guide, Pchip};

pub const MAX_ROWS: usize = 100;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Up,
    Down,
}

impl Direction {
    fn word(self) -> &'static str {
        match self {
            Direction::Up => "up",
            Direction::Down => "down",
        }
    }
}

// Currents into the pad, per state and direction, at the swept voltages
#[derive(Debug, Clone, Default)]
pub struct Sweep {
    pub voltages: Vec<f64>,
    pub currents: BTreeMap<(State, &'static str), Vec<f64>>,
}

impl Sweep {
    pub fn get(&self, state: State, direction: Direction) -> Result<&Vec<f64>> {
        self.currents
            .get(&(state, direction.word()))
            .ok_or_else(|| anyhow::anyhow!("the sweep has no {} {} currents", state.name(), direction.word()))
    }
}

pub fn measure_name(state: State, direction: Direction, index: usize) -> String {
    format!("{}_{}_{index}", state.name(), direction.word())
}

// Under ngspice's HSPICE compatibility every DC point is solved from its
// own operating point, so a downward sweep repeats the upward one point for
// point. The characteriser and the iv bench therefore sweep once.
pub const DC_SWEEP: [Direction; 1] = [Direction::Up];

// Control lines: every state, each swept through `count` indexed points.
pub fn sweep_lines(dut: &Dut, count: usize, states: &[State], directions: &[Direction]) -> Result<(String, Vec<String>)> {
    if count == 0 || states.is_empty() || directions.is_empty() {
        bail!("a DC sweep needs points, states and directions");
    }
    let last = count.max(2) - 1;
    let mut sweeps = String::new();
    let mut expect = Vec::new();
    for &state in states {
        sweeps += &format!("* state {}\n", state.name());
        sweeps += &dut.alter_lines(state);
        for &direction in directions {
            sweeps += &match direction {
                Direction::Up => format!("dc vidx 0 {last} 1\n"),
                Direction::Down => format!("dc vidx {last} 0 -1\n"),
            };
            for index in 0..count {
                let name = measure_name(state, direction, index);
                sweeps += &format!("meas dc {name} find i(vmeas) at={index}\n");
                expect.push(name);
            }
        }
    }
    Ok((sweeps, expect))
}

// One ngspice process: every state, each swept through exactly these points.
pub fn dc_deck(context: &Context, dut: &Dut, title: &str, voltages: &[f64], states: &[State], directions: &[Direction]) -> Result<(String, Vec<String>)> {
    if let Some(voltage) = voltages.iter().find(|&&voltage| dut.alone(voltage)) {
        bail!("a sweep is solved by Newton, and {voltage} V lies where each point is solved alone");
    }
    let (sweeps, expect) = sweep_lines(dut, voltages.len(), states, directions)?;
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(states[0]));
    values.insert("points", pwl_pairs(voltages));
    values.insert("dut", dut.instance.clone());
    values.insert("sweeps", sweeps);
    Ok((context.render("iv_dc.sp", title, values)?, expect))
}

pub fn run_sweep(context: &Context, dut: &Dut, step: &str, voltages: &[f64], states: &[State], directions: &[Direction]) -> Result<(Sweep, bool)> {
    let (deck, expect) = dc_deck(context, dut, &format!("DC sweep {step}"), voltages, states, directions)?;
    let job = crate::spice::Job { label: context.job_label(step), deck, expect };
    let (measures, simulated) = context.runner.run_counted(&job)?;
    let mut sweep = Sweep { voltages: voltages.to_vec(), currents: BTreeMap::new() };
    for &state in states {
        for &direction in directions {
            let values = (0..voltages.len()).map(|index| measures[&measure_name(state, direction, index)]).collect();
            sweep.currents.insert((state, direction.word()), values);
        }
    }
    Ok((sweep, simulated))
}

// The points of one state in a DC run, and the meters read at each of them
#[derive(Debug, Clone, PartialEq)]
pub struct List {
    pub state: State,
    pub voltages: Vec<f64>,
    pub meters: Vec<String>,
}

// Currents into the pad and through each meter, at a list's points
#[derive(Debug, Clone, PartialEq)]
pub struct Read {
    pub pad: Vec<f64>,
    pub meters: Vec<Vec<f64>>,
}

pub fn meter_name(name: &str, meter: usize) -> String {
    format!("{name}_m{meter}")
}

// Control lines: each state swept through its own stretch of the index table.
// A stretch of one point borrows its neighbour, so that every sweep has two.
pub fn list_lines(dut: &Dut, lists: &[List]) -> Result<(String, Vec<f64>, Vec<Vec<String>>)> {
    let voltages: Vec<f64> = lists.iter().flat_map(|list| list.voltages.iter().copied()).collect();
    if voltages.is_empty() {
        bail!("a DC sweep needs points");
    }
    if let Some(voltage) = voltages.iter().find(|&&voltage| dut.alone(voltage)) {
        bail!("a sweep is solved by Newton, and {voltage} V lies where each point is solved alone");
    }
    let last = voltages.len().max(2) - 1;
    let mut sweeps = String::new();
    let mut names = Vec::new();
    let mut offset = 0;
    for list in lists {
        let mut expect = Vec::new();
        if list.voltages.is_empty() {
            names.push(expect);
            continue;
        }
        let (start, stop) = (offset, offset + list.voltages.len() - 1);
        let (start, stop) = if start == stop { if stop < last { (start, stop + 1) } else { (start - 1, stop) } } else { (start, stop) };
        sweeps += &format!("* state {}\n", list.state.name());
        sweeps += &dut.alter_lines(list.state);
        sweeps += &format!("dc vidx {start} {stop} 1\n");
        for index in offset..offset + list.voltages.len() {
            let name = measure_name(list.state, Direction::Up, index);
            sweeps += &format!("meas dc {name} find i(vmeas) at={index}\n");
            for (meter, current) in list.meters.iter().enumerate() {
                sweeps += &format!("meas dc {} find {current} at={index}\n", meter_name(&name, meter));
            }
            expect.push(name);
        }
        names.push(expect);
        offset += list.voltages.len();
    }
    Ok((sweeps, voltages, names))
}

// One ngspice process: the Newton sweep of each state through its own points
fn run_sweeps(context: &Context, dut: &Dut, step: &str, lists: &[List]) -> Result<(Vec<Read>, bool)> {
    let (sweeps, voltages, names) = list_lines(dut, lists)?;
    let first = lists.iter().find(|list| !list.voltages.is_empty()).map(|list| list.state).expect("a list has points");
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(first));
    values.insert("points", pwl_pairs(&voltages));
    values.insert("dut", dut.instance.clone());
    values.insert("sweeps", sweeps);
    let deck = context.render("iv_dc.sp", &format!("DC sweep {step}"), values)?;
    let mut expect = Vec::new();
    for (list, names) in lists.iter().zip(&names) {
        for name in names {
            expect.push(name.clone());
            expect.extend((0..list.meters.len()).map(|meter| meter_name(name, meter)));
        }
    }
    let job = crate::spice::Job { label: context.job_label(step), deck, expect };
    let (measures, simulated) = context.runner.run_counted(&job)?;
    let reads = lists
        .iter()
        .zip(&names)
        .map(|(list, names)| Read {
            pad: names.iter().map(|name| measures[name]).collect(),
            meters: (0..list.meters.len()).map(|meter| names.iter().map(|name| measures[&meter_name(name, meter)]).collect()).collect(),
        })
        .collect();
    Ok((reads, simulated))
}

// The deck of one DC point solved alone from rest: the state's sources as
// they are, the pad at its voltage, and nothing of any other point
pub fn alone_deck(context: &Context, dut: &Dut, title: &str, state: State, voltage: f64, meters: &[String]) -> Result<(String, Vec<String>)> {
    if !dut.alone(voltage) {
        bail!("{voltage} V is solved by Newton in a sweep, not alone");
    }
    let mut reads = String::from("let pad = i(vmeas)\nprint pad\n");
    let mut expect = vec!["pad".to_string()];
    for (meter, current) in meters.iter().enumerate() {
        let name = meter_name("pad", meter);
        reads += &format!("let {name} = {current}\nprint {name}\n");
        expect.push(name);
    }
    let mut values = BTreeMap::new();
    values.insert("sources", dut.source_lines(state));
    values.insert("voltage", crate::deck::number(voltage));
    values.insert("dut", dut.instance.clone());
    values.insert("operating_point", OperatingPoint::Transient.control_line().trim_end().to_string());
    values.insert("reads", reads);
    Ok((context.render("iv_op.sp", title, values)?, expect))
}

// A point of some list that is solved alone
struct AlonePoint {
    list: usize,
    index: usize,
}

// The currents of each state at its own points: below the buffer's bound in
// one Newton sweep, above it each point alone as a job of its own, side by
// side on the runner's workers and cached on its own (architecture section
// 5.2). Also the number of ngspice processes started.
pub fn run_lists(context: &Context, dut: &Dut, step: &str, lists: &[List]) -> Result<(Vec<Read>, usize)> {
    if lists.iter().all(|list| list.voltages.is_empty()) {
        bail!("a DC sweep needs points");
    }
    let swept: Vec<List> = lists.iter().map(|list| List { voltages: list.voltages.iter().copied().filter(|&voltage| !dut.alone(voltage)).collect(), ..list.clone() }).collect();
    let alone: Vec<AlonePoint> = lists
        .iter()
        .enumerate()
        .flat_map(|(list, points)| points.voltages.iter().enumerate().filter(|(_, &voltage)| dut.alone(voltage)).map(move |(index, _)| AlonePoint { list, index }))
        .collect();
    let mut processes = 0;
    let mut reads: Vec<Read> = lists.iter().map(|list| Read { pad: vec![f64::NAN; list.voltages.len()], meters: vec![vec![f64::NAN; list.voltages.len()]; list.meters.len()] }).collect();

    // The sweep beside the points solved alone, on threads of their own that
    // the runner's permits hold to its worker count. They are not rayon
    // tasks, because a rayon thread that waits on a join may take up an
    // unrelated long run and keep the join's caller waiting behind it.
    let sweep = || -> Result<Option<(Vec<Read>, bool)>> {
        if swept.iter().all(|list| list.voltages.is_empty()) {
            return Ok(None);
        }
        run_sweeps(context, dut, step, &swept).map(Some)
    };
    let point = |number: usize| -> Result<(Measures, bool)> {
        let list = &lists[alone[number].list];
        let voltage = list.voltages[alone[number].index];
        let title = format!("DC point {step}, state {}, {} V alone", list.state.name(), crate::deck::number(voltage));
        let (deck, expect) = alone_deck(context, dut, &title, list.state, voltage, &list.meters)?;
        let job = crate::spice::Job { label: context.job_label(&format!("{step}_alone{number}")), deck, expect };
        context.runner.run_counted(&job)
    };
    let next = std::sync::atomic::AtomicUsize::new(0);
    let slots: Vec<std::sync::Mutex<Option<Result<(Measures, bool)>>>> = alone.iter().map(|_| std::sync::Mutex::new(None)).collect();
    let swept_outcome = std::thread::scope(|scope| {
        let threads = context.runner.workers.min(alone.len());
        for _ in 0..threads {
            scope.spawn(|| loop {
                let number = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                if number >= alone.len() {
                    break;
                }
                let outcome = point(number);
                *slots[number].lock().unwrap_or_else(|poisoned| poisoned.into_inner()) = Some(outcome);
            });
        }
        sweep()
    });
    let outcomes: Vec<Result<(Measures, bool)>> = slots
        .into_iter()
        .map(|slot| slot.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()).unwrap_or_else(|| Err(anyhow::anyhow!("the point was never run"))))
        .collect();
    if let Some((swept_reads, simulated)) = swept_outcome? {
        processes += usize::from(simulated);
        for ((list, read), into) in lists.iter().zip(swept_reads).zip(reads.iter_mut()) {
            let positions = list.voltages.iter().enumerate().filter(|(_, &voltage)| !dut.alone(voltage)).map(|(index, _)| index);
            for (from, to) in positions.enumerate() {
                into.pad[to] = read.pad[from];
                for (meter, values) in read.meters.iter().enumerate() {
                    into.meters[meter][to] = values[from];
                }
            }
        }
    }
    let mut failed = Vec::new();
    for (point, outcome) in alone.iter().zip(outcomes) {
        let list = &lists[point.list];
        match outcome {
            Ok((measures, simulated)) => {
                processes += usize::from(simulated);
                reads[point.list].pad[point.index] = measures["pad"];
                for meter in 0..list.meters.len() {
                    reads[point.list].meters[meter][point.index] = measures[&meter_name("pad", meter)];
                }
            }
            Err(error) => failed.push(format!("state {} at {} V: {error:#}", list.state.name(), crate::deck::number(list.voltages[point.index]))),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} DC points solved alone failed:\n{}", failed.len(), alone.len(), failed.join("\n"));
    }
    Ok((reads, processes))
}

// ------------------------------------------------------------------
// Curves and tables
// ------------------------------------------------------------------

pub const IO_CURVES: [&str; 3] = ["pulldown", "pullup", "clamp"];
pub const INPUT_CURVES: [&str; 1] = ["clamp"];

pub fn initial_points(vdd: f64) -> Vec<f64> {
    let mut points: Vec<f64> = (0..=24).map(|step| -vdd + vdd * step as f64 / 8.0).collect();
    points.extend([-vdd, 0.0, vdd, 2.0 * vdd]);
    points.sort_by(f64::total_cmp);
    points.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    points
}

// Round 0 of a curve: from its ramp where there is one, else the even grid
pub fn starting_points(guide: Option<&Guide>, vdd: f64) -> Result<Vec<f64>> {
    match guide {
        Some(guide) => surrogate::round_zero(guide, -vdd, 2.0 * vdd, &[-vdd, 0.0, vdd, 2.0 * vdd], surrogate::RESOLUTION),
        None => Ok(initial_points(vdd)),
    }
}

// The I-V tables of one driver stage, on the grid of the buffer's tables
#[derive(Debug, Clone, PartialEq)]
pub struct StageTables {
    pub name: String,
    pub pulldown: Vec<IvRow>,
    pub pullup: Vec<IvRow>,
}

impl StageTables {
    // The pull-down's table for the low side, the pull-up's for the high
    pub fn side(&self, low: bool) -> &[IvRow] {
        if low { &self.pulldown } else { &self.pullup }
    }
}

#[derive(Debug, Clone)]
pub struct Extraction {
    pub run: GuidedRun,
    pub split: f64,
    pub pulldown: Vec<IvRow>,
    pub pullup: Vec<IvRow>,
    pub gnd_clamp: Vec<IvRow>,
    pub power_clamp: Vec<IvRow>,
    // each stage's share of [Pulldown] and [Pullup], as written
    pub stages: Vec<StageTables>,
    // each stage's meter current on the same grid
    pub meters: Vec<StageTables>,
    pub processes: usize,
    pub sweeps: usize,
    pub state_points: Vec<(State, usize)>,
}

fn union(lists: &[Vec<f64>]) -> Vec<f64> {
    let mut all: Vec<f64> = lists.iter().flatten().copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    all
}

fn lookup(voltages: &[f64], values: &[f64], voltage: f64) -> f64 {
    let index = voltages.partition_point(|&v| v < voltage - 1e-9);
    values[index]
}

// A stage's curve: the current of one side's meter in its driven state, less
// the same meter's current in high impedance, as the buffer's driver curves
#[derive(Debug, Clone, PartialEq)]
pub struct StageCurve {
    pub stage: String,
    pub state: State,
    pub meter: String,
}

impl StageCurve {
    pub fn name(&self) -> String {
        format!("{} {}", if self.state == State::High { "pullup" } else { "pulldown" }, self.stage)
    }
}

// Pull-downs first, as Buffer::meters lists them
pub fn stage_curves(stages: &[Stage]) -> Vec<StageCurve> {
    let mut curves = Vec::new();
    for state in [State::Low, State::High] {
        for stage in stages {
            if let Some(meter) = stage.current(state) {
                curves.push(StageCurve { stage: stage.name.clone(), state, meter });
            }
        }
    }
    curves
}

// Each curve keeps its own points. The high-impedance state is simulated at
// every curve's points, because the driver curves are differences with it.
// A stage's curve starts from its side's round-0 points and is read by its
// meter in the same runs.
pub fn extract(context: &Context, dut: &Dut, vdd: f64, io: bool, guides: Option<Vec<Guide>>, tag: &str, stages: &[Stage]) -> Result<Extraction> {
    let names: Vec<&str> = if io { IO_CURVES.to_vec() } else { INPUT_CURVES.to_vec() };
    if !io && !stages.is_empty() {
        bail!("an input buffer has no driver stages");
    }
    let mut guides: Vec<Option<Guide>> = match guides {
        Some(list) => {
            if list.len() != names.len() {
                bail!("{} ramp curves for {} table curves", list.len(), names.len());
            }
            list.into_iter().map(Some).collect()
        }
        None => names.iter().map(|_| None).collect(),
    };
    let mut specs = Vec::new();
    for (name, guide) in names.iter().zip(guides.iter_mut()) {
        let initial = starting_points(guide.as_ref(), vdd)?;
        specs.push(CurveSpec { name: name.to_string(), initial, guide: guide.take() });
    }
    let companions = stage_curves(stages);
    for curve in &companions {
        let side = if curve.state == State::High { 1 } else { 0 };
        specs.push(CurveSpec { name: curve.name(), initial: specs[side].initial.clone(), guide: None });
    }
    let meters = |state: State| -> Vec<String> { companions.iter().filter(|curve| state == State::Z || curve.state == state).map(|curve| curve.meter.clone()).collect() };

    let mut round = 0;
    let mut processes = 0;
    let mut state_points: Vec<(State, usize)> = if io { vec![(State::High, 0), (State::Low, 0), (State::Z, 0)] } else { vec![(State::Z, 0)] };
    let run = surrogate::run_guided(specs, &Budget::default(), |requests| {
        let step = format!("dc{tag}_round{round}");
        let z_points = union(requests);
        let side = |state: State, parent: usize| -> Vec<f64> {
            let mut wanted = vec![requests[parent].clone()];
            wanted.extend(companions.iter().enumerate().filter(|(_, curve)| curve.state == state).map(|(index, _)| requests[names.len() + index].clone()));
            union(&wanted)
        };
        let lists: Vec<List> = if io {
            vec![
                List { state: State::High, voltages: side(State::High, 1), meters: meters(State::High) },
                List { state: State::Low, voltages: side(State::Low, 0), meters: meters(State::Low) },
                List { state: State::Z, voltages: z_points.clone(), meters: meters(State::Z) },
            ]
        } else {
            vec![List { state: State::Z, voltages: z_points.clone(), meters: Vec::new() }]
        };
        let counts: Vec<usize> = lists.iter().map(|list| list.voltages.len()).collect();
        eprintln!("[{}] DC round {round}{tag}: {} points", context.label, counts.iter().map(|count| count.to_string()).collect::<Vec<_>>().join(" + "));
        round += 1;
        for (total, count) in state_points.iter_mut().zip(&counts) {
            total.1 += count;
        }
        let (reads, started) = run_lists(context, dut, &step, &lists)?;
        processes += started;
        let z = reads.last().expect("the high-impedance state is always swept");
        let at = |list: &List, values: &[f64], voltage: f64| lookup(&list.voltages, values, voltage);
        let z_list = lists.last().expect("the high-impedance state is always swept");
        let at_z = |voltage: f64| at(z_list, &z.pad, voltage);
        if !io {
            return Ok(vec![requests[0].iter().map(|&v| at_z(v)).collect()]);
        }
        let (high, low) = (&reads[0], &reads[1]);
        let pulldown = requests[0].iter().map(|&v| at(&lists[1], &low.pad, v) - at_z(v)).collect();
        let pullup = requests[1].iter().map(|&v| at(&lists[0], &high.pad, v) - at_z(v)).collect();
        let clamp = requests[2].iter().map(|&v| at_z(v)).collect();
        let mut values = vec![pulldown, pullup, clamp];
        let (mut in_high, mut in_low) = (0, 0);
        for (index, curve) in companions.iter().enumerate() {
            let (read, list, meter) = if curve.state == State::High {
                in_high += 1;
                (high, &lists[0], in_high - 1)
            } else {
                in_low += 1;
                (low, &lists[1], in_low - 1)
            };
            values.push(requests[names.len() + index].iter().map(|&v| at(list, &read.meters[meter], v) - at(z_list, &z.meters[index], v)).collect());
        }
        Ok(values)
    })
    .with_context(|| format!("{}: the I-V surrogate did not finish", context.label))?;
    let sweeps = round;

    let clamp = &run.curves[names.len() - 1];
    let split = surrogate::argmin_abs_between(&clamp.voltages, &clamp.values, 0.0, vdd).context("clamp split")?;
    let Tables { pulldown, pullup, gnd_clamp, power_clamp, stages: stage_tables, meters } = tables(&run.curves, names.len(), &companions, stages, split, vdd, io)?;
    Ok(Extraction { run, split, pulldown, pullup, gnd_clamp, power_clamp, stages: stage_tables, meters, processes, sweeps, state_points })
}

// The clamp current below the split belongs to [GND Clamp], above it to [POWER Clamp].
pub fn split_clamp(z: f64, voltage: f64, split: f64) -> (f64, f64) {
    if voltage <= split { (z, 0.0) } else { (0.0, z) }
}

struct Tables {
    pulldown: Vec<IvRow>,
    pullup: Vec<IvRow>,
    gnd_clamp: Vec<IvRow>,
    power_clamp: Vec<IvRow>,
    stages: Vec<StageTables>,
    meters: Vec<StageTables>,
}

// Row voltages on the 0.1 mV grid. Two rows closer than that, which a knee
// full of DC points can give, fall on one grid voltage and are kept once.
pub fn snap_rows(voltages: impl Iterator<Item = f64>) -> Result<Vec<f64>> {
    let mut grid: Vec<f64> = voltages.map(|voltage| surrogate::to_grid(voltage, surrogate::RESOLUTION)).collect();
    grid.dedup();
    if let Some(pair) = grid.windows(2).find(|pair| !(pair[0] < pair[1])) {
        bail!("table rows run backwards: {} V before {} V", pair[0], pair[1]);
    }
    Ok(grid)
}

// Rows on one grid for every table, the stages' too, so that they stay aligned
fn tables(curves: &[GuidedCurve], own: usize, companions: &[StageCurve], stages: &[Stage], split: f64, vdd: f64, io: bool) -> Result<Tables> {
    let value = |curve: &Pchip, voltage: f64| curve.eval(voltage).expect("rows lie inside the simulated range");
    let clamp = &curves[own - 1];
    let gnd = |voltage: f64| split_clamp(value(&clamp.interpolant, voltage), voltage, split).0;
    let power = |voltage: f64| split_clamp(value(&clamp.interpolant, voltage), voltage, split).1;
    let mut references: Vec<Box<dyn Fn(f64) -> f64 + '_>> = vec![Box::new(gnd), Box::new(power)];
    if io {
        references.push(Box::new(|voltage| value(&curves[0].interpolant, voltage)));
        references.push(Box::new(|voltage| value(&curves[1].interpolant, voltage)));
    }
    for index in 0..companions.len() {
        references.push(Box::new(move |voltage| value(&curves[own + index].interpolant, voltage)));
    }
    let references: Vec<&dyn Fn(f64) -> f64> = references.iter().map(|curve| curve.as_ref()).collect();
    let anchors = union(&curves.iter().map(|curve| curve.voltages.clone()).collect::<Vec<_>>());

    // the split is always a row, so each clamp table is zero exactly beyond it
    let below = surrogate::select_rows(&references, &anchors, -vdd, split, MAX_ROWS)?;
    let above = surrogate::select_rows(&references, &anchors, split, 2.0 * vdd, MAX_ROWS + 1 - below.len())?;
    let grid = snap_rows(below.into_iter().chain(above.into_iter().skip(1)).map(|(voltage, _)| voltage))?;
    if grid.len() > MAX_ROWS {
        bail!("the tables need {} rows, more than {MAX_ROWS}", grid.len());
    }

    let simulated = |curve: &GuidedCurve, voltage: f64| curve.voltages.iter().any(|&point| (point - voltage).abs() < 1e-9);
    let row = |voltage: f64, current: f64, simulated: bool| IvRow { voltage, typ: current, min: None, max: None, simulated };
    let pad_axis = |reference: &dyn Fn(f64) -> f64, curve: &GuidedCurve| grid.iter().map(|&voltage| row(voltage, reference(voltage), simulated(curve, voltage))).collect::<Vec<_>>();
    let supply_axis = |reference: &dyn Fn(f64) -> f64, curve: &GuidedCurve| grid.iter().rev().map(|&voltage| row(vdd - voltage, reference(voltage), simulated(curve, voltage))).collect::<Vec<_>>();
    let gnd_clamp = pad_axis(references[0], clamp);
    let power_clamp = supply_axis(references[1], clamp);
    if !io {
        return Ok(Tables { pulldown: Vec::new(), pullup: Vec::new(), gnd_clamp, power_clamp, stages: Vec::new(), meters: Vec::new() });
    }
    let mut meter_tables: Vec<StageTables> = stages.iter().map(|stage| StageTables { name: stage.name.clone(), pulldown: Vec::new(), pullup: Vec::new() }).collect();
    for (index, curve) in companions.iter().enumerate() {
        let reference = references[4 + index];
        let tables = meter_tables.iter_mut().find(|tables| tables.name == curve.stage).expect("every curve belongs to a stage");
        if curve.state == State::High {
            tables.pullup = supply_axis(reference, &curves[own + index]);
        } else {
            tables.pulldown = pad_axis(reference, &curves[own + index]);
        }
    }
    let (pulldown, pullup) = (pad_axis(references[2], &curves[0]), supply_axis(references[3], &curves[1]));
    let stage_tables = shared(&pulldown, &pullup, &meter_tables)?;
    Ok(Tables { pulldown, pullup, gnd_clamp, power_clamp, stages: stage_tables, meters: meter_tables })
}

// The stages' written tables: each side's meters share out the buffer's table
pub fn shared(pulldown: &[IvRow], pullup: &[IvRow], meters: &[StageTables]) -> Result<Vec<StageTables>> {
    let mut stages: Vec<StageTables> = meters.iter().map(|stage| StageTables { name: stage.name.clone(), pulldown: Vec::new(), pullup: Vec::new() }).collect();
    for (top, low) in [(pulldown, true), (pullup, false)] {
        let metered: Vec<usize> = (0..meters.len()).filter(|&index| !meters[index].side(low).is_empty()).collect();
        if metered.is_empty() {
            continue;
        }
        let parts: Vec<&[IvRow]> = metered.iter().map(|&index| meters[index].side(low)).collect();
        let shares = crate::stage::share_tables(top, &parts).with_context(|| format!("the stages' {} tables", if low { "pull-down" } else { "pull-up" }))?;
        for (index, table) in metered.into_iter().zip(shares) {
            if low {
                stages[index].pulldown = table;
            } else {
                stages[index].pullup = table;
            }
        }
    }
    Ok(stages)
}

// The grid of the written tables, on the pad axis
pub fn grid(extraction: &Extraction) -> Vec<f64> {
    extraction.gnd_clamp.iter().map(|row| row.voltage).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn initial_points_cover_the_range() {
        let points = initial_points(3.3);
        assert_eq!(points.len(), 25);
        assert_eq!(points[0], -3.3);
        assert!((points[24] - 6.6).abs() < 1e-12);
        assert!(points.iter().any(|&v| v == 0.0) && points.iter().any(|&v| (v - 3.3).abs() < 1e-12));
    }

    #[test]
    fn split_assigns_each_side() {
        assert_eq!(split_clamp(-2.0, -3.0, 1.5), (-2.0, 0.0));
        assert_eq!(split_clamp(1e-9, 1.5, 1.5), (1e-9, 0.0));
        assert_eq!(split_clamp(0.5, 5.0, 1.5), (0.0, 0.5));
    }

    fn three_state_dut() -> Dut {
        let source = |name: &str, high: f64, low: f64, z: f64| crate::dut::Source { name: name.into(), node: format!("n_{name}"), high, low, z };
        Dut { sources: vec![source("v_out", 1.8, 0.0, 0.0), source("v_oe_n", 0.0, 0.0, 1.8)], instance: "Xdut pad n_out n_oe_n top".into(), data_source: Some("v_out".into()), alone_above: None, integration: Default::default(), trtol: crate::buffer::TRTOL }
    }

    // Finding D1: one sweep per state, each reading every point once
    #[test]
    fn dc_deck_holds_one_sweep_per_state() {
        let states = [State::High, State::Low, State::Z];
        let (lines, expect) = sweep_lines(&three_state_dut(), 5, &states, &DC_SWEEP).unwrap();
        let sweeps: Vec<&str> = lines.lines().filter(|line| line.starts_with("dc ")).collect();
        assert_eq!(sweeps, ["dc vidx 0 4 1"; 3]);
        assert_eq!(lines.lines().filter(|line| line.starts_with("meas dc ")).count(), 15);
        assert_eq!(expect.len(), 15);
        let alters: Vec<usize> = lines.lines().enumerate().filter(|(_, line)| line.starts_with("alter v_out")).map(|(index, _)| index).collect();
        assert_eq!(alters.len(), 3);
        assert!(lines.contains("alter v_out dc = 0\nalter v_oe_n dc = 1.8\ndc vidx"));
    }

    fn list(state: State, voltages: &[f64], meters: &[&str]) -> List {
        List { state, voltages: voltages.to_vec(), meters: meters.iter().map(|meter| meter.to_string()).collect() }
    }

    // Each state sweeps its own stretch; a stretch of one borrows a neighbour
    #[test]
    fn lists_sweep_their_own_stretches() {
        let lists = [list(State::High, &[0.5], &[]), list(State::Low, &[], &[]), list(State::Z, &[-1.0, 0.5, 2.0], &[])];
        let (lines, voltages, names) = list_lines(&three_state_dut(), &lists).unwrap();
        assert_eq!(voltages, [0.5, -1.0, 0.5, 2.0]);
        let sweeps: Vec<&str> = lines.lines().filter(|line| line.starts_with("dc ")).collect();
        assert_eq!(sweeps, ["dc vidx 0 1 1", "dc vidx 1 3 1"]);
        assert_eq!(names, [vec!["high_up_0".to_string()], vec![], vec!["z_up_1".to_string(), "z_up_2".into(), "z_up_3".into()]]);
        assert!(lines.contains("meas dc high_up_0 find i(vmeas) at=0\n"));
        let last = [list(State::High, &[-1.0, 0.0], &[]), list(State::Z, &[3.0], &[])];
        let (lines, _, _) = list_lines(&three_state_dut(), &last).unwrap();
        assert!(lines.contains("dc vidx 1 2 1"), "{lines}");
        assert!(list_lines(&three_state_dut(), &[list(State::Z, &[], &[])]).is_err());
    }

    // Every meter of a state is read at each of its points, after the pad
    #[test]
    fn meters_are_read_at_each_point() {
        let lists = [list(State::Low, &[0.0, 1.0], &["i(v.xdut.vmeter_a)", "i(v.xdut.vmeter_b)"]), list(State::Z, &[1.0], &["i(v.xdut.vmeter_a)"])];
        let (lines, _, names) = list_lines(&three_state_dut(), &lists).unwrap();
        assert!(lines.contains("meas dc low_up_1 find i(vmeas) at=1\nmeas dc low_up_1_m0 find i(v.xdut.vmeter_a) at=1\nmeas dc low_up_1_m1 find i(v.xdut.vmeter_b) at=1\n"), "{lines}");
        assert!(lines.contains("meas dc z_up_2_m0 find i(v.xdut.vmeter_a) at=2\n"), "{lines}");
        assert!(!lines.contains("z_up_2_m1"));
        assert_eq!(names[0], ["low_up_0", "low_up_1"]);
    }

    // Sweeps are Newton's: no transient operating point leads them, and a
    // voltage that the buffer solves alone is refused in a sweep
    #[test]
    fn sweeps_hold_no_point_solved_alone() {
        let lists = [list(State::High, &[0.0, 1.0], &[]), list(State::Z, &[2.0], &[])];
        let newton = list_lines(&three_state_dut(), &lists).unwrap().0;
        assert!(newton.starts_with("* state high\n"), "{newton}");
        assert!(!newton.contains("optran"));
        let split = Dut { alone_above: Some(1.5), ..three_state_dut() };
        let error = list_lines(&split, &lists).unwrap_err().to_string();
        assert!(error.contains("2 V lies where each point is solved alone"), "{error}");
        let below = [list(State::High, &[0.0, 1.0], &[]), list(State::Z, &[1.5], &[])];
        assert_eq!(list_lines(&split, &below).unwrap().0, list_lines(&three_state_dut(), &below).unwrap().0);
        assert!(!sweep_lines(&split, 3, &[State::Low, State::Z], &DC_SWEEP).unwrap().0.contains("optran"));
    }

    #[test]
    fn stage_curves_take_each_side_in_turn() {
        let stage = |name: &str, pulldown: Option<&str>, pullup: Option<&str>| Stage { name: name.into(), pulldown: pulldown.map(String::from), pullup: pullup.map(String::from), reason: "a stage for the test".into() };
        let curves = stage_curves(&[stage("first", Some("Xa.Vpd"), Some("Xa.Vpu")), stage("second", None, Some("Xb.Vpu"))]);
        let names: Vec<String> = curves.iter().map(StageCurve::name).collect();
        assert_eq!(names, ["pulldown first", "pullup first", "pullup second"]);
        assert_eq!(curves[2].meter, "i(v.xdut.xb.vpu)");
    }

    // Rows 0.04 mV apart share a grid voltage and are kept once; rows out of
    // order fail
    #[test]
    fn rows_on_the_grid_once_each() {
        let grid = snap_rows([4.8397, 4.83981, 4.83984, 4.8403].into_iter()).unwrap();
        assert_eq!(grid.len(), 3, "{grid:?}");
        assert!((grid[1] - 4.8398).abs() < 1e-9);
        assert!(snap_rows([1.0, 0.5].into_iter()).is_err());
        assert!(snap_rows([1.0, f64::NAN].into_iter()).is_err());
    }

    #[test]
    fn sweep_without_points_fails() {
        assert!(sweep_lines(&three_state_dut(), 0, &[State::Z], &DC_SWEEP).is_err());
        assert!(sweep_lines(&three_state_dut(), 3, &[], &DC_SWEEP).is_err());
    }
}
