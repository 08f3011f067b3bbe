rf_ghz        = nan
lo_ghz        = 2.5
reference_mhz = 50
