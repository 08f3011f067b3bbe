# ------------------------------------------------------------------------------
# sweep_if50.toml    IF at its 50 MHz floor, LO below the RF
# ------------------------------------------------------------------------------
rf_ghz        = 2.55
lo_ghz        = 2.5
reference_mhz = 50
