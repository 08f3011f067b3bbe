rf_ghz        = 0.4999
lo_ghz        = 0.55
reference_mhz = 50
