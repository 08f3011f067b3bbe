# ------------------------------------------------------------------------------
# fold_lo_1ghz.toml    IF 200 MHz at a 1 GHz LO, long bias resistors
# ------------------------------------------------------------------------------
rf_ghz        = 1.2
lo_ghz        = 1.0
reference_mhz = 50
