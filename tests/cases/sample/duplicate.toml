# ------------------------------------------------------------------
# duplicate.toml: drive at typ in two entries
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min"]

[[model]]
buffer  = "spare"
corners = ["max"]

[[model]]
buffer  = "drive"
corners = ["typ"]
