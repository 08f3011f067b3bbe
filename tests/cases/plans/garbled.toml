rf_ghz = 2.8
lo_ghz = [2.5
