rf_ghz        = true
lo_ghz        = 2.5
reference_mhz = 50
