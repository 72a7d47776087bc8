# tau 90 ns, a wake of 90 ln(256) = 499 ns, slower than the 420 ns record after
# release: outn is still 1.2 LSB from mid-scale at the last reading
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 90

[expect]
fails = "never woke"
