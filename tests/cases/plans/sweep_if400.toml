# ------------------------------------------------------------------------------
# sweep_if400.toml    IF of 400 MHz at a 3 GHz LO
# ------------------------------------------------------------------------------
rf_ghz        = 3.4
lo_ghz        = 3.0
reference_mhz = 100
