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

* latch loads of the other 33 slices, wire loads and pads
cwen en vss 230f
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
