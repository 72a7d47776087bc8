# Release at 30 ns, both outputs recover with tau 30 ns, 1.5 mV spikes at every
# clock edge, and the boost ends 10 mV above the settled vbn. outn needs
# 30 ln(256) = 166.36 ns to come within 0.5 LSB, and the first reading after
# that is at 197.4 ns, 167.4 ns after release.
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30
wake_tau_ns = 30
spike_mv = 1.5

[expect]
wake_ns = 167.4
span_mv = 200.0
vbn_boost_mv = 10.0
tolerance = 0.01
