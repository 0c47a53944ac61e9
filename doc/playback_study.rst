.. ------------------------------------------------------------------
.. playback_study.rst: why gpiov2's model missed playback, and the remedy
.. ------------------------------------------------------------------

==============
Playback study
==============

1 Method
========

The playback bench plays an IBIS model back as a behavioural buffer, the
subcircuit that ``anvil subckt`` writes, and compares it with the transistor
pad of the kit netlist in the same load. The 50 % level lies midway between
the pad's DC levels with that load. Both crossings are taken by ``.measure``
in the expected direction, the pad's after its data edge at 1 ns and the
model's after its trigger, which is the data edge plus the common shift D that
[Notes] states. The figure is abs(t50_model - t50_pad) / max(5 % of
(t50_pad - t_trigger), 2 ps), and 1.0 is the bound.

The loads were fixed before any remedy was tried, as given in the following
table. The gate load is the bench's under ``signoff``; the diagnosis loads
were used to find the cause; the scoring loads were run once for the models
before any remedy and once after each remedy, and none was changed after its
result was seen.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - name
     - load
     - use
   * - gate
     - 50 ohm to VDD / 2
     - the playback_crossing row
   * - r30, r150
     - 30 ohm and 150 ohm to VDD / 2
     - diagnosis
   * - r33, r100
     - 33 ohm to 0.35 VDD, 100 ohm to 0.65 VDD
     - scoring
   * - rc
     - 50 ohm to ground beside 10 pF
     - scoring
   * - line
     - lossless 65 ohm line of 1 ns, open at its far end (LTRA)
     - scoring

All runs below are ``anvil playback`` with the kit's header, on this
project's 8-core machine, with the loads named and ``--currents``. Each run
name is given with the commit of the models it played.

2 The two-waveform model
========================

The models before any remedy (``samples/`` at commit cd69d6d, run "pb0") gave
the ratios of the following table, rising and falling. The model misses on
the gate load at typ falling and at max, and on both loads between the rails
of the scoring set.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - gate
     - r33
     - r100
     - rc
     - line
     - r30
     - r150
   * - typ
     - 1.00, 1.33
     - 0.15, 3.27
     - 1.06, 1.07
     - 0.22, 0.38
     - 0.06, 0.78
     - 0.43, 0.82
     - 2.04, 0.33
   * - min
     - 0.24, 1.00
     - 2.07, 0.07
     - 0.21, 0.79
     - 0.13, 0.27
     - 0.09, 0.17
     - 0.25, 0.94
     - 1.01, 0.21
   * - max
     - 2.44, 6.47
     - 0.26, 1.56
     - 2.19, 1.52
     - 0.36, 0.36
     - 0.01, 0.22
     - 0.79, 1.04
     - 0.74, 0.47

On the gate load the pad crosses 50 % 0.657 ns (typ), 1.035 ns (min) and
0.420 ns (max) after the trigger when rising, and 1.862, 2.887 and 1.192 ns
when falling. The model's falling crossing came 124, 144 and 386 ps early.

3 Diagnosis
===========

3.1 Current along the pad's own trajectory
------------------------------------------

Along the pad's own V(t) into 30 ohm and 150 ohm to VDD / 2, the current
that the model draws, Ku Ipu + Kd Ipd + clamps + C_comp dV/dt, was set against
the pad's current into the load, in windows of 0.25 ns from the trigger
(run "pb0", ``build/verify/CORNER/playback/currents_*.csv``). The largest
mean error of a window is given below, with the window's start after the
trigger and C_comp dV/dt in the same window.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - corner, load
     - rising
     - falling
     - first ns, rising and falling
   * - typ, r30
     - +1.45 mA at 3.75 ns (C dV/dt +0.01)
     - -3.24 mA at 5.75 ns (-0.09)
     - -1.26, +1.25 mA at 0.25 ns
   * - typ, r150
     - -1.54 mA at 1.50 ns (+0.06)
     - -1.98 mA at 5.75 ns (-0.03)
     - -0.82, +1.60 mA at 0.25 ns
   * - min, r30
     - +1.06 mA at 1.00 ns (+0.54)
     - +1.11 mA at 2.50 ns (-0.11)
     - -0.75, +0.71 mA at 0.50 ns
   * - min, r150
     - -1.38 mA at 0.75 ns (+1.07)
     - +1.27 mA at 2.50 ns (-0.32)
     - -1.38, +0.95 mA at 0.75 ns
   * - max, r30
     - +2.10 mA at 5.75 ns (+0.01)
     - -6.96 mA at 4.50 ns (-0.07)
     - -1.59, +1.70 mA at 0.75 ns
   * - max, r150
     - -2.42 mA at 1.00 ns (+0.55)
     - -2.99 mA at 4.75 ns (-0.01)
     - -1.99, +2.09 mA at 0.75 ns

