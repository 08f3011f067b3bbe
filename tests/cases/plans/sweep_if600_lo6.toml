# ------------------------------------------------------------------------------
# sweep_if600_lo6.toml    IF at its 600 MHz ceiling, LO at 6 GHz
# ------------------------------------------------------------------------------
rf_ghz        = 5.4
lo_ghz        = 6.0
reference_mhz = 50
