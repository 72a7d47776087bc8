* wake-up bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/wake_ref.inc

.param vdd=1.2 vddd=1.2
.param asleep=0 release=100n

* pd held from the start and released at mid-scale in the wake run only
vpd pd0 vss pwl(0 {asleep*vdd} {release} {asleep*vdd} {release+100p} 0)

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(pd)

* reference levels from a run that is never powered down
tran 200p 120n
write wake_ref.raw v(clk) v(outp) v(outn)

* wake from power-down, which starts settled from the operating point
alterparam asleep=1
reset
tran 200p 1.2u
write wake.raw v(clk) v(outp) v(outn) v(pd)
rusage totiter
.endc

.end
