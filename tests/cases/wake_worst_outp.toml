# outp recovers with tau 60 ns, outn with 40 ns. outp needs 60 ln(254) = 332.24 ns,
# so the first reading in band is at 362.4 ns, 332.4 ns after the release at 30 ns.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"

reference_stop_ns = 50

[signal]
stop_ns = 600
release_ns = 30
wake_tau_outp_ns = 60
wake_tau_outn_ns = 40
spike_mv = 1.5

[expect]
wake_ns = 332.4
tolerance = 0.01
