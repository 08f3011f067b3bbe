# ------------------------------------------------------------------------------
# sweep_lo_low.toml    LO at its 0.5 GHz floor
# ------------------------------------------------------------------------------
rf_ghz        = 0.55
lo_ghz        = 0.5
reference_mhz = 25
