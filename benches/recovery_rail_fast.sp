* recovery_rail_fast: the whole Truldi filter, fast mode, started with every OTA output near a rail (body recovery.inc)
.param fclk = 4.65e6
.param rng = 0
.param start = 0
.param nclk = 800
.include recovery.inc
.end
