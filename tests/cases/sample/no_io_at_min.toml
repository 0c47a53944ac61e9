# ------------------------------------------------------------------
# no_io_at_min.toml: no I/O model at min
# ------------------------------------------------------------------

[[model]]
buffer  = "drive"
corners = ["typ"]

[[model]]
buffer  = "spare"
corners = ["max"]

[[model]]
buffer  = "input"
corners = ["typ"]
