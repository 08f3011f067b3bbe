# ------------------------------------------------------------------------------
# sweep_if300.toml    IF of 300 MHz, mid-range, 60 MHz reference
# ------------------------------------------------------------------------------
rf_ghz        = 3.3
lo_ghz        = 3.0
reference_mhz = 60
