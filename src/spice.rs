// ------------------------------------------------------------------
// spice.rs: deck templates, ngspice runs and measure results
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use nom::bytes::complete::{take_while, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::all_consuming;
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{pair, preceded, terminated, tuple};
use nom::IResult;
use std::collections::BTreeMap;
use std::io::Read;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex, OnceLock};
use std::time::Instant;

use crate::cache::{self, Cache, Measures};
use crate::kit;

// ------------------------------------------------------------------
// Templates
// ------------------------------------------------------------------

pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::new();
    let mut rest = template;
    let mut used = Vec::new();
    while let Some(start) = rest.find("{{") {
        text += &rest[..start];
        let end = rest[start..].find("}}").ok_or_else(|| anyhow!("template has an unclosed {{{{"))? + start;
        let name = rest[start + 2..end].trim();
        let value = values.get(name).ok_or_else(|| anyhow!("template needs {{{{{name}}}}}, which was not given"))?;
        text += value;
        used.push(name.to_string());
        rest = &rest[end + 2..];
    }
    text += rest;
    if let Some(unused) = values.keys().find(|key| !used.iter().any(|name| name == *key)) {
        bail!("the template has no place for {unused}");
    }
    Ok(text)
}

pub fn template(root: &Path, name: &str) -> Result<String> {
    let path = root.join("decks").join(name);
    std::fs::read_to_string(&path).with_context(|| format!("reading template {}", path.display()))
}

// ------------------------------------------------------------------
// Measure lines
// ------------------------------------------------------------------

fn name(input: &str) -> IResult<&str, &str> {
    let (rest, first) = take_while1(|c: char| c.is_ascii_alphabetic() || c == '_')(input)?;
    let (rest, tail) = take_while(|c: char| c.is_ascii_alphanumeric() || c == '_')(rest)?;
    Ok((rest, &input[..first.len() + tail.len()]))
}

fn assignment(input: &str) -> IResult<&str, (&str, f64)> {
    tuple((name, preceded(tuple((space0, char('='), space0)), double)))(input).map(|(rest, (key, value))| (rest, (key, value)))
}

// `name = value`, optionally followed by ngspice's `at= t` style pairs
fn measure_line(input: &str) -> IResult<&str, (&str, f64)> {
    all_consuming(terminated(
        preceded(space0, assignment),
        pair(many0(preceded(space1, assignment)), space0),
    ))(input)
}

fn looks_like_result(line: &str) -> bool {
    let trimmed = line.trim_start();
    match trimmed.find('=') {
        Some(at) => {
            let left = trimmed[..at].trim_end();
            !left.is_empty() && left.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !trimmed[at + 1..].trim().is_empty()
        }
        None => false,
    }
}

const FAILURES: &[&str] = &[
    "simulation(s) aborted",
    "iteration limit reached",
    "timestep too small",
    "singular matrix",
    "could not find a valid modelname",
    "no such vector",
    "out of interval",
    "failed!",
    "unable to open",
    "not found",
    "transient op started",
    "fatal",
];

const TRANSIENT_OP_STARTED: &str = "transient op started";
const TRANSIENT_OP_FINISHED: &str = "transient op finished successfully";

// A deck that asks for ngspice's transient operating point (optran) expects
// its notes; in any other deck the transient operating point is a fallback
// after Newton, gmin and source steps have failed, and fails the run.
pub fn asks_transient_op(deck: &str) -> bool {
    deck.lines().any(|line| line.trim_start().to_ascii_lowercase().starts_with("optran "))
}

