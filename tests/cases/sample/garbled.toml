# ------------------------------------------------------------------
# garbled.toml: not TOML
# ------------------------------------------------------------------

[[model]
buffer  = "drive
corners = ["typ", "min"]
