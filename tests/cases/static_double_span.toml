# Twice the full-scale current
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
span_mv = 400

[expect]
fails = "span 400.0 mv is outside"
