# The boost ends 20 ns after release and starts again, its gate rises a second time at 120 ns
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 30
boost_ns = [20, 90]

[expect]
fails = "rises 2 times"
