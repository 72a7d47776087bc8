# tekwake-dac

tekwake-dac is an 8-bit, 200 MS/s segmented current-steering transmit DAC for
IHP SG13G2, delivered as a hard macro for a duty-cycled low-power radio. It
sleeps between packets and gives a settled output within 1 us of wake-up.
Five thermometer bits drive 31 unary cells of eight units, and three binary
bits drive cells of four, two and one unit. Each unit is a cascoded sg13_lv
NMOS current source of 7.84 uA. Each cell steers its current through one NMOS
switch pair into two on-chip 50 ohm rppd loads, so each output sinks up to
2 mA. A high-crossing-point latch driver re-times every switch pair on the
clock, so both switches of a pair are never off together. Its latch has pmos
narrower than its nmos (Wp/Wn of 1 um to 1.2 um). The 255 units are
drawn as a common-centroid array with a dummy ring (`doc/layout.rst`), and
every bench simulates that array from its extracted netlist. A real-number
SystemVerilog model, fitted to transistor runs at each corner and mismatch
sample, carries the SFDR, and the decoder goes through the kit's stock
OpenROAD flow. The user guide with the electrical tables and curves is
`doc/datasheet.rst`.

```
 code[7:0] ─► dac_decoder (vddd, RTL) ─► 34 dac_latch (vdda) ─► 34 switch pairs ─► outp / outn
 clk ──────► dac_clkbuf ──┬──► latch enable (transparent while clk is low)         │ dac_load, 50 ohm to vdda
                          └──► decoder clock                                       │
 iref ─────► dac_bias ─► vbn, vcas ─► dac_array (255 x dac_unit: 31 x 8 + 4 + 2 + 1, drawn)
 pd ───────► bias, clock buffer and latch output stages
```

The output voltage rises with code. A cell whose bit is 1 steers its current
to outn, so v(outp) - v(outn) goes from -100 mV at code 0 to +100 mV at code
255, and one LSB is 0.78 mV differentially. A code sampled on a rising clk edge
reaches the switches at the falling edge one cycle later (latency 1.5 cycles).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 1.14 to 1.26 V | Loads, bias, clock buffer and latch drivers |
| vddd | supply | 1.14 to 1.26 V | Decoder |
| vss | ground | 0 V | Common ground and substrate |
| clk | input | vddd | Sample clock, 200 MHz |
| code[7:0] | input | vddd | Straight binary code, sampled on the rising clk edge |
| rst_n | input | vddd | Asynchronous decoder reset, active low, sets code 128 |
| pd | input | vdda | Power-down, active high |
| iref | input | analog | 62.75 uA reference current sunk by the macro, opened in power-down |
| outp, outn | output | 1.03 to 1.26 V settled, up to 1.38 V during a full-scale step | Current outputs with their on-chip loads |

## Results

