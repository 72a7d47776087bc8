# Falling step slower (tau 0.4 ns, 0.3 + 0.4 ln(510) = 2.7938 ns) than the rising one
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 0.3
tau_fall_ns = 0.4

[expect]
settle_ns = 2.7938
settle_rise_ns = 2.1708
settle_fall_ns = 2.7938
tolerance = 0.002
