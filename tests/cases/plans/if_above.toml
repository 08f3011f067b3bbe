rf_ghz        = 5.3999
lo_ghz        = 6.0
reference_mhz = 50
