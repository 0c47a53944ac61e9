[IBIS Ver]          4.2
[Comment Char]      |_char
[File Name]         schedule_model_unknown.ibs
[File Rev]          0.1
[Source]
Test input of the IBIS parser, written in the layout of anvil's writer.
[Notes]
A driver of two scheduled stages. Each schedule_ case in this folder differs
from this file in one place.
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
[Driver Schedule]
| Model_name          Rise_on_dly  Rise_off_dly Fall_on_dly  Fall_off_dly
small_fast            0.0          NA           0.0          NA
small_slw             0.1500n      0.8000n      50.0p        0.6500n
|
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
[Model]             small_fast
Model_type          3-state
Polarity            Non-Inverting
Enable              Active-Low
|                   typ          min          max
C_comp              0.0f         NA           NA
[Temperature Range] 25.0000      NA           NA
[Voltage Range]     3.3000       NA           NA
|
[Pulldown]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     -51.2040m    NA           NA           | sim
0.0000      21.7000p     NA           NA           | sim
3.3000      50.4100m     NA           NA           | sim
6.6000      66.9020m     NA           NA           | pred
|
[Pullup]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     40.3310m     NA           NA           | sim
0.0000      -8.40000n    NA           NA           | sim
3.3000      -24.1700m    NA           NA           | sim
6.6000      -31.6050m    NA           NA           | pred
|
[Ramp]
|                   typ                      min          max
dV/dt_r             0.608000/0.251000n       NA           NA
dV/dt_f             0.601000/0.274900n       NA           NA
R_load = 50
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 0.0000
| time      V(typ)       V(min)       V(max)
0.0         0.0012       NA           NA
0.2000n     0.5107       NA           NA
1.0000n     1.1520       NA           NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 0.0000
| time      V(typ)       V(min)       V(max)
0.0         1.1496       NA           NA
0.2100n     0.6238       NA           NA
1.1000n     0.0016       NA           NA
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 3.3000
| time      V(typ)       V(min)       V(max)
0.0         2.1510       NA           NA
0.1900n     2.7904       NA           NA
0.9500n     3.2981       NA           NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 3.3000
| time      V(typ)       V(min)       V(max)
0.0         3.2977       NA           NA
0.2200n     2.9012       NA           NA
1.2000n     2.1478       NA           NA
|
[Model]             small_slow
Model_type          3-state
Polarity            Non-Inverting
Enable              Active-Low
|                   typ          min          max
C_comp              0.0f         NA           NA
[Temperature Range] 25.0000      NA           NA
[Voltage Range]     3.3000       NA           NA
|
[Pulldown]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     -26.0760m    NA           NA           | sim
0.0000      11.0500p     NA           NA           | sim
3.3000      25.8300m     NA           NA           | sim
6.6000      34.2980m     NA           NA           | pred
|
[Pullup]
| Voltage   I(typ)       I(min)       I(max)
-3.3000     20.7130m     NA           NA           | sim
0.0000      -4.30000n    NA           NA           | sim
3.3000      -12.4200m    NA           NA           | sim
6.6000      -16.2760m    NA           NA           | pred
|
[Ramp]
|                   typ                      min          max
dV/dt_r             0.304000/0.502000n       NA           NA
dV/dt_f             0.300500/0.549800n       NA           NA
R_load = 50
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 0.0000
| time      V(typ)       V(min)       V(max)
0.0         0.0006       NA           NA
0.4000n     0.2554       NA           NA
2.0000n     0.5760       NA           NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 0.0000
| time      V(typ)       V(min)       V(max)
0.0         0.5748       NA           NA
0.4200n     0.3119       NA           NA
2.2000n     0.0008       NA           NA
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 3.3000
| time      V(typ)       V(min)       V(max)
0.0         2.7255       NA           NA
0.3800n     3.0452       NA           NA
1.9000n     3.2990       NA           NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 3.3000
| time      V(typ)       V(min)       V(max)
0.0         3.2989       NA           NA
0.4400n     3.1006       NA           NA
2.4000n     2.7239       NA           NA
|
[End]
