* transient bench drive

* supplies, reference and clock
.include supply.spice
.include clock.spice

* reset pulse that the decoder sees as an edge
vrst rst0 vss pwl(0 {vddd} 2n {vddd} 2.05n 0 12.5n 0 12.55n {vddd})
rrst rst0 rst_n 50

* code pins through 50 ohm
rcode0 code0 cin0 50
rcode1 code1 cin1 50
rcode2 code2 cin2 50
rcode3 code3 cin3 50
rcode4 code4 cin4 50
rcode5 code5 cin5 50
rcode6 code6 cin6 50
rcode7 code7 cin7 50

* power-down pin through 50 ohm, its source is the bench's
rpd pd0 pd 50

* the macro with its pads
xdut clk rst_n cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 pd iref outp outn vdda vddd vss dac_macro
cpadp outp vss 2p
cpadn outn vss 2p
