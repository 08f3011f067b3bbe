rf_ghz        = 1.9999
lo_ghz        = 2.5
reference_mhz = 50
