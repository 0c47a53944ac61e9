# ------------------------------------------------------------------
# duplicate_corner.toml: drive at min twice in one entry
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min", "min"]

[[model]]
buffer  = "spare"
corners = ["max"]
