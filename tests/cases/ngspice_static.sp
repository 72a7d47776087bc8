* static sweep of a behavioural DAC with code 100 missing
vcode code 0 0
bp outp 0 v = 1.2 - 0.1 / 255 * (255 - v(code) + 0.5 * (1 + tanh(40 * (v(code) - 99.5))))
bn outn 0 v = 1.2 - 0.1 / 255 * (v(code) - 0.5 * (1 + tanh(40 * (v(code) - 99.5))))
* Tighten reltol because the default accepts an iterate more than one LSB off
.options reltol=1e-6
.dc vcode 0 255 1
.control
set num_threads=1
run
write static.raw v(outp) v(outn)
.endc
.end
