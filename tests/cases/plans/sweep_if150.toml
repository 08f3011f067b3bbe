# ------------------------------------------------------------------------------
# sweep_if150.toml    IF of 150 MHz at a 2 GHz LO
# ------------------------------------------------------------------------------
rf_ghz        = 2.15
lo_ghz        = 2.0
reference_mhz = 50
