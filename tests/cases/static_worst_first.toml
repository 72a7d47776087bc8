# Two planted code errors, the larger one at the lower code
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
errors = [[40, -0.45], [200, 0.3]]

[expect]
inl_lsb = 0.45
dnl_lsb = 0.45
tolerance = 0.0005
