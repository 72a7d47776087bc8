* clock into an rc load
vclk clk 0 pulse(0 1.2 20n 50p 50p 2.45n 5n)
r1 clk out 1k
c1 out 0 100f
.tran 10p 60n
.control
set num_threads=1
run
write tran.raw v(clk) v(out)
.endc
.end
