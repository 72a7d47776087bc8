# Raw file whose point count line is garbled
bench = "static"
deck = ".dc vcode 0 255 1"
corrupt = "header"

[expect]
fails = "unparsed header line"
