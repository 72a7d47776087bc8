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
save v(clk) v(outp) v(outn)

* 40 words, the last one read at 227.5 ns
tran 200p 230n
write function.raw v(clk) v(outp) v(outn)
rusage
rusage totiter
.endc

.end
