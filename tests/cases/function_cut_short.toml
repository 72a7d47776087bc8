# Transient that ended at 150 ns although the deck stops at 240 ns
bench = "function"
deck = ".tran 10p 240n"

[signal]
stop_ns = 150

[expect]
fails = "the deck stops at 240.000 ns"
