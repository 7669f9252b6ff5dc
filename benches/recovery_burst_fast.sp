* recovery_burst_fast: the whole Truldi filter, fast mode, after a 20-clock burst of 0.8 V peak at clock/10 (body recovery.inc)
.param fclk = 4.65e6
.param rng = 0
.param start = 1
.param nclk = 600
.include recovery.inc
.end
