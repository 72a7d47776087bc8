# Run folder without run.sp and no sweep given
bench = "static"

[expect]
fails = "run.sp is missing"
