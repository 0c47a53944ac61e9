[IBIS Ver]          4.2
[Comment Char]      |_char
[File Name]         waveforms.ibs
[File Rev]          0.3
[Source]
ANVIL from ngspice runs of sky130_fd_io__top_gpiov2
[Notes]
Corner ss at 100 C, VDDIO 3.0 V.
[Disclaimer]
This model describes the die alone and was derived from transistor-level
simulation.
|
[Component]         sky130_fd_io__top_gpiov2
[Manufacturer]      SkyWater
[Package]
|                   typ          min          max
R_pkg               0            NA           NA
L_pkg               0            NA           NA
C_pkg               0            NA           NA
| The model is of the die alone, because the kit defines no package.
|
[Pin]               signal_name  model_name
1                   PAD          gpiov2_ss
|
[Model]             gpiov2_ss
Model_type          I/O
Polarity            Non-Inverting
Enable              Active-Low
Vinl = 0.7500
Vinh = 2.1000
|                   typ          min          max
C_comp              2.41800p     2.10000p     2.70000p
[Temperature Range] 100.000      NA           NA
[Voltage Range]     3.0000       NA           NA
|
[Pulldown]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     -31.2040m    -28.1000m    -34.9000m    | sim
0.0000      0.0          NA           NA           | sim
1.5000      24.5170m     21.9000m     27.3000m     | sim
6.0000      38.9021m     NA           NA           | pred
|
[Pullup]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     44.1020m     NA           NA           | sim
0.0000      0.0          NA           NA           | sim
1.5000      -19.8800m    NA           NA           | sim
6.0000      -33.0500m    NA           NA           | pred
|
[GND Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     -1.20150     NA           NA           | sim
-0.6000     -42.0000u    NA           NA           | sim
0.0000      -1.50000n    NA           NA           | sim
3.0000      2.20000n     NA           NA           | pred
|
[POWER Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.0000     980.400m     NA           NA           | sim
-0.7000     15.6000u     NA           NA           | sim
0.0000      610.000p     NA           NA           | sim
3.0000      -3.10000n    NA           NA           | pred
|
[Rising Waveform]
| into 50 Ohm to ground
R_fixture = 50
V_fixture=0.0
| time     V(typ)    V(min)    V(max)
0.0        0.012     NA        NA
0.25n      1.10      0.95      1.21
1.5ns      1.62V     NA        NA
|
[Ramp]
|                   typ                      min          max
dV/dt_r             0.840000/0.512000n       NA           NA
dV/dt_f             0.835000/0.498000n       NA           NA
R_load = 50
|
[falling_waveform]
R_fixture  50Ohm
V_fixture = 3.0
0          2.988     NA        NA
300p       1.90      NA        NA
1.6n       1.37      NA        NA

[RISING WAVEFORM]
V_fixture = 3.0     | the subparameters come in either order
R_fixture = 50
0.0	1.37	NA	NA
0.35n	2.41	NA	NA
1.6n	2.97	NA	NA
|
[End]
