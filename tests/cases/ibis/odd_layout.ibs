|*******************************************************************
| Odd layout on purpose: mixed case keywords, tabs and extra comments.
|*******************************************************************

[ibis ver]   4.2   | version line
[file name]	odd_layout.ibs
[File Rev] 0.2
[source]  Characterised in ngspice.
[Component] sky130_fd_io__top_gpiov2  
[Manufacturer]   SkyWater Technology
[package]
| variable  typ   min   max
R_pkg       0     NA    NA
L_pkg       0nH   NA    NA
C_pkg       0pF   NA    NA

[Pin]  signal_name  model_name
  1    PAD          gpiov2_ff   | the only pad

[MODEL] gpiov2_ff
model_type	i/o
polarity non-inverting
enable   active-low
Vinl=0.8
Vinh =  2.0V
C_comp   2.2pF  NA  NA   | die capacitance
[temperature_range]  -40  NA  NA
[voltage_range] 3.6V NA NA

[PULLDOWN]
|  V        I(typ)     I(min)   I(max)
   -3.6     -40.1mA    NA       NA     |sim
   0        0          NA       NA     |   sim
	1.8	30.2m	NA	NA	| a tab separated row
   7.2      45.0E-3    NA       NA     | pred

[pullup]
   -3.6     50.3m      NA       NA
| a comment between rows
   0        0A         NA       NA
   7.2      -38.7m     NA       NA

[Ramp]
| rise and fall
dv/dt_r   1.05/0.31n   NA   NA
dV/dt_f   1.04/312.5p  NA   NA
R_load    =   50Ohm

[End]
| text after the end is kept
