# A 50 mV lift of outn 2 ns before the rising update edge lies outside both step
# periods, so the kick stays the 12 mV lift of outp after the falling update edge.
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 0.3

[[signal.lift]]
word = 3
output = "outn"
mv = 50.0
from_ns = -2.0
to_ns = -1.8

[[signal.lift]]
word = 6
output = "outp"
mv = 12.0
from_ns = 0.05
to_ns = 0.25

[expect]
kick_mv = 12.0
tolerance = 0.002
