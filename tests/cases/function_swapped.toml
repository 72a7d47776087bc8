# outp and outn swapped
bench = "function"
deck = ".tran 10p 230n"

[signal]
stop_ns = 230
swap = true

[expect]
fails = "swapped output polarity"
