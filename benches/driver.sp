* latch driver and switch bench

.include ../spice/dac_array.spice

.param vdd=1.2 vddd=1.2

* supplies, reference and clock
.include include/supply.spice
.include include/clock.spice

* pd held low through 50 ohm
vpd pd0 vss 0
rpd pd0 pd 50

* half of vddd for the clock threshold
rhalf1 vddd half 1meg
rhalf2 half vss 1meg

* data changes just after the rising edges at 10 ns and 20 ns, as the decoder's would
vdata data vss pwl(0 0 10.5n 0 10.55n {vddd} 20.5n {vddd} 20.55n 0)
xbuf d data vddd vss sg13g2_buf_2

* one unary slice on cell 5, the other cells held on the outputs as at code 40
xclk clk pd en clkd vdda vss dac_clkbuf
xbias iref pd vbn vcas vdda vss dac_bias
xarray outn outn outn outn outn cn outp outp outp outp outp outp outp outp outp outp outp outp outp outp outp outp
+ outp outp outp outp outp outp outp outp outp outp outp outp vbn vcas vss dac_array
xlatch d en pd gp gn vdda vss dac_latch
xswitch cn gp gn outp outn vss dac_switch
xload outp outn vdda vss dac_load

* the other 33 latches on en, their data held as at code 40
* Real latches rather than a lumped capacitor, because their gate load on en is nonlinear
xlatch0 vddd en pd gp0 gn0 vdda vss dac_latch
xlatch1 vddd en pd gp1 gn1 vdda vss dac_latch
xlatch2 vddd en pd gp2 gn2 vdda vss dac_latch
xlatch3 vddd en pd gp3 gn3 vdda vss dac_latch
xlatch4 vddd en pd gp4 gn4 vdda vss dac_latch
xlatch5 vss en pd gp5 gn5 vdda vss dac_latch
xlatch6 vss en pd gp6 gn6 vdda vss dac_latch
xlatch7 vss en pd gp7 gn7 vdda vss dac_latch
xlatch8 vss en pd gp8 gn8 vdda vss dac_latch
xlatch9 vss en pd gp9 gn9 vdda vss dac_latch
xlatch10 vss en pd gp10 gn10 vdda vss dac_latch
xlatch11 vss en pd gp11 gn11 vdda vss dac_latch
xlatch12 vss en pd gp12 gn12 vdda vss dac_latch
xlatch13 vss en pd gp13 gn13 vdda vss dac_latch
xlatch14 vss en pd gp14 gn14 vdda vss dac_latch
xlatch15 vss en pd gp15 gn15 vdda vss dac_latch
xlatch16 vss en pd gp16 gn16 vdda vss dac_latch
xlatch17 vss en pd gp17 gn17 vdda vss dac_latch
xlatch18 vss en pd gp18 gn18 vdda vss dac_latch
xlatch19 vss en pd gp19 gn19 vdda vss dac_latch
xlatch20 vss en pd gp20 gn20 vdda vss dac_latch
xlatch21 vss en pd gp21 gn21 vdda vss dac_latch
xlatch22 vss en pd gp22 gn22 vdda vss dac_latch
xlatch23 vss en pd gp23 gn23 vdda vss dac_latch
xlatch24 vss en pd gp24 gn24 vdda vss dac_latch
xlatch25 vss en pd gp25 gn25 vdda vss dac_latch
xlatch26 vss en pd gp26 gn26 vdda vss dac_latch
xlatch27 vss en pd gp27 gn27 vdda vss dac_latch
xlatch28 vss en pd gp28 gn28 vdda vss dac_latch
xlatch29 vss en pd gp29 gn29 vdda vss dac_latch
xlatch30 vss en pd gp30 gn30 vdda vss dac_latch
xlatch31 vss en pd gp31 gn31 vdda vss dac_latch
xlatch32 vss en pd gp32 gn32 vdda vss dac_latch

* wire loads and pads
cwen en vss 70f
cwgp gp vss 8f
cwgn gn vss 8f
cwcn cn vss 8f
cwclkd clkd vss 30f
cpadp outp vss 2p
cpadn outn vss 2p

.control
set num_threads=1
save v(clk) v(half) v(gp) v(gn) v(cn)

* updates at 12.5 and 22.5 ns, the record kept to 4.5 ns after the second
tran 20p 27n

* crossing of the switch gates and the common node at each update
meas tran cross_up when v(gp)=v(gn) cross=1 from=12.4n
meas tran vcross_up find v(gp) at=cross_up
meas tran cross_down when v(gp)=v(gn) cross=1 from=22.4n
meas tran vcross_down find v(gp) at=cross_down
meas tran update_up when v(clk)=v(half) fall=1 from=12n
meas tran update_down when v(clk)=v(half) fall=1 from=22n
meas tran vcn_settled find v(cn) at=12.4n
meas tran vcn_min min v(cn) from=12.4n to=27n
let vcross_low = min(vcross_up, vcross_down)
let delay_ns = max(cross_up - update_up, cross_down - update_down) * 1e9
let vcn_dip = vcn_settled - vcn_min
print vcross_low delay_ns vcn_dip
rusage
rusage totiter
.endc

.end
