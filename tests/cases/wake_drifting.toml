# tau 65 ns, so outn enters the band 360 ns after release, inside the record,
# but its readings still move 0.69 LSB over the last 100 ns
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 65

[expect]
fails = "drift"