The error lies in the driver term, not in C_comp: the largest errors come in
windows where C_comp dV/dt is a few hundredths of a milliampere, and moving
C_comp does not move them. It falls in three parts of the edge. In the first
nanosecond, while one driver turns off and the other begins, the error is 1
to 2 mA either way. Between about 1 and 2.5 ns it stands on the plateau where
only the first stage of the driver conducts (typ r150 falling: the pad sinks
2.2 mA at 1.32 V, the model 4.1 mA). From about 4 ns on it follows the slow
tail, where the gates of most units are still rising.

3.2 The driver's stages
-----------------------

The strong driver of gpiov2 has three sets of output devices, each with its
own gate net: the strong_slow pull-down and pull-up (PD_H[1], PU_H_N[1]),
which reach the pad through the 250 ohm resistors of ``com_res_strong_slow``
and ``res250only_small``; 4 pull-down and 10 pull-up units on PD_H[2] and
PU_H_N[2]; and 20 pull-down and 13 pull-up units on PD_H[3] (with PD_H_I2C)
and PU_H_N[3], whose gates the weak leg of the pre-driver finishes. A study
run, decks edited outside the tool with a zero-volt source in each set's
drain path and the gate nets probed (typ, 12 ns fixture runs, rising and
falling into 50 ohm to ground and to VDD), showed them switching in turn. On
the falling edge at typ the pull-ups are off by 1.1 ns after the data edge,
the strong_slow pull-down conducts from 1.6 ns, the PD_H[2] units from 2.2 ns
and the PD_H[3] units from about 4 ns, still at 0.6 of their table at 10 ns.

Their I-V shapes differ. On the plateau, the strong_slow pull-down sinks
2.6 mA at 1.52 V in the gate load and 5 mA at 3.05 V in the fixture to VDD,
so its current is nearly proportional to V(pad), as the resistors make it,
while [Pulldown] rises only 9 % between the same voltages. A two-waveform
model fixes one shape, [Pulldown], and scales it, so at 1.5 V it draws what
the fixture at 3.05 V asked of it. Each set's own coefficient, its drain
current over its own table, agreed between the two fixtures wherever both
carried current, which is the condition for a switched table to hold on any
load.

3.3 The pre-driver's coupled charge
-----------------------------------

As the gates switch, their charge couples through the output devices into
the pad. In the V-t tables before any remedy it shows as a dip against the
edge: rising into 50 ohm to ground the pad falls by 58.1, 38.3 and 79.0 mV
(typ, min, max), and falling into 50 ohm to VDD it rises by 51.9, 40.7 and
68.9 mV. The charge that these dips push into the fixture is 0.34 to 0.36 pC
on the rising edge and 0.41 to 0.43 pC on the falling one, about 1 mA over
0.4 ns. The two-waveform model carries it as Ku dipping to about -0.05 and Kd
starting above 1, which on another load gives the 1 to 2 mA of the first
nanosecond above. In the staged model it is carried by each stage's
coefficients, which run from -0.04 to 1.13 (section 4.2).

4 Remedies
==========

4.1 V-t tables on the I-V tables' levels
----------------------------------------

Commit 356a647 moves each waveform's DC levels onto the levels that the
written I-V tables give with its fixture, and every sample with them in
proportion, so that the coefficients start and end at 0 and 1. The levels
moved by at most 12.9 mV (max, the low level into 50 ohm to VDD). Run "pb1" played the models so built (the samples of
commit dd19715); the ratios changed by at most 0.08, as the following table
gives.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - gate
     - r33
     - r100
     - rc
     - line
     - r30
     - r150
   * - typ
     - 0.98, 1.32
     - 0.15, 3.27
     - 1.05, 1.05
     - 0.24, 0.36
     - 0.07, 0.70
     - 0.42, 0.80
     - 2.04, 0.34
   * - min
     - 0.24, 0.99
     - 2.07, 0.07
     - 0.21, 0.78
     - 0.11, 0.29
     - 0.16, 0.16
     - 0.24, 0.92
     - 1.00, 0.22
   * - max
     - 2.44, 6.47
     - 0.27, 1.55
     - 2.18, 1.52
     - 0.43, 0.31
     - 0.08, 0.22
     - 0.79, 1.04
     - 0.74, 0.47

