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

.control
set num_threads=1
save v(vdda) i(vdda) i(viref)

* transient to 600 ns after pd, idle current taken after 500 ns
tran 200p 960n

* vdda pin plus iref pin, active over the sine and idle 500 ns after pd
meas tran supply_active avg i(vdda) from=40n to=340n
meas tran iref_active avg i(viref) from=40n to=340n
meas tran supply_idle avg i(vdda) from=860n to=960n
meas tran iref_idle avg i(viref) from=860n to=960n
meas tran vdda_level avg v(vdda) from=40n to=340n
let active_mw = (iref_active - supply_active) * vdda_level * 1e3
let pd_ua = (iref_idle - supply_idle) * 1e6
print active_mw pd_ua
rusage totiter
.endc

.end