The rows below come from a clean-clone run of `.ci/run` on this version, which
ran `signoff run` on `signoff/array.toml` (SIGNOFF PASS) and on
`signoff/dac.toml` (SIGNOFF PASS). The array is the one drawn in Magic, simulated from its extracted
netlist with capacitance only. Every other block is simulated from its
schematic, so the netlist column says "schematic, extracted array". Rows with
mismatch give the worst sample at each corner. The corners are tt (1.2 V, 27 C),
ss_cold (1.14 V, -40 C, passives high) and ff_hot (1.26 V, 85 C, passives low).
`doc/datasheet.rst` holds the same run as minimum, typical and maximum, with
the noise estimate and the curves.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| INL, worst of 20 samples | 1.0 LSB | 0.21 LSB | 0.26 LSB | 0.18 LSB | static | schematic, extracted array |
| DNL, worst of 20 samples | 0.5 LSB | 0.11 LSB | 0.14 LSB | 0.10 LSB | static | schematic, extracted array |
| Full-scale step settling to 0.5 LSB | 3.0 ns | 1.26 ns | 1.33 ns | 1.24 ns | step | schematic, extracted array |
| Wake-up to mid-scale within 0.5 LSB | 1000 ns | 57 ns | 82 ns | 52 ns | wake | schematic, extracted array |
| Wake-up, stretch | 300 ns | 57 ns | 82 ns | 52 ns | wake | schematic, extracted array |
| Power-down current, vdda and iref pins | 5 uA | | | 2.76 uA | power | schematic, extracted array |
| Power-down current, vddd 1.14 V, code 255 | 5 uA | | | 2.74 uA | pdsplit | schematic, extracted array |
| Active power, 200 MS/s sine | 6 mW | 3.17 mW | | | power | schematic, extracted array |
| Function, worst settled error | 0.5 LSB | 0.017 LSB | 0.021 LSB | 0.018 LSB | function | schematic, extracted array |
| SFDR, worst of 5 samples | 50 dBc | 64.6 dBc | 63.2 dBc | 64.6 dBc | sfdr | model fitted to schematic, extracted array |
| SFDR, stretch | 56 dBc | 64.6 dBc | 63.2 dBc | 64.6 dBc | sfdr | model fitted to schematic, extracted array |
| SFDR without mismatch | 50 dBc | 68.2 dBc | | | sfdr | model fitted to schematic, extracted array |
| Model against transistors, worst of 3 samples | 0.25 LSB | 0.0053 LSB | 0.0132 LSB | 0.0098 LSB | agree | model and schematic, extracted array |
| Common-node dip of a toggling unary cell | 0.07 V | 0.014 V | 0.015 V | 0.012 V | driver | schematic, extracted array |
| Lowest common node of a toggling unary cell | 0.57 V | 0.771 V | 0.640 V | 0.900 V | driver | schematic, extracted array |
| Static methods apart, 2 samples, 40 codes | 0.05 LSB | 0.0002 LSB | 0.00001 LSB | 0.00007 LSB | static_check | schematic, extracted array |
| Spread of the cells' switching instants, 5 samples | 10 ps | 5.7 ps | 9.9 ps | 5.5 ps | sfdr | model fitted to schematic, extracted array |
| Array INL alone, worst of 20 samples | 1.0 LSB | 0.21 LSB | 0.25 LSB | 0.18 LSB | array | extracted array |
| Decoder bench failures | 0 | 0 | | | logic | RTL |
| Decoder flow violations | 0 | 0 | | | flow | routed netlist |
| Decoder setup and hold slack, slow and fast Liberty | 0 ns | 0.899 ns, 0.123 ns | | | flow | routed netlist |

The array configuration also passed the kit's DRC deck with no error and LVS
with its circuits matched. All three planted faults of the macro and the layout
fault of the array were caught.

The rows `cell_skew` and `sfdr_nominal` are the project's own, from the 10 ps
skew budget and for the planted column swap. The 1- and 2-unit cells sit at
the array's bottom left edge beside their taps, and each binary bus ends at its
last track, so their common nodes carry 9.5 to 20 fF per unit of current
against 15.6 to 29.6 fF for a unary cell (`doc/layout.rst`). Every binary
switch has eight fingers like the unary pair, because the kit's model spreads
one finger's fringe capacitance over all fingers. Each binary pair's gate load
is a replica of the missing part of a unary pair, whose drains sit on vdda and
whose sources share a node sunk from vbn, so that it charges as a real pair
does. The three sinks draw 113 uA at tt, 4.5 % of the active power. The worst
sample, ss_cold sample 4, spreads 9.86 ps, 0.14 ps inside the row.

This version takes both latch nodes of every driver high in power-down, so
that each pd header is in series with an off output pmos, and restores the
latch's Wp below Wn. The power-down current at ff_hot fell from 4.14 to
2.76 uA, of which the 34 drivers take 1.08 uA, about 32 nA each. Headers of
0.26 um gave 2.38 uA, but the slower gate rise spread the cells' instants to
10.4 ps at ss_cold, so the headers are 0.18 um long (`doc/design_notes.rst`).
The wake boost now ends when eight and a third detector units sink iref, brings
vcas up with vbn and keeps pg inside the supply. A node charged only in
power-down arms it, so every DC solution has the boost off, and the wake meets
the 300 ns stretch row at every corner with vbn within 3 mV of its final value
at the end of the boost. The active power rose from 3.02 to 3.17 mW at tt with
the binary sinks and the bias.

