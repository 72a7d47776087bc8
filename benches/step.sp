* full-scale step bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/step.inc

.param vdd=1.2 vddd=1.2

* pd held low
vpd pd0 vss 0

.control
set num_threads=1

* integrate by trapezoids
* Gear at reltol 1e-3 took 1.6 times as long. At tt the step figures moved by
* 8 ps and 0.3 mV, and the ramp readings by under 0.001 LSB.
option method=trap reltol=2e-3
save v(clk) v(outp) v(outn) v(vdda) v(xdut.xcore.c5)

* three words at 0, 255 and 0
tran 200p $&pattern_stop
write step.raw v(clk) v(outp) v(outn) v(vdda)

* common node of cell 5 before the rising update, and its lowest level after
meas tran vcn_settled find v(xdut.xcore.c5) at=$&pattern_settled
meas tran vcn_min min v(xdut.xcore.c5) from=$&pattern_settled to=$&pattern_stop
let vcn_dip = vcn_settled - vcn_min
print vcn_dip
rusage
rusage totiter
.endc

.end
