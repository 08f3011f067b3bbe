rf_ghz        = 5.5
lo_ghz        = 6.0
reference_mhz = 50
