# Two planted code errors, the larger one at the higher code
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
errors = [[40, 0.3], [200, -0.45]]

[expect]
inl_lsb = 0.45
dnl_lsb = 0.45
tolerance = 0.0005
