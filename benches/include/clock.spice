* bench clock

* 200 MHz clock at vddd, 50 ps edges, 50 ohm source
vclk clk0 vss pulse(0 {vddd} 0 50p 50p 2.45n 5n)
rclk clk0 clk 50
