# Deck that sweeps only part of the codes
bench = "static"
deck = ".dc vcode 0 200 1"

[expect]
fails = "deck sweeps"