pub fn parse_output(stdout: &str, stderr: &str, expected: &[String], transient_op: bool) -> Result<Measures> {
    let mut problems = Vec::new();
    let (mut started, mut finished) = (0usize, 0usize);
    for line in stdout.lines().chain(stderr.lines()) {
        let lower = line.trim().to_ascii_lowercase();
        if transient_op && lower.contains(TRANSIENT_OP_STARTED) {
            started += 1;
            continue;
        }
        if lower.contains(TRANSIENT_OP_FINISHED) {
            finished += 1;
        }
        if lower.starts_with("error") || FAILURES.iter().any(|pattern| lower.contains(pattern)) {
            problems.push(line.trim().to_string());
        }
    }
    if started != finished {
        problems.push(format!("{started} transient operating points started and {finished} finished"));
    }
    let mut measures = Measures::new();
    for line in stdout.lines() {
        if !looks_like_result(line) {
            continue;
        }
        match measure_line(line) {
            Ok((_, (key, value))) if value.is_finite() => {
                measures.insert(key.to_ascii_lowercase(), value);
            }
            _ => problems.push(format!("unparsed result line '{}'", line.trim())),
        }
    }
    if let Some(problem) = problems.first() {
        bail!("ngspice reported: {problem}{}", if problems.len() > 1 { format!(" (and {} more)", problems.len() - 1) } else { String::new() });
    }
    let missing: Vec<&String> = expected.iter().filter(|name| !measures.contains_key(&name.to_ascii_lowercase())).collect();
    if !missing.is_empty() {
        bail!("{} of {} measures missing, first {}", missing.len(), expected.len(), missing[0]);
    }
    Ok(expected.iter().map(|name| (name.to_ascii_lowercase(), measures[&name.to_ascii_lowercase()])).collect())
}

// ------------------------------------------------------------------
// Processes
// ------------------------------------------------------------------

// Seconds of one process: wall clock, and CPU from its resource usage
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Times {
    pub wall: f64,
    pub user: f64,
    pub system: f64,
}

impl Times {
    pub fn cpu(&self) -> f64 {
        self.user + self.system
    }
}

pub struct Finished {
    pub status: ExitStatus,
    pub stdout: Vec<u8>,
    pub stderr: Vec<u8>,
    pub times: Times,
}

fn seconds(time: libc::timeval) -> f64 {
    time.tv_sec as f64 + time.tv_usec as f64 * 1e-6
}

// The child is reaped by its own pid, so workers running side by side each
// read the usage of their own process and never that of the others.
fn reap(pid: u32) -> std::io::Result<(ExitStatus, libc::rusage)> {
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let reaped = unsafe { libc::wait4(pid as libc::pid_t, &mut status, 0, &mut usage) };
        if reaped == pid as libc::pid_t {
            return Ok((ExitStatus::from_raw(status), usage));
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
}

fn read_all(mut pipe: impl Read) -> std::io::Result<Vec<u8>> {
    let mut bytes = Vec::new();
    pipe.read_to_end(&mut bytes)?;
    Ok(bytes)
}

// Runs a command to its end with stdout and stderr captured, as
// Command::output does. Both pipes are drained on threads while the child
// is reaped, because a child that fills one pipe would otherwise stall.
pub fn run_process(command: &mut Command) -> std::io::Result<Finished> {
    let started = Instant::now();
    let mut child = command.stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn()?;
    let stdout = child.stdout.take().expect("stdout is piped");
    let stderr = child.stderr.take().expect("stderr is piped");
    std::thread::scope(|scope| {
        let stdout = scope.spawn(|| read_all(stdout));
        let stderr = scope.spawn(|| read_all(stderr));
        let reaped = reap(child.id());
        let stdout = stdout.join().expect("a pipe reader never panics");
        let stderr = stderr.join().expect("a pipe reader never panics");
        let wall = started.elapsed().as_secs_f64();
        let (status, usage) = reaped?;
        Ok(Finished {
            status,
            stdout: stdout?,
            stderr: stderr?,
            times: Times { wall, user: seconds(usage.ru_utime), system: seconds(usage.ru_stime) },
        })
    })
}

// ------------------------------------------------------------------
// Runner
// ------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Job {
    pub label: String,
    pub deck: String,
    pub expect: Vec<String>,
}

pub struct Runner {
    pub runs: PathBuf,
    pub cache: Cache,
    pub kit_root: PathBuf,
    pub workers: usize,
    pool: rayon::ThreadPool,
    // ngspice processes running now, at most `workers`: the points solved
    // alone run on threads of their own beside the pool's (iv::run_lists)
    running: Mutex<usize>,
    freed: Condvar,
    peak: AtomicUsize,
    pub processes: AtomicUsize,
    pub cached: AtomicUsize,
    milliseconds: AtomicUsize,
    cpu_milliseconds: AtomicUsize,
}

