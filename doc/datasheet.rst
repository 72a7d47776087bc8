tekwake-dac datasheet
=====================

tekwake-dac is an 8-bit, 200 MS/s current-steering DAC for the transmit path of
a duty-cycled radio, delivered as a hard macro on IHP SG13G2. It sleeps between
packets with under 5 uA from its analog supply and gives a settled output within
1 us of wake-up.

The five upper code bits are decoded to 31 thermometer lines, each of which
steers a cell of eight unit current sources, and the three lower bits steer
cells of four, two and one unit. Every unit is a cascoded sg13_lv NMOS source
of about 7.8 uA, so the full scale is 2 mA. Each cell steers its current
through one NMOS switch pair into one of two on-chip 50 ohm rppd loads tied to
vdda. A latch driver re-times every switch pair on the clock, and its output
stages are ratioed so that the switch gates cross high and both switches of a
pair are never off together. The 255 units are drawn as a common-centroid array
inside a ring of dummy units (``doc/layout.rst``).

.. code-block:: text

    code[7:0] ─► dac_decoder (vddd) ─► 34 dac_latch (vdda) ─► 34 switch pairs ─► outp / outn
    clk ──────► dac_clkbuf ──┬──► latch enable (transparent while clk is low)        │ 50 ohm to vdda
                             └──► decoder clock                                      │
    iref ─────► dac_bias ─► vbn, vcas ─► dac_array (31 x 8 + 4 + 2 + 1 units)
    pd ───────► bias, clock buffer and latch output stages

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda
     - supply
     - 1.14 to 1.26 V
     - Loads, bias, clock buffer and latch drivers
   * - vddd
     - supply
     - 1.14 to 1.26 V
     - Decoder
   * - vss
     - ground
     - 0 V
     - Common ground and substrate
   * - clk
     - input
     - vddd
     - Sample clock, 200 MHz
   * - code[7:0]
     - input
     - vddd
     - Straight binary code, sampled on the rising clk edge
   * - rst_n
     - input
     - vddd
     - Asynchronous decoder reset, active low, sets code 128
   * - pd
     - input
     - vdda
     - Power-down, active high
   * - iref
     - input
     - analog
     - 62.75 uA reference current sunk by the macro, opened in power-down
   * - outp, outn
     - output
     - 1.03 to 1.26 V settled, up to 1.38 V during a full-scale step
     - Current outputs with their on-chip loads

Using the macro
---------------

Drive clk at 200 MHz and change the code on the falling clk edge. The decoder
samples the code on the next rising edge, and the new code reaches the switch
pairs at the falling edge one cycle after that, so the latency is 1.5 cycles
from the sampling edge. The output then settles within one cycle, and you can
read it just before the next falling edge.

A cell whose bit is 1 steers its current to outn, so the differential output
v(outp) - v(outn) rises with code, from about -100 mV at code 0 to +100 mV at
code 255. One LSB is 0.78 mV differentially and 0.39 mV on each output. Each
output sits 50 ohm below vdda at up to 2 mA, so its common mode is about
vdda - 50 mV. The benches load each output with a 2 pF pad, which with the
load and the switch capacitance makes a pole near 1.1 GHz.

Power-down and wake-up
^^^^^^^^^^^^^^^^^^^^^^

Raising pd opens iref, pulls vbn and vcas to vss, stops the clock buffer and
pulls both gates of every switch pair low, so every unit leaks through three
off devices in series. The decoder's clock comes from the clock buffer, so the
decoder holds its last code in power-down and takes new codes after the
release. To wake the macro, lower pd with clk running and the code at the level
you want first. A boost charges vbn and vcas until eight and a third detector
units sink iref, which ends it within 3 mV of vbn's final value, and iref then
holds both. The outputs are within 0.5 LSB of their
settled mid-scale level after the wake-up time in the table below, so you can
start transmitting 1 us after pd falls at every corner.

Electrical characteristics
--------------------------

The table comes from the clean-clone CI run of this version, written by
``python3 scripts/datasheet_tables.py build/signoff``. Min and Max span every corner and
mismatch sample that the bench ran, and Typ is the tt value, or the mean of the
tt samples where the bench runs mismatch samples. The corners are tt (1.2 V,
27 C), ss_cold (slow, 1.14 V, -40 C, passives high) and ff_hot (fast, 1.26 V,
85 C, passives low). Every block is simulated from its schematic with estimated
wire loads, except the unit array, which is simulated from the netlist
extracted from its drawn layout. Where the netlist column names the model, the
figure comes from the real-number model described below, fitted in the same
run.

.. include:: datasheet/electrical.rst

