# Bias never restarts, so both outputs stay at vdda
bench = "wake"
deck = ".tran 10p 1.5u"

[signal]
stop_ns = 1500
release_ns = 201
current = 0.0

[expect]
fails = "never woke"
