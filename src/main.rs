// ------------------------------------------------------------------
// main.rs: anvil command line
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context as _, Result};
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

use anvil::characterize::{self, project_root};
use anvil::kit::{self, Kit};
use anvil::verify::{self, Setting};
use anvil::sample::Sample;
use anvil::subckt;
use anvil::{ibis, netlist};

#[derive(Parser)]
#[command(name = "anvil", version, about = "IBIS models of sky130_fd_io pad buffers from ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write build/netlist/CELL.spice for each declared cell from the kit netlist and the edit list
    Netlist {
        #[arg(long, default_value = kit::DEFAULT_KIT)]
        kit: String,
    },
    /// Characterise every declared and withheld buffer and corner and write build/ibis/*.ibs and build/withheld/*.ibs
    Characterize(Selection),
    /// DC points and rounds per curve with and without the ramp's guidance, on the same netlist
    Guidance(Selection),
    /// Table ramps at a coarser step in the named states against the 2 mV ramps, per buffer and corner
    RampStep {
        #[command(flatten)]
        selection: Selection,
        /// the coarser step between samples, in mV
        #[arg(long, default_value_t = 10.0)]
        mv: f64,
        /// high, low or z; each named state ramps at the coarser step
        #[arg(long = "state", required = true)]
        states: Vec<String>,
    },
    /// Run one bench under signoff ($SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)
    Bench {
        name: String,
        #[arg(long, default_value_t = 1)]
        jobs: usize,
        /// judge only the models of this sample file
        #[arg(long)]
        sample: Option<PathBuf>,
    },
    /// Run the benches without signoff, with the kit's header, at the given corners
    Verify {
        #[arg(long, default_value = kit::DEFAULT_KIT)]
        kit: String,
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// only these benches
        #[arg(long = "bench")]
        benches: Vec<String>,
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// judge only the models of this sample file
        #[arg(long)]
        sample: Option<PathBuf>,
    },
    /// Play the written models back against the transistor pad into the named loads, with the kit's header
    Playback {
        #[arg(long, default_value = kit::DEFAULT_KIT)]
        kit: String,
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// gate, r30, r150, r33, r100, rc or line; by default the gate load
        #[arg(long = "load")]
        loads: Vec<String>,
        /// play back the top-level model alone, without its [Driver Schedule]
        #[arg(long)]
        plain: bool,
        /// the pad's current against each model's along the pad's V(t), by window (resistive loads only)
        #[arg(long)]
        currents: bool,
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// judge only the models of this sample file
        #[arg(long)]
        sample: Option<PathBuf>,
    },
    /// Solve each model's tables against 50 ohm: every operating point of each case, and the near-tangent rows
    Loadline {
        #[arg(required = true)]
        files: Vec<PathBuf>,
    },
    /// Read an .ibs file, check that it writes back to the same bytes, and list its tables
    Parse { file: PathBuf },
    /// Write the behavioural buffer of an IBIS model as a SPICE subcircuit
    Subckt {
        file: PathBuf,
        /// the model; by default the one that the file's [Pin] names
        #[arg(long)]
        model: Option<String>,
        /// data threshold, V(in) - V(gnd) in volts
        #[arg(long, default_value_t = 0.5)]
        threshold: f64,
        /// output file; by default the subcircuit goes to stdout
        #[arg(long)]
        output: Option<PathBuf>,
    },
    /// Sum the ngspice wall and CPU time (user + system) of the run logs below the given folders, per corner; the CI budget is read in CPU time
    Cost {
        #[arg(required = true)]
        folders: Vec<PathBuf>,
    },
    /// Print the Markdown report of a release run from signoff's report.json and bench logs
    ReleaseReport {
        report: PathBuf,
        /// the commit that the run was made on; by default git rev-parse HEAD
        #[arg(long)]
        commit: Option<String>,
        /// the date of the run, as printed
        #[arg(long)]
        date: String,
    },
}

#[derive(Args)]
struct Selection {
    #[arg(long, default_value = kit::DEFAULT_KIT)]
    kit: String,
    /// ngspice processes at once
    #[arg(long, default_value_t = 2)]
    jobs: usize,
    /// only these buffers (short names)
    #[arg(long = "buffer")]
    buffers: Vec<String>,
    /// only these corners
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// only the models of this sample file (signoff/sample.toml)
    #[arg(long)]
    sample: Option<PathBuf>,
}

impl Selection {
    fn options(self) -> Result<characterize::Options> {
        let root = project_root()?;
        let sample = load_sample(&root, self.sample.as_deref())?;
        Ok(characterize::Options { root, kit: self.kit, jobs: self.jobs, buffers: self.buffers, corners: self.corners, sample })
    }
}

