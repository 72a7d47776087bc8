# outp and outn swapped
bench = "step"
deck = ".tran 10p 120n"

[signal]
stop_ns = 120
swap = true

[expect]
fails = "swapped output polarity"
