# outp recovers with tau 40 ns, outn with 60 ns. outn needs 60 ln(256) = 332.71 ns,
# so the first reading in band is at 367.4 ns, 337.4 ns after the release at 30 ns.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"

reference_stop_ns = 50

[signal]
stop_ns = 600
release_ns = 30
wake_tau_outp_ns = 40
wake_tau_outn_ns = 60
spike_mv = 1.5

[expect]
wake_ns = 337.4
tolerance = 0.01