The static rows come from the cell currents. A command bench holds every latch
in one state, sweeps one source on both outputs, reads each cell's and each
load's current, and solves every code's output voltages from the load
equations (`doc/design_notes.rst`). Row `static_methods` compares that method
with the whole-core 256-code sweep of the same seed over 40 codes. The whole
core's own sweep is `make static`, which was run outside CI on 3 of its 20
samples at each corner (`signoff sim benches/static_core.toml static_core
--corner tt,ss_cold,ff_hot --samples 3`), at a sample cost of 4 to 25 minutes,
on an earlier version, before the binary switch pairs got their present
dummies and before the present cascode, placement, driver and bias. The other 17 samples
at each corner were not run, and this version's whole-core sweep was not run.

| Whole-core sweep, 3 samples, earlier version | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL, worst sample | 0.22 LSB | 0.27 LSB | 0.19 LSB |
| DNL, worst sample | 0.10 LSB | 0.11 LSB | 0.08 LSB |

These figures, from the same clean-clone run, gate nothing:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Differential span | 195.4 mV | 205.7 mV | 182.3 mV | step |
| Output kick above vdda during the full-scale step | 104 mV | 94 mV | 116 mV | step |
| Lowest switch-gate crossing | 1.16 V | 1.11 V | 1.22 V | driver |
| clk pin edge to switch-gate crossing | 0.33 ns | 0.42 ns | 0.26 ns | driver |
| Active power at ff_hot | | | 3.45 mW | power |
| Power-down current, tt | 0.28 uA | | | power |
| Power-down share of the 34 drivers | | | 1.08 uA | power |
| Power-down share of the clock buffer | | | 0.25 uA | power |
| Power-down share of the array and loads | | | 1.19 uA | power |
| Power-down share of the bias | | | 0.09 uA | power |
| Power-down share of the iref pin | | | 0.15 uA | power |
| vbn at the end of the wake boost, from its final value | +2.2 mV | +2.9 mV | +2.7 mV | wake |
| SFDR of the settled samples, worst of 5 | 65.0 dBc | 63.3 dBc | 66.3 dBc | sfdr |
| Spread of the unary cells' switching instants, worst of 5 | 4.8 ps | 6.1 ps | 4.6 ps | sfdr |
| Largest instant difference, odd and even cells apart against all together, sample 1 | 49 ps | 64 ps | 43 ps | sfdr |
| Model against transistors, period means, worst of 3 | 0.056 LSB | 0.068 LSB | 0.053 LSB | agree |

The largest odd and even difference lies at the unary cell c27 at every
corner. The power-down shares come from ammeters in the power bench's copy of
the core, and the drivers' share includes the binary switch cells' replica
pairs, which hang on the slices' vdda.

The crossings of the ranges (slow process at 85 C, fast process at low supply
or -40 C, passives against transistors, vdda and vddd apart) were run outside
CI on the schematics, and every binding row held there (`doc/crossings.rst`).
Those runs were made before the model and the trapezoidal integration of the
transient benches. Crossing 1 (slow process, 85 C, 1.14 V) was run again with
the present unit and bias, before the faster driver, outside CI
(`signoff sim benches/crossings.toml static --corner ss_hot --samples 20` and
the driver bench there, schematic leaves with the extracted array): 20 samples
gave 0.18 LSB of INL and 0.10 LSB of DNL, and source and cascode keep about
0.10 V above V_dsat with 3 sigma of vcas counted (`doc/crossings.rst`).

## CI time

The clean-clone run of `.ci/run` took 15 minutes of wall time on 8 cores. Its
188 ngspice runs made 504,236 Newton iterations in all and printed 94.6
minutes of elapsed time, 11.3 ms an iteration on the mean. Every process of
the run, the decoder flow and the model's Icarus runs included, took 97
core-minutes of CPU (`times`). The budget is 500,000 iterations, of which
15,000 are kept for the drawn core's step, so this run is 19,236 over the
485,000 that the present benches may take. Each bench's runs at every corner
add up as follows.

