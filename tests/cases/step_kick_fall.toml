# outn is lifted 20 mV after the rising update edge, and outp 30 mV after the
# falling one. The kick is the larger, 30 mV.
bench = "step"
deck = ".tran 10p 75n"

[signal]
stop_ns = 75
tau_ns = 0.3

[[signal.lift]]
word = 3
output = "outn"
mv = 20.0
from_ns = 0.05
to_ns = 0.25

[[signal.lift]]
word = 6
output = "outp"
mv = 30.0
from_ns = 0.05
to_ns = 0.25

[expect]
kick_mv = 30.0
settle_ns = 2.1708
tolerance = 0.002
