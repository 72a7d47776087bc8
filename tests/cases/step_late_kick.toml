# A 2 LSB differential kick from 2.6 to 2.8 ns after the rising update edge.
# The output first enters the band at 2.17 ns, but its last exit is at 2.8 ns.
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 0.3
kick_lsb = 2.0
kick_word = 3
kick_from_ns = 2.6
kick_to_ns = 2.8

[expect]
settle_ns = 2.8
settle_rise_ns = 2.8
settle_fall_ns = 2.1708
tolerance = 0.01
