# Recovery from the rails and from overload

An overload can drive an integrator's OTA into a rail, where its gain falls to nearly zero. The
compensation must then not hold the filter there or make it grow (design review R14). With one buffer
on each virtual ground, the charge model has no pole outside the unit circle for any set of saturated
OTAs (`tests/test_design.py`, `test_stable_with_any_set_of_saturated_otas`). These runs show the
same on the transistors.

`make recovery` runs the whole filter at every locked corner in both modes (closing/recovery.toml,
benches `recovery_*`, body `benches/recovery.inc`, post script `truldi.recovery`):

- **rail start**: every OTA output starts near a rail (i1 and out at vdd - 0.1 V, c1o and l2o at
  0.1 V), with no input, for 800 clocks;
- **burst**: a quiet start, then 0.8 V peak at clock/10 through 1 kOhm for 20 clocks (two periods of
  the centre), then agnd, for 600 clocks.

The output is sampled at the end of phase 1. From the quiet input on, the post script takes the
envelope of the output's distance from its final level (the largest in each 10-clock window) and
fits its time constant between 100 mV and 3 mV. The filter's own time constant is that of its
slowest pole in the charge model: 80.2 clocks for the drawn counts (91 before the ripple redraw). A run passes when the envelope's time constant lies
within 0.7 to 1.4 times that and the output ends within 2 mV of its final level over the last 50
clocks. The deck also reports the range of all four OTA outputs over the last 100 clocks, which must
sit near agnd. The final level is compared with the offset of the filter bench at the same corner and
mode.

## Runs

### On the drawn core with the prefilter (run R2)

`make recovery JOBS=5` on commit 6eb218b (a copy of the committed tree in build/recovery_tree), the
whole core and the prefilter extracted from their layouts, 2026-12-23, beside other runs on this
machine. The table is `python3 -m truldi.runs` on its log (build/recovery_tables.md), rounded.

| bench | corner | tau_clk | tau_ratio | peak_mv | end_dev_mv | final_mv | OTA outputs, last 100 clocks (V) | recovered |
|---|---|---|---|---|---|---|---|---|
| recovery_rail_fast | tt | 82.1 | 1.02 | 781 | 0.04 | 0.39 | 0.898 to 0.908 | yes |
| recovery_rail_fast | ss_cold | 87.8 | 1.09 | 744 | 0.07 | -0.26 | 0.841 to 0.857 | yes |
| recovery_rail_fast | ss_hot | 83.4 | 1.04 | 718 | 0.05 | 0.19 | 0.848 to 0.856 | yes |
| recovery_rail_fast | ff_cold | 84.0 | 1.05 | 841 | 0.08 | 1.05 | 0.944 to 0.967 | yes |
| recovery_rail_slow | tt | 82.0 | 1.02 | 798 | 0.04 | 0.96 | 0.897 to 0.911 | yes |
| recovery_rail_slow | ss_cold | 80.5 | 1.00 | 756 | 0.06 | 0.09 | 0.843 to 0.858 | yes |
| recovery_rail_slow | ss_hot | 80.2 | 1.00 | 739 | 0.04 | 0.81 | 0.849 to 0.859 | yes |
| recovery_rail_slow | ff_cold | 83.9 | 1.05 | 856 | 0.05 | 1.59 | 0.943 to 0.970 | yes |
| recovery_burst_fast | tt | 80.7 | 1.01 | 115 | 0.38 | 0.40 | 0.897 to 0.909 | yes |
| recovery_burst_fast | ss_cold | 85.0 | 1.06 | 90 | 0.42 | -0.26 | 0.841 to 0.858 | yes |
| recovery_burst_fast | ss_hot | 86.3 | 1.08 | 92 | 0.35 | 0.19 | 0.847 to 0.856 | yes |
| recovery_burst_fast | ff_cold | 70.1 | 0.87 | 127 | 0.45 | 1.04 | 0.944 to 0.968 | yes |
| recovery_burst_slow | tt | 79.7 | 0.99 | 120 | 0.42 | 0.96 | 0.897 to 0.912 | yes |
| recovery_burst_slow | ss_cold | 82.1 | 1.02 | 91 | 0.30 | 0.09 | 0.842 to 0.858 | yes |
| recovery_burst_slow | ss_hot | 85.0 | 1.06 | 102 | 0.33 | 0.82 | 0.848 to 0.859 | yes |
| recovery_burst_slow | ff_cold | 69.9 | 0.87 | 135 | 0.46 | 1.59 | 0.943 to 0.971 | yes |

Every run recovers. The rail starts decay with 1.00 to 1.09 times the filter's own time constant
and end within 0.08 mV of their final level, which equals the offset of run P's filter benches at
the same corner and mode (the same extracted netlist, no mismatch) within 0.002 mV. Every OTA
output ends within 21 mV of agnd (vdd/2 at the corner). After a burst the output now peaks at 90 to 135 mV, against 141
to 144 mV without the prefilter, and lowest at the ss corners (1.7 V). The likely reason is the
prefilter's first section, whose middle node peaks with its Q of 1.8 and whose amplifier then
clips under 0.8 V peak; the prefilter's own nodes were not saved, so this was not checked. The
bursts decay with 0.87 to 1.08 times the filter's own time constant, the fastest at ff_cold, and
end within 0.46 mV of their final level after 600 clocks. The rail-start plot below is this run's recovery_rail_fast at tt.

### Before the prefilter (run R1)

