rf_ghz        = 2.54999
lo_ghz        = 2.5
reference_mhz = 50
