* whole-macro ramp for the model agreement

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/ramp.inc

.param vdd=1.2 vddd=1.2

* pd held low
vpd pd0 vss 0

.control
set num_threads=1

* integrate by trapezoids
* Gear at reltol 1e-3 took 1.6 times as long. At tt the step figures moved by
* 8 ps and 0.3 mV, and the ramp readings by under 0.001 LSB.
option method=trap reltol=2e-3
save v(clk) v(outp) v(outn)

* 64 words, read half a period before the stop
tran 200p $&pattern_stop
write agree.raw v(clk) v(outp) v(outn)
rusage all
.endc

.end
