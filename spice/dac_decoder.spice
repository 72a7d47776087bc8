* Decoder with co-simulation bridges

* Stop here when the library is missing, because d_cosim only warns and holds its outputs low.
.include $ROOT/build/logic/dac_decoder_ports.spice

.subckt dac_decoder clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 vddd vss

* Sample the pins at half of vddd
* Bridges refer to node 0, so vss must be the ground node.
ain [rst_n code7 code6 code5 code4 code3 code2 code1 code0 clk]
+ [d_rst_n d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_clk] decoder_in
.model decoder_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* Run the RTL
* The pins_in vector is (rst_n, code[7:0], clk) and the outputs are bin_out[2:0]
* then therm_out[30:0], each most significant bit first, in the order listed here.
* Verilator starts every register at zero and sees no reset edge at time zero, so
* the outputs read code 0 until the first clk edge or rst_n fall.
adecoder [d_rst_n d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_clk]
+ [d_b2 d_b1 d_b0 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] decoder_rtl
.model decoder_rtl d_cosim simulation="$ROOT/build/logic/dac_decoder_cosim.so" delay=50p

* Drive the outputs through kit buffers
* The model delay is kept short, because a late decoder output would hide a hold
* fault at the latches. Clk to output is then near the kit flip-flop's fast corner.
aout [d_b2 d_b1 d_b0 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_b2 a_b1 a_b0 a_t30 a_t29 a_t28 a_t27 a_t26 a_t25 a_t24 a_t23 a_t22 a_t21 a_t20 a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12 a_t11 a_t10 a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] decoder_out
.model decoder_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

xbuf_t0 t0 a_t0 vddd vss sg13g2_buf_2
xbuf_t1 t1 a_t1 vddd vss sg13g2_buf_2
xbuf_t2 t2 a_t2 vddd vss sg13g2_buf_2
xbuf_t3 t3 a_t3 vddd vss sg13g2_buf_2
xbuf_t4 t4 a_t4 vddd vss sg13g2_buf_2
xbuf_t5 t5 a_t5 vddd vss sg13g2_buf_2
xbuf_t6 t6 a_t6 vddd vss sg13g2_buf_2
xbuf_t7 t7 a_t7 vddd vss sg13g2_buf_2
xbuf_t8 t8 a_t8 vddd vss sg13g2_buf_2
xbuf_t9 t9 a_t9 vddd vss sg13g2_buf_2
xbuf_t10 t10 a_t10 vddd vss sg13g2_buf_2
xbuf_t11 t11 a_t11 vddd vss sg13g2_buf_2
xbuf_t12 t12 a_t12 vddd vss sg13g2_buf_2
xbuf_t13 t13 a_t13 vddd vss sg13g2_buf_2
xbuf_t14 t14 a_t14 vddd vss sg13g2_buf_2
xbuf_t15 t15 a_t15 vddd vss sg13g2_buf_2
xbuf_t16 t16 a_t16 vddd vss sg13g2_buf_2
xbuf_t17 t17 a_t17 vddd vss sg13g2_buf_2
xbuf_t18 t18 a_t18 vddd vss sg13g2_buf_2
xbuf_t19 t19 a_t19 vddd vss sg13g2_buf_2
xbuf_t20 t20 a_t20 vddd vss sg13g2_buf_2
xbuf_t21 t21 a_t21 vddd vss sg13g2_buf_2
xbuf_t22 t22 a_t22 vddd vss sg13g2_buf_2
xbuf_t23 t23 a_t23 vddd vss sg13g2_buf_2
xbuf_t24 t24 a_t24 vddd vss sg13g2_buf_2
xbuf_t25 t25 a_t25 vddd vss sg13g2_buf_2
xbuf_t26 t26 a_t26 vddd vss sg13g2_buf_2
xbuf_t27 t27 a_t27 vddd vss sg13g2_buf_2
xbuf_t28 t28 a_t28 vddd vss sg13g2_buf_2
xbuf_t29 t29 a_t29 vddd vss sg13g2_buf_2
xbuf_t30 t30 a_t30 vddd vss sg13g2_buf_2
xbuf_b0 b0 a_b0 vddd vss sg13g2_buf_2
xbuf_b1 b1 a_b1 vddd vss sg13g2_buf_2
xbuf_b2 b2 a_b2 vddd vss sg13g2_buf_2

.ends dac_decoder
