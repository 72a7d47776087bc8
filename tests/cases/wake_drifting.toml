# tau 230 ns, so outn is inside the band at the end but still drifts by
# about 0.23 LSB over the last 100 ns
bench = "wake"
deck = ".tran 10p 1.5u"

[signal]
stop_ns = 1500
release_ns = 201
wake_tau_ns = 230

[expect]
fails = "drift"
