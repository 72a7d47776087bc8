* bench supplies and reference

* supplies, the bench's own kept apart from the macro's vdda
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
vss vss 0 0

* reference current from vbench through a pmos mirror with real compliance
* long l=2u keeps the mirror's output resistance high, w=20u ng=4 keeps its vgs low
iref0 mirror vss 62.75u
xpref mirror mirror vbench vbench sg13_lv_pmos w=20u l=2u ng=4
xpout irefm mirror vbench vbench sg13_lv_pmos w=20u l=2u ng=4

* ammeter on the reference
viref irefm iref 0
