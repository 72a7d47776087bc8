# outp and outn swapped in both records
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"

reference_stop_ns = 150

[signal]
stop_ns = 1500
release_ns = 201
swap = true

[expect]
fails = "swapped output polarity"
