rf_ghz        = 3.0001
lo_ghz        = 2.5
reference_mhz = 50
