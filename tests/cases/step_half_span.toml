# Half the full-scale current
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
span_mv = 100

[expect]
fails = "is outside 170 to 230 mv"
