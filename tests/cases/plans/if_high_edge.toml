rf_ghz        = 3.0
lo_ghz        = 2.5
reference_mhz = 50
