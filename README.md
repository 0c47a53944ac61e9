<!-- ------------------------------------------------------------------
     README.md: ANVIL, IBIS models of sky130_fd_io pads from ngspice
     ------------------------------------------------------------------ -->

# ANVIL

## 1 Design

ANVIL characterises pad buffers of the sky130_fd_io library in ngspice and
writes IBIS 4.2 models, one file per buffer and corner. Each I-V table
([Pulldown], [Pullup], [GND Clamp], [POWER Clamp]) is predicted by an adaptive
surrogate from as few simulated DC operating points as its error estimate
allows, and every table row is marked `| sim` or `| pred`. C_comp comes from
the pad admittance at 10 MHz in high impedance. [Rising Waveform] and
[Falling Waveform] are written into 50 ohm to ground and to VDD, and [Ramp] is
taken from two of them. Vinl and Vinh are read from the input path.

The buffers are described in `buffers/`, one file each. `gpiov2.toml`
(sky130_fd_io__top_gpiov2, DM = 110, SLOW = 0) is characterised at typ, min
and max. `ovtv2.toml` (sky130_fd_io__top_gpio_ovtv2, DM = 110, SLOW = 0,
SLEW_CTL = 00) gives every pin from the kit's Verilog model, and its netlist
is prepared with its own edits. It asks for its DC points above 0.3 VDD to
be solved alone from rest, and for trap with ngspice's own `trtol = 7`
(below). It declares no corner: solved that way, its points above VDDIO lie
on more than one branch, and its I-V surrogate runs out of points on the
pull-up at typ, min and max (design review G11). All three stand in
`signoff/pending`. `xres4v2.toml` (sky130_fd_io__top_xres4v2, the input-only
reset pad, IBIS Model_type Input) passes the pad to XRES_H_N with the input
stage on VDDIO, and its model holds the two clamp tables, C_comp, and Vinh
and Vinl where XRES_H_N crosses half of VDDIO. It is characterised at typ,
min and max and written at typ; at min and max its C_comp by charge lies 24
and 37 % from C_comp by AC admittance, so those two models are withheld
(design review X3). Its weak pull-up reaches the pad only when TIE_WEAK_HI_H is
tied to PAD_A_ESD_H outside the cell. It is not modelled yet, because within
the rails it lies in the one high-impedance current, which a split by
voltage cannot put into [POWER Clamp] (`signoff/pending`); PAD_A_ESD_H is
never driven (design review R5).

