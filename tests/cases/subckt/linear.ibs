[IBIS Ver]          4.2
[Comment Char]      |_char
[File Name]         linear.ibs
[File Rev]          0.1
[Source]
Linear tables for the subcircuit tests of ANVIL.
[Notes]
Each table is a conductance and an offset current: pulldown 40 mS and 2 mA,
pullup 25 mS and -1 mA, GND clamp 1 mS and 0.5 mA, POWER clamp 0.5 mS and
-0.2 mA.
The first and last V-t rows are the settled levels of these tables into
each fixture.
[Disclaimer]
Test input, not a model of any device.
|
[Component]         linear
[Manufacturer]      none
[Package]
|                   typ          min          max
R_pkg               0            NA           NA
L_pkg               0            NA           NA
C_pkg               0            NA           NA
|
[Pin]               signal_name  model_name
PAD                 PAD          linear_typ
|
[Model]             linear_typ
Model_type          I/O
Polarity            Non-Inverting
Enable              Active-Low
|                   typ          min          max
C_comp              2.00000p     NA           NA
[Temperature Range] 25.0000      NA           NA
[Voltage Range]     3.0000       NA           NA
|
[Pulldown]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     -118.000m    NA           NA
0.0000      2.00000m     NA           NA
3.0000      122.000m     NA           NA
6.0000      242.000m     NA           NA
|
[Pullup]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     74.0000m     NA           NA
0.0000      -1.00000m    NA           NA
3.0000      -76.0000m    NA           NA
6.0000      -151.000m    NA           NA
|
[GND Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     -2.50000m    NA           NA
0.0000      500.000u     NA           NA
3.0000      3.50000m     NA           NA
6.0000      6.50000m     NA           NA
|
[POWER Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     1.30000m     NA           NA
0.0000      -200.000u    NA           NA
3.0000      -1.70000m    NA           NA
6.0000      -3.20000m    NA           NA
|
[Ramp]
|                   typ                      min          max
dV/dt_r             1.0039/1.4644n           NA           NA
dV/dt_f             1.1927/1.4957n           NA           NA
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time      V(typ)       V(min)       V(max)
0.0         -0.0130      NA           NA
1.0000n     0.8000       NA           NA
2.0000n     1.4000       NA           NA
3.0000n     1.6602       NA           NA
|
[Rising Waveform]
R_fixture = 50
V_fixture = 3.0
| time      V(typ)       V(min)       V(max)
0.0         0.9626       NA           NA
1.0000n     2.2000       NA           NA
2.0000n     2.6000       NA           NA
3.0000n     2.9505       NA           NA
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time      V(typ)       V(min)       V(max)
0.0         1.6602       NA           NA
1.0000n     1.0000       NA           NA
2.0000n     0.3000       NA           NA
3.0000n     -0.0130      NA           NA
|
[Falling Waveform]
R_fixture = 50
V_fixture = 3.0
| time      V(typ)       V(min)       V(max)
0.0         2.9505       NA           NA
1.0000n     2.0000       NA           NA
2.0000n     1.3000       NA           NA
3.0000n     0.9626       NA           NA
|
[End]