fn load_sample(root: &std::path::Path, path: Option<&std::path::Path>) -> Result<Option<Sample>> {
    path.map(|path| Sample::load(root, path)).transpose()
}

fn environment(name: &str) -> Result<String> {
    std::env::var(name).map_err(|_| anyhow!("{name} is not set; anvil bench runs under signoff (or use anvil verify)"))
}

fn print_figures(figures: &[verify::iv::Figure]) {
    for figure in figures {
        println!("{} = {:.6}", figure.name, figure.value);
    }
}

const BENCHES: [&str; 6] = ["iv", "agreement", "ccomp", "ramp", "playback", "loadline"];

fn run_bench(name: &str, setting: &Setting) -> Result<()> {
    match name {
        "iv" => print_figures(&verify::iv::bench(setting)?),
        "agreement" => print_figures(&verify::agreement::bench(setting)?),
        "ccomp" => print_figures(&verify::ccomp::bench(setting)?),
        "ramp" => print_figures(&verify::ramp::bench(setting)?),
        "playback" => print_figures(&verify::playback::bench(setting, &[verify::playback::load("gate")?], false, false)?),
        "loadline" => print_figures(&verify::loadline::bench(setting)?),
        other => bail!("there is no bench {other}; the benches are: {}", BENCHES.join(", ")),
    }
    Ok(())
}

fn declared_cells(root: &std::path::Path) -> Result<Vec<String>> {
    Ok(anvil::buffer::Buffer::cells(&anvil::buffer::Buffer::load_all(root)?))
}

// The kit's header and the prepared netlists at each chosen corner, for runs without signoff
fn kit_settings(root: &std::path::Path, kit: &str, corners: &[String]) -> Result<Vec<(String, PathBuf, PathBuf, PathBuf)>> {
    let kit = Kit::open(kit)?;
    let all = kit::load_corners(root)?;
    let names: Vec<String> = all.iter().map(|corner| corner.name.clone()).collect();
    characterize::check_names("corner", corners, &names)?;
    let mut settings = Vec::new();
    for corner in all.iter().filter(|corner| corners.is_empty() || corners.contains(&corner.name)) {
        let folder = root.join("build/verify").join(&corner.name);
        std::fs::create_dir_all(&folder)?;
        let header = folder.join("header.spice");
        std::fs::write(&header, kit.header(corner))?;
        let cells = folder.join("cells.spice");
        let lines: Vec<String> = declared_cells(root)?.iter().map(|cell| anvil::deck::include_line(&netlist::cell_netlist(root, cell))).collect();
        std::fs::write(&cells, lines.join("\n") + "\n")?;
        settings.push((corner.name.clone(), header, cells, folder));
    }
    Ok(settings)
}

