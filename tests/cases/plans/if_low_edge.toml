rf_ghz        = 2.55
lo_ghz        = 2.5
reference_mhz = 50
