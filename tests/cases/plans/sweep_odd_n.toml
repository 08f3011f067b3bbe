# ------------------------------------------------------------------------------
# sweep_odd_n.toml    Odd division ratio, N of 49
# ------------------------------------------------------------------------------
rf_ghz        = 2.7
lo_ghz        = 2.45
reference_mhz = 50
