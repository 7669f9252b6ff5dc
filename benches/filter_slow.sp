* filter_slow: the whole Truldi filter at transistor level, slow mode (2.325 MHz clock, range = 1,
* every amplifier's bias halved). The bench body is benches/filter.inc.
.param fclk = 2.325e6
.param rng = 1
.include filter.inc
.end
