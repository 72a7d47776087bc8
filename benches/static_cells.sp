* static cell current bench

.include ../build/bench/dac_core_metered.spice
.include ../spice/dac_array.spice
.include include/supply.spice

* defaults for a run by hand, signoff sets both per corner
.param vdd=1.2 vddd=1.2
.csparam high={vddd}

* clock held low, so the latches pass the data
vclk clk0 vss 0
rclk clk0 clk 50
vpd pd0 vss 0
rpd pd0 pd 50

* every cell steered to outp, later to outn
vdata data vss 0
vodd data_odd data 0

* data lines driven by standard cells
.include include/data_drivers.spice

* the core with an ammeter on every switch and load, both outputs on the swept node
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref out out clkd vdda vss dac_core_metered
cclkd clkd vss 20f

* output held below vdda by the swept drop
vdrop vdda out 0

.control
set num_threads=1

* gmin steps of a third, as in the whole-core sweep
option klu noopiter gminfactor=3

* save the load and switch currents
save v(out) i(v.xdut.vloadp) i(v.xdut.vloadn)
let cell = 0
while cell < 34
  save i(v.xdut.vp$&cell) i(v.xdut.vn$&cell)
  let cell = cell + 1
end

* sweep with every cell on outp
dc vdrop -0.005 0.125 0.005
write cells_p.raw

* sweep with every cell on outn
alter vdata dc = $&high
dc vdrop -0.005 0.125 0.005
write cells_n.raw
rusage
rusage totiter
.endc

.end
