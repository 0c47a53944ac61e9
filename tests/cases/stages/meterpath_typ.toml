# ------------------------------------------------------------------
# meterpath_typ.toml: gpiov2's meters beyond the rails at typ
# ------------------------------------------------------------------

# DC points of a copy of the prepared netlist with zero-volt meters added
# (probe run "meterpath", typ). Currents into the pad in mA, each the driven
# state less high impedance. The stage's node current is the change on both
# of its meters, because the strong_slow devices share one node behind
# 422 ohm and the other device's drain junction stops conducting when the
# stage drives.

[[side]]
name    = "pullup at -VDD"
pad     = -3.3
driver  = -38.970
stages  = ["strong_slow", "fast", "late"]
meters  = [-9.343, -15.492, -20.139]
nodes   = [-3.520, -15.492, -20.139]

[[side]]
name    = "pulldown at 2 VDD"
pad     = 6.6
driver  = 93.197
stages  = ["strong_slow", "fast", "late"]
meters  = [6.001, 15.445, 77.223]
nodes   = [0.558, 15.445, 77.223]
