# Half the full-scale current
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
span_mv = 100

[expect]
fails = "span 100.0 mv is outside"
