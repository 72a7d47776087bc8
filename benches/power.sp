* supply power bench

.include ../spice/dac_macro.spice
.include ../spice/dac_decoder.spice
.include ../build/bench/dac_core_power.spice
.include ../spice/dac_array.spice
.include include/drive.spice
.include patterns/power.inc

.param vdd=1.2 vddd=1.2

* pd rises after 16 sine updates
vpd pd0 vss pwl(0 0 {pattern_pd} 0 {pattern_pd+100p} {vdd})

.control
set num_threads=1

* integrate by trapezoids
* On tt, reltol 3e-3 took 15,394 iterations against 16,277 at 2e-3 and moved the
* active power by 0.0002 mW and the idle current by 0.009 uA. A charge tolerance
* of 1e-13 moved the idle current by 0.065 uA, so it is not used here.
option method=trap reltol=3e-3
save v(vdda) i(vdda) i(viref)
save i(v.xdut.xcore.vmeter_drivers) i(v.xdut.xcore.vmeter_clkbuf) i(v.xdut.xcore.vmeter_array)
save i(v.xdut.xcore.vmeter_bias) i(v.xdut.xcore.vmeter_iref)

* transient to 520 ns after pd
* The 1 ns step limit spares the time points that the powered-down core does not
* need between clock pin edges, where the edge breakpoints still set the step.
tran 1n $&pattern_stop

* vdda pin plus iref pin, active over updates 1 to 16, idle 500 ns after pd
meas tran supply_active avg i(vdda) from=$&pattern_active_start to=$&pattern_active_stop
meas tran iref_active avg i(viref) from=$&pattern_active_start to=$&pattern_active_stop
meas tran supply_idle avg i(vdda) from=$&pattern_idle_start to=$&pattern_stop
meas tran iref_idle avg i(viref) from=$&pattern_idle_start to=$&pattern_stop
meas tran vdda_level avg v(vdda) from=$&pattern_active_start to=$&pattern_active_stop
let active_mw = (iref_active - supply_active) * vdda_level * 1e3
let pd_ua = (iref_idle - supply_idle) * 1e6
print active_mw pd_ua

* shares of the idle current, from the core copy's ammeters
meas tran drivers_idle avg i(v.xdut.xcore.vmeter_drivers) from=$&pattern_idle_start to=$&pattern_stop
meas tran clkbuf_idle avg i(v.xdut.xcore.vmeter_clkbuf) from=$&pattern_idle_start to=$&pattern_stop
meas tran array_idle avg i(v.xdut.xcore.vmeter_array) from=$&pattern_idle_start to=$&pattern_stop
meas tran bias_idle avg i(v.xdut.xcore.vmeter_bias) from=$&pattern_idle_start to=$&pattern_stop
meas tran iref_pin_idle avg i(v.xdut.xcore.vmeter_iref) from=$&pattern_idle_start to=$&pattern_stop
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
