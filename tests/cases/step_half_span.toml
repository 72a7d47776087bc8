# Half the full-scale current
bench = "step"
deck = ".tran 10p 120n"

[signal]
stop_ns = 120
span_mv = 100

[expect]
fails = "is outside 170 to 230 mv"
