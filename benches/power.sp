* supply power bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/sine.inc

.param vdd=1.2 vddd=1.2

* pd rises after the 64 sine words
vpd pd0 vss pwl(0 0 360n 0 360.1n {vdd})

* vdda pin plus iref pin
.meas tran active_mw avg par('(-i(vdda)+i(viref))*vdd*1e3') from=40n to=340n
.meas tran pd_ua avg par('(-i(vdda)+i(viref))*1e6') from=860n to=960n

.control
set num_threads=1
save v(outp) v(outn) i(vdda) i(viref)

* transient to 600 ns after pd, idle current taken after 500 ns
tran 200p 960n
rusage totiter
.endc

.end
