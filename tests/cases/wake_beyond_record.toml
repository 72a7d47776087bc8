# tau 120 ns, a wake of 120 ln(256) = 665 ns, slower than the 570 ns record after
# release: outn is still 1.1 LSB from mid-scale at the last reading
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"

reference_stop_ns = 50

[signal]
stop_ns = 600
release_ns = 30
wake_tau_ns = 120

[expect]
fails = "never woke"
