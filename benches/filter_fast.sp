* filter_fast: the whole Truldi filter at transistor level, fast mode (4.65 MHz clock, range = 0).
* The bench body (sources, loads, run, samples for the fit, power) is benches/filter.inc.
.param fclk = 4.65e6
.param rng = 0
.include filter.inc
.end
