# Planted errors of -0.45 LSB at code 100 and +0.3 LSB at code 175
bench = "function"
deck = ".tran 10p 230n"

[signal]
stop_ns = 230
errors = [[100, -0.45], [175, 0.3]]

[expect]
error_lsb = 0.45
tolerance = 0.002
