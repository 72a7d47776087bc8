# The boost ends 15 mV short of the settled vbn, the tail then settles with tau 30 ns
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 30
vbn_boost_mv = -15

[expect]
vbn_boost_mv = -15.0
tolerance = 0.01
