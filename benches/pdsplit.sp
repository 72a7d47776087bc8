* power-down current with vddd below vdda

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/drive.spice

.param vdd=1.2 vddd=1.2
.param vddd_low=1.14
.csparam vddd_low={vddd_low}

* code 255 held at the low vddd
vcode0 code0 vss {vddd_low}
vcode1 code1 vss {vddd_low}
vcode2 code2 vss {vddd_low}
vcode3 code3 vss {vddd_low}
vcode4 code4 vss {vddd_low}
vcode5 code5 vss {vddd_low}
vcode6 code6 vss {vddd_low}
vcode7 code7 vss {vddd_low}

* pd rises once 255 has reached the switches
vpd pd0 vss pwl(0 0 40n 0 40.1n {vdd})

.control
set num_threads=1

* integrate by trapezoids
* Gear at reltol 1e-3 took 1.6 times as long. At tt the step figures moved by
* 8 ps and 0.3 mV, and the ramp readings by under 0.001 LSB.
option method=trap reltol=2e-3
save i(vdda) i(viref)

* move vddd, the clock and the reset to the bottom of the vddd range
alter vddd dc=$&vddd_low
alter vclk pulse = [ 0 $&vddd_low 0 50p 50p 2.45n 5n ]
alter vrst pwl = [ 0 $&vddd_low 2n $&vddd_low 2.05n 0 12.5n 0 12.55n $&vddd_low ]

* transient to 520 ns after pd, with the power bench's 1 ns step limit
tran 1n 560n

* vdda pin plus iref pin, four clock periods from 500 ns after pd
meas tran supply_idle avg i(vdda) from=540n to=560n
meas tran iref_idle avg i(viref) from=540n to=560n
let pd_ua = (iref_idle - supply_idle) * 1e6
print pd_ua
rusage
rusage totiter
.endc

.end
