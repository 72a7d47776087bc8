# outp and outn swapped
bench = "function"
deck = ".tran 10p 240n"

[signal]
stop_ns = 240
swap = true

[expect]
fails = "swapped output polarity"
