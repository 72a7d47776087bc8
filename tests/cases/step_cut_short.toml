# Transient that ended at 60 ns although the deck stops at 75 ns
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 60

[expect]
fails = "the deck stops at 75.000 ns"
