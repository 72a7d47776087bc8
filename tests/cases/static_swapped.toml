# outp and outn swapped, so the differential output falls with code
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
swap = true

[expect]
fails = "swapped output polarity"
