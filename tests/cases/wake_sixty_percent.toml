# Bias restarts at 60 % of its current
bench = "wake"
deck = ".tran 10p 1.5u"

[signal]
stop_ns = 1500
release_ns = 201
current = 0.6

[expect]
fails = "never woke"