| Bench | ngspice runs | Newton iterations | ngspice time |
|---|---|---|---|
| static (cell currents) | 60 | 25,892 | 9.1 min |
| static_check (2 samples a corner, cells and whole core) | 12 | 50,270 | 7.8 min |
| array | 60 | 9,677 | 3.8 min |
| step | 3 | 16,425 | 2.9 min |
| wake (reference and wake runs) | 3 | 44,682 | 7.8 min |
| power | 2 | 33,059 | 5.7 min |
| pdsplit | 1 | 11,977 | 2.1 min |
| function | 3 | 46,369 | 8.1 min |
| driver | 3 | 11,694 | 1.8 min |
| sfdr (16 fits and 3 odd and even runs; the Icarus tone is not in this sum) | 19 | 55,280 | 9.4 min |
| agree (fits and the 350 ns ramp, 9 samples in all) | 18 | 184,405 | 34.1 min |
| driver fault (latch ratio swapped) | 3 | 11,776 | 1.7 min |
| model fault (unary column swapped, row `sfdr_nominal`) | 1 | 2,730 | 0.4 min |

The previous clean-clone run made 616,469 iterations, and it counted only the
second of the wake bench's two runs, about 8,000 iterations short. This version
aims the model fault at a one-run row, gives the function and agreement decks a
1 ns step limit, steps gmin by a third in the DC, fit and odd and even decks,
and ends the wake record 250 ns after release (`doc/design_notes.rst`, CI
budget at 500,000 iterations). The largest items left over their budget lines
are the whole-core sweeps of `static_check` (50,270 against 39,000), which
need gmin stepping at almost every code step, the power benches (45,036
against 35,000), whose 520 ns of power-down the architecture asks for, and the
agreement ramp (184,405). At 24 ms an iteration the simulations would need
about 202 core-minutes, about 101 minutes on 2 cores, an estimate that no
2-core run has checked. Each sfdr run also plays 4112 words in Icarus in about
10 s.

## Model, SFDR and agreement

`rtl/dac_model.sv` is a real-number model of the macro that Icarus runs. It
contains the decoder RTL, so its latency is the macro's, and at each falling
clk edge it moves every changed cell between the outputs. Each output is one
RC node with the load, each cell's current and output conductance, and a
capacitance that grows with the units steered onto it. A cell's share moves as
a ramp of its own width, centred on its own step-equivalent instant, separately
for arriving and leaving on each side. The node is advanced exactly for every
piece of constant share, and the model records each output at every update
edge and its mean over every update period.

The sfdr and agree command benches fit the model's 417 parameters in the same
run, at the same corner and mismatch sample (`tekwake/fit.py`,
`benches/model_fit.sp`). Two DC sweeps of the metered core give each cell's
current and slope and each load's resistance. A 12.5 ns transient switches all
34 cells to outn and back with kit buffers as their drivers, with both outputs
held at mid-scale, and each switch current gives the instant of the step with
the same charge and the 10 to 90 % width. An AC run of each held output gives
its capacitance with every cell on it and with none, which must be one pole
from 20 MHz to 1 GHz. A fit fails when a record is missing, a current steps by
the wrong sign or size, or a transition has not settled.

The model keeps the instants of the run in which all 34 cells switch together.
On the first mismatch sample of each corner, the sfdr bench also switches the
odd cells and the even cells on separate edges (`benches/model_oddeven.sp`)
and prints the largest difference of any cell's instant between the two runs
as `oddeven_ps`, with the cell as `oddeven_cell`. A tone moves 12 to 18
adjacent cells together, so the two runs bracket what it sees. The figure
gates nothing.

