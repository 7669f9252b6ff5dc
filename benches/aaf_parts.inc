* aaf_parts: the prefilter's parts at the corner, for the model (truldi.aafparts)
* One res_high_po segment of each section's length at DC, one cap_mim_m3_1 unit, and one aaf_amp wired
* as a follower with no load, for its gain and output impedance at one frequency. Every source here is an
* ideal DC source, so that nothing here moves in the including deck's transients: a follower that took
* the deck's vbn and agnd there changed the transients' time steps and an image's figure by 16 dB, and
* one with its supply and bias at 0 slowed the run four to ten times (doc/failures.md). Before it
* measures, the deck sets vpvbn to its own vbn from an operating point, so that the follower has the
* prefilter's bias. Included by benches/aaf_alias.sp and, for the model's own benches, beside
* benches/aaf_parts.sp.

* segments of spice/aaf.sp, 0.1 V across each
vpra pra 0 dc 0.1
xpra pra 0 0 sky130_fd_pr__res_high_po W=0.69 L=42.89 mult=1 m=1
vprb prb 0 dc 0.1
xprb prb 0 0 sky130_fd_pr__res_high_po W=0.69 L=48.87 mult=1 m=1

* one capacitor unit
vpcu pcu 0 dc 0 ac 0
xpcu pcu 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=1 m=1

* follower at vdd/2, its input and its output driven in turn
vpvbn pvbn 0 0.7
vpvdd pvdd 0 {vdd}
vpag pag 0 {vdd/2}
vpin pin pag dc 0 ac 0
xpamp pin pout pout pvbn pvdd 0 aaf_amp
ipout 0 pout dc 0 ac 0
