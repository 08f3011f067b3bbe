rf_ghz        = 0.55
lo_ghz        = 0.4999
reference_mhz = 50
