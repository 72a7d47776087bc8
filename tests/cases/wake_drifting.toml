# tau 95 ns, so outn enters the band 527 ns after release, inside the record,
# but its readings still move 0.56 LSB over the last 100 ns
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"

reference_stop_ns = 50

[signal]
stop_ns = 600
release_ns = 30
wake_tau_ns = 95

[expect]
fails = "drift"