pub fn ngspice_version() -> Result<String> {
    static VERSION: OnceLock<std::result::Result<String, String>> = OnceLock::new();
    VERSION
        .get_or_init(|| {
            let output = Command::new("ngspice").arg("-v").output().map_err(|error| format!("ngspice cannot be started: {error}"))?;
            let text = String::from_utf8_lossy(&output.stdout).to_string();
            text.lines()
                .find(|line| line.contains("ngspice-"))
                .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
                .ok_or_else(|| "ngspice -v printed no version line".to_string())
        })
        .clone()
        .map_err(|message| anyhow!(message))
}

impl Runner {
    pub fn new(runs: PathBuf, cache_folder: PathBuf, kit_root: PathBuf, workers: usize) -> Result<Runner> {
        ngspice_version()?;
        let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build()?;
        Ok(Runner {
            runs,
            cache: Cache::new(cache_folder),
            kit_root,
            workers: workers.max(1),
            pool,
            running: Mutex::new(0),
            freed: Condvar::new(),
            peak: AtomicUsize::new(0),
            processes: AtomicUsize::new(0),
            cached: AtomicUsize::new(0),
            milliseconds: AtomicUsize::new(0),
            cpu_milliseconds: AtomicUsize::new(0),
        })
    }

    pub fn run(&self, job: &Job) -> Result<Measures> {
        Ok(self.run_counted(job)?.0)
    }

    // Measures, and whether ngspice was started for them
    pub fn run_counted(&self, job: &Job) -> Result<(Measures, bool)> {
        let (measures, _, simulated) = self.run_products(job, &[])?;
        Ok((measures, simulated))
    }

    // As run_counted, and the files that the deck writes, kept in the cache beside its measures
    pub fn run_products(&self, job: &Job, products: &[&str]) -> Result<(Measures, Vec<PathBuf>, bool)> {
        let spiceinit = kit::spiceinit_text();
        let expanded = cache::expand(&job.deck, &self.kit_root, 0).with_context(|| job.label.clone())?;
        let key = cache::key(&cache::canonical(&expanded).with_context(|| job.label.clone())?, &spiceinit, &ngspice_version()?);
        let kept: Vec<PathBuf> = products.iter().map(|name| self.cache.product(&key, name)).collect();
        if let Some(measures) = self.cache.get(&key) {
            if job.expect.iter().all(|name| measures.contains_key(&name.to_ascii_lowercase())) && kept.iter().all(|path| path.is_file()) {
                self.cached.fetch_add(1, Ordering::Relaxed);
                return Ok((measures, kept, false));
            }
        }
        let folder = self.runs.join(&job.label);
        std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
        std::fs::write(folder.join("deck.sp"), &job.deck)?;
        std::fs::write(folder.join(".spiceinit"), &spiceinit)?;
        let permit = self.permit();
        eprintln!("  ngspice {} started", job.label);
        let finished = run_process(
            Command::new("ngspice")
                .args(["-b", "deck.sp"])
                .current_dir(&folder)
                .env("SPICE_USERINIT_DIR", &folder)
                .env("OMP_NUM_THREADS", "1"),
        )
        .with_context(|| format!("{}: ngspice cannot be started", job.label))?;
        drop(permit);
        self.processes.fetch_add(1, Ordering::Relaxed);
        let times = finished.times;
        let stdout = String::from_utf8_lossy(&finished.stdout);
        let stderr = String::from_utf8_lossy(&finished.stderr);
        std::fs::write(folder.join(RUN_LOG), format!("{stdout}\n{stderr}\n{}", trailer(&times)))?;
        self.milliseconds.fetch_add((times.wall * 1e3).round() as usize, Ordering::Relaxed);
        self.cpu_milliseconds.fetch_add((times.cpu() * 1e3).round() as usize, Ordering::Relaxed);
        if !finished.status.success() {
            bail!("{}: ngspice exited with {} after {:.1} s; see {}", job.label, finished.status, times.wall, folder.join(RUN_LOG).display());
        }
        let measures = parse_output(&stdout, &stderr, &job.expect, asks_transient_op(&job.deck))
            .with_context(|| format!("{}: see {}", job.label, folder.join(RUN_LOG).display()))?;
        for (name, path) in products.iter().zip(&kept) {
            let written = folder.join(name);
            if !written.is_file() {
                bail!("{}: the deck did not write {name}; see {}", job.label, folder.join(RUN_LOG).display());
            }
            self.cache.put_product(&written, path)?;
        }
        self.cache.put(&key, &measures)?;
        eprintln!("  ngspice {} done in {:.1} s, {:.1} s CPU", job.label, times.wall, times.cpu());
        Ok((measures, kept, true))
    }

