* whole-macro function bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/function.inc

.param vdd=1.2 vddd=1.2

* pd held low
vpd pd0 vss 0

.control
set num_threads=1

* integrate by trapezoids
* On tt, reltol 3e-3 took 15,794 iterations against 17,117 at 2e-3 and moved the
* worst error from 0.0143 to 0.0165 LSB. A charge tolerance of 1e-13 moved single
* readings by up to 0.09 LSB, so it is not used here. vntol and abstol ten and
* hundred times the defaults, with the 1 ns step limit below, cut the iterations by
* 8 to 10 % at every corner and moved the worst error by 0.0052 LSB or less.
option method=trap reltol=3e-3 vntol=1e-5 abstol=1e-10
save v(clk) v(outp) v(outn)

* 40 words, read half a period before the stop
* The 1 ns step limit lifts the 200 ps one that the step argument sets.
tran 200p $&pattern_stop 0 1n
write function.raw v(clk) v(outp) v(outn)
rusage
rusage totiter
.endc

.end
