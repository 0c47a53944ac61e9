# ------------------------------------------------------------------
# undeclared_corner.toml: input is neither declared nor withheld at min
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min"]

[[model]]
buffer  = "spare"
corners = ["max"]

[[model]]
buffer  = "input"
corners = ["typ", "min"]
