# ------------------------------------------------------------------------------
# sweep_ref200.toml    Reference at its 200 MHz ceiling
# ------------------------------------------------------------------------------
rf_ghz        = 2.7
lo_ghz        = 2.4
reference_mhz = 200
