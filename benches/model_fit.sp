* model fit bench: cell currents, switching and output pole

.include ../build/bench/dac_core_metered.spice
.include ../spice/dac_array.spice
.include include/supply.spice

* defaults for a run by hand, signoff sets both per corner
.param vdd=1.2 vddd=1.2
.csparam high={vddd}

* clock low at the operating point, so the latches pass the data
vclk clk0 vss pulse(0 {vddd} 0.5n 50p 50p 2.45n 5n)
rclk clk0 clk 50
vpd pd0 vss 0
rpd pd0 pd 50

* every cell to outp, to outn at 1 ns, back at 6 ns
vdata data vss pwl(0 0 1n 0 1.05n {vddd} 6n {vddd} 6.05n 0)
vodd data_odd data 0

* data lines driven by standard cells
.include include/data_drivers.spice

* the core with an ammeter on every switch and load
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref outp outn clkd vdda vss dac_core_metered
cclkd clkd vss 20f
cpadp outp vss 2p
cpadn outn vss 2p

* both outputs held at the swept drop, each through a source that drives it for the pole
vdrop vdda out 0
vholdp out outp dc 0 ac 0
vholdn out outn dc 0 ac 0

.control
set num_threads=1

* gmin steps of a third
* The operating points of the sweeps, the transient and the AC runs took 17 %
* fewer iterations than at the default factor of 10, with equal records.
option klu noopiter gminfactor=3

* save the load and switch currents
save v(out) v(clk) v(outp) v(outn) i(vholdp) i(vholdn) i(v.xdut.vloadp) i(v.xdut.vloadn)
let cell = 0
while cell < 34
  save i(v.xdut.vp$&cell) i(v.xdut.vn$&cell)
  let cell = cell + 1
end

* sweep with every cell on outp, then on outn
alter vdata dc = 0
dc vdrop -0.005 0.125 0.005
write cells_p.raw
alter vdata dc = $&high
dc vdrop -0.005 0.125 0.005
write cells_n.raw
rusage time

* switch every cell to outn at 3 ns and back at 8 ns, outputs held at mid-scale
alter vdata dc = 0
alter vdrop dc = 0.05
option method=trap reltol=2e-3
tran 20p 12.5n
write switching.raw
rusage time

* each output's admittance, held at mid-scale, with every cell on outp, then on outn
* The outputs stay held, because an operating point with both outputs free failed
* to converge on a ff_hot sample.
foreach level 0 $&high
  alter vdata dc = $level
  alter vholdn ac = 0
  alter vholdp ac = 1
  ac dec 10 10meg 1g
  let c = imag(i(vholdp) / v(outp)) / (2 * pi * real(frequency))
  meas ac c_low find c at=20meg
  meas ac c_mid find c at=200meg
  meas ac c_high find c at=1g
  echo "cap p $level $&c_low $&c_mid $&c_high"
  alter vholdp ac = 0
  alter vholdn ac = 1
  ac dec 10 10meg 1g
  let c = imag(i(vholdn) / v(outn)) / (2 * pi * real(frequency))
  meas ac c_low find c at=20meg
  meas ac c_mid find c at=200meg
  meas ac c_high find c at=1g
  echo "cap n $level $&c_low $&c_mid $&c_high"
end
rusage
rusage totiter
.endc

.end
