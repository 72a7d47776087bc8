# outp recovers with tau 40 ns, outn with 60 ns. outn needs 60 ln(256) = 332.71 ns,
# so the first reading in band is at 537.4 ns.
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"

reference_stop_ns = 150

[signal]
stop_ns = 1500
release_ns = 201
wake_tau_outp_ns = 40
wake_tau_outn_ns = 60
spike_mv = 1.5

[expect]
wake_ns = 336.4
tolerance = 0.01
