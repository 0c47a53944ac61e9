# ------------------------------------------------------------------
# blank_reason.toml: a withheld corner whose reason is blank
# ------------------------------------------------------------------

cell       = "top"
short      = "top"
model_type = "I/O"
source     = "the kit's behavioural Verilog model"
pad        = "PAD"
data       = "OUT"
corners    = ["typ", "min"]

[withheld]
max = "   "

[frequency]
highest = 4e6
reason  = "a round figure for unit tests"

[supplies]
VDDIO = "vdd"
VSSIO = "0"

[pins]
PAD       = "pad"
OUT       = { high = "vccd", low = "0", z = "0" }
OE_N      = { high = "0", low = "0", z = "vccd" }
"DM[2]"   = "vccd"
ENABLE_H  = "vdd"
INP_DIS   = { tie = "VSSIO" }
INP       = { tie = "TIE_LO" }
TIE_LO    = "open"
AMUXBUS_A = "open"

