# tau 1.5 ns, so the output is still outside the band at the next update edge
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 1.5

[expect]
fails = "not settled"
