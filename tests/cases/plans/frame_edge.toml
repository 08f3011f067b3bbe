rf_ghz        = 2.85
lo_ghz        = 2.5
reference_mhz = 50
