# Clock shifted by half a period, so its falling edges sit on the nominal rising edges
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
clock_shift_ns = 2.5

[expect]
fails = "off its nominal time"
