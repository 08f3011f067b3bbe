rf_ghz        = 0.55
lo_ghz        = 0.5
reference_mhz = 50
