# tekwake-dac

tekwake-dac is an 8-bit, 200 MS/s segmented current-steering transmit DAC for
IHP SG13G2, delivered as a hard macro for a duty-cycled low-power radio. It
sleeps between packets and gives a settled output within 1 us of wake-up.
Five thermometer bits drive 31 unary cells of eight units, and three binary
bits drive cells of four, two and one unit. Each unit is a cascoded sg13_lv
NMOS current source of 7.84 uA. Each cell steers its current through one NMOS
switch pair into two on-chip 50 ohm rppd loads, so each output sinks up to
2 mA. A high-crossing-point latch driver re-times every switch pair on the
clock, so both switches of a pair are never off together.

```
 code[7:0] ─► dac_decoder (vddd, RTL) ─► 34 dac_latch (vdda) ─► 34 switch pairs ─► outp / outn
 clk ──────► dac_clkbuf ──┬──► latch enable (transparent while clk is low)         │ dac_load, 50 ohm to vdda
                          └──► decoder clock                                       │
 iref ─────► dac_bias ─► vbn, vcas ─► dac_array (255 x dac_unit: 31 x 8 + 4 + 2 + 1)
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
| outp, outn | output | 1.03 to 1.26 V | Current outputs with their on-chip loads |

## Results

Every figure below comes from the transistor schematics, because no layout
is drawn yet. The rows come from a clean-clone run of `.ci/run` on this version
(`signoff run signoff/dac.toml`, verdict SIGNOFF OPEN). The static rows are the
worst of the row's 20 mismatch samples at each corner. The corners are tt
(1.2 V, 27 C), ss_cold (1.14 V, -40 C, passives high) and ff_hot (1.26 V, 85 C,
passives low).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| INL, worst of 20 samples | 1.0 LSB | 0.23 LSB | 0.28 LSB | 0.19 LSB | static |
| DNL, worst of 20 samples | 0.5 LSB | 0.09 LSB | 0.11 LSB | 0.07 LSB | static |
| Full-scale step settling to 0.5 LSB | 3.0 ns | 1.64 ns | 1.92 ns | 1.48 ns | step |
| Wake-up to mid-scale within 0.5 LSB | 1000 ns | 232 ns | 217 ns | 332 ns | wake |
| Wake-up, stretch | 300 ns | 232 ns | 217 ns | 332 ns, missed | wake |
| Power-down current, vdda and iref pins | 5 uA | | | 2.17 uA | power |
| Power-down current, vddd 1.14 V, code 255 | 5 uA | | | 2.12 uA | pdsplit |
| Active power, 200 MS/s sine | 6 mW | 2.89 mW | | | power |
| Function, worst settled error | 0.5 LSB | 0.011 LSB | 0.013 LSB | 0.010 LSB | function |
| Common-node dip of a toggling unary cell | 0.07 V | 0.038 V | 0.029 V | 0.042 V | driver |
| Lowest common node of a toggling unary cell | 0.57 V | 0.748 V | 0.625 V | 0.870 V | driver |
| Decoder bench failures | 0 | 0 | | | logic |
| SFDR from the model | 50 dBc | not built | | | sfdr |
| Model against transistors | 0.25 LSB | not built | | | agree |
| Decoder flow violations and slack | 0 | not built | | | flow |

These figures come from single `signoff sim signoff/dac.toml BENCH --corner
CORNER` runs on the schematics, which gate nothing:

- The power-down current at tt is 0.10 uA, and the active power at ff_hot is
  3.14 mW (power bench).
- The differential span is 195.6 mV at tt, 206.9 mV at ss_cold and 182.5 mV at
  ff_hot, within the 15 % that every measurement requires (step bench).
- The switch gates cross at 1.15 V at tt and 1.10 V at ss_cold, which is
  0.45 V above the common node at ss_cold (driver bench).
- From the clk pin edge to that crossing takes 0.50 ns at tt and 0.67 ns at
  ss_cold (driver bench).

The clean-clone CI run took 77 minutes on 8 cores. Its spec check alone took
72 minutes, and the 60 static sweeps of 2 to 15 minutes each filled most of
that time. One wake run took 16 to 19 minutes of wall time with other ngspice
runs sharing the cores. The step bench takes about 3 minutes a corner and the
driver bench 15 seconds.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, xschem,
Verilator, Icarus Verilog and Python 3 with pip. You also need `signoff`, the
project's sign-off command, which judges every row of the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, netlists the leaf cells, builds the decoder library and runs `signoff run signoff/dac.toml` |
| `make test` | The same set-up, then the measurement, sizing and decoder tests with pytest |

Other targets:

| Target | What it does |
|---|---|
| `make size` | Fits the Pelgrom constants from mismatch runs of one unit and solves the matching and headroom relations at ss_cold (see `doc/sizing.rst`) |
| `make static CORNER=ss_cold` | The 256-code static sweep over the row's mismatch samples |
| `make step`, `make wake`, `make power`, `make function`, `make pdsplit` | One transistor bench at `CORNER` (default tt) |
| `make logic-bench` | The Icarus self-checking bench of the decoder |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics |
| `spice/` | dac_core, dac_macro and the decoder's co-simulation subcircuit as SPICE, and dac_array from `scripts/gen_array.py` |
| `rtl/` | The decoder and its d_cosim wrapper in SystemVerilog |
| `benches/` | ngspice decks, with code patterns generated by `python3 -m tekwake.patterns benches/patterns` |
| `tekwake/` | Raw-file reader, measurements and pattern generator |
| `scripts/` | Array generator and sizing |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, their cases in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Sizing, design review and design notes |
