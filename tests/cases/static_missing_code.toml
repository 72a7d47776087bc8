# Ramp with code 100 missing. DNL is -1 LSB at the gap, the span shrinks to
# 254 steps and INL is 155/254 LSB just above the gap.
bench = "static"
deck = ".dc vcode 0 255 1"

[signal]
missing_code = 100

[expect]
dnl_lsb = 1.0
inl_lsb = 0.61024
span_mv = 199.216
tolerance = 0.0005
