# Transient that ended at 100 ns although the deck stops at 120 ns
bench = "step"
deck = ".tran 10p 120n"

[signal]
stop_ns = 100

[expect]
fails = "the deck stops at 120.000 ns"
