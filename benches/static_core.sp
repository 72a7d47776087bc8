* whole-core static sweep

.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/supply.spice

* defaults for a run by hand, signoff sets both per corner
.param vdd=1.2 vddd=1.2

* clock held low, so the latches pass the data
vclk clk0 vss 0
rclk clk0 clk 50
vpd pd0 vss 0
rpd pd0 pd 50

* swept code
vcode code vss 0

* code lines decoded in the bench, driven by standard cells as the decoder would
bt0 t0 0 v={vddd}*u(floor(v(code)/8+1e-3)-0-0.5)
bt1 t1 0 v={vddd}*u(floor(v(code)/8+1e-3)-1-0.5)
bt2 t2 0 v={vddd}*u(floor(v(code)/8+1e-3)-2-0.5)
bt3 t3 0 v={vddd}*u(floor(v(code)/8+1e-3)-3-0.5)
bt4 t4 0 v={vddd}*u(floor(v(code)/8+1e-3)-4-0.5)
bt5 t5 0 v={vddd}*u(floor(v(code)/8+1e-3)-5-0.5)
bt6 t6 0 v={vddd}*u(floor(v(code)/8+1e-3)-6-0.5)
bt7 t7 0 v={vddd}*u(floor(v(code)/8+1e-3)-7-0.5)
bt8 t8 0 v={vddd}*u(floor(v(code)/8+1e-3)-8-0.5)
bt9 t9 0 v={vddd}*u(floor(v(code)/8+1e-3)-9-0.5)
bt10 t10 0 v={vddd}*u(floor(v(code)/8+1e-3)-10-0.5)
bt11 t11 0 v={vddd}*u(floor(v(code)/8+1e-3)-11-0.5)
bt12 t12 0 v={vddd}*u(floor(v(code)/8+1e-3)-12-0.5)
bt13 t13 0 v={vddd}*u(floor(v(code)/8+1e-3)-13-0.5)
bt14 t14 0 v={vddd}*u(floor(v(code)/8+1e-3)-14-0.5)
bt15 t15 0 v={vddd}*u(floor(v(code)/8+1e-3)-15-0.5)
bt16 t16 0 v={vddd}*u(floor(v(code)/8+1e-3)-16-0.5)
bt17 t17 0 v={vddd}*u(floor(v(code)/8+1e-3)-17-0.5)
bt18 t18 0 v={vddd}*u(floor(v(code)/8+1e-3)-18-0.5)
bt19 t19 0 v={vddd}*u(floor(v(code)/8+1e-3)-19-0.5)
bt20 t20 0 v={vddd}*u(floor(v(code)/8+1e-3)-20-0.5)
bt21 t21 0 v={vddd}*u(floor(v(code)/8+1e-3)-21-0.5)
bt22 t22 0 v={vddd}*u(floor(v(code)/8+1e-3)-22-0.5)
bt23 t23 0 v={vddd}*u(floor(v(code)/8+1e-3)-23-0.5)
bt24 t24 0 v={vddd}*u(floor(v(code)/8+1e-3)-24-0.5)
bt25 t25 0 v={vddd}*u(floor(v(code)/8+1e-3)-25-0.5)
bt26 t26 0 v={vddd}*u(floor(v(code)/8+1e-3)-26-0.5)
bt27 t27 0 v={vddd}*u(floor(v(code)/8+1e-3)-27-0.5)
bt28 t28 0 v={vddd}*u(floor(v(code)/8+1e-3)-28-0.5)
bt29 t29 0 v={vddd}*u(floor(v(code)/8+1e-3)-29-0.5)
bt30 t30 0 v={vddd}*u(floor(v(code)/8+1e-3)-30-0.5)
bb2 t31 0 v={vddd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bb1 t32 0 v={vddd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bb0 t33 0 v={vddd}*(floor(v(code)/1+1e-3)-2*floor(v(code)/2+1e-3))
xbuf0 d0 t0 vddd vss sg13g2_buf_1
xbuf1 d1 t1 vddd vss sg13g2_buf_1
xbuf2 d2 t2 vddd vss sg13g2_buf_1
xbuf3 d3 t3 vddd vss sg13g2_buf_1
xbuf4 d4 t4 vddd vss sg13g2_buf_1
xbuf5 d5 t5 vddd vss sg13g2_buf_1
xbuf6 d6 t6 vddd vss sg13g2_buf_1
xbuf7 d7 t7 vddd vss sg13g2_buf_1
xbuf8 d8 t8 vddd vss sg13g2_buf_1
xbuf9 d9 t9 vddd vss sg13g2_buf_1
xbuf10 d10 t10 vddd vss sg13g2_buf_1
xbuf11 d11 t11 vddd vss sg13g2_buf_1
xbuf12 d12 t12 vddd vss sg13g2_buf_1
xbuf13 d13 t13 vddd vss sg13g2_buf_1
xbuf14 d14 t14 vddd vss sg13g2_buf_1
xbuf15 d15 t15 vddd vss sg13g2_buf_1
xbuf16 d16 t16 vddd vss sg13g2_buf_1
xbuf17 d17 t17 vddd vss sg13g2_buf_1
xbuf18 d18 t18 vddd vss sg13g2_buf_1
xbuf19 d19 t19 vddd vss sg13g2_buf_1
xbuf20 d20 t20 vddd vss sg13g2_buf_1
xbuf21 d21 t21 vddd vss sg13g2_buf_1
xbuf22 d22 t22 vddd vss sg13g2_buf_1
xbuf23 d23 t23 vddd vss sg13g2_buf_1
xbuf24 d24 t24 vddd vss sg13g2_buf_1
xbuf25 d25 t25 vddd vss sg13g2_buf_1
xbuf26 d26 t26 vddd vss sg13g2_buf_1
xbuf27 d27 t27 vddd vss sg13g2_buf_1
xbuf28 d28 t28 vddd vss sg13g2_buf_1
xbuf29 d29 t29 vddd vss sg13g2_buf_1
xbuf30 d30 t30 vddd vss sg13g2_buf_1
xbuf31 d31 t31 vddd vss sg13g2_buf_1
xbuf32 d32 t32 vddd vss sg13g2_buf_1
xbuf33 d33 t33 vddd vss sg13g2_buf_1

* the macro with its loads
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref outp outn clkd vdda vss dac_core
cpadp outp vss 2p
cpadn outn vss 2p
cclkd clkd vss 20f

.control
set num_threads=1

* gmin steps of a third
* Most code steps flip a latch, which Newton does not reach from the last code,
* so each falls back to gmin stepping. A factor of 3 between steps took 31 %
* fewer iterations than the default 10 on six sweeps of 38 codes, with outputs
* within 2e-7 LSB; a factor of 5 took more than 10 at tt.
option klu noopiter gminfactor=3
save v(outp) v(outn)
dc vcode 0 255 1
write static.raw v(outp) v(outn)
rusage
rusage totiter
.endc

.end
