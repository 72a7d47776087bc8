* dac_macro

* Decoder in d_cosim beside the transistor core
.subckt dac_macro clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 pd iref outp outn vdda vddd vss
xdecoder clkd rst_n code0 code1 code2 code3 code4 code5 code6 code7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 vddd vss dac_decoder
xcore t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b2 b1 b0 clk pd iref outp outn clkd vdda vss dac_core
.ends dac_macro
