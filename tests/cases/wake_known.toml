# Release at 30 ns, both outputs recover with tau 50 ns, 1.5 mV spikes at every
# clock edge. outn needs 50 ln(256) = 277.26 ns to come within 0.5 LSB, and the
# first reading after that is at 307.4 ns, 277.4 ns after release.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 600n"

reference_stop_ns = 50

[signal]
stop_ns = 600
release_ns = 30
wake_tau_ns = 50
spike_mv = 1.5

[expect]
wake_ns = 277.4
span_mv = 200.0
tolerance = 0.01
