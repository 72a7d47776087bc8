# Planted errors of +0.3 LSB at code 100 and -0.45 LSB at code 175, with clock spikes
bench = "function"
deck = ".tran 10p 230n"

[signal]
stop_ns = 230
spike_mv = 1.5
errors = [[100, 0.3], [175, -0.45]]

[expect]
error_lsb = 0.45
span_mv = 200.0
tolerance = 0.002
