# Transient that ended at 400 ns although the deck stops at 600 ns
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"
reference_stop_ns = 50

[signal]
stop_ns = 400
release_ns = 30

[expect]
fails = "the deck stops at 600.000 ns"
