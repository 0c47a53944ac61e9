# ------------------------------------------------------------------
# input.toml: an input buffer written at typ
# ------------------------------------------------------------------

cell       = "sky130_fd_io__top_input"
short      = "input"
model_type = "Input"
source     = "the kit's behavioural Verilog model"
pad        = "PAD"
data       = "OUT"
corners    = ["typ"]

[supplies]
VDDIO = "vdd"
VSSIO = "0"

[pins]
PAD       = "pad"
OUT       = "0"
OE_N      = "vccd"
ENABLE_H  = "vdd"
INP_DIS   = { tie = "VSSIO" }
TIE_LO    = "open"
AMUXBUS_A = "open"
