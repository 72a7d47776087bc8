# Steps with 0.3 ns delay and tau 0.3 ns, with 1.5 mV common-mode clock spikes.
# Settling to 0.5 LSB of 255 LSB takes 0.3 + 0.3 ln(510) = 2.1708 ns. The output
# still at vdda carries the 1.5 mV spike of the update edge, the kick above vdda.
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 0.3
spike_mv = 1.5

[expect]
settle_ns = 2.1708
settle_rise_ns = 2.1708
settle_fall_ns = 2.1708
kick_mv = 1.5
span_mv = 200.0
tolerance = 0.002
