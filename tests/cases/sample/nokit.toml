# ------------------------------------------------------------------
# nokit.toml: a buffer that no description names
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min"]

[[model]]
buffer  = "spare"
corners = ["max"]

[[model]]
buffer  = "nokit"
corners = ["typ"]