The tool prepares the kit netlist with a short edit list
(`kit/sky130_fd_io.edits.toml`) and writes one netlist per declared cell,
`build/netlist/CELL.spice`, holding that cell's subcircuit and every
subcircuit below it and nothing else; an edit outside every declared cell, or
one that matches no instance, is an error. It renders its own decks from the templates in
`decks/`, runs ngspice in batch mode on two workers, and reads the `.measure`
results with a nom parser. A failed, missing or unparsed measure, a
non-convergence or a non-zero exit fails the run, and no failed run is given a
default. Results of successful runs are cached in `build/cache/` under the
SHA-256 of the fully expanded deck, so a changed netlist, template or setting
is simulated afresh. The key is taken over what ngspice reads (comments
dropped, the kit's `.lib` section written out), so a bench that renders a deck
of the characteriser, with signoff's header, reuses its run, and the ramp's
raw data is kept with it.

Every curve is extracted two ways. A slow ramp of the pad, from 2 % below
-VDD to 2 % above 2 VDD in 1 ms and back in 1 ms, is run first, one run per
state. It is sampled at least every 2 mV, or every 10 mV in a state where
`anvil ramp-step` proved the coarser step at every corner and the buffer's
description names it under `[ramp]` with that run as its reason. It places round 0 of the DC points
where its curvature needs them, guides later points, and is compared with the
DC tables. The DC points alone give the table values. Each DC point is an
independent operating point, a function of its voltage alone, and each curve
keeps its own points. Newton serves them in one sweep through the chosen
voltages. Where the pad has more than one DC solution, Newton can converge on
one that no transient reaches, so a description may ask, with its reason, for
every point above a bound (`above_vdd`, a multiple of VDD) to be solved alone
from rest: ngspice's transient operating point (`optran 0 0 0 100n 10u 0`)
and then `op`, in a deck of its own (`decks/iv_op.sp`) that holds no other
point. Such points are independent jobs on the workers, side by side with the
Newton sweep, and each is cached on its own; the iv and load-line benches
solve their fresh points the same way. ovtv2 asks for it above 0.3 VDD:
driven high above VDDIO, Newton gave 24.16 mA at 4.733 V at typ, where the
slow ramp gives 4.296 mA and the point solved alone 4.270 mA, and below
VDDIO Newton failed at 1.2403 V at min in the high-impedance state, near the
receiver's Vinl (design review G5, G9). A transient operating point inside a
sweep would start each point from the state that the point before left, so
it is never used there; in a Newton deck it is ngspice's last fallback, and
it fails the run. The high-impedance state is simulated at every
curve's points, because the driver curves are differences with it.

The surrogate interpolates the DC points with a monotone cubic
(Fritsch-Carlson) and compares it at each interval's midpoint with a local
quadratic least-squares fit (nalgebra). An interval whose difference exceeds a
quarter of the tolerance max(5 %, 0.2 mA), or across which the ramp departs
from the cubic by more than a quarter of it, gets new points in the next
round: the midpoint, or the ramp's knee. A departure bracketed by DC points
closer than 10 mV, or one where both bounding DC points already disagree with
the ramp, is recorded as a finding and no longer marked. A step, an interval
narrower than the indicator's 2 mV whose two currents differ by more than the
tolerance, is cut in four each round until its points are 0.2 mV apart, and
is then a finding with both currents in [Notes]; the cubic and the quadratic
fits end on either side of it, so that it marks no neighbouring interval. An
I-V table holds no hysteresis, so the table follows each point's branch to
its side of the step, and the iv bench judges the step's interval like any
other. The budget is 80 points per curve and 8 rounds. The table is then chosen on one voltage grid so
that linear interpolation, as an IBIS simulator reads it, stays within a
quarter of the tolerance, with at most 100 rows.

DC and ramp are compared at every table row by `.measure ... find ... when`,
and the ramp's upward and downward halves at every sample. Where two differ
by more than the tolerance, the range is a finding in the run report and the
`.ibs` file's [Notes], with both values. A finding never stops a model being
written, because the iv bench proves the DC values on their own. Vinh and
Vinl come from a ramp of their own in the high-impedance state, the pad from
ground to VDD in 1 ms and back in 1 ms with a sample at least every 2 mV:
they are where the input path's output (IN) crosses half of VCCD on the
upward and downward halves. The run fails unless both halves cover ground to
VDD, IN switches once on each, and each threshold lies where IN switches on
its own half. C_comp is
measured a second time by the charge that a 1 V/ns ramp of 0.5 V at VDD / 2
draws; the file keeps the AC value.

The V-t tables come from four transients per corner, the pad into 50 ohm to
ground and to VDD, rising and falling, without package or fixture capacitance,
the data pin switched by a 10 ps edge. Each runs until half the period of the
buffer's highest stated frequency, which `buffers/SHORT.toml` gives with its
reason (the kit states none; gpiov2 states 4 MHz, because its slowest waveform
settles 110 ns after the edge; ovtv2 states 1.8 MHz, because its falling edge
into 50 ohm to VDD at min settles 250.8 ns after it, run "ovt3"), with a
100 ps step limit and `trtol = 1`. The edges are integrated by trap, or by
gear, or with another `trtol`, where the description asks with its reason.
ovtv2 asks for trap with ngspice's own `trtol = 7`, because with `trtol = 1`
its falling edges at min stop with "timestep too small" 10 ps after the data
edge, and with gear its rising edge at max does; with `trtol = 7` that edge
stays within 0.316 % of the swing of a `trtol = 1` run that completes (run
"ovvt2" D), and the four typ waveforms within 0.54 % (runs "ovtdc" and
"ovt3"). The benches' transistor edges take the same method. The
DC operating point of the pad with its fixture in the new state is the final
level; a waveform settles when it stays within 2 % of its swing of it. All
waveforms of one buffer, at every declared corner, are shifted by one common
D, so that t = 0 lies where the earliest of them leaves its initial value by
0.5 % of its swing, and none departs by 1 % before t = 0. A characterisation of
some corners takes the other corners' waveforms from the cache, or simulates
them. A waveform that does not settle within the window leaves its model out
of `build/ibis/`, and the run names it and fails. Rows are chosen so that
linear interpolation stays within 0.5 % of the swing of the simulated
waveform, at most 1000. Each file's [Notes] gives D, each waveform's first
departure, settling and rows, its last value against the level of the written
I-V tables, and the slow tail of gpiov2 (the share of the swing left 10 ns
after the data edge, and its fitted time constant) as a finding. [Ramp] is
dV/dt from 20 % to 80 % of the swing between the DC levels, rising into 50 ohm
to ground and falling into 50 ohm to VDD.

The driver of gpiov2 turns on in three stages whose I-V shapes differ: the
strong_slow devices behind 250 ohm first, nearly linear, then the strong units
on PD_H[2] and PU_H_N[2], then those on PD_H[3] and PU_H_N[3], whose gates the
weak leg of the pre-driver finishes (the slow tail). Two waveforms cannot hold
such a driver on a load between the rails, so each stage is written as a
scheduled model of a [Driver Schedule], with all delays 0. A zero-volt meter
of the edit list sits on each stage's devices, and `buffers/gpiov2.toml`
names them. Each meter's current, driven state less high impedance, is a
curve of its own in the surrogate, read from the same DC points and put on
the grid of the buffer's tables. A simulator that reads [Driver Schedule]
adds the scheduled models and ignores the top-level [Pulldown] and [Pullup]
(IBIS 4.2 specification, keyword [Driver Schedule]), so each stage's table is
its share of the buffer's table, in proportion to its meter's current at that
row, and the stages add up to [Pulldown] and [Pullup] at every row. Where the
meters together carry less than 0.2 mA, each stage keeps its own meter's
current. Each stage gets its
switching coefficients from its meter's current in the four waveform runs,
less the current of the capacitance behind the meter (read in the AC run of
C_comp), fitted over both fixtures of each edge. Its V-t tables are the
waveforms that the stage alone, without C_comp or clamps, gives into each
fixture with those coefficients, so that the two-fixture solve of any
simulator gives them back. C_comp and the clamps stay with the top-level
model, whose own tables and waveforms serve a simulator that does not read
[Driver Schedule], but played back alone they miss the playback bound on a
load between the rails, by up to 6.47 times the bound at max on the falling
edge (Playback study, section 2, run "pb0"). The V-t tables of every model
run between the levels that its I-V tables give with the fixture: the
simulated waveform's DC levels are moved onto them, by a few millivolts, and
every sample with them along the swing, so that the coefficients start and end
at 0 and 1.

Beyond the rails the meters together read more than the pad's driver
current: at typ with the pad at -VDD the pull-up meters add up to
-44.97 mA against -38.97 mA at the pad, and at 2 VDD the pull-down meters to
98.67 mA against 93.20 mA. The difference is the strong_slow stage's other
device. Both strong_slow devices sit on one node (`strong_slow_pad` of
`sky130_fd_io__gpiov2_odrvr_sub`), 422 ohm from the pad through `Xresd_q0`
(249 ohm) and `Xres_q0` (173 ohm). In high impedance with the pad at -VDD
that node lies at -0.774 V, and the strong_slow pull-down's meter carries
5.82 mA from ground through the resistors to the pad (5.67 mA in its drain
junction, 0.15 mA in its channel), which is part of the clamp current.
Driven high, the pull-up lifts the node to +0.668 V and that current stops,
so its change shows on the pull-down's meter, not on the pull-ups', and the
pad sees only the net change. At 2 VDD the strong_slow
pull-up's drain junction to its n-well does the same (5.44 mA). The weak leg
behind `Xres_weak_q0`, which has no meter, gives the last 0.18 mA and
0.03 mA. The driver devices' own junctions (reverse biased at both ends)
and the path from the pad to the fast and late units, which has no series
resistance, add nothing: the ampere-level clamp currents are the same in
the driven state and in high impedance. At 0, 1.65 and 3.3 V the two agree
within 1 uA, and at 5.0 V the pull-downs differ by 2.05 mA for the same
cause. These figures come from DC sweeps of a copy of the prepared
netlist with zero-volt meters added on the weak leg and the unmetered
branches (probe run "meterpath", typ only). The proportional share gives
part of the strong_slow node's junction current to the fast and late
stages; this stands in `signoff/pending` as `ibis:stages:node_share`.

`anvil subckt` writes a model back out as a behavioural ngspice subcircuit, in
which the pullup and pulldown tables are scaled by switching coefficients
solved from the two waveforms of each edge at every row and started by the
data input, and which plays back the four waveforms of
`samples/gpiov2_typ.ibs` within 0.5 % of their swing. A model with a
[Driver Schedule] is played back as the sum of its scheduled models, each
with its own tables, coefficients and on-delays, beside the top-level model's
C_comp and clamps. The playback bench drives that subcircuit and the
transistor pad into the same load, with the data edge of the model placed at
the trigger (the pad's data edge plus the common shift D read from [Notes]),
and compares their 50 % crossings by `.measure` in the expected direction.
For an input model `anvil subckt` writes the clamp tables and C_comp
between the pad and the rails (pins pad, VDD, ground). The playback bench
drives that subcircuit and the transistor pad in high impedance through
50 ohm from a source that runs from -0.2 VDD to 1.2 VDD and back, edges of
0.5 ns, each level held 5 ns, with a 1 ps step limit
(`decks/playback_input_*.sp`). It compares their 50 % crossings of VDD / 2,
each edge counted from the source's own 50 % time in the pad's run, against
the same bound as the I/O models', and their worst ratio enters
playback_crossing; the peak, the trough and both settled levels of pad and
model are printed beside it (design review R9).

The C_comp bench also reads the kit's own Liberty view of the cell, where
the kit ships one for the corner (`src/liberty.rs`, by the file's group and
attribute names and its units), and prints C_comp against the `capacitance`
of pin PAD as a reported figure with no bound. gpiov2's C_comp is 54.3 and
51.8 % of the kit's 1.1172 and 1.1630 pF at typ and min, and xres4v2's 26.6
and 25.1 % of 0.9324 and 0.9910 pF (run "x25ccomp", `anvil verify --bench
ccomp` on the models of runs g9gpio and x24char). The kit has no view at
max, and the bench names the file it looked for. The delay part of the kit
bench, against the views' OUT to PAD tables, is not built yet
(`signoff/pending`).

Every written table, the stages' included, is proved against fresh ngspice
points by the iv bench, which `signoff` runs at each corner. It judges each
stage against its share of the fresh driver current, taken in proportion to
the stages' meters at the same point, and the stages' sum against the fresh
driver current itself, as a simulator that reads [Driver Schedule] adds them.
It prints the meters' own sum against the fresh driver current beside them,
as a reported figure. Beside it run the agreement bench
(the ramp's capacitive current and the findings), the C_comp bench (the two
methods), the ramp bench, which simulates each [Ramp] edge afresh with a
10 ps step and `.measure`, and fails when a V-t table lasts longer than half
the period, starts after leaving its initial level or ends more than 2 % from
a fresh DC level, the playback bench, which fails when the corners' files
of a buffer state two different D, and the load-line bench.

The load-line check solves the tables of each driven state, with the clamps,
against 50 ohm to GND and to VDD, and two copies of the buffer, one high and
one low, across 50 ohm. The tables are piecewise linear, so each segment is
solved exactly and every operating point is listed; a load line that runs
along a segment is reported as that stretch. A row where the gap between the
tables and the load line has a local minimum within the iv tolerance, without
changing sign, is a near-tangent: the bench simulates nine fresh DC points of
the pad across the two intervals around it, and a fresh crossing that lies
farther from every table crossing than the tolerance over the gap's slope is
a hidden operating point. Each operating point is then compared with a DC
operating point of the transistor pad with the same load, started from the
tables' point, in current at the pad's voltage against the iv tolerance. The
characteriser writes the tables' operating points into [Notes], and a case
with more than one is a finding there, never a reason to withhold a model. The buffers and their pin connections are
described in `buffers/`, and the corners are read from the locked limits file
`signoff/anvil.limits.toml`.

## 2 Set-up

The following tools are needed, as installed on the project's machines:
ngspice 45, the sky130A kit in `$PDK_ROOT`, Rust (cargo) and the sign-off
command `signoff`. The crates named by the requirements (clap, nom, nalgebra,
rayon) are all served by crates.io, so none was replaced.

Two commands do all of the set-up on a fresh machine. The first runs the main
job on the default kit (sky130A) and writes `build/ibis/*.ibs` with reports in
`build/report/`. The second runs the tests.

    cargo build --release && target/release/anvil characterize
    cargo test --release

`.ci/run` runs both, characterises CI's sample (`signoff/sample.toml`, section
3) afresh with the corners side by side (one process a corner, two workers each, a log each in
`build/log/`), and then runs the sign-off. It prints each stage's time and the
ngspice time, wall and CPU, that the characterisation, the benches and the planted faults used.

`anvil characterize` on two workers takes, per buffer and corner, the
following ngspice CPU time and wall time. The gpiov2 figures come from run
"charwall" (2026-12-21, a clean clone, one process a corner side by side, each
held to two cores of its own with `taskset`, empty cache). Without `--sample`
the command also characterises the withheld models, so ovtv2 at typ is
characterised beside gpiov2 and written to `build/withheld/`; its figure comes
from run "ovtchar" (the same day, held to two cores).

| buffer and corner | ngspice CPU time | wall time on two workers |
|---|---|---|
| gpiov2 typ | 588 s | 360 s |
| gpiov2 min | 541 s | 309 s |
| gpiov2 max | 653 s | 392 s |
| ovtv2 typ (withheld) | 1942 s | 1519 s |

## 3 Sign-off

`signoff` is a tool that the project needs. The project configures it in
`signoff/anvil.toml`, which includes the locked limits, and CI runs it whole:

    signoff run signoff/anvil.toml

Only a last line of `SIGNOFF PASS` is signed off. Items that are not built or
not met yet stand in `signoff/pending`, one row each with its reason, and CI
prints that list. An accuracy row never stands there.

A buffer's description declares the corners whose models are written
(`corners`), and may list others under `[withheld]`, each with its measured
error. A withheld model is characterised into `build/withheld/` and judged by
every bench, which prints its figures, but the gated figure of each bench is
the worst over the written models, and a corner without a written model
fails. Every withheld model stands in `signoff/pending` as
`ibis:CELL/CORNER`, and a test keeps the two lists equal.

CI has a budget of 100 CPU-minutes of ngspice time. It is read in CPU time
(user and system), because the wall time of a process that shares the cores
overstates its cost. Each run log (`ngspice.log` in the run folder) ends with
the CPU time of its ngspice process, read from the process's own resource
usage when it is reaped, and then its wall time.

CI characterises and proves a fixed sample, `signoff/sample.toml`, because
the whole set would exceed the budget. `anvil characterize`, `anvil bench`
and `anvil verify` take it with `--sample`, and a sample must name described
corners once each and hold a written I/O model at every locked corner. The
sample holds gpiov2 at typ, min and max, and xres4v2 at typ, the input
model. ovtv2 would be proved by the release run alone, because its DC
points above 0.3 VDD are each solved alone from rest, at 9.1 to 32.4 s of CPU
a point against 1 to 3 s for a Newton point in a sweep (runs "g9run", "g9b"
and "g9newton"); a test keeps such a buffer out of the sample. The
whole set is proved by a release run:

    .ci/release

It characterises every declared and withheld model, runs
`signoff run signoff/anvil_release.toml` (the same cells, benches and rows as
CI, no planted faults, every sample compared) and writes `reports/release.md`
with `anvil release-report`: the verdict, the commit, the rows' figures and
each model's figures per corner. The first release run, "rel1" (2026-12-22,
`.ci/release` on a clean clone of commit f8a403d, 8 cores, empty HOME,
beside CI run ci35), ended in SIGNOFF PASS in 668 s with gpiov2 at typ, min
and max: characterisation 336 s and 23.4 CPU-minutes of ngspice, sign-off
279 s and 21.6 CPU-minutes; its figures equal those of CI run ci34. The last
release run, "rel2" (`.ci/release` on a clean clone of commit bf5a07c, beside
CI run ci38), ended in SIGNOFF PASS in 1169 s with gpiov2 and xres4v2 at
typ, min and max, xres4v2's min and max withheld and judged:
characterisation 666 s and 38.0 CPU-minutes, sign-off 464 s and
24.8 CPU-minutes. `reports/release.md` is its report, generated by `anvil
release-report`. ovtv2 is in neither run, because it is characterised at
no corner (design review G11).

