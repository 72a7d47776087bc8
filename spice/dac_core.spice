* dac_core

* Slice of weight 8: latch and switch pair
.subckt dac_slice8 cn d en pd outp outn vdda vss
xlatch d en pd gp gn vdda vss dac_latch
xswitch cn gp gn outp outn vss dac_switch
* estimated wire loads, about 40 um each
* cn wire follows the weight, 1 fF a unit
cwgp gp vss 8f
cwgn gn vss 8f
cwcn cn vss 8f
.ends dac_slice8

* Slice of weight 4: latch and switch pair
.subckt dac_slice4 cn d en pd outp outn vdda vss vbn
xlatch d en pd gp gn vdda vss dac_latch
xswitch cn gp gn outp outn vdda vbn vss dac_switch4
* estimated wire loads, gates about 40 um each
* cn runs from the cut binary bus, about 20 um
cwgp gp vss 8f
cwgn gn vss 8f
cwcn cn vss 4f
.ends dac_slice4

* Slice of weight 2: latch and switch pair
.subckt dac_slice2 cn d en pd outp outn vdda vss vbn
xlatch d en pd gp gn vdda vss dac_latch
xswitch cn gp gn outp outn vdda vbn vss dac_switch2
* estimated wire loads, gates about 40 um each
* cn runs from the cut binary bus, about 10 um
cwgp gp vss 8f
cwgn gn vss 8f
cwcn cn vss 2f
.ends dac_slice2

* Slice of weight 1: latch and switch pair
.subckt dac_slice1 cn d en pd outp outn vdda vss vbn
xlatch d en pd gp gn vdda vss dac_latch
xswitch cn gp gn outp outn vdda vbn vss dac_switch1
* estimated wire loads, gates about 40 um each
* cn runs from the cut binary bus, about 5 um
cwgp gp vss 8f
cwgn gn vss 8f
cwcn cn vss 1f
.ends dac_slice1

* Core: d0 to d30 thermometer lines, d31 to d33 code bits 2 to 0
.subckt dac_core d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref outp outn clkd vdda vss
xclk clk pd en clkd vdda vss dac_clkbuf
xbias iref pd vbn vcas vdda vss dac_bias
xarray c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 vbn vcas vss dac_array
xload outp outn vdda vss dac_load

* slices
xslice0 c0 d0 en pd outp outn vdda vss dac_slice8
xslice1 c1 d1 en pd outp outn vdda vss dac_slice8
xslice2 c2 d2 en pd outp outn vdda vss dac_slice8
xslice3 c3 d3 en pd outp outn vdda vss dac_slice8
xslice4 c4 d4 en pd outp outn vdda vss dac_slice8
xslice5 c5 d5 en pd outp outn vdda vss dac_slice8
xslice6 c6 d6 en pd outp outn vdda vss dac_slice8
xslice7 c7 d7 en pd outp outn vdda vss dac_slice8
xslice8 c8 d8 en pd outp outn vdda vss dac_slice8
xslice9 c9 d9 en pd outp outn vdda vss dac_slice8
xslice10 c10 d10 en pd outp outn vdda vss dac_slice8
xslice11 c11 d11 en pd outp outn vdda vss dac_slice8
xslice12 c12 d12 en pd outp outn vdda vss dac_slice8
xslice13 c13 d13 en pd outp outn vdda vss dac_slice8
xslice14 c14 d14 en pd outp outn vdda vss dac_slice8
xslice15 c15 d15 en pd outp outn vdda vss dac_slice8
xslice16 c16 d16 en pd outp outn vdda vss dac_slice8
xslice17 c17 d17 en pd outp outn vdda vss dac_slice8
xslice18 c18 d18 en pd outp outn vdda vss dac_slice8
xslice19 c19 d19 en pd outp outn vdda vss dac_slice8
xslice20 c20 d20 en pd outp outn vdda vss dac_slice8
xslice21 c21 d21 en pd outp outn vdda vss dac_slice8
xslice22 c22 d22 en pd outp outn vdda vss dac_slice8
xslice23 c23 d23 en pd outp outn vdda vss dac_slice8
xslice24 c24 d24 en pd outp outn vdda vss dac_slice8
xslice25 c25 d25 en pd outp outn vdda vss dac_slice8
xslice26 c26 d26 en pd outp outn vdda vss dac_slice8
xslice27 c27 d27 en pd outp outn vdda vss dac_slice8
xslice28 c28 d28 en pd outp outn vdda vss dac_slice8
xslice29 c29 d29 en pd outp outn vdda vss dac_slice8
xslice30 c30 d30 en pd outp outn vdda vss dac_slice8
xslice31 c31 d31 en pd outp outn vdda vss vbn dac_slice4
xslice32 c32 d32 en pd outp outn vdda vss vbn dac_slice2
xslice33 c33 d33 en pd outp outn vdda vss vbn dac_slice1

* estimated wire loads
cwen en vss 70f
cwclkd clkd vss 30f
cwoutp outp vss 100f
cwoutn outn vss 100f
.ends dac_core
