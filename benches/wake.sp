* wake-up bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/wake_ref.inc

.param vdd=1.2 vddd=1.2
.param asleep=0

* pd held from the start and released in the wake run only
* The code pins reach 128 at 27.5 ns, and the decoder, whose clock pd stops,
* takes it after the release.
vpd pd0 vss pwl(0 {asleep*vdd} {pattern_release} {asleep*vdd} {pattern_release+100p} 0)

.control
set num_threads=1

* reference levels from a run that is never powered down, mid-scale read at 47.4 ns
* Trapezoids at reltol 2e-3 as in the other whole-macro transients, with a
* charge tolerance, because the wake is read at settled instants
option method=trap reltol=2e-3 chgtol=1e-13
save v(clk) v(outp) v(outn) v(xdut.xcore.vbn)
tran 200p $&pattern_stop
write wake_ref.raw v(clk) v(outp) v(outn) v(xdut.xcore.vbn)
rusage totiter

* wake from power-down, which starts settled from the operating point
* The record ends 250 ns after release, so the wake of at most about 90 ns has
* settled before the last 100 ns, over which the drift is judged. A wake much
* slower than 150 ns fails, either outside the band at the end or drifting.
* reset drops the options given before it, so they are given again.
alterparam asleep=1
reset
option method=trap reltol=2e-3 chgtol=1e-13
save v(clk) v(outp) v(outn) v(pd) v(xdut.xcore.vbn) v(xdut.xcore.vcas) v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.pg)
tran 200p $&pattern_wake_stop
write wake.raw v(clk) v(outp) v(outn) v(pd) v(xdut.xcore.vbn) v(xdut.xcore.vcas) v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.pg)
rusage
rusage totiter
.endc

.end
