* A made-up extraction of the prefilter for tests/test_aafwires.py: a few branches of every kind.
.subckt other in out
C0 in out 5f
.ends
.subckt aaf in ins range agnd vbn vdd vss
X0 xa_mid a sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 xa_mid a 4.0e-13
Cw1 a xa_mid 1.0e-13
Cw2 xa_mid vss 20f
Cw3 a xa_xamp_z 1.2e-14
Cw4 xa_xamp_z xa_xamp_d2 7.6e-14
Cw5 vss vdd 3.0e-13
Cw6 xa_inp agnd 3.0e-14
Cw7 xa_inp xa_xamp_d2 1.0e-14
Cw8 xa_s1 a 4.0e-13
Cw9 xa_s2 xa_inp 3.0e-14
Cw10 xb_mid ins 1.8e-13
Cw11 xb_inp xb_s2 1.3e-13
Cw12 xb_s1 ins 1.8e-13
Cw13 xb_s2 vss 4.0e-14
Cw14 ins vss 1.9e-13
Cw15 in vss 2.5e-15
Cw16 a a 1.0e-13
.ends aaf
