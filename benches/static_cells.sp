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

* data lines driven by standard cells as the decoder would
* Keep these instances in the order of the whole-core deck, because the
* mismatch draws follow the order of the devices.
xbuf0 d0 data vddd vss sg13g2_buf_1
xbuf1 d1 data vddd vss sg13g2_buf_1
xbuf2 d2 data vddd vss sg13g2_buf_1
xbuf3 d3 data vddd vss sg13g2_buf_1
xbuf4 d4 data vddd vss sg13g2_buf_1
xbuf5 d5 data vddd vss sg13g2_buf_1
xbuf6 d6 data vddd vss sg13g2_buf_1
xbuf7 d7 data vddd vss sg13g2_buf_1
xbuf8 d8 data vddd vss sg13g2_buf_1
xbuf9 d9 data vddd vss sg13g2_buf_1
xbuf10 d10 data vddd vss sg13g2_buf_1
xbuf11 d11 data vddd vss sg13g2_buf_1
xbuf12 d12 data vddd vss sg13g2_buf_1
xbuf13 d13 data vddd vss sg13g2_buf_1
xbuf14 d14 data vddd vss sg13g2_buf_1
xbuf15 d15 data vddd vss sg13g2_buf_1
xbuf16 d16 data vddd vss sg13g2_buf_1
xbuf17 d17 data vddd vss sg13g2_buf_1
xbuf18 d18 data vddd vss sg13g2_buf_1
xbuf19 d19 data vddd vss sg13g2_buf_1
xbuf20 d20 data vddd vss sg13g2_buf_1
xbuf21 d21 data vddd vss sg13g2_buf_1
xbuf22 d22 data vddd vss sg13g2_buf_1
xbuf23 d23 data vddd vss sg13g2_buf_1
xbuf24 d24 data vddd vss sg13g2_buf_1
xbuf25 d25 data vddd vss sg13g2_buf_1
xbuf26 d26 data vddd vss sg13g2_buf_1
xbuf27 d27 data vddd vss sg13g2_buf_1
xbuf28 d28 data vddd vss sg13g2_buf_1
xbuf29 d29 data vddd vss sg13g2_buf_1
xbuf30 d30 data vddd vss sg13g2_buf_1
xbuf31 d31 data vddd vss sg13g2_buf_1
xbuf32 d32 data vddd vss sg13g2_buf_1
xbuf33 d33 data vddd vss sg13g2_buf_1

* the core with an ammeter on every switch and load, both outputs on the swept node
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref out out clkd vdda vss dac_core_metered
cclkd clkd vss 20f

* output held below vdda by the swept drop
vdrop vdda out 0

.control
set num_threads=1
option klu noopiter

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
