* recovery_rail_slow: the whole Truldi filter, slow mode, started with every OTA output near a rail (body recovery.inc)
.param fclk = 2.325e6
.param rng = 1
.param start = 0
.param nclk = 800
.include recovery.inc
.end
