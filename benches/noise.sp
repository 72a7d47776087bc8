* output noise bench

.include ../spice/dac_core.spice
.include ../spice/dac_array.spice
.include include/supply.spice

* defaults for a run by hand, signoff sets both per corner
.param vdd=1.2 vddd=1.2

* ngspice has no periodic noise analysis, so the figures are an estimate: the core
* at mid-scale with the clock stopped, without switching and clock noise.

* clock held low, so the latches pass the data
vclk clk0 vss 0
rclk clk0 clk 50
vpd pd0 vss 0
rpd pd0 pd 50

* code 128 held, thermometer lines d0 to d15 high, the rest and the binary bits low
vhigh high vss {vddd}
vlow low vss 0
rd0 high d0 50
rd1 high d1 50
rd2 high d2 50
rd3 high d3 50
rd4 high d4 50
rd5 high d5 50
rd6 high d6 50
rd7 high d7 50
rd8 high d8 50
rd9 high d9 50
rd10 high d10 50
rd11 high d11 50
rd12 high d12 50
rd13 high d13 50
rd14 high d14 50
rd15 high d15 50
rd16 low d16 50
rd17 low d17 50
rd18 low d18 50
rd19 low d19 50
rd20 low d20 50
rd21 low d21 50
rd22 low d22 50
rd23 low d23 50
rd24 low d24 50
rd25 low d25 50
rd26 low d26 50
rd27 low d27 50
rd28 low d28 50
rd29 low d29 50
rd30 low d30 50
rd31 low d31 50
rd32 low d32 50
rd33 low d33 50

* core with its loads and pads
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 clk pd iref outp outn clkd vdda vss dac_core
cclkd clkd vss 20f
cpadp outp vss 2p
cpadn outn vss 2p

* probe for the output impedance, which .noise also refers to
iprobe outn outp dc 0 ac 1

* circuit temperature in kelvin
bkelvin kelvin vss v=temper+273.15

.control
set num_threads=1
save all

* mid-scale levels, outn one LSB below outp
op
let vdiff_mv = (v(outp) - v(outn)) * 1e3
let vcm_v = (v(outp) + v(outn)) / 2
let kelvin = v(kelvin)
print vdiff_mv vcm_v

* bias operating point for the drawing
let vbn_mv = v(xdut.vbn) * 1e3
let vcas_mv = v(xdut.vcas) * 1e3
let pg_mv = v(xdut.xbias.pg) * 1e3
let det_mv = v(xdut.xbias.det) * 1e3
let iref_ua = i(viref) * 1e6
let diode_ua = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] * 1e6
let pg_ua = @n.xdut.xbias.xm10.nsg13_lv_nmos[ids] * 1e6
let vcas_ua = @n.xdut.xbias.xm13.nsg13_lv_nmos[ids] * 1e6
let detector_ua = abs(@n.xdut.xbias.xm42.nsg13_lv_pmos[ids]) * 1e6
print vbn_mv vcas_mv pg_mv det_mv iref_ua diode_ua pg_ua vcas_ua detector_ua

* Nyquist noise of the differential output impedance at 1 MHz
ac lin 1 1meg 1meg
let zdiff_ohm = real(v(outp,outn))
let nyquist_nv = sqrt(4 * boltz * op1.kelvin * zdiff_ohm) * 1e9
print zdiff_ohm nyquist_nv

* spectrum for the datasheet
noise v(outp,outn) iprobe dec 10 100k 1g
setplot noise1
write noise.raw onoise_spectrum

* spot densities at 1 MHz and 10 MHz with every device's contribution
noise v(outp,outn) iprobe lin 2 1meg 10meg 1
setplot noise3
let density_1mhz_nv = onoise_spectrum[0] * 1e9
let density_10mhz_nv = onoise_spectrum[1] * 1e9

* both rppd loads, independent, so their densities add in power
let load = sqrt(onoise_n.xdut.xload.xr1.nr1^2 + onoise_n.xdut.xload.xr2.nr1^2)
let load_1mhz_nv = load[0] * 1e9
let load_10mhz_nv = load[1] * 1e9

* the rest, nearly all from the unit sources and cascodes of the array
let rest_1mhz_nv = sqrt(density_1mhz_nv^2 - load_1mhz_nv^2)
let rest_10mhz_nv = sqrt(density_10mhz_nv^2 - load_10mhz_nv^2)
print density_1mhz_nv density_10mhz_nv load_1mhz_nv load_10mhz_nv rest_1mhz_nv rest_10mhz_nv

* integrated over 0.1 to 100 MHz
* Each noise run makes a spectrum plot and a total plot, so this third run totals in noise6.
noise v(outp,outn) iprobe dec 20 100k 100meg
setplot noise6
let integrated_uv = onoise_total * 1e6
print integrated_uv
rusage
rusage totiter
.endc

.end
