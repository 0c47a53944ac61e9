# ------------------------------------------------------------------
# withheld_io_at_max.toml: the only I/O model at max is withheld
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ", "min", "max"]

[[model]]
buffer  = "input"
corners = ["typ"]
