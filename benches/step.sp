* full-scale step bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/step.inc

.param vdd=1.2 vddd=1.2

vpd pd0 vss 0

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.xcore.c5)
tran 200p 120n
write step.raw v(clk) v(outp) v(outn)
meas tran vcn_settled find v(xdut.xcore.c5) at=57n
meas tran vcn_min min v(xdut.xcore.c5) from=57n to=120n
let vcn_dip = vcn_settled - vcn_min
print vcn_dip
rusage totiter
.endc

.end
