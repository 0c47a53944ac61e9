[IBIS Ver]          4.2
[Comment Char]      |_char
[File Name]         model_twice_bare.ibs
[File Rev]          0.1
[Source]
Test input of the IBIS parser, written in the layout of anvil's writer.
[Notes]
Each refusal case in this folder differs from this file in one place.
[Disclaimer]
Test input only; the values are not a model of any pad.
|
[Component]         sky130_fd_io__top_gpiov2
[Manufacturer]      SkyWater SKY130 open PDK
[Package]
|                   typ          min          max
R_pkg               0            NA           NA
L_pkg               0            NA           NA
C_pkg               0            NA           NA
|
[Pin]               signal_name  model_name
PAD                 PAD          small_typ
|
[Model]             small_typ
Model_type          I/O
Polarity            Non-Inverting
Enable              Active-Low
|                   typ          min          max
C_comp              606.399f     NA           NA
[Temperature Range] 25.0000      NA           NA
[Voltage Range]     3.3000       NA           NA
|
[Pulldown]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     -77.3280m    NA           NA           | sim
0.0000      33.4824p     NA           NA           | sim
1.6500      58.2150m     NA           NA           | pred
3.3000      76.3000m     NA           NA           | sim
6.6000      101.200m     NA           NA           | sim
|
[Pullup]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     61.0440m     NA           NA           | sim
0.0000      -12.7000n    NA           NA           | sim
3.3000      -36.5900m    NA           NA           | sim
6.6000      -47.8810m    NA           NA           | pred
|
[GND Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     -3.29000     NA           NA           | sim
-0.6000     -41.7000u    NA           NA           | sim
0.8250      -2.10000n    NA           NA           | sim
6.6000      0.0          NA           NA           | pred
|
[POWER Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     1.44000      NA           NA           | sim
2.4750      0.0          NA           NA           | sim
6.6000      0.0          NA           NA           | pred
|
[Ramp]
|                   typ                      min          max
dV/dt_r             0.912000/0.380000n       NA           NA
dV/dt_f             0.901500/0.412370n       NA           NA
R_load = 50
|
|
[Model]             small_typ
Model_type          I/O
[End]
