# Run folder without its raw file
bench = "static"
deck = ".dc vcode 0 255 1"
corrupt = "remove"

[expect]
fails = "cannot read raw file"
