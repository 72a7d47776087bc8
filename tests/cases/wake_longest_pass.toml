# tau 45 ns, a wake of 45 ln(256) = 249.5 ns, which moves 0.09 LSB over the last
# 100 ns, the slowest single-time-constant wake that the 420 ns record passes
# (46 ns drifts 0.10 LSB). outn enters the band at 279.5 ns, and the next reading
# is at 282.4 ns.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 45

[expect]
wake_ns = 252.4
tolerance = 0.01
