# ------------------------------------------------------------------
# unknown_key.toml: a key that the sample does not know
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min"]
colour  = "red"

[[model]]
buffer  = "spare"
corners = ["max"]
