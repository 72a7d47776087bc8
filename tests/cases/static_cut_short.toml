# Sweep that stops at code 200 although the deck asks for 255
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
last_code = 200

[expect]
fails = "sweep holds 201 codes, expected 256"
