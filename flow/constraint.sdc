# Decoder constraints

set clk_period 5.0
set buffer_min 0.1
set buffer_max 1.0
set latch_setup 0.5
set latch_hold 0.1

# Clock
# The clk port is clkd, the last stage of the macro's clock buffer, one inverter after
# the latch enable. Every port delay below counts from this port, so the decoder's own
# clock tree is charged against the latch window.
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The clkd inverter (2 um pmos, 1 um nmos) lies between an inv_1 and an inv_2, so the
# weaker one drives the clock. Each output drives one latch input of about 4 fF and
# up to 200 um of wire along the 133 um wide array, about 36 fF.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {code[*] rst_n}]
set_load 0.04 [all_outputs]

# Code and reset window
# Code and the reset release change on the falling edge of the macro's clk pin, which
# leads this port's falling edge by the clock buffer's delay. The window of 0.1 to
# 1.0 ns brackets the buffer, because the driver bench on the schematic took 0.50 ns
# at tt and 0.67 ns at ss_cold from the clk pin to the switch gates, latch included.
set_input_delay -clock clk -clock_fall -max [expr {-$buffer_min}] [get_ports {code[*] rst_n}]
set_input_delay -clock clk -clock_fall -min [expr {-$buffer_max}] [get_ports {code[*] rst_n}]

# Latch setup
# The latches turn transparent one inverter before this port falls, so the lines
# settle 0.5 ns ahead of that edge, 2.0 ns after the launching rising edge.
set_output_delay -clock clk -clock_fall -max $latch_setup [all_outputs]

# Latch hold
# The latches close one inverter before this port rises, so new lines wait 100 ps
# after that edge, which covers the latch hold with the inverter as extra margin.
set_output_delay -clock clk -min -add_delay [expr {-$latch_hold}] [all_outputs]
