# ------------------------------------------------------------------
# anvil.limits.toml: the three corners of a test root
# ------------------------------------------------------------------

[[corner]]
name    = "typ"
process = "tt"
vdd     = 3.3
temp    = 25
params  = {vccd = 1.8}

[[corner]]
name    = "min"
process = "ss"
vdd     = 3.0
temp    = 100
params  = {vccd = 1.6}

[[corner]]
name    = "max"
process = "ff"
vdd     = 3.6
temp    = -40
params  = {vccd = 1.95}
