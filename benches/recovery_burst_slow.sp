* recovery_burst_slow: the whole Truldi filter, slow mode, after a 20-clock burst of 0.8 V peak at clock/10 (body recovery.inc)
.param fclk = 2.325e6
.param rng = 1
.param start = 1
.param nclk = 600
.include recovery.inc
.end
