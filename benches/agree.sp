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

* integrate by trapezoids, with a loose charge tolerance
* The ramp is read at settled instants. On tt sample 1, reltol 3e-3 with
* chgtol 1e-13 took 17,506 iterations against 25,415 at reltol 2e-3, and moved
* the readings by 0.0008 LSB and the period means by 0.0015 LSB.
option method=trap reltol=3e-3 chgtol=1e-13
save v(clk) v(outp) v(outn)

* 64 words, read half a period before the stop
* A 1 ns step limit in place of the 200 ps that the step argument sets cut the
* iterations by 9 to 11 % at every corner and moved the readings by 0.008 LSB or less.
tran 200p $&pattern_stop 0 1n
write agree.raw v(clk) v(outp) v(outn)
rusage all
.endc

.end