`make recovery JOBS=8` on commit 02fe753 (a copy of the committed tree in
build/recovery_tree), schematic (resonator_out as its transistor netlist with its estimated wire
loads, as it was at that commit), 2026-12-22. The figures below were read from each run's post.log and
run.log. The runs shared the machine with the CI run of the same night at a lower priority, and
the burst runs did not end then. The eight burst rows come from a second run,
`make recovery RECOVERY="recovery_burst_fast recovery_burst_slow" JOBS=3` on commit 49e8ece
(resonator_out extracted, 2026-12-22, 06:55 to 09:40 UTC); that tree still had the 2 ns step and the
sparse solver, which doc/convergence.md shows to give the same figures as the present settings.

| bench | corner | tau_clk | tau_ratio | peak_mv | end_dev_mv | final_mv | OTA outputs, last 100 clocks (V) | recovered |
|---|---|---|---|---|---|---|---|---|
| recovery_rail_fast | tt | 102.0 | 1.12 | 793 | 0.15 | 0.43 | 0.897 to 0.913 | yes |
| recovery_rail_fast | ss_cold | 96.8 | 1.06 | 754 | 0.13 | -0.40 | 0.838 to 0.859 | yes |
| recovery_rail_fast | ss_hot | 100.1 | 1.10 | 730 | 0.15 | -0.05 | 0.846 to 0.861 | yes |
| recovery_rail_fast | ff_cold | 101.2 | 1.11 | 853 | 0.16 | 0.93 | 0.947 to 0.963 | yes |
| recovery_rail_slow | tt | 99.9 | 1.10 | 809 | 0.15 | 0.97 | 0.899 to 0.915 | yes |
| recovery_rail_slow | ss_cold | 95.6 | 1.05 | 765 | 0.14 | -0.05 | 0.839 to 0.861 | yes |
| recovery_rail_slow | ss_hot | 100.1 | 1.10 | 750 | 0.16 | 0.54 | 0.849 to 0.863 | yes |
| recovery_rail_slow | ff_cold | 99.3 | 1.09 | 867 | 0.18 | 1.45 | 0.947 to 0.966 | yes |
| recovery_burst_fast | tt | 87.5 | 0.96 | 142 | 1.06 | 0.22 | 0.896 to 0.912 | yes |
| recovery_burst_fast | ss_cold | 92.0 | 1.01 | 144 | 1.17 | -0.38 | 0.837 to 0.859 | yes |
| recovery_burst_fast | ss_hot | 88.2 | 0.97 | 143 | 1.09 | -0.10 | 0.845 to 0.860 | yes |
| recovery_burst_fast | ff_cold | 87.9 | 0.97 | 142 | 1.09 | 0.54 | 0.944 to 0.964 | yes |
| recovery_burst_slow | tt | 87.3 | 0.96 | 141 | 1.06 | 0.75 | 0.897 to 0.914 | yes |
| recovery_burst_slow | ss_cold | 88.6 | 0.97 | 141 | 1.05 | -0.04 | 0.838 to 0.860 | yes |
| recovery_burst_slow | ss_hot | 87.1 | 0.96 | 141 | 1.06 | 0.49 | 0.848 to 0.863 | yes |
| recovery_burst_slow | ff_cold | 87.7 | 0.96 | 142 | 1.06 | 1.05 | 0.946 to 0.966 | yes |


## What run R1 showed

Every rail start recovers, at every corner in both modes. The envelope decays with a time constant
of 96 to 102 clocks, 1.05 to 1.12 times the filter's own, from 730 to 867 mV down to within 0.18 mV
of its final level, and every OTA output ends within 20 mV of agnd. Nothing stays at a rail and
nothing grows.

The final level is the filter's offset. Against the offset of the filter benches at the same corner
and mode (the CI run of 2026-12-22 on commit ef44f52, with resonator_out extracted; the recovery runs
have its schematic), the rail starts end within 0.43 mV:

| mode | corner | rail start, final (mV) | filter bench offset (mV) | difference (mV) |
|---|---|---|---|---|
| fast | tt | 0.43 | 0.23 | 0.20 |
| fast | ss_cold | -0.40 | -0.35 | 0.05 |
| fast | ss_hot | -0.05 | -0.06 | 0.01 |
| fast | ff_cold | 0.93 | 0.52 | 0.41 |
| slow | tt | 0.97 | 0.76 | 0.21 |
| slow | ss_cold | -0.05 | -0.01 | 0.04 |
| slow | ss_hot | 0.54 | 0.52 | 0.02 |
| slow | ff_cold | 1.45 | 1.02 | 0.43 |

After a burst of 0.8 V peak the output peaks at 141 to 144 mV and decays with 0.96 to 1.01 times the
filter's own time constant, at every corner in both modes, and ends within 1.2 mV of its final level
after 600 clocks. The burst leaves no OTA at a rail.

![recovery from the rails](recovery_rail_fast_tt.png)

The plot is run R2's rail start in fast mode at tt (the core and the prefilter extracted, commit
6eb218b; `python3 -m truldi.recovery` on its samples with `--plot`): tau 82.1 clocks (1.02 times
the filter's own 80.2), ending within 0.04 mV, final level 0.39 mV. The plot committed before it
was of `signoff sim closing/recovery.toml recovery_rail_fast --corner tt --samples 0` on commit
8e7fe73 (resonator_out extracted): tau 102.6 clocks, 1.13 times the own time constant of the counts
of then, ending within 0.15 mV.
