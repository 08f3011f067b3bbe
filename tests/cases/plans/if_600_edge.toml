rf_ghz        = 5.4
lo_ghz        = 6.0
reference_mhz = 50
