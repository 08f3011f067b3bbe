# ------------------------------------------------------------------------------
# sweep_if200_high.toml    IF at 0.2 of a 1 GHz LO, LO above the RF
# ------------------------------------------------------------------------------
rf_ghz        = 0.8
lo_ghz        = 1.0
reference_mhz = 20
