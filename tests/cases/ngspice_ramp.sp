* ramp through behavioural sources
vcode code 0 0
bp outp 0 v = 1.1 + 0.4m * v(code)
bn outn 0 v = 1.2 - 0.4m * v(code)
.control
set num_threads=1
dc vcode 0 255 1
write dc.raw v(outp) v(outn)
set filetype=ascii
write dc_ascii.raw v(outp) v(outn)
.endc
.end
