# ------------------------------------------------------------------------------
# sweep_lo_high.toml    LO at 6 GHz above the RF, odd N
# ------------------------------------------------------------------------------
rf_ghz        = 5.75
lo_ghz        = 6.0
reference_mhz = 80