4.2 The staged driver as [Driver Schedule]
------------------------------------------

The merge at commit 6f5124d writes each set of section 3.2 as a scheduled
model of a [Driver Schedule], and its samples are those of commit 26542e4.
A zero-volt meter of the edit list sits on each set's devices. Each stage's
I-V tables come from the same DC points as the buffer's, as curves of their
own in the surrogate, and its switching coefficients from its meter's current
in the four waveform runs, less the current of the capacitance behind the
meter (190 fF of the 606 fF of C_comp at typ), fitted over both fixtures of
each edge. Its V-t tables are the waveforms that the stage alone, without
C_comp or clamps, gives into each fixture with those coefficients. Every
parameter comes from the fixtures' runs, the DC points and the meters; no
load of this study enters them. Run "pb2" gave the ratios of the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - gate
     - r33
     - r100
     - rc
     - line
     - r30
     - r150
   * - typ
     - 0.29, 0.02
     - 0.14, 0.83
     - 0.35, 0.02
     - 0.17, 0.13
     - 0.07, 0.22
     - 0.38, 0.02
     - 0.72, 0.61
   * - min
     - 0.01, 0.01
     - 0.41, 0.99
     - 0.04, 0.09
     - 0.11, 0.13
     - 0.06, 0.35
     - 0.14, 0.01
     - 0.43, 0.68
   * - max
     - 0.46, 0.06
     - 0.54, 0.53
     - 0.79, 0.04
     - 0.27, 0.19
     - 0.16, 0.22
     - 0.67, 0.03
     - 0.02, 0.65

Every load now lies within the bound at every corner, the worst being min
r33 falling at 0.99, a scoring load. On the gate load the crossing moved
from 124, 144 and 386 ps early (falling) to 2.2 ps late, 1.9 ps early and
3.7 ps late (typ, min, max).

Along the pad's trajectory (``currents_*.csv`` of run "pb2", columns
``alone_mean_ma`` for the top-level model alone and ``written_mean_ma`` for
the staged one) the plateau is mended: typ r150 rising, -1.54 mA at 1.5 ns
alone, stays within 0.9 mA staged; min r150 falling, +1.26 mA at 2.5 ns
alone, within 0.32 mA. Two errors are left, and both were seen in the
diagnosis. In the first nanosecond, where the coupled charge of section 3.3
flows, the staged model errs by 0.5 to 2.2 mA, as the two-waveform model
does. From about 4 ns on, in the slow tail, both err alike, by up to 6.9 mA
(max r30 falling at 4.5 ns), because the gates of the last stage are only
partly on and its current then has another shape than its table. Every
crossing lies before these windows. The stages' tables add up to [Pulldown] and [Pullup]
within 0.034 of the iv tolerance inside the rails; at 2 VDD they fall short
by up to 3.4 tolerances, where a path that no meter reads carries current in
the driven state. The iv bench judges the stages' tables by their meters at
the same fresh points: ``anvil verify --bench iv`` gave 0.40 at typ (the
strong_slow [Pulldown]) and 0.25 at min.

5 Cost
======

The staged model adds no simulation run to the characterisation: the meters
are read in the same DC, AC and waveform runs, and each stage's curves take
their points in the same DC runs (5 rounds at typ against 3 before, 177
operating points against 167). The playback bench simulates the transistor
pad twice per corner, 84 to 130 s each on this machine, and the behavioural
buffer twice, 3 to 6 s each.

The clean-clone CI run "ci16" (commit 26542e4) passed with SIGNOFF PASS and
the three planted faults of this work caught on value: one stage's V-t table
shifted by 1 ns at 6.89 to 16.76, rising and falling swapped at 19.87 to
19.93, and the pull-down unit's length doubled by iv_unseen at 15.0 to 20.2.
It took 88 minutes on 8 cores and 212 CPU-minutes of ngspice time, of which
the length fault's three iv benches took 44 minutes. The 10 mV ramp step was
tried and not taken (design review B9), and the budget that is missed stands
in ``signoff/pending``.
