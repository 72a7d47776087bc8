# tau 230 ns, so outn is inside the band at the end but still drifts by
# about 0.23 LSB over the last 100 ns
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"

reference_stop_ns = 150

[signal]
stop_ns = 1500
release_ns = 201
wake_tau_ns = 230

[expect]
fails = "drift"
