* power-down current with vddd below vdda

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../build/bench/dac_core_power.spice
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
save i(v.xdut.xcore.vmeter_drivers) i(v.xdut.xcore.vmeter_clkbuf) i(v.xdut.xcore.vmeter_array)
save i(v.xdut.xcore.vmeter_bias) i(v.xdut.xcore.vmeter_iref)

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

* shares of the idle current, from the core copy's ammeters
meas tran drivers_idle avg i(v.xdut.xcore.vmeter_drivers) from=540n to=560n
meas tran clkbuf_idle avg i(v.xdut.xcore.vmeter_clkbuf) from=540n to=560n
meas tran array_idle avg i(v.xdut.xcore.vmeter_array) from=540n to=560n
meas tran bias_idle avg i(v.xdut.xcore.vmeter_bias) from=540n to=560n
meas tran iref_pin_idle avg i(v.xdut.xcore.vmeter_iref) from=540n to=560n
let pd_drivers_ua = drivers_idle * 1e6
let pd_clkbuf_ua = clkbuf_idle * 1e6
let pd_array_ua = array_idle * 1e6
let pd_bias_ua = bias_idle * 1e6
let pd_iref_ua = iref_pin_idle * 1e6
let pd_sum_ua = pd_drivers_ua + pd_clkbuf_ua + pd_array_ua + pd_bias_ua + pd_iref_ua
print pd_drivers_ua pd_clkbuf_ua pd_array_ua pd_bias_ua pd_iref_ua pd_sum_ua
rusage
rusage totiter

* The shares must add up to the pins' current, or a block is missing from the copy.
if abs(pd_sum_ua - pd_ua) > 0.01
  echo "error: block shares add up to $&pd_sum_ua uA against pd_ua $&pd_ua uA"
  quit 1
end
.endc

.end
