# ------------------------------------------------------------------
# no_corner.toml: an entry without corners
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min"]

[[model]]
buffer  = "spare"
corners = ["max"]

[[model]]
buffer  = "input"
corners = []