    // Waits until fewer than `workers` ngspice processes run, and holds a
    // place until the permit is dropped
    fn permit(&self) -> Permit<'_> {
        let mut running = self.running.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        while *running >= self.workers {
            running = self.freed.wait(running).unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        *running += 1;
        self.peak.fetch_max(*running, Ordering::Relaxed);
        Permit { runner: self }
    }

    pub fn install<R: Send>(&self, work: impl FnOnce() -> R + Send) -> R {
        self.pool.install(work)
    }

    // The most ngspice processes that ran at once
    pub fn peak_running(&self) -> usize {
        self.peak.load(Ordering::Relaxed)
    }

    pub fn processes(&self) -> usize {
        self.processes.load(Ordering::Relaxed)
    }

    pub fn cached(&self) -> usize {
        self.cached.load(Ordering::Relaxed)
    }

    // Wall time of the ngspice processes started here, summed
    pub fn ngspice_seconds(&self) -> f64 {
        self.milliseconds.load(Ordering::Relaxed) as f64 * 1e-3
    }

    // CPU time (user and system) of the same processes, summed
    pub fn ngspice_cpu_seconds(&self) -> f64 {
        self.cpu_milliseconds.load(Ordering::Relaxed) as f64 * 1e-3
    }
}

struct Permit<'a> {
    runner: &'a Runner,
}

impl Drop for Permit<'_> {
    fn drop(&mut self) {
        let mut running = self.runner.running.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        *running -= 1;
        self.runner.freed.notify_one();
    }
}

// ------------------------------------------------------------------
// Run logs
// ------------------------------------------------------------------

// The run log is ngspice's stdout and stderr followed by two trailer
// lines: the CPU time (user and system) read from the process's resource
// usage when it is reaped, then the wall time. The CI budget is read in CPU
// time, because the wall time of a process that shares the cores overstates
// its cost.
pub const RUN_LOG: &str = "ngspice.log";
pub const CPU_TRAILER: &str = "* anvil: ngspice cpu time";
pub const WALL_TRAILER: &str = "* anvil: ngspice wall time";

pub fn trailer(times: &Times) -> String {
    format!("{CPU_TRAILER} {:.3} s user, {:.3} s system\n{WALL_TRAILER} {:.3} s\n", times.user, times.system, times.wall)
}

fn duration(text: &str) -> Result<f64> {
    let seconds: f64 = text.parse().map_err(|_| anyhow!("unreadable time '{text}'"))?;
    if !(seconds.is_finite() && seconds >= 0.0) {
        bail!("time {text} is not a duration");
    }
    Ok(seconds)
}

// The two trailer lines, exactly as trailer writes them, end the log
pub fn logged_times(log: &str) -> Result<Times> {
    let mut lines = log.lines().rev();
    let (wall_line, cpu_line) = (lines.next().unwrap_or(""), lines.next().unwrap_or(""));
    let wall = wall_line
        .strip_prefix(WALL_TRAILER)
        .and_then(|rest| rest.strip_prefix(' '))
        .and_then(|rest| rest.strip_suffix(" s"))
        .ok_or_else(|| anyhow!("the log does not end in '{WALL_TRAILER} N s'"))?;
    let (user, system) = cpu_line
        .strip_prefix(CPU_TRAILER)
        .and_then(|rest| rest.strip_prefix(' '))
        .and_then(|rest| rest.strip_suffix(" s system"))
        .and_then(|rest| rest.split_once(" s user, "))
        .ok_or_else(|| anyhow!("the log gives no CPU time ('{CPU_TRAILER} U s user, S s system' before its wall time)"))?;
    Ok(Times { wall: duration(wall)?, user: duration(user)?, system: duration(system)? })
}