## 4 Commands

The commands of `anvil` are given in the following table.

| command | what it does |
|---|---|
| `anvil netlist` | writes `build/netlist/CELL.spice` for each declared cell from the kit netlist and the edit list |
| `anvil characterize` | characterises every declared buffer and corner, or those named by `--buffer` and `--corner` (`--jobs`, `--kit`); a name that does not exist is an error |
| `anvil bench NAME` | the bench `iv`, `agreement`, `ccomp`, `ramp`, `playback` or `loadline`, run by signoff with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` |
| `anvil guidance` | DC points and rounds per curve with and without the ramp's guidance, on the same netlist in one run (`--buffer`, `--corner`) |
| `anvil ramp-step` | the table ramps of the states named by `--state` at a coarser step (`--mv`, 10 by default) against the 2 mV ramps, per buffer and corner: the ramp currents at every table voltage, the two halves' findings, the bracketed departures, and the DC points and rounds per curve side by side (`--buffer`, `--corner`, `--jobs`) |
| `anvil verify` | the benches without signoff, with the kit's header (`--corner`, `--bench`) |
| `anvil playback` | the playback bench without signoff, with the kit's header, into the loads named by `--load` (`gate`, the diagnosis loads `r30` and `r150`, the scoring loads `r33`, `r100`, `rc` and `line`; `--corner`, `--jobs`, `--sample`) |
| `anvil loadline FILE...` | solves each file's [Pin] model against 50 ohm segment by segment: driven high and low into 50 ohm to GND and to VDD, and two copies, one high and one low, across 50 ohm; lists every operating point and every near-tangent row |
| `anvil parse FILE` | reads an `.ibs` file, checks that it writes back to the same bytes, and lists its tables and waveforms |
| `anvil subckt FILE.ibs` | writes a model of the file as a behavioural SPICE subcircuit with pins pad, in, vdd and vss, to stdout or `--output` (`--model`, by default the one that [Pin] names; `--threshold`, 0.5 V of `in` above `vss`) |
| `anvil cost FOLDER...` | sums the ngspice wall time and CPU time (user and system) recorded in the run logs below each folder, per corner; a log without its CPU time fails with its path |
| `anvil release-report REPORT` | the Markdown report of a release run from signoff's `report.json` and the bench logs beside it (`--commit`, `--date`) |

`anvil characterize`, `anvil bench`, `anvil guidance`, `anvil ramp-step`, `anvil verify` and
`anvil playback` take `--sample FILE`, which narrows them to the models that
the file lists.

The parser reads IBIS 4.2 files of one component. It refuses, with the line,
every keyword or subparameter that it does not read (an IBIS 4.2 keyword such
as [Model Selector] as unsupported, any other as unknown), every line below a
keyword that the keyword does not hold, a line longer than the 120 characters
that IBIS 4.2 allows, a byte that is not ASCII, a lone CR line ending, and a
[File Name] other than the file's own name.

A staged driver is written as the [Pin]'s [Model] with a [Driver Schedule]
below its C_comp, followed by the scheduled models (Model_type 3-state), which
may have no clamp tables and a C_comp of 0. Each schedule row must name a
[Model] of the file and give four delays, each a time of 0 or more or NA. At
least one of Rise_on_dly and Fall_on_dly must be given, and an off delay needs
its on delay and must be later than it. A scheduled model holds no schedule of
its own and is named by no [Pin].

## 5 Files

The repository is laid out as follows.

| path | holds |
|---|---|
| `src/` | the tool: kit and netlist, decks and ngspice runs, surrogate, I-V, C_comp and ramp extraction, IBIS writer and parser, benches |
| `decks/` | SPICE deck templates |
| `buffers/`, `kit/` | buffer descriptions and netlist edits |
| `signoff/` | sign-off configurations of CI (`anvil.toml`) and of the release run (`anvil_release.toml`), CI's sample, locked limits and the pending list |
| `reports/` | the report of the last release run (`release.md`, generated by `anvil release-report`) and the report of `anvil ramp-step` |
| `samples/` | the `.ibs` files of the last characterisation of every written model, generated by `anvil characterize`; signoff checks that they equal the ones just built, CI those of its sample and the release run all |
| `tests/cases/`, `tests/faults/` | the project's own test inputs and planted faults |
| `doc/design_review.rst` | the design review table |

## 6 Budget

CI must end within 60 minutes on two cores, so its ngspice time stays under
100 CPU-minutes (architecture section 12). The ngspice time is read as CPU
time, user and system, from each process's resource usage, because the wall
time of a process that shares the cores overstates its cost. The following
table gives a clean-clone run of `.ci/run` with an empty HOME before the
budget work (run ci31, main at 5389fd0, 8 cores, whose logs held wall time
only) and after it, held to two cores (run ci32, `taskset -c 0,1`, commit
17ee90e).

| stage | ci31, 8 cores: wall | ci31: ngspice wall time | ci32, 2 cores: wall | ci32: ngspice CPU time |
|---|---|---|---|---|
| build | 42 s | | 67 s | |
| tests | 48 s | | 60 s | |
| characterise | 949 s | 4121 s | 1070 s | 2049 s |
| benches under signoff | 1113 s | | 758 s | 1484 s |
| planted faults | 2227 s | | 220 s | 177 s |
| whole run | 4380 s (73 minutes) | 9844 s (164 minutes) | 2176 s (36 minutes) | 3710 s (61.8 minutes) |

Three changes make the difference. The high and low table ramps take 10 mV
samples, proved at every corner by run "rampstep" (`anvil ramp-step`, report
in `reports/ramp_step_gpiov2.txt`): their currents at every table voltage stay
within 0.043 of the iv tolerance of the 2 mV ramps, with the same findings
and 166 to 184 DC operating points against 158 to 185. A ramp costs 47 to 59 s
of CPU time at 10 mV against 171 to 182 s for the high-impedance ramp, which
keeps 2 mV, because at 10 mV it adds a bracketed departure of the clamps at
typ and max where the receiver switches. The thresholds' own ramp, from
ground to VDD at 2 mV, costs 69 to 85 s. The length fault is judged by the
load-line bench, which catches it by 13.6 to 17.4 of its bound (run ci32),
instead of the iv bench, whose three corners took 2227 s in the fault's copy
(run ci19). The iv bench runs one job per state, so two workers share it.
In run ci32 all six planted faults were caught on value: the pull-down sign
by iv_unseen (40.27 at min), mA written as A by iv_unseen (20338 at max), the
ramp in nanoseconds by ramp_guard (688 uA at max), one V-t curve shifted by
playback_crossing (16.78 at max), the swapped edges by playback_crossing
(19.93 at min), and the doubled length by loadline_match (17.38 at min).

With xres4v2 at typ in the sample, run ci37 (a clean clone of commit
c08478e, 8 cores, empty HOME, beside the xres4v2 verify runs) took 927 s:
characterisation 459 s and 33.5 CPU-minutes of ngspice, against 29.0 in run
ci34, and the benches and planted faults 24.0 CPU-minutes, against 25.6, so
57.5 CPU-minutes in all. That commit did not yet play the input model back;
the input playback's transistor run at typ took 16 s of CPU time by gear
(run "iptyp"). Run ci39 (a clean clone of commit 23d6881, 8 cores, empty
HOME, nothing else running) took 848 s: build 27 s, tests 39 s,
characterisation 420 s and 34.9 CPU-minutes, sign-off 362 s (benches 277 s,
planted faults 84 s) and 24.6 CPU-minutes, so 59.5 CPU-minutes in all,
against 54.6 in run ci34 before xres4v2.

The release run's time-outs in `signoff/anvil_release.toml` are three times
gpiov2's slowest corner in run ci32, at least 10 minutes, and the iv bench
keeps gpio_ovtv2's 100 minutes at typ by the earlier DC method (run ovt3v),
because its time under the rule of architecture section 5.2 is not measured:
it is characterised at no corner (design review G11). The agreement bench's
follows from its three ramps simulated afresh (294 s of CPU time at max),
because under signoff it takes them from the cache. gpiov2's benches took the
following wall time per corner in run ci32, on two workers beside the other
corners. The agreement and C_comp benches take the characteriser's runs from
the cache.

| bench | typ | min | max |
|---|---|---|---|
| iv | 304 s | 315 s | 419 s |
| agreement, ccomp | 0 s | 0 s | 1 s |
| ramp | 43 s | 72 s | 41 s |
| playback | 88 s | 79 s | 57 s |
| loadline | 17 s | 18 s | 34 s |

The models of run ci32 differ from those of the tables in section 7 by the
10 mV ramps' guidance and by the thresholds' own ramp. Their figures are
given in the following table.

| figure | typ | min | max |
|---|---|---|---|
| Vinh, Vinl | 1.9125, 1.3129 V | 1.7849, 1.2381 V | 2.0173, 1.3807 V |
| DC operating points, rounds | 173, 3 | 166, 3 | 184, 3 |
| iv_unseen | 0.401 | 0.277 | 0.468 |
| playback_crossing | 0.296 | 0.016 | 0.463 |
| loadline_match | 0.148 | 0.191 | 0.112 |
| ramp_edge, ccomp_methods | 0.231 %, 0.68 % | 0.163 %, 2.30 % | 0.039 %, 0.33 % |

The thresholds moved by at most 0.7 mV from those of the high-impedance
table ramp (run ci31). At min the DC points now bracket a departure of the
clamps at 1.7848 V, where the receiver switches: one sample of the 2 mV ramp
reads 0.149 mA against 5 nA at DC. The ramp's time step lost a trailing
digit (2.1300000000000001e-7 became 2.13e-7), and the integration through
the switching took other steps. [Notes] lists it. The clamp curve's DC points
moved with the ramp's guidance, and the clamp split with them, from 1.5000 V
to 0.8924 V, where the high-impedance current is 4.59 nA and 3.26 nA.

## 7 Figures

The figures below come from run ci19, one run of `.ci/run` on a clean clone
of commit "The load-line bench under signoff" (2026-12-20, on this project's
8-core machine, one characterisation process a corner with `--jobs 2` each,
with up to two probe simulations of other work beside it): the
characterisation reports in `build/report/`, the benches under `signoff run`,
and the run logs. The unseen-point ratio is
abs(table - fresh) / max(5 % of abs(fresh), 0.2 mA), and the sign-off bound is
1.0.

| figure | typ | min | max |
|---|---|---|---|
| ramp slope, largest step between samples | 10.296 V/ms, 1.997 mV | 9.360 V/ms, 1.994 mV | 11.232 V/ms, 1.999 mV |
| C_comp times the ramp's slope (bound 2 uA) | 0.0062 uA | 0.0056 uA | 0.0069 uA |
| findings at the table rows (DC and ramp, ramp halves) | 0 | 0 | 0 |
| Vinh, Vinl (hysteresis) | 1.9118, 1.3128 V (0.599 V) | 1.7851, 1.2384 V (0.547 V) | 2.0177, 1.3809 V (0.637 V) |
| DC points of pulldown, pullup, clamp (of them round 0) | 33, 30, 53 (18, 18, 39) | 27, 28, 51 (19, 21, 41) | 33, 31, 54 (20, 20, 39) |
| DC points of the stages' pull-downs, strong_slow, fast, late | 20, 30, 31 | 19, 28, 28 | 23, 32, 31 |
| DC points of the stages' pull-ups, strong_slow, fast, late | 18, 27, 27 | 21, 27, 27 | 20, 27, 27 |
| DC rounds in all | 5 | 3 | 4 |
| DC operating points of high, low, high impedance | 32, 35, 110 | 28, 28, 99 | 31, 36, 113 |
| table rows (sim, pred in [GND Clamp]) | 74 (40, 34) | 72 (39, 33) | 76 (38, 38) |
| clamp split, V(pad) | 1.6500 V | 1.5000 V | 2.0178 V |
| C_comp, AC at 10 MHz (written) | 0.6064 pF | 0.6026 pF | 0.6128 pF |
| C_comp, charge of a 1 V/ns ramp of 0.5 V (ccomp_methods) | 0.6105 pF (+0.68 %) | 0.6165 pF (+2.30 %) | 0.6148 pF (+0.33 %) |
| V-t settling to 2 %, rising to GND, falling to VDD (t from the shifted t = 0) | 52.27, 61.72 ns | 75.07, 110.38 ns | 35.14, 35.00 ns |
| V-t settling, rising to VDD, falling to GND | 0.83, 0.75 ns | 1.23, 1.07 ns | 0.58, 0.51 ns |
| slow tail: share left 10 ns after the edge, time constant, rising to GND | 15.1 %, 21.0 ns | 12.3 %, 36.1 ns | 16.2 %, 12.1 ns |
| slow tail, falling to VDD | 15.8 %, 25.5 ns | 35.7 %, 40.9 ns | 10.7 %, 15.4 ns |
| top-level V-t rows: rising GND, falling VDD, rising VDD, falling GND | 24, 22, 14, 17 | 24, 20, 14, 16 | 22, 20, 15, 16 |
| [Ramp] dV/dt rising, falling (written) | 0.4766, 0.2763 V/ns | 0.3113, 0.1083 V/ns | 0.2206, 0.5300 V/ns |
| ramp_edge: [Ramp] and V-t tables against the ramp bench's fresh 10 ps edge (bound 5 %) | 0.231 % | 0.163 % | 0.039 % |
| fresh voltages of the iv bench | 225 | 221 | 229 |
| iv_unseen: worst ratio of the four tables | 0.247 ([Pulldown]) | 0.251 ([POWER Clamp]) | 0.273 ([Pullup]) |
| iv_unseen: worst ratio with each stage's tables its own meter's current (written figure) | 0.402 (strong_slow [Pulldown]) | 0.254 (late [Pulldown]) | 0.471 (strong_slow [Pulldown]) |
| ramp_guard: C_comp times the slope (bound 2 uA) | 0.006243 uA | 0.005641 uA | 0.006883 uA |

The driver turns on in three stages (`buffers/gpiov2.toml`), each metered in
the netlist and written as a scheduled model of [Driver Schedule] with its own
I-V tables and waveform pairs (architecture section 7.4, design review B1 to
B7). The same run gives these figures for them.

| stage figure | typ | min | max |
|---|---|---|---|
| capacitance behind each meter, pull-downs then pull-ups (fF) | 6.1, 12.3, 61.4, 17.5, 31.3, 40.7 | 6.0, 12.0, 59.9, 17.6, 31.4, 40.8 | 6.3, 12.6, 63.1, 17.5, 31.2, 40.5 |
| stage dV/dt rising, falling (V/ns): strong_slow | 1.4242, 0.8465 | 0.7134, 0.4313 | 2.5995, 1.5632 |
| fast | 0.7448, 0.7015 | 0.3561, 0.3566 | 1.4444, 1.2604 |
| late | 0.0257, 0.1054 | 0.0174, 0.0421 | 0.0447, 0.2166 |
| Ku and Kd ranges over the four waveforms, all stages | -0.040 to 1.099 | -0.035 to 1.127 | -0.046 to 1.083 |

Since run "sh1" (2026-12-21, `anvil characterize` of the sample at every
corner and `anvil verify --bench iv` with the kit's header, on this project's
8-core machine) each stage's tables are its share of [Pulldown] and [Pullup].
That run gives the figures below as shares of the iv tolerance, over the
table rows from the characterisation and over the iv bench's fresh voltages
from the bench. The voltages are those of the pad. A share row is `sim`
only where the buffer's row and every meter's row are, which marks 17, 14
and 11 more stage rows `pred` at typ, min and max, all at voltages where
another table already has a `pred` row. The bench therefore simulates the
same 225, 221 and 229 fresh voltages as before, and the CI budget is
unchanged.

| figure | typ | min | max |
|---|---|---|---|
| meters' sum against [Pulldown] at the rows (reported) | 1.174 at 6.6 V | 1.327 at 6.0 V | 0.920 at 6.857 V |
| meters' sum against [Pullup] at the rows (reported) | 3.081 at -3.3 V | 3.405 at -3.0 V | 2.622 at -3.6 V |
| stages' sum against [Pulldown], [Pullup] at the rows | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 |
| meters' sum against the fresh pull-down current (reported) | 1.169 at 6.526 V | 1.278 at 5.814 V | 0.922 at 7.028 V |
| meters' sum against the fresh pull-up current (reported) | 2.981 at -3.201 V | 3.265 at -2.910 V | 2.562 at -3.492 V |
| stages' sum against the fresh pull-down, pull-up current | 0.247, 0.243 | 0.246, 0.247 | 0.248, 0.273 |
| shares of the pull-down: strong_slow, fast, late | 0.401, 0.253, 0.253 | 0.194, 0.256, 0.256 | 0.470, 0.302, 0.264 |
| shares of the pull-up: strong_slow, fast, late | 0.307, 0.233, 0.233 | 0.136, 0.230, 0.230 | 0.140, 0.358, 0.358 |
| iv_unseen: worst ratio of every table, the stages' included | 0.401 (strong_slow [Pulldown]) | 0.256 (late [Pulldown]) | 0.470 (strong_slow [Pulldown]) |

The model played back as a behavioural buffer (`anvil subckt`) against the
transistor pad, both into 50 ohm to VDD / 2 (playback_crossing, bound 1.0),
and the load-line check of every pullup and pulldown pair against 50 ohm
(loadline_match, bound 1.0; loadline_points, a finding), gave these figures.
The ratio of a crossing is abs(t50_model - t50_pad) / max(5 % of
(t50_pad - t_trigger), 2 ps); that of an operating point is the current
difference at the pad's own voltage over the iv tolerance.

| figure | typ | min | max |
|---|---|---|---|
| t50 of pad and model, rising (ns after the trigger) | 0.6567, 0.6663 | 1.0345, 1.0352 | 0.4202, 0.4299 |
| t50 of pad and model, falling | 1.8619, 1.8641 | 2.8869, 2.8850 | 1.1922, 1.1959 |
| playback ratio rising, falling | 0.292, 0.023 | 0.013, 0.013 | 0.460, 0.063 |
| worst voltage difference over the edge, share of the swing, rising, falling | 3.2 %, 4.9 % | 3.9 %, 4.3 % | 4.9 %, 5.4 % |
| operating point, driven high into 50 ohm to GND: tables, pad | 1.5152, 1.5189 V | 1.1173, 1.1160 V | 2.0097, 2.0104 V |
| driven low into 50 ohm to VDD: tables, pad | 0.7278, 0.7269 V | 0.9568, 0.9510 V | 0.5731, 0.5723 V |
| one copy high and one low across 50 ohm, low pad: tables, pad | 0.3386, 0.3393 V | 0.3649, 0.3651 V | 0.3219, 0.3212 V |
| driven high into VDD, driven low into GND | 3.3, 0 V | 3.0, 0 V | 3.6, 0 V |
| loadline_match (worst case) | 0.148 (pair) | 0.101 (low into VDD) | 0.059 (pair) |
| cases with more than one operating point; near-tangent rows | 0; none | 0; none | 0; none |

Each of the five cases of a corner has one operating point in the tables and
one from the fresh points; no row is a near-tangent, so no fresh points
around a row were simulated.

The V-t tables of gpiov2 share one common shift D = 0.4509 ns at every corner:
t = 0 lies D after the start of the data pin's edge, where the max falling
waveform into 50 ohm to ground first leaves its initial value by 0.5 % of its
swing. The earliest departure by 1 % is 0.0217 ns after t = 0 (max falling to
ground); rising waveforms first dip against the edge, and that dip counts as
a departure. Each table runs 124.549 ns, within half the period of the stated
4 MHz (125 ns), which `buffers/gpiov2.toml` states because the slowest
waveform, min falling into 50 ohm to VDD, settles 110.8 ns after the data edge
(run "vtprobe" of 2026-12-20, twelve 200 ns transients with a 100 ps step
limit; 110.38 ns after t = 0 in run ci19). Where the fast part of an edge
ends below 80 % of the swing, the 80 % point of [Ramp] falls in the slow tail
(min falling to VDD, max rising to GND), and [Notes] says so; [Ramp] rising at
max is then slower than at typ. The waveform runs use a 100 ps step limit with
`trtol = 1`: on typ rising to ground, dt from 20 % to 80 % came to 1.9124 ns,
against 1.9174 ns with a fixed 5 ps step, 1.9135 ns with 20 ps and 1.8664 ns
with 100 ps and the default `trtol` (run "vtconv", 12 ns transients of decks
edited outside the tool).

Run ci19 took 63 s to build, 105 s for the tests, 1397 s to characterise the
three corners side by side and 3335 s for `signoff run` (1099 s for the
benches, 2234 s for the planted faults), 4900 s in all. Its ngspice time was
6682 s for the characterisation (typ 2161, min 2080, max 2441 s) and 6177 s
under signoff, 214 CPU-minutes against the budget of 100 CPU-minutes of
architecture section 12; the budget was missed then (section 6 gives it
since the 10 mV ramps). Probe simulations of other work shared the machine during
the run: run ci18 of the same models (commit "Load-line notes in the
samples") took 5159 s of ngspice time to characterise and 1106 s of wall
time. The run logs of these runs recorded the wall time alone, which bounds
the CPU time of an ngspice process on one thread. The slow ramps cost 3
times 442 to 486 s at typ; each characterisation process takes the other
corners' waveforms from the cache, so the twelve are simulated once. The
agreement and C_comp benches
render the characteriser's decks with signoff's header and take their runs
from the cache, so under signoff the iv bench, the ramp bench's edges, the
playback and load-line benches and the planted faults simulate. All six
planted faults were caught on value: pulldown sign flipped by iv_unseen (40.25
at max), currents in mA written as A by iv_unseen (20290 at max), the ramp
raised to nanoseconds by ramp_guard (688 uA at max), one V-t curve shifted by
1 ns by playback_crossing (16.76 at max), rising and falling waveform pairs
exchanged by playback_crossing (19.93 at min), and the pull-down unit's
channel length doubled by iv_unseen (20.16 at min; this fault re-runs the iv
bench at every corner and took 2227 s).

ovtv2 is characterised at no corner. With every DC point above 0.3 VDD
solved alone from rest (architecture section 5.2), `anvil characterize
--buffer ovtv2 --jobs 6` at typ, min and max side by side (runs "g9b" and
"g9dbg", 2026-12-22, the second from the first's cache) stopped on the
point budget of the pull-up at every corner, because the points solved alone
lie on more than one branch above VDDIO (design review G11). The points
solved alone repeat to four digits after 10, 40 and 100 us of transient
operating point (run "g9settle").

| ovtv2, points above 0.3 VDD solved alone | typ | min | max |
|---|---|---|---|
| DC points of round 0, high + low + high impedance | 36 + 33 + 86 | 35 + 31 + 82 | 39 + 38 + 95 |
| pull-up points when the budget of 80 stopped it (asked for more), rounds | 64 (29), 2 | 71 (51), 2 | 39 (46), 1 |
| where the points solved alone leave one smooth branch | 4.6338, 4.6343, 4.6348 V: 5.431, 3.959, 4.939 mA | 5.6 to 6.0 V: 6.3 to 7.3 mA, 11.61 mA at 5.6557 V | 5.0836 to 5.1215 V not monotone; 20.58 mA at 6.7386 V |
| CPU time of a point solved alone, mean (points) | 12.4 s (248) | 15.4 s (256) | 19.5 s (187) |
| Vinh, Vinl | 2.0086, 1.3629 V | 1.8399, 1.2867 V | 2.1614, 1.4326 V (run "vinmax") |

Vinh and Vinl at typ and min are from run "g9run"; the threshold ramp
at max did not finish there in 22 minutes (design review G13), and the
figures at max come from the same deck with the table ramps' step limit.

Before that rule, run "ovt3" (`anvil characterize --buffer ovtv2` at typ, min
and max side by side, 2026-12-21, one process a corner with `--jobs 2`, beside
CI run ci27) solved the DC points by a transient operating point inside each
sweep, and run "ovt3v" (`anvil verify --corner typ`) judged the model at typ.
That model missed iv_unseen and was withheld, and at min and max the
surrogate ran out of points (design review G9). Its figures at typ follow;
its waveforms, which do not depend on the DC method, give the stated
1.8 MHz.

| ovtv2 figure, run ovt3 (earlier DC method) | typ |
|---|---|
| ramp slope, largest step between samples | 10.296 V/ms, 1.997 mV |
| C_comp times the ramp's slope (ramp_guard, bound 2 uA) | 0.0096 uA |
| findings at the table rows (DC and ramp, ramp halves) | 5, between 2.0 and 4.9 V (in [Notes]) |
| Vinh, Vinl (hysteresis) | 2.0082, 1.3623 V (0.646 V) |
| DC points of pulldown, pullup, clamp (of them round 0) | 64, 63, 65 (33, 37, 23) |
| DC points of the stages' pull-downs, strong_slow, fast, late | 35, 57, 58 |
| DC points of the stages' pull-ups, strong_slow, fast, late | 37, 50, 51 |
| DC rounds in all; operating points of high, low, high impedance | 6; 75, 73, 205 |
| table rows (sim, pred in [GND Clamp]); clamp split | 85 (25, 60); 1.0041 V |
| C_comp, AC at 10 MHz (written); by charge (ccomp_methods) | 0.9338 pF; 0.9468 pF (+1.40 %) |
| common shift D; table window | 0.5875 ns; 277.190 ns |
| V-t settling to 2 %, rising to GND, falling to VDD, rising to VDD, falling to GND | 18.33, 142.01, 0.85, 0.69 ns |
| slow tail, rising to GND; falling to VDD | 3.7 %, 14.3 ns; 34.6 %, 44.0 ns |
| [Ramp] dV/dt rising, falling (written) | 0.7339, 0.0477 V/ns |
| ramp_edge: [Ramp] rising, falling; V-t start, end (bound 5 %) | 0.049 %, 0.161 %; 0.752 %, 0.259 % |
| t50 of pad and model, rising; falling (ns after the trigger) | 0.6054, 0.6229; 2.0448, 2.0400 |
| playback ratio rising, falling (playback_crossing, bound 1.0) | 0.579, 0.047 |
| operating point, driven high into 50 ohm to GND: tables, pad | 1.3398, 1.3364 V |
| driven low into 50 ohm to VDD; pair, low pad: tables, pad | 0.4000, 0.3990 V; 0.1627, 0.1626 V |
| loadline_match (worst case); multiple points; near-tangents | 0.064 (high into GND); 0; none |
| fresh voltages of the iv bench (operating points, in one process) | 247 (741, 100 minutes beside other runs) |
| iv_unseen, worst ratio (bound 1.0): missed | 5.044 (fast stage's [Pulldown] at 4.83985 V) |
| iv_unseen of the four tables | [Pulldown] 4.617 at 4.8398 V, [Pullup] 0.407, [GND Clamp] 0.239, [POWER Clamp] 0.158 |

Settling to 2 % on the table's axis of the set of all three corners (common
shift 0.4470 ns), falling into 50 ohm to VDD, is 142.145, 250.780 and
78.877 ns at typ, min and max, and rising into 50 ohm to GND 18.472, 6.525
and 18.888 ns; the other six edges settle within 1.4 ns. The window at
1.8 MHz is 277.331 ns. The falling edge into 50 ohm to VDD is slow at every
corner, because the late stage's PD_H[3] creeps up for 200 ns ([Notes]).

In that run the iv miss lay at a step of the pull-down: the DC points gave
74.9 mA at 4.8397 V and 40.2 mA at 4.8399 V, so the table's row pair gave
57.49 mA at 4.8398 V, where the fresh point gave 74.75 mA. The two ramp
halves differ there from 4.748 to 4.842 V (87.5 against 43.8 mA), so the pad
holds two states, and which one a DC point reaches depends on where its
solve starts (design review G9).

xres4v2 is characterised at typ, min and max by run "x24char" (`anvil
characterize --buffer xres4v2 --jobs 5`, 2026-12-22, 8 cores, beside CI run
ci36; 517 s of ngspice CPU time for the three corners), and judged by run
"x24verify" (`anvil verify` at the three corners, every bench) and by runs
"x24play" (`anvil verify --bench playback` at each corner, the input
playback). Its model is written at typ, and withheld at min and max on
ccomp_methods (design review X3).

| xres4v2 figure | typ | min | max |
|---|---|---|---|
| DC points of the clamp curve (of them round 0), rounds | 53 (38), 3 | 53 (40), 2 | 56 (38), 3 |
| table rows ([GND Clamp] sim, pred); clamp split | 48 (43, 5); 1.6500 V | 51 (44, 7); 1.5000 V | 46 (43, 3); 1.9626 V |
| findings at the table rows; bracketed departures | 0; none | 0; none | 0; the clamp from 1.9626 to 1.9636 V, DC 22 pA, ramp 64 uA |
| Vinh, Vinl (hysteresis) | 1.8468, 1.3908 V (0.4560 V) | 1.7089, 1.3103 V (0.3986 V) | 1.9627, 1.4644 V (0.4983 V) |
| C_comp by AC admittance (written); by charge (ccomp_methods, bound 10 %) | 0.2481 pF; 0.2575 pF (3.77 %) | 0.2485 pF; 0.3071 pF (23.61 %) | 0.2494 pF; 0.3412 pF (36.85 %) |
| C_comp times the ramp's slope (ramp_guard, bound 2 uA) | 0.0026 uA | 0.0023 uA | 0.0028 uA |
| iv_unseen, [GND Clamp] and [POWER Clamp] (bound 1.0) | 0.2456, 0.2510 | 0.2401, 0.2489 | 0.2457, 0.2479 |
| input playback ratio, rising and falling (playback_crossing, bound 1.0) | 0.883, 0.603 | 1.095, 0.733 (missed) | 0.715, 0.550 |
| t50 after the source's, pad and model, rising; falling | 10.64, 12.41 ps; 11.20, 12.41 ps | 10.23, 12.42 ps; 10.96, 12.42 ps | 11.04, 12.47 ps; 11.37, 12.47 ps |
| peak and trough, pad; model | 3.9540, -0.5949 V; 3.9533, -0.5936 V | 3.5975, -0.5919 V; 3.5967, -0.5855 V | 4.2084, -0.4966 V; 4.2083, -0.4964 V |

The max corner's bracketed departure lies at Vinh, where the receiver
switches on the ramp, as gpiov2's at min does. At every corner the model's
pad crosses 50 % later than the transistor pad, by 1.1 to 2.2 ps, against
the bound's floor of 2 ps: at min the rising edge misses it (1.095), and
that model is withheld on ccomp_methods already. The playback runs of the
transistor pad take gear integration, which xres4v2's description asks for
with its reason.

The ramp's guidance is compared with the even 25-point start of the DC
points by `anvil guidance`, which runs both surrogates on the same netlist in
one process (one process a corner, side by side, 2026-12-20). The guidance
cuts the rounds from 5 or 6 to 3, and places points where the ramp bends (a
31 mV step that the DC indicator alone misses is resolved, see
`tests/misses.rs`), but it does not save DC points on gpiov2.

| curve: DC points (rounds) | typ guided | typ unguided | min guided | min unguided | max guided | max unguided |
|---|---|---|---|---|---|---|
| pulldown | 31 (3) | 25 (1) | 27 (3) | 31 (4) | 33 (3) | 25 (1) |
| pullup | 30 (3) | 28 (2) | 28 (2) | 27 (3) | 31 (2) | 37 (5) |
| clamp | 53 (3) | 67 (6) | 55 (2) | 65 (5) | 53 (3) | 66 (4) |
| operating points of all states (rounds) | 167 (3) | 121 (6) | 157 (3) | 129 (5) | 173 (3) | 140 (5) |

Each DC point costs a full operating point, because ngspice's HSPICE
compatibility (`ngbehavior=hsa`, as the kit and signoff run it) solves every
`.dc` point afresh. A downward sweep would repeat the upward one point for
point, so each chosen point is simulated once, and two stable states are
looked for by the halves of the slow ramp. At -40 C a point takes a gmin
ladder, so the max corner costs about one and a half times the others. The DC
decks go straight to coarse gmin steps, which leaves the solution as it was.
