rf_ghz        = 0.5
lo_ghz        = 0.55
reference_mhz = 50
