[IBIS Ver]          4.2
[Comment Char]      |_char
[File Name]         s_shape.ibs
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
-3.3000     -50.0000m    NA           NA           | sim
0.0000      0.0          NA           NA           | sim
1.0000      40.0000m     NA           NA           | sim
2.0000      0.0          NA           NA           | sim
3.0000      30.0000m     NA           NA           | sim
6.6000      70.0000m     NA           NA           | sim
|
[Pullup]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     30.0000m     NA           NA           | sim
0.0000      0.0          NA           NA           | sim
3.3000      -33.0000m    NA           NA           | sim
6.6000      -40.0000m    NA           NA           | sim
|
[GND Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     0.0          NA           NA           | sim
6.6000      0.0          NA           NA           | sim
|
[POWER Clamp]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     0.0          NA           NA           | sim
6.6000      0.0          NA           NA           | sim
|
[Ramp]
|                   typ                      min          max
dV/dt_r             0.912000/0.380000n       NA           NA
dV/dt_f             0.901500/0.412370n       NA           NA
R_load = 50
|
[End]
