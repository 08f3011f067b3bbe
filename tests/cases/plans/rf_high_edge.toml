rf_ghz        = 6.0
lo_ghz        = 5.5
reference_mhz = 50
