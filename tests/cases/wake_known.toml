# Release at 201 ns, both outputs recover with tau 50 ns, 1.5 mV spikes at every
# clock edge. outn needs 50 ln(256) = 277.26 ns to come within 0.5 LSB, and the
# first reading after that is at 482.4 ns, 281.4 ns after release.
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"

reference_stop_ns = 150

[signal]
stop_ns = 1500
release_ns = 201
wake_tau_ns = 50
spike_mv = 1.5

[expect]
wake_ns = 281.4
span_mv = 200.0
tolerance = 0.01
