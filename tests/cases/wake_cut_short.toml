# Transient that ended at 600 ns although the deck stops at 1.5 us
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"
reference_stop_ns = 150

[signal]
stop_ns = 600
release_ns = 201

[expect]
fails = "the deck stops at 1500.000 ns"
