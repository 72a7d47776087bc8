# Raw file cut short inside its data
bench = "static"
deck = ".dc vcode 0 255 1"
corrupt = "truncate"

[expect]
fails = "data bytes"
