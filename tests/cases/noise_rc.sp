* kT/C of a 10 kOhm, 1 pF lowpass: its output noise integrates to sqrt(kT/C) (tests/test_noise.py)
Vin in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p
.control
set num_threads=1
set filetype=ascii
option sparse
noise v(out) vin dec 50 1k 10g
setplot previous
write noise_rc.raw frequency onoise_spectrum inoise_spectrum
.endc
.end
