* drawn array, cell currents at the common-node level

* bias mirror from its schematic, not a cell of this configuration
.include ../build/cells/dac_bias.spice

* supplies and the bench reference current
.include include/supply.spice

* defaults for a run by hand, signoff sets both per corner
.param vdd=1.2 vddd=1.2

* power-down held low through 50 ohm
vpd pd0 vss 0
rpd pd0 pd 50

* Hold every drain at the switch pair's common node. The driver bench gives
* 0.785 V at tt, a switch gate-source drop of 0.415 V below vdda, and this
* source keeps that drop below the corner's vdda.
vcn cn vss {vdd-0.415}

* one ammeter per cell drain
vm0 cn c0 0
vm1 cn c1 0
vm2 cn c2 0
vm3 cn c3 0
vm4 cn c4 0
vm5 cn c5 0
vm6 cn c6 0
vm7 cn c7 0
vm8 cn c8 0
vm9 cn c9 0
vm10 cn c10 0
vm11 cn c11 0
vm12 cn c12 0
vm13 cn c13 0
vm14 cn c14 0
vm15 cn c15 0
vm16 cn c16 0
vm17 cn c17 0
vm18 cn c18 0
vm19 cn c19 0
vm20 cn c20 0
vm21 cn c21 0
vm22 cn c22 0
vm23 cn c23 0
vm24 cn c24 0
vm25 cn c25 0
vm26 cn c26 0
vm27 cn c27 0
vm28 cn c28 0
vm29 cn c29 0
vm30 cn c30 0
vm31 cn c31 0
vm32 cn c32 0
vm33 cn c33 0

* bias and the drawn array
xbias iref pd vbn vcas vdda vss dac_bias
xarray c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 vbn vcas vss dac_array

.control
set num_threads=1
op
* write the cell currents for the post script
write array.raw i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vm16) i(vm17) i(vm18) i(vm19) i(vm20) i(vm21) i(vm22) i(vm23) i(vm24) i(vm25) i(vm26) i(vm27) i(vm28) i(vm29) i(vm30) i(vm31) i(vm32) i(vm33)
let vbn = v(vbn)
let vcas = v(vcas)
print vbn vcas
rusage
rusage totiter
.endc

.end
