# Rising step slower (tau 0.4 ns) than the falling one
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 0.4
tau_fall_ns = 0.3

[expect]
settle_ns = 2.7938
settle_rise_ns = 2.7938
settle_fall_ns = 2.1708
tolerance = 0.002
