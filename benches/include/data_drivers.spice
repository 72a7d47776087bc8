* data line drivers

* Every data line is driven by a standard cell, as the decoder would drive it, the
* even cells from node data and the odd cells from node data_odd. Keep these
* instances in the order of the whole-core deck, because the mismatch draws follow
* the order of the devices.
xbuf0 d0 data vddd vss sg13g2_buf_1
xbuf1 d1 data_odd vddd vss sg13g2_buf_1
xbuf2 d2 data vddd vss sg13g2_buf_1
xbuf3 d3 data_odd vddd vss sg13g2_buf_1
xbuf4 d4 data vddd vss sg13g2_buf_1
xbuf5 d5 data_odd vddd vss sg13g2_buf_1
xbuf6 d6 data vddd vss sg13g2_buf_1
xbuf7 d7 data_odd vddd vss sg13g2_buf_1
xbuf8 d8 data vddd vss sg13g2_buf_1
xbuf9 d9 data_odd vddd vss sg13g2_buf_1
xbuf10 d10 data vddd vss sg13g2_buf_1
xbuf11 d11 data_odd vddd vss sg13g2_buf_1
xbuf12 d12 data vddd vss sg13g2_buf_1
xbuf13 d13 data_odd vddd vss sg13g2_buf_1
xbuf14 d14 data vddd vss sg13g2_buf_1
xbuf15 d15 data_odd vddd vss sg13g2_buf_1
xbuf16 d16 data vddd vss sg13g2_buf_1
xbuf17 d17 data_odd vddd vss sg13g2_buf_1
xbuf18 d18 data vddd vss sg13g2_buf_1
xbuf19 d19 data_odd vddd vss sg13g2_buf_1
xbuf20 d20 data vddd vss sg13g2_buf_1
xbuf21 d21 data_odd vddd vss sg13g2_buf_1
xbuf22 d22 data vddd vss sg13g2_buf_1
xbuf23 d23 data_odd vddd vss sg13g2_buf_1
xbuf24 d24 data vddd vss sg13g2_buf_1
xbuf25 d25 data_odd vddd vss sg13g2_buf_1
xbuf26 d26 data vddd vss sg13g2_buf_1
xbuf27 d27 data_odd vddd vss sg13g2_buf_1
xbuf28 d28 data vddd vss sg13g2_buf_1
xbuf29 d29 data_odd vddd vss sg13g2_buf_1
xbuf30 d30 data vddd vss sg13g2_buf_1
xbuf31 d31 data_odd vddd vss sg13g2_buf_1
xbuf32 d32 data vddd vss sg13g2_buf_1
xbuf33 d33 data_odd vddd vss sg13g2_buf_1
