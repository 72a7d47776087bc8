* wake-up bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/wake_ref.inc

.param vdd=1.2 vddd=1.2
.param asleep=0 release=30n

* pd held from the start and released in the wake run only
* The code pins reach 128 at 27.5 ns, and the decoder, whose clock pd stops,
* takes it after the release.
vpd pd0 vss pwl(0 {asleep*vdd} {release} {asleep*vdd} {release+100p} 0)

.control
set num_threads=1

* integrate by trapezoids
* Gear at reltol 1e-3 took 1.6 times as long. At tt the step figures moved by
* 8 ps and 0.3 mV, and the ramp readings by under 0.001 LSB.
option method=trap reltol=2e-3
save v(clk) v(outp) v(outn) v(pd)

* reference levels from a run that is never powered down, mid-scale read at 47.4 ns
tran 200p 50n
write wake_ref.raw v(clk) v(outp) v(outn)

* wake from power-down, which starts settled from the operating point
* The record ends 570 ns after release. At tt the outputs enter the band 232 ns
* after release and move 0.038 LSB over the last 100 ns of a 450 ns record, so
* the 100 ns slower wake of ff_hot still passes the drift check. A slower wake
* fails, either outside the band at the end or drifting.
alterparam asleep=1
reset
tran 200p 600n
write wake.raw v(clk) v(outp) v(outn) v(pd)
rusage
rusage totiter
.endc

.end
