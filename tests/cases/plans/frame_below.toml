rf_ghz        = 2.842
lo_ghz        = 2.499
reference_mhz = 49
