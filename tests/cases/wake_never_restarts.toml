# Bias never restarts, so both outputs stay at vdda
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
current = 0.0

[expect]
fails = "never woke"