// Errors are printed once, with their whole chain, and give exit code 1.
fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("anvil: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Netlist { kit } => {
            let root = project_root()?;
            let kit = Kit::open(&kit)?;
            for written in netlist::prepare(&root, &kit.io_netlist(), &declared_cells(&root)?)? {
                eprintln!("wrote {}", written.path.display());
                for line in &written.edits {
                    eprintln!("  edit {line}");
                }
            }
        }
        Command::Characterize(selection) => characterize::run(&selection.options()?)?,
        Command::Guidance(selection) => characterize::compare_guidance(&selection.options()?)?,
        Command::RampStep { selection, mv, states } => {
            let states = states.iter().map(|name| anvil::buffer::STATES.into_iter().find(|state| state.name() == name).ok_or_else(|| anyhow!("unknown state {name}; the states are high, low and z"))).collect::<Result<Vec<_>>>()?;
            characterize::compare_ramp_steps(&selection.options()?, mv, &states)?
        }
        Command::Bench { name, jobs, sample } => {
            let root = project_root()?;
            let sample = load_sample(&root, sample.as_deref())?;
            let setting = Setting::new(
                &root,
                &environment("SIGNOFF_CORNER")?,
                PathBuf::from(environment("SIGNOFF_HEADER")?),
                PathBuf::from(environment("SIGNOFF_NETLIST")?),
                PathBuf::from(environment("SIGNOFF_DIR")?),
                jobs,
                sample,
            )?;
            let told: f64 = environment("SIGNOFF_VDD")?.parse().context("SIGNOFF_VDD")?;
            if (told - setting.corner.vdd).abs() > 1e-9 {
                bail!("signoff gives VDD {told} V at {}, the limits file {} V", setting.corner.name, setting.corner.vdd);
            }
            run_bench(&name, &setting)?;
        }
        Command::Verify { kit, corners, benches, jobs, sample } => {
            let root = project_root()?;
            let known: Vec<String> = BENCHES.iter().map(|bench| bench.to_string()).collect();
            characterize::check_names("bench", &benches, &known)?;
            let sample = load_sample(&root, sample.as_deref())?;
            for (corner, header, cells, folder) in kit_settings(&root, &kit, &corners)? {
                for bench in BENCHES.iter().filter(|bench| benches.is_empty() || benches.iter().any(|name| name == *bench)) {
                    println!("# corner {corner}, bench {bench}");
                    run_bench(bench, &Setting::new(&root, &corner, header.clone(), cells.clone(), folder.join(bench), jobs, sample.clone())?)?;
                }
            }
        }
        Command::Playback { kit, corners, loads, plain, currents, jobs, sample } => {
            let root = project_root()?;
            let sample = load_sample(&root, sample.as_deref())?;
            let loads = if loads.is_empty() { vec!["gate".to_string()] } else { loads };
            let loads = loads.iter().map(|name| verify::playback::load(name)).collect::<Result<Vec<_>>>()?;
            for (corner, header, cells, folder) in kit_settings(&root, &kit, &corners)? {
                println!("# corner {corner}, playback into {}", loads.iter().map(|load| load.name).collect::<Vec<_>>().join(", "));
                print_figures(&verify::playback::bench(&Setting::new(&root, &corner, header, cells, folder.join("playback"), jobs, sample.clone())?, &loads, plain, currents)?);
            }
        }
        Command::Cost { folders } => {
            let corners = kit::load_corners(&project_root()?)?;
            let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            for folder in folders {
                let runs = anvil::spice::run_logs(&folder)?;
                let groups = anvil::spice::per_corner(&runs, &names);
                let cpu_minutes = groups.last().map_or(0.0, |total| total.cpu / 60.0);
                println!("{}: ngspice time of {} runs, {cpu_minutes:.1} CPU-minutes", folder.display(), runs.len());
                println!("  {:<6} {:>5} {:>10} {:>10}", "corner", "runs", "wall s", "CPU s");
                for group in groups {
                    println!("  {:<6} {:>5} {:>10.1} {:>10.1}", group.corner, group.runs, group.wall, group.cpu);
                }
            }
        }
        Command::ReleaseReport { report, commit, date } => {
            let root = project_root()?;
            let shorts: Vec<String> = anvil::buffer::Buffer::load_all(&root)?.into_iter().map(|buffer| buffer.short).collect();
            let corners: Vec<String> = kit::load_corners(&root)?.into_iter().map(|corner| corner.name).collect();
            let run = anvil::release::read(&report, &shorts, &corners)?;
            let commit = match commit {
                Some(commit) => commit,
                None => anvil::release::head_commit(&root)?,
            };
            anvil::release::check_commit(&commit)?;
            print!("{}", anvil::release::markdown(&run, &corners, &commit, &date));
        }
        Command::Subckt { file, model, threshold, output } => {
            let parsed = ibis::read(&file)?;
            let chosen = subckt::choose_model(&parsed, model.as_deref())?;
            let text = subckt::for_file(&parsed, Some(&chosen.name), &chosen.name, threshold)?;
            match output {
                Some(path) => std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?,
                None => print!("{text}"),
            }
        }
        Command::Loadline { files } => {
            for file in files {
                let parsed = ibis::read(&file)?;
                let model = parsed.pin_model()?;
                println!("{}: model {}", file.display(), model.name);
                for case in anvil::loadline::CASES {
                    let (solution, pads) = anvil::loadline::tables_alone(&anvil::loadline::tables_of(&model), case)?;
                    println!("  {:<42} {}", case.describe(), pads);
                    for tangent in &solution.tangents {
                        println!("  {:<42} near-tangent at {:.4} V, gap {:.4} mA (tolerance {:.4} mA)", "", tangent.at, tangent.gap * 1e3, tangent.tolerance * 1e3);
                    }
                }
            }
        }
        Command::Parse { file } => {
            let parsed = ibis::read(&file)?;
            let text = std::fs::read_to_string(&file).with_context(|| format!("reading {}", file.display()))?;
            if parsed.to_text() != text {
                bail!("{}: writing what was read does not give the same bytes", file.display());
            }
            for model in parsed.models() {
                let mut tables: Vec<String> =
                    ibis::Table::ALL.iter().map(|table| format!("{} {} rows", table.keyword(), table.rows(&model).len())).collect();
                for waveform in &model.waveforms {
                    tables.push(format!("{} to {} V {} rows", waveform.keyword(), waveform.v_fixture, waveform.rows.len()));
                }
                println!("{}: {}", model.name, tables.join(", "));
            }
        }
    }
    Ok(())
}
