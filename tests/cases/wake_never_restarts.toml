# Bias never restarts, so both outputs stay at vdda
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"

reference_stop_ns = 150

[signal]
stop_ns = 1500
release_ns = 201
current = 0.0

[expect]
fails = "never woke"