The sfdr bench then plays a -1 dBFS tone of 919 cycles in 4096 periods and
takes the spectrum of the period means (`tekwake/spectrum.py`), so that skew
and glitches reach it. It also prints the SFDR of the settled samples and the
spread of the cells' switching instants. The agree bench runs the 64-code ramp
96 to 159 on the whole macro with the extracted array, plays the same words on
the model and prints the largest difference at the reading instants in LSB of
the transistors' end-point line, and the largest difference of the period
means, which gates nothing. The planted fault `unary_column_swapped` gives the
last unary slice and the 4-unit slice each other's array columns, which the
fits see. It fails `sfdr_nominal`, a row of the project's own that asks for
50 dBc at tt without mismatch, so the fault costs one fit and one tone instead
of the sfdr row's fifteen.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, xschem,
Verilator, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and Python 3 with pip. You
also need `signoff`, the project's sign-off command, which judges every row of
the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, netlists the leaf cells, builds the decoder library, routes the decoder, draws the array and runs `signoff run` on every configuration in `signoff/` |
| `make test` | The same set-up without the array, then the measurement, model, fit, spectrum, flow, leaf netlist, placement, sizing and decoder tests with pytest |

`.ci/run` runs both, prints the version of every tool, fails on an ngspice
older than 45, and ends with the time of every ngspice run that it finds in
`build/signoff` (from the `rusage` lines that every deck prints) and the wall
time.

Other targets:

| Target | What it does |
|---|---|
| `make size` | Fits the Pelgrom constants from mismatch runs of one unit and solves the matching and headroom relations at ss_cold (see `doc/sizing.rst`) |
| `make static CORNER=ss_cold` | The whole-core 256-code sweep with its latches over the 20 mismatch samples, from `benches/static_core.toml` (4 to 25 minutes a sample) |
| `make static-cells` | The static rows from the cell currents at `CORNER`, as CI runs them |
| `make layout` | Draws the array, runs `signoff run signoff/array.toml` (DRC, LVS, extraction and the array bench), then the static and step benches on the extracted array at `CORNER` |
| `make layout-gds`, `make layout-picture` | The GDS and the schematic for LVS alone, and `doc/layout.png` |
| `make step`, `make wake`, `make power`, `make function`, `make pdsplit`, `make noise` | One transistor bench at `CORNER` (default tt) |
| `make sfdr`, `make agree` | The model benches at `CORNER`: fits, then the tone and its spectrum, or the ramp on transistors and model |
| `make logic` | The decoder's Icarus bench on the RTL, the stock OpenROAD flow with the kit's KLayout DRC (about 90 s), then the same bench on the routed netlist |
| `make logic-bench` | The Icarus self-checking bench of the decoder |

The crossings of the supply and temperature ranges are run with
`benches/crossings.toml` (see `doc/crossings.rst`).

Every leaf cell in `cells/` has an xschem symbol. To place a leaf in another
schematic, start xschem in `cells/` or add `cells` to
`XSCHEM_USER_LIBRARY_PATH`, so that xschem finds `cells/*.sym`.

## Raw files

The benches' raw files are read by the project's own reader
(`tekwake/rawfile.py`), not by spicelib. A trial of spicelib on this project's
records raised on files cut inside the data or the header, but read a NaN
without complaint and raised a bare KeyError on a garbled header line. The own
reader checks the point and variable counts against the header, refuses
values that are not finite, names the line it cannot parse, and needs only
numpy, so it stays, with its tests in `tests/test_rawfile.py`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics with their symbols |
| `spice/` | dac_core, dac_macro and the decoder's co-simulation subcircuit as SPICE, and dac_array from `scripts/gen_array.py` |
| `rtl/` | The decoder, its d_cosim wrapper and the real-number model in SystemVerilog |
| `flow/` | The decoder's settings, constraints and driver script for the stock OpenROAD flow |
| `benches/` | ngspice decks and their shared set-up in `include/`, code patterns generated by `python3 -m tekwake.patterns benches/patterns`, and the configurations of the crossings and of the whole-core sweep |
| `tekwake/` | Raw-file reader, ngspice deck assembly and runs, measurements, the static cell method, the model fits, spectrum and benches, the flow's figures, the array post script, the run-time and iteration report and the pattern generator with the benches' timing |
| `scripts/` | Array netlist generator, sizing, the Magic drawing of the array, its placement check, its picture and the datasheet curves |
| `signoff/` | The sign-off configurations of the macro and of the drawn array, the locked limits and the list of open items |
| `tests/` | pytest tests, their cases in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Datasheet, sizing, layout, crossings, design review and design notes |
