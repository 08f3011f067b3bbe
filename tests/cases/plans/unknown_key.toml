rf_ghz        = 2.8
lo_ghz        = 2.5
reference_mhz = 50
if_mhz        = 300
