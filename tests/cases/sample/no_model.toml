# ------------------------------------------------------------------
# no_model.toml: no [[model]] at all
# ------------------------------------------------------------------

