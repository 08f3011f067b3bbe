# ------------------------------------------------------------------------------
# sweep_rf_high.toml    RF at 6 GHz, LO below it
# ------------------------------------------------------------------------------
rf_ghz        = 6.0
lo_ghz        = 5.8
reference_mhz = 100
