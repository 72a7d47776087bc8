# Transient that ended at 300 ns although the deck stops at 450 ns
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"
reference_stop_ns = 50

[signal]
stop_ns = 300
release_ns = 30

[expect]
fails = "the deck stops at 450.000 ns"