Every row holds at every corner. The spread of the cells' switching instants
comes closest, 9.86 ps against 10 ps at ss_cold, where the 1-unit cell's
instant follows its own current over mismatch. The output kick above vdda
during a full-scale step takes the outputs up to 1.38 V at ff_hot, which the
pin table gives.

In power-down at ff_hot the 34 latch drivers take 1.08 uA, the clock buffer
0.25 uA, the array with its loads 1.19 uA, the bias 0.09 uA and the iref pin
0.15 uA, from ammeters in the power bench's copy of the core. The drivers'
share includes the replica pairs of the binary switch cells.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the output noise is an estimate from ``.noise`` of the core at
mid-scale with the clock stopped and code 128 held on the data lines. It leaves out
the noise of the switching itself and of the clock. The noise bench
(``benches/noise.sp``) prints the differential output density, the density of
the two rppd loads alone from ngspice's own noise vectors, and the Nyquist noise
``sqrt(4kT Re Zdiff)`` of the output impedance. The loads' figure equals their
thermal noise within 1 % at 10 MHz, and almost all of the rest comes from the
unit sources and cascodes of the array.

The noise figures come from ``signoff sim signoff/dac.toml noise --corner
tt,ss_cold,ff_hot`` on the same netlists, a run made outside CI, because no row
of the specification uses them.

.. include:: datasheet/noise.rst

The integrated noise from 0.1 to 100 MHz is about 0.02 LSB rms.

Model and spectrum
------------------

The SFDR comes from ``rtl/dac_model.sv``, a real-number model of the macro that
Icarus runs. It runs the decoder RTL itself, so its latency is the macro's, and
at each falling clk edge it moves every changed cell from one output to the
other. Each output is one node:

.. code-block:: text

    C dv/dt = (v_supply - v) / R - sum_k s_k (I_k + g_k (v - vref))
    C = c_base + c_unit * sum_k s_k units_k

where s_k is cell k's share of that output, a ramp of the cell's own width
centred on its own step-equivalent instant, fitted separately for arriving and
leaving on each side. The node is advanced exactly for each piece of constant
share, and the model records both outputs at each update edge and their mean
over each update period. Every parameter is fitted in the same run, at the same
corner and mismatch sample, from ``benches/model_fit.sp``: two DC sweeps give
each cell's current and slope and each load's resistance, a transient that
switches all 34 cells with kit buffers as their drivers gives each cell's
instants and widths, and an AC run of each held output gives its capacitance
with every cell on it and with none. The model keeps the instants of that run.
On the first mismatch sample of each corner, a second transient switches the
odd and the even cells on separate edges, and the largest difference of any
cell's instant between the two runs is printed as ``sfdr.oddeven_ps``.

The spectrum is taken from the period means, so that switching skew and
glitches reach it. The tone is 919 cycles in 4096 periods at -1 dBFS
(44.87 MHz). An ideal 8-bit quantiser gives 67.86 dBc for this tone. The model
follows the transistors on a 64-code ramp (codes 96 to 159, one code an update)
of the whole macro with the extracted array.

.. image:: datasheet/spectrum.png
   :alt: model output spectrum

The spectrum is that of the tt sample with the lowest SFDR in the CI run. The
curves below come from the same run and are drawn by
``python3 scripts/plot_datasheet.py build/signoff/dac``. The INL and DNL are
those of the ss_cold sample with the largest INL, the step and the wake-up are
the whole macro at each corner, and the wake-up shows each output at the
instants that the wake bench reads, against its level over the last 100 ns.

Curves
------

.. image:: datasheet/inl_dnl.png
   :alt: INL and DNL of the worst sample at ss_cold

.. image:: datasheet/step.png
   :alt: full-scale step at the three corners

.. image:: datasheet/wake.png
   :alt: wake-up at the three corners

.. image:: layout.png
   :alt: dac_array layout

The array layout picture shows diffusion, poly and metal 1 to 4 of the drawn
array (``doc/layout.rst``).

Decoder
-------

The decoder is synthesisable SystemVerilog (``rtl/dac_decoder.sv``). It
registers the code and then the 31 thermometer lines and three binary bits, so
that both paths leave the same register stage. ``make logic`` runs its Icarus
self-checking bench with its reset test, the kit's stock OpenROAD flow on
sg13g2_stdcell at the slow and fast corners with a 5 % derate, the kit's
KLayout DRC deck with antenna rules on the routed block, and the same bench on
the routed netlist.

The flow runs once in CI, at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners, with the outputs required 0.5 ns before the decoder
clock falls and the code arriving 0.1 to 1.0 ns before it.

.. include:: datasheet/flow.rst
