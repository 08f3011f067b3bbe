rf_ghz        = 2.8
reference_mhz = 50
