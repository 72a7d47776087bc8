# outp recovers with tau 38.33 ns, outn with 25 ns. outp needs 38.33 ln(254) =
# 212.25 ns, so the first reading in band is at 242.4 ns, 212.4 ns after the
# release at 30 ns.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_outp_ns = 38.33
wake_tau_outn_ns = 25
spike_mv = 1.5

[expect]
wake_ns = 212.4
tolerance = 0.01
