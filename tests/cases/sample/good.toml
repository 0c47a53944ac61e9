# ------------------------------------------------------------------
# good.toml: a written I/O model at every corner, and one withheld
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min", "max"]

[[model]]
buffer  = "spare"
corners = ["max"]

[[model]]
buffer  = "input"
corners = ["typ"]
