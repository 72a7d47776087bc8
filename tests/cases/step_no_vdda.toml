# Step record written without v(vdda)
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
drop = ["v(vdda)"]

[expect]
fails = "no vector v(vdda)"
