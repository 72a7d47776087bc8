# outp and outn swapped
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
swap = true

[expect]
fails = "swapped output polarity"
