* model fit bench: odd and even cells switched apart

.include ../build/bench/dac_core_metered.spice
.include ../spice/dac_array.spice
.include include/supply.spice

* defaults for a run by hand, signoff sets both per corner
.param vdd=1.2 vddd=1.2

* clock as in the fit's own switching run
vclk clk0 vss pulse(0 {vddd} 0.5n 50p 50p 2.45n 5n)
rclk clk0 clk 50
vpd pd0 vss 0
rpd pd0 pd 50

* odd cells to outn at 3 ns and back at 13 ns, even cells at 8 and 18 ns
vodd data_odd vss pwl(0 0 1n 0 1.05n {vddd} 11n {vddd} 11.05n 0)
vdata data vss pwl(0 0 6n 0 6.05n {vddd} 16n {vddd} 16.05n 0)

* data lines driven by standard cells
.include include/data_drivers.spice

* the core with an ammeter on every switch and load, outputs held at mid-scale
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref outp outn clkd vdda vss dac_core_metered
cclkd clkd vss 20f
cpadp outp vss 2p
cpadn outn vss 2p
vdrop vdda out 0.05
vholdp out outp 0
vholdn out outn 0

.control
set num_threads=1
option klu noopiter gminfactor=3 method=trap reltol=2e-3

* save the switch currents
save v(clk)
let cell = 0
while cell < 34
  save i(v.xdut.vp$&cell) i(v.xdut.vn$&cell)
  let cell = cell + 1
end

tran 20p 22.5n
write oddeven.raw
rusage
rusage totiter
.endc

.end