// Every run log below a folder, as (run folder name, times)
pub fn run_logs(folder: &Path) -> Result<Vec<(String, Times)>> {
    let mut found = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        let entries = std::fs::read_dir(&current).with_context(|| format!("reading {}", current.display()))?;
        for entry in entries {
            let path = entry?.path();
            if path.is_dir() {
                pending.push(path);
            } else if path.file_name().is_some_and(|name| name == RUN_LOG) {
                let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
                let times = logged_times(&text).with_context(|| path.display().to_string())?;
                let run = path.parent().and_then(|parent| parent.file_name()).and_then(|name| name.to_str()).unwrap_or_default();
                found.push((run.to_string(), times));
            }
        }
    }
    if found.is_empty() {
        bail!("no ngspice run log below {}", folder.display());
    }
    found.sort_by(|a, b| a.0.cmp(&b.0));
    Ok(found)
}

#[derive(Debug, Clone, PartialEq)]
pub struct CornerTime {
    pub corner: String,
    pub runs: usize,
    pub wall: f64,
    pub cpu: f64,
}

// Runs are named SHORT_CORNER_STEP; one whose name holds no corner is "other".
pub fn per_corner(runs: &[(String, Times)], corners: &[&str]) -> Vec<CornerTime> {
    let group = |corner: &str| CornerTime { corner: corner.to_string(), runs: 0, wall: 0.0, cpu: 0.0 };
    let mut groups: Vec<CornerTime> = corners.iter().map(|corner| group(corner)).collect();
    groups.push(group("other"));
    let mut total = group("total");
    for (run, times) in runs {
        let words: Vec<&str> = run.split('_').collect();
        let at = corners.iter().position(|corner| words.contains(corner)).unwrap_or(corners.len());
        for sum in [&mut groups[at], &mut total] {
            sum.runs += 1;
            sum.wall += times.wall;
            sum.cpu += times.cpu();
        }
    }
    groups.retain(|group| group.runs > 0);
    groups.push(total);
    groups
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn render_fills_every_place() {
        let mut values = BTreeMap::new();
        values.insert("title", "deck".to_string());
        values.insert("stop", "1n".to_string());
        assert_eq!(render("* {{title}}\n.tran 1p {{ stop }}\n", &values).unwrap(), "* deck\n.tran 1p 1n\n");
        assert!(render("* {{title}} {{other}}\n", &values).is_err());
        assert!(render("* {{title}}\n", &values).is_err());
        assert!(render("* {{title\n", &values).is_err());
    }

    #[test]
    fn measures_are_read() {
        let stdout = "Note: something\nhigh_up_0           =  -3.329214e+00\nt50 =   3.65019e-09 at= 1.0e-09\n";
        let measures = parse_output(stdout, "", &names(&["high_up_0", "t50"]), false).unwrap();
        assert_eq!(measures["high_up_0"], -3.329214);
        assert_eq!(measures["t50"], 3.65019e-9);
    }

    #[test]
    fn empty_output_fails() {
        assert!(parse_output("", "", &names(&["high_up_0"]), false).is_err());
    }

    #[test]
    fn missing_measure_fails() {
        assert!(parse_output("a = 1\n", "", &names(&["a", "b"]), false).is_err());
    }

    #[test]
    fn failed_measure_fails() {
        let stdout = "a = 1\n meas dc b find i(vmeas) at=3 failed!\n";
        assert!(parse_output(stdout, "", &names(&["a"]), false).is_err());
        assert!(parse_output("a = 1\n", "Error: measure  b  find(AT) : out of interval\n", &names(&["a"]), false).is_err());
    }

    #[test]
    fn unparsed_result_line_fails() {
        assert!(parse_output("a = 1.2.3\n", "", &names(&["a"]), false).is_err());
        assert!(parse_output("a = nan\n", "", &names(&["a"]), false).is_err());
        assert!(parse_output("a = 1 and more\n", "", &names(&["a"]), false).is_err());
    }

    // The transient operating point passes only in a deck that asks for it,
    // and only when every one that started finished
    #[test]
    fn transient_operating_point_only_where_asked() {
        let stderr = "Note: Transient op started\nNote: Transient op finished successfully\nNote: Transient op started\nNote: Transient op finished successfully\n";
        assert_eq!(parse_output("a = 1\n", stderr, &names(&["a"]), true).unwrap()["a"], 1.0);
        assert!(parse_output("a = 1\n", stderr, &names(&["a"]), false).is_err());
        let unfinished = "Note: Transient op started\nNote: Transient op finished successfully\nNote: Transient op started\n";
        let error = parse_output("a = 1\n", unfinished, &names(&["a"]), true).unwrap_err().to_string();
        assert!(error.contains("2 transient operating points started and 1 finished"), "{error}");
        assert!(parse_output("a = 1\n", "Note: Transient op started\nWarning: Transient op failed\n", &names(&["a"]), true).is_err());
        assert!(parse_output("a = 1\n", "Note: Transient op started\ndoAnalyses: iteration limit reached\nNote: Transient op finished successfully\n", &names(&["a"]), true).is_err());
        assert!(asks_transient_op("* deck\n.control\noptran 0 0 0 100n 10u 0\ndc vidx 0 3 1\n.endc\n"));
        assert!(!asks_transient_op("* deck mentions optran in a comment\n.control\ndc vidx 0 3 1\n.endc\n"));
    }

    #[test]
    fn non_convergence_fails() {
        for line in ["doAnalyses: iteration limit reached", "run simulation(s) aborted", "Error: Timestep too small"] {
            assert!(parse_output("a = 1\n", line, &names(&["a"]), false).is_err(), "{line}");
        }
    }

    fn times(wall: f64, user: f64, system: f64) -> Times {
        Times { wall, user, system }
    }

    fn shell(script: &str) -> Finished {
        run_process(Command::new("sh").args(["-c", script])).unwrap()
    }

    // Known work: a sleep costs no CPU time, a busy loop costs its wall time
    #[test]
    fn sleeping_process_costs_no_cpu_time() {
        let times = shell("sleep 1").times;
        println!("sleep: wall {:.3} s, cpu {:.3} s ({:.3} user, {:.3} system)", times.wall, times.cpu(), times.user, times.system);
        assert!(times.wall >= 1.0, "{times:?}");
        assert!(times.cpu() < 0.2, "{times:?}");
    }

    // A spinning shell's CPU time against the shell's own count of it
    // (`times`, whose first line is the shell's user and system time), which
    // the load of other processes does not change as it changes the wall time
    #[test]
    fn spinning_process_costs_its_cpu_time() {
        let finished = shell("i=0; while [ $i -lt 800000 ]; do i=$((i + 1)); done; times");
        let times = finished.times;
        let printed = String::from_utf8_lossy(&finished.stdout).to_string();
        let seconds = |word: &str| -> f64 {
            let (minutes, rest) = word.split_once('m').unwrap_or_else(|| panic!("'{word}' in the output of times"));
            minutes.parse::<f64>().unwrap() * 60.0 + rest.trim_end_matches('s').parse::<f64>().unwrap()
        };
        let own: f64 = printed.lines().next().unwrap_or_else(|| panic!("times printed '{printed}'")).split_whitespace().map(seconds).sum();
        println!("spin: wall {:.3} s, cpu {:.3} s ({:.3} user, {:.3} system), the shell's own count {own:.3} s", times.wall, times.cpu(), times.user, times.system);
        assert!(own >= 0.3, "the loop must run long enough to compare, {own} s");
        assert!((times.cpu() - own).abs() <= 0.05 + 0.1 * own, "{times:?} against {own} s");
        assert!(times.cpu() <= times.wall + 2e-3, "{times:?}");
    }

    // More than a pipe's buffer on both streams, and the exit status kept
    #[test]
    fn process_output_and_status_are_kept() {
        let finished = shell("head -c 300000 /dev/zero; head -c 200000 /dev/zero >&2; echo done; exit 3");
        assert_eq!(finished.stdout.len(), 300005);
        assert!(finished.stdout.ends_with(b"done\n"));
        assert_eq!(finished.stderr.len(), 200000);
        assert_eq!(finished.status.code(), Some(3));
        assert!(shell("true").status.success());
    }

    #[test]
    fn logged_times_are_read() {
        let log = format!("x = 1\n\nNote: done\n{CPU_TRAILER} 10.125 s user, 0.25 s system\n{WALL_TRAILER} 12.345 s\n");
        assert_eq!(logged_times(&log).unwrap(), times(12.345, 10.125, 0.25));
        let written = times(3.4567, 2.5, 0.0626);
        assert_eq!(logged_times(&format!("x = 1\n{}", trailer(&written))).unwrap(), times(3.457, 2.5, 0.063));
    }

    #[test]
    fn log_without_cpu_time_fails() {
        assert!(logged_times("x = 1\n").is_err());
        assert!(logged_times("").is_err());
        assert!(logged_times(&format!("x = 1\n{WALL_TRAILER} 12.3 s\n")).is_err());
        assert!(logged_times(&format!("{WALL_TRAILER} 12.3 s\n{CPU_TRAILER} 1 s user, 0 s system\n")).is_err());
        assert!(logged_times(&format!("{}more\n", trailer(&times(1.0, 1.0, 0.0)))).is_err());
    }

    #[test]
    fn garbled_time_fails() {
        let log = |cpu: &str, wall: &str| format!("x = 1\n{CPU_TRAILER} {cpu}\n{WALL_TRAILER} {wall}\n");
        assert!(logged_times(&log("1 s user, 0.5 s system", "2 s")).is_ok());
        for (cpu, wall) in [
            ("twelve s user, 0.5 s system", "2 s"),
            ("1 s user 0.5 s system", "2 s"),
            ("1 s user, 0.5 s", "2 s"),
            ("1.5", "2 s"),
            ("1 s user, 0.5 s system", "2"),
            ("1 s user, 0.5 s system", "2  s"),
            ("1 s user, -0.5 s system", "2 s"),
            ("1 s user, 0.5 s system", "-2 s"),
            ("inf s user, 0.5 s system", "2 s"),
            ("1 s user, NaN s system", "2 s"),
            ("1 s user, 0.5 s system", "inf s"),
        ] {
            assert!(logged_times(&log(cpu, wall)).is_err(), "{cpu} / {wall}");
        }
    }

    #[test]
    fn run_logs_are_found_below_a_folder() {
        let folder = std::env::temp_dir().join(format!("anvil-run-logs-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        assert!(run_logs(&folder).is_err());
        for (run, wall, user) in [("a_typ_dc", 1.5, 1.25), ("runs/b_max_iv", 2.25, 2.0)] {
            std::fs::create_dir_all(folder.join(run)).unwrap();
            std::fs::write(folder.join(run).join(RUN_LOG), trailer(&times(wall, user, 0.125))).unwrap();
        }
        assert_eq!(run_logs(&folder).unwrap(), [("a_typ_dc".to_string(), times(1.5, 1.25, 0.125)), ("b_max_iv".to_string(), times(2.25, 2.0, 0.125))]);

        // A log of the wall time alone names its file
        std::fs::create_dir_all(folder.join("c_min_dc")).unwrap();
        let wall_only = folder.join("c_min_dc").join(RUN_LOG);
        std::fs::write(&wall_only, format!("{WALL_TRAILER} 1.5 s\n")).unwrap();
        let error = format!("{:#}", run_logs(&folder).unwrap_err());
        assert!(error.contains(&wall_only.display().to_string()) && error.contains("CPU time"), "{error}");
        std::fs::write(&wall_only, "cut short\n").unwrap();
        assert!(run_logs(&folder).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn time_is_summed_per_corner() {
        let runs = [
            ("gpiov2_typ_dc_round0".to_string(), times(10.0, 6.0, 0.5)),
            ("gpiov2_max_iv_fresh".to_string(), times(4.5, 3.0, 0.25)),
            ("gpiov2_typ_ccomp".to_string(), times(1.0, 0.75, 0.0)),
            ("bistable_dc".to_string(), times(0.5, 0.25, 0.125)),
        ];
        let group = |corner: &str, runs: usize, wall: f64, cpu: f64| CornerTime { corner: corner.to_string(), runs, wall, cpu };
        assert_eq!(
            per_corner(&runs, &["typ", "min", "max"]),
            [group("typ", 2, 11.0, 7.25), group("max", 1, 4.5, 3.25), group("other", 1, 0.5, 0.375), group("total", 4, 16.0, 10.875)]
        );
    }

    #[test]
    fn tolerated_notes_pass() {
        let stderr = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n";
        let stdout = "Total analysis time (seconds) = 7.5\na = 1\n";
        assert_eq!(parse_output(stdout, stderr, &names(&["a"]), false).unwrap()["a"], 1.0);
    }
}
