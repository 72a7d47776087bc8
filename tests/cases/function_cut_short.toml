# Transient that ended at 150 ns although the deck stops at 230 ns
bench = "function"
deck = ".tran 10p 230n"

[signal]
stop_ns = 150

[expect]
fails = "the deck stops at 230.000 ns"
