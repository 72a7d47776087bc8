# outp and outn swapped in both records
bench = "wake"
deck = ".tran 10p 1.5u"

[signal]
stop_ns = 1500
release_ns = 201
swap = true

[expect]
fails = "swapped output polarity"
