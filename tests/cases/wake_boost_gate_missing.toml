# Wake record written without the boost gate
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 30
drop = ["v(xdut.xcore.xbias.kick)"]

[expect]
fails = "no vector v(xdut.xcore.xbias.kick)"
