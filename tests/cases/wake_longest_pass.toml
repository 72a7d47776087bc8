# tau 65 ns, a wake of 65 ln(256) = 360.4 ns, which moves 0.07 LSB over the last
# 100 ns, the slowest single-time-constant wake that the 570 ns record passes.
# outn enters the band at 390.4 ns, and the next reading is at 392.4 ns.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"

reference_stop_ns = 50

[signal]
stop_ns = 600
release_ns = 30
wake_tau_ns = 65

[expect]
wake_ns = 362.4
tolerance = 0.01
