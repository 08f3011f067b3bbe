# ------------------------------------------------------------------------------
# sweep_ref10.toml    Reference at its 10 MHz floor
# ------------------------------------------------------------------------------
rf_ghz        = 2.8
lo_ghz        = 2.5
reference_mhz = 10
