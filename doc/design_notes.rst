Design notes
============

Each note is a design failure met while building the macro, with its cause and
the fix that the design now carries.

Static sweep stalled on the bias resistor
-----------------------------------------

The first bias put a 1.6 kOhm rppd resistor between vbn and the reference
drains, so that the reference sat at the unit sources' V_DS. The static
``.dc`` sweep then fell back to gmin stepping at almost every code and took
over a minute for twenty codes. The cause is the kit's resistor model inside a
high-impedance bias node. With the resistor replaced by an ideal one in a
scratch run the sweep converged normally, so the resistor was removed and the
reference is a plain diode of eight unit sources. The unit current is now about
2 % below iref / 8, which is a gain error common to every cell (the static run
at tt shows a 195.6 mV span).

Unit switch fingers made every run slow
---------------------------------------

The first core gave every unit its own switch pair, 272 pairs with dummies. A
whole-macro transient of 120 ns took 275 s at tt, and the static sweep about a
second a code. Each cell now has one switch pair whose width follows its
weight (4 um per unit), and the binary cells carry dummy devices up to the
unary gate load. The same transient takes 192 s with the same settling figure.

Latch Wp above Wn barely moves the crossing
-------------------------------------------

A scratch run at ss_cold with the latch pair swapped (Wp 1 um, Wn 0.6 um) moved
the switch-gate crossing only from 1.12 V to 1.08 V, because the output stages
set most of the crossing. The output stage ratio is the sensitive part: with a
weak pull-up and a strong pull-down the gates cross at 0.27 V and the common
node of the cell falls from 0.65 V to 0.33 V. That slip is the planted driver
fault, aimed at the common-node rows of the driver bench.

Transient tolerance and time step
---------------------------------

With ``reltol=1e-4`` the step bench needed 22,000 iterations for 120 ns. At the
default ``reltol`` it needs 11,800 and the settling figure moves by 4 ps
(1.646 ns against 1.642 ns at tt), so the benches run at the default tolerance
with Gear integration. A time step argument of 50 ps also capped the largest
step. The transient benches use 200 ps so that quiet stretches are cheap.

Clock to crossing over its budget
---------------------------------

The driver bench measures 0.50 ns at tt and 0.67 ns at ss_cold from the clk pin
edge to the switch-gate crossing, against 0.4 ns in the timing budget. Most of
it is the weak latch pmos charging the large output-stage gate and the clock
buffer's two stages. The settling row still holds with margin (1.92 ns against
3 ns at ss_cold), so the first cut keeps these sizes. A faster latch, for
example a buffer between the latch node and the wide output stage, is open.

Static sweep cost
-----------------

The 256-code ``.dc`` sweep falls back to gmin stepping wherever the first
Newton attempt fails, which is 55 to 225 codes of a tt sample and almost every
code at ss_cold. A sample takes 3 to 11 minutes at tt and up to 15 at ss_cold,
so the static rows dominate the CI time. Scratch runs over 17 to 25 codes
showed that neither ``reltol`` (1e-3 to 1e-5), ``itl2``, ``gmin``,
``gminsteps``, KLU, smoothed code edges, stub latches nor ideal loads remove
the fallback. A small deck of one latch, one switch pair and one unit converges
without it, in about 56 iterations a code. Scratch runs at ss_cold over 25
codes narrowed the cause to the cascoded array. With the latches, buffers,
bias and loads replaced by linear stand-ins, 9 of 25 codes still fell back.
With the cascode device also left out of the unit, only the first operating
point needed gmin stepping, and the 25 codes took 1.9 s instead of 22 s. A
larger ``itl2`` (500) halved the fallbacks but not the cost. A transient
staircase with 2 ns a code was about twice as fast at ss_cold. The results at ``reltol`` 1e-3 and
1e-5 agree to 1e-4 LSB, so the sweep runs at the default.

The cost comes from the code change itself. Every new code moves the input of
one or more latch drivers, whose regenerative nodes Newton cannot cross in one
step from the old solution, so the point falls back to gmin stepping. On one tt
mismatch sample the whole-core sweep over 40 codes took 9,496 iterations
(237 a code) and 181 s of analysis, at about 19 ms an iteration.
``option noopiter``, which starts gmin stepping at once instead of after 100
failed Newton iterations, cut the same run to 7,216 iterations and 104 s with
identical results, so the whole-core deck now uses it. Interpolating the code
lines between integer codes over eight steps a code made it slower, because
every flip still needs gmin stepping.

The static rows now come from cell currents instead (see the next note), and
the whole-core sweep runs over 40 codes in CI as a cross-check and over all
codes in ``make static``.

Static rows from cell currents
------------------------------

In DC the 34 cells couple only through the two output nodes, because the bias
lines carry no DC current to the gates. The static command bench therefore
holds every latch in one state, replaces the loads' output nodes by one swept
source, and reads each switch's and each load's current through its own 0 V
ammeter in a copy of ``dac_core`` that ``python3 -m tekwake.static meter``
writes at build time. Two sweeps of 27 points, with every cell on outp and then
on outn, give each cell's current into the output it is steered to as a
function of that output's voltage. Each code's two output voltages are then
solved from the load currents. One tt sample takes 465 iterations, 8 s of
analysis and about 16 s in all, against 10 to 20 minutes for the whole-core
sweep.

The mismatch draws follow the order of the devices in the flattened netlist,
so the metered core keeps the instance order of ``dac_core`` and the cell deck
keeps the order of the whole-core deck's code drivers. On two tt mismatch
samples the two methods agree to 2e-5 LSB at every one of 40 codes, with INL
of 0.08 and 0.16 LSB. Row ``static_methods`` holds this agreement at every
corner.

Cascode margin at slow process and 85 C
---------------------------------------

The crossing runs in ``doc/crossings.rst`` put the unit at slow process, 85 C
and 1.14 V. Every row held there, but the first cut's cascode (1.4 um by
0.5 um) kept only 95 mV above its V_dsat in the settled state and about 63 mV
at the bottom of the common-node dip, against 0.10 V in the headroom budget,
and its vcas diode (0.34 um by 0.7 um) spread by about 8 mV. The common node
left 214 mV above the two V_dsat values, too little for two margins, the dip
and the spread of vcas, however vcas is placed.

The cascode is now 2.75 um wide, which leaves about 240 mV, and the vcas branch
of ``dac_bias`` is resized so that vcas sits where the source and the cascode
keep equal margins at that crossing. The vcas diode is 0.93 um by 2 um, and
M10 is the unit source scaled by four in W and L. Its current falls about
15 % against I_u from -40 to 85 C, which holds the diode's rise over that range
to 66 mV. The driver bench on the drawn array then keeps 113 mV for the source
and 114 mV for the cascode at the bottom of the dip, and 3 sigma of vcas
(12 mV for the whole branch) still leaves 0.10 V (``doc/crossings.rst``).
The wider cascode doubles the gate area on the vcas line and M10 adds an estimated
1.2 pF of gate to vbn, but the wake bench at tt gave 197 ns instead of 212 ns
(``signoff sim signoff/dac.toml wake --corner tt``). The wake was not run at
the other corners.

Longer vcas diode lost the source margin at ss_cold
---------------------------------------------------

The first resize gave the vcas diode more area by making it longer
(1.42 um by 3 um, fed from the first cut's M10), which cut the spread of vcas
to about 4 mV at slow process and 85 C. In scratch operating points of the
bias alone, that diode's V_GS rose by 113 mV from -40 to 85 C, against 76 mV
for the first cut's diode, because its overdrive sits further from the
temperature-stable point. Centred at the hot crossing, vcas then fell to
0.751 V at ss_cold, where the source keeps 0.10 V only above 0.80 V. A shorter
diode rises less but spreads more, so length alone could not hold both. The
fix is the long M10 described above, whose falling current takes about 36 mV
out of the diode's rise, so that a 2 um diode with 1.86 um2 of area holds the
source margin at ss_cold (101 mV at the bottom of the dip, without mismatch).
The slip was not kept.

Model's first period started from the reset code
------------------------------------------------

The first model bench started its clock at the first numbered rising edge,
20 ns, after the reset pulse. The decoder then still held the reset code 128
at the first update, so the model switched from 128 to the ramp's first word
one period later than the transistors, which had been clocked from time zero.
On the first tt agreement run the settled readings agreed to 0.004 LSB, but
the first word's period mean differed by 4.9 LSB. The model bench now runs
the clock from time zero and pulses the reset from 2 to 12.5 ns as
``benches/include/drive.spice`` does, and the period means of all 64 words
agree to 0.07 LSB on the same three samples.

Whole-macro transients set the CI time
--------------------------------------

The agreement bench adds nine 350 ns transients of the whole macro. One took
382 s of analysis at tt with Gear integration at the default tolerance,
13,171 time points of which 3,196 were rejected, at about 9 ms an iteration.
Nine such runs would take the CI sum well past 200 core-minutes. A 90 ns cut
of the same deck took 97 s with Gear at reltol 1e-3, 74 s with Gear at 2e-3
and 58 s with trapezoidal integration at 2e-3, whose readings differed from
Gear's by 0.0001 LSB. On the step bench at tt, trapezoids at 2e-3 took 42 s
instead of 67 s and moved the settling time from 1.647 to 1.655 ns and the
kick from 89.7 to 90.0 mV. ``trtol=20`` changed nothing. The whole-macro
transient decks and the fit deck's switching run now integrate by
trapezoids at reltol 2e-3. The DC benches keep the defaults.

Flow DRC flags density on a bare block
--------------------------------------

The stock ``make drc`` of the routed decoder reported 15 errors, all of them
density and window coverage rules over the 130 um block, which the chip's fill
meets. The flow bench therefore runs the kit's whole KLayout rule deck with its
antenna rules and without density. That deck also covers the via enclosure
rules that the detailed router leaves out, and it found no marker on the
routed decoder.

Binary cells switch late
------------------------

The model fits showed the binary cells switching well after the unary ones.
In the sfdr bench at tt (five samples, schematic leaves with the extracted
array) the step-equivalent instants after the clk edge were about 620 ps for
the unary cells, 650 ps for the 4-unit cell, 690 ps for the 2-unit cell and
770 ps for the 1-unit cell, a spread of 142 to 155 ps against the 10 ps
budget.

Part of the cause was the binary switch pairs' dummy devices, which made up
the unary gate width with drain, source and body on vss. Such a dummy forms
its channel once its gate passes the threshold, so it loads the latch driver
over most of the swing, while a real switch, whose source sits on cn near
0.79 V, forms its channel only near the top. In a run of the fit deck's
switching transient at tt (sample 1), the 4-, 2- and 1-unit cells crossed their
gates 63, 97 and 109 to 126 ps after the unary cells. The dummies are now half
the missing width (8, 12 and 14 um), which leaves that lag at 15, 24 and 24 to
42 ps. Dummies with drain and source on cn, or with their gates off the driver,
made the 2-unit cell's current too slow to settle within 3 ns of the edge. With
the half-width dummies the sfdr bench at tt gives a spread of 118 to 127 ps and
66.2 to 68.0 dBc (65.1 to 68.0 dBc before). The driver and static figures at tt
did not change, and the step settled in 1.61 ns instead of 1.65 ns.

In the extracted array of that version the common nodes of the 2- and 1-unit
cells carried 50 and 57 fF per unit of current, against about 25 fF for a
unary cell, much of it coupling between neighbouring cn nets. The notes from
"Binary cells beside their taps" on show that the switch pairs' finger count,
not this coupling, set most of the lag.

Wake-up tail after the boost
----------------------------

The stretch row ``wake_fast`` asks for 300 ns, and the wake bench gives 212 ns
at tt, 237 ns at ss_cold and 327 to 332 ns at ff_hot. The boost ends once the
detector's two unit sources outrun the fixed load M42 (3.6 uA at tt). At that
point vbn is still 148 mV short at tt, 171 mV at ff_hot and 119 mV at ss_cold,
about 20 % of the final unit current. From there iref alone slews the 23 pF
line, and the last part settles with a time constant of 38 to 59 ns. At ss_cold
vbn passes its final value by 9 mV at 99 ns, because vcas, whose branch is fed
from vbn, rises late and couples back into vbn through the unit sources'
gate-drain capacitance.

One attempt let the boost end on the reference's own current. During the boost
iref was steered into a detector of ten unit sources instead of into vbn, with
M21 joining iref to det and a NOR switching iref back, so the boost ended when
ten units sank iref, at 80 % of the final current at every corner. At tt the
boost then ended only 10 mV short of the final vbn, but vcas started to rise
only after the boost, and its rise pushed vbn 34 mV high, which decayed with
the 52 ns time constant. The wake bench on the trial netlist gave 312 ns at tt
instead of 212 ns, so the change was not kept. A next attempt should bring vcas
up during the boost, so that its coupling into vbn lands before the detector
decides. The next note describes a boost that did so, and was not kept.

Boost ended on the reference current, not kept
-----------------------------------------------

This bias ended its boost on iref itself and brought vcas up during the
boost. From the release until the boost ends, M48 steers iref into det, which
the eight unit sources M40, M41 and M70 to M75 pull down. det falls once they
sink iref, which is when vbn reaches its final value, and the boost then ends
and M20 and M21 join iref to vbn. M42 presets det high in power-down. During
the boost M58 drives vcas from vdda, and M61 switches seven copies of M13 onto
vcas, so that vcas settles near its final level within about 10 ns of the
release, before vbn. The unit sources are then in saturation while vbn rises,
and vcas no longer moves vbn after the boost. M47 grew from 2 um to 3 um.

The wake bench gives these figures on the schematic with the extracted array,
one run each (``signoff sim signoff/dac.toml wake --corner X``, the bench as
committed with its 450 ns record).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``wake.wake_ns``
     - ``wake.vbn_boost_mv``
     - Before
   * - tt
     - 37.3 ns
     - +1.9 mV
     - 212 ns
   * - ss_cold
     - 142.3 ns
     - -6.0 mV
     - 237 ns
   * - ff_hot
     - 202.3 ns
     - +12.5 mV
     - 327 ns

``vbn_boost_mv`` is vbn, where the boost gate rises, less vbn at the end of the
reference run. The power rows moved little: pd_current is 2.22 uA at ff_hot
(2.14 uA before, ``signoff sim signoff/dac.toml power --corner ff_hot``),
pd_current_split 2.22 uA (2.15 uA, pdsplit at ff_hot), and active_power
2.88 mW at tt (``power --corner tt``). Six more detector sources leak from the
preset det in power-down.

Three versions failed first, in a scratch deck of the whole core with the clock
stopped and the code lines held at mid-scale, which settles within about 10 ns
of the wake bench at tt. Its figure is the time until both outputs stay within
0.5 LSB of their level 800 ns after release.

- Ten detector sources (80 % of the current) and an NMOS follower on vcas. The
  follower left vcas at 0.6 V, the boost ended 35 mV short at tt, and the
  outputs settled after 252 ns.
- Eight detector sources and seven copies of M10 and of M13 switched in during
  the boost, so that vcas followed vbn. vcas reached 0.91 V when the boost
  ended, because pg then still carried the boosted current, and its fall pulled
  vbn 6 mV low (213 ns at tt).
- The same with copies of M11 and M12 as well. The larger pg node lagged vbn,
  vcas stayed near 0.25 V until the boost ended, and its rise pushed vbn 45 mV
  high (316 ns at tt).

The boost strength sets the end error. In the scratch deck M47 of 2 um ended
the boost 9 mV short at tt and 4 um ended it 20 mV high at ff_hot, where the
outputs then settled after 236 ns. 3 um sits between them at every corner.

The first clean-clone CI run with this bias (and the faster driver of a later
note) failed. The whole-core sweep of row ``static_methods`` aborted at tt
sample 2 and ff_hot sample 1, where gmin stepping, source stepping and the
transient operating point all failed at a code step, and the operating points
of the cell and fit decks at ff_hot fell back to source stepping, so that the
static bench took 86,936 iterations instead of about 30,000 and the sfdr fits
about 6,800 each instead of 2,500. Scratch runs of the decks of that CI run,
with one block swapped back, traced it to this bias. With the former bias the
cell sweep of ff_hot sample 1 took 594 iterations instead of 5,199, and the
whole-core sweep of the same sample ran through without a gmin failure in
6,771. The cause is the detector loop. After the boost, det is pulled up only
through M48, whose gate follows det through the NAND, so the loop gains
positively through M48 and negatively through M47 and vbn, and a DC solver
that steps gmin or the sources meets a fold there. A transient never stays in
those states, but every DC bench of the project does. The former boost is
back, and ``wake_fast`` misses at ff_hot again. A next attempt should give det
a pull-up of its own outside the boost, so that its DC state is set by the
detector alone.

Cost of the wake bench
----------------------

The wake bench took about 51,000 Newton iterations for its wake run at tt and
155,000 for its three corners. ngspice's ``reset``, which the bench needs to
rerun the circuit powered down, also drops the options given before it, so the
wake run integrated by Gear at reltol 1e-3 and not by trapezoids at 2e-3 as
the comment said. A small test deck confirmed that an option given before
``reset`` has no effect after it. The bench now gives its options again after
``reset``, adds ``chgtol=1e-13``, and prints the iterations of its reference
run as well, which ``reset`` had left out of the count. The record was cut to
420 ns after release for the boost above, and is back at 570 ns with the
former boost, whose wake at ff_hot takes about 330 ns.

Each change was run at tt on the new bias, the first row with ``signoff sim
signoff/dac.toml wake --corner tt`` on the bench as it was, the next two by
hand from the assembled deck with the 600 ns record, and the last with
``signoff sim`` on the committed bench.

.. list-table::
   :header-rows: 1

   * - Deck
     - Iterations, reference and wake run
     - ``wake.wake_ns``
   * - Gear at reltol 1e-3 for the wake run, as before
     - 3,534 (not printed before) and 51,112
     - 47.3 ns
   * - Trapezoids at reltol 2e-3 after ``reset``
     - 3,534 and 31,969
     - 42.3 ns
   * - The same with ``chgtol=1e-13``
     - 2,553 and 23,280
     - 37.3 ns
   * - The same with the 450 ns record, as committed
     - 2,553 and 17,430
     - 37.3 ns

Each option moved the wake by one reading, 5 ns, because the outputs cross
the band edge slowly at tt. The readings of the first 120 ns after release
differ by up to 0.4 LSB between Gear and trapezoids, and by up to 0.12 LSB
with ``chgtol``, which is below the tolerance that reltol allows on a 1.15 V
output. The shorter record moves no reading that the wake time uses. At ff_hot
the outputs move 0.055 LSB over the last 100 ns of the shorter record, against
the 0.1 LSB drift limit, so a wake much slower than 200 ns at ff_hot now fails
the bench instead of being judged. The three corners took 61,103 iterations in
all: 2,553 and 17,430 at tt, 2,415 and 17,432 at ff_hot and 2,752 and 18,521 at ss_cold.

Wake boost ended on iref, with one DC state
-------------------------------------------

The bias ends its wake boost on iref again, brings vcas up during the boost,
keeps pg inside the supply, and has a single DC state. In power-down M48 joins
det to the iref pin, which rises to the supply, and M63 charges arm. At the
release kick, the NAND of det and pdb, falls and M47 drives vbn. M58 drives
vcas through the header M49 into the short load M60, and M66 with M62 pull pg
weakly toward vcas. iref flows into det until the detector sources M40, M41,
M70 to M75 and M79, eight and a third units, sink it, which is when vbn reaches
its final value. det then falls, kick rises and M47 tapers off, and run, the
AOI of pd, det and arm, closes the iref switch M20, M21 and opens M48 at the
same moment. run also discharges arm through M67, so the boost cannot start
again before the next power-down, and M42 pulls det up weakly from then on.

The DC state is single because no device charges arm while pd is low, and M64
discharges it once vbn is up. In every DC solution arm is low, run equals pdb,
the iref switch is closed and M48 open, so det is set by the detector against
M42 alone. det and arm are both high before pd falls, so run cannot pulse at
the release.

The wake bench gives these figures on the schematic with the extracted array,
one run each of the committed bench with its 250 ns record (``signoff sim
signoff/dac.toml wake --corner X``). The boost ends where kick rises through
mid-supply, and vcas is read there and at the end of the record from the same
runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``wake.wake_ns``
     - ``wake.vbn_boost_mv``
     - Boost ends after release
     - vcas at the end of the boost, from its final level
     - ``wake.drift_lsb``
     - Iterations, reference and wake run
   * - tt
     - 57.3 ns
     - +2.34 mV
     - 53.1 ns
     - -5.6 mV
     - 0.012
     - 2,860 and 12,405
   * - ss_cold
     - 82.3 ns
     - +2.93 mV
     - 57.3 ns
     - +0.1 mV
     - 0.032
     - 2,806 and 12,189
   * - ff_hot
     - 52.3 ns
     - +2.71 mV
     - 47.6 ns
     - +4.6 mV
     - 0.038
     - 2,722 and 12,343

After the release pg stays below vdda at tt and ss_cold. At ff_hot it passes
vdda by 1.1 mV for 34 ps at the first clock edge, where the outputs kick above
vdda, inside the 2.5 mV that the transient's reltol allows there.

The three corners take 45,325 iterations. With the former 570 ns record this
bias, M79 then 0.8 um wide, took 2,722 and 26,380 at ff_hot and 2,806 and
26,654 at ss_cold. The
record now ends 250 ns after release (``WAKE_RECORD`` in tekwake/patterns.py),
so the drift window runs from 150 to 250 ns after release, after the slowest
wake, and the drift stays below 0.04 LSB against the 0.1 LSB limit. A tmax of
1 ns on the wake run was tried at ff_hot on the committed deck in a scratch
run. It cut the wake run to 10,723 iterations but moved ``wake_ns`` from 52.3
to 77.3 ns, ``vbn_boost_mv`` from +2.71 to +1.65 mV and the drift from 0.038
to 0.143 LSB, which fails the bench, so it was not kept.

Every mismatch sample of the array changed with this bias, because the kit
draws mismatch in netlist order and the bias, which comes first, has 28 more
devices. The former bias padded with 28 unconnected devices gives the same INL
and DNL as the new one, sample by sample, so the former figures below come
from scratch runs of the same decks with that padded bias. The new figures
come from ``signoff sim signoff/dac.toml static --corner X``, ``sfdr --corner
tt`` and ``static_check --corner X --samples 0``. The order of a netlist alone
moves these counts by up to 5 %.

.. list-table::
   :header-rows: 1

   * - Iterations
     - This bias
     - Former bias
   * - static at tt, 20 runs
     - 12,588
     - 11,123
   * - static at ss_cold, 20 runs
     - 10,420
     - 10,891
   * - static at ff_hot, 20 runs
     - 9,924
     - 10,388
   * - sfdr fit at tt, samples 1 to 5
     - 3,141, 3,176, 3,259, 3,027 and 2,902
     - 2,940 and 2,701 for samples 1 and 2
   * - static_check whole-core sweep at tt, nominal
     - 9,977
     - 9,536
   * - static_check whole-core sweep at ss_cold and ff_hot, nominal
     - 10,295 and 5,933
     - not run

Every gmin stepping of the three whole-core sweeps completed, and none fell
back to source stepping. At tt the sweep prints six singular-matrix warnings at
code steps, as many as with the former bias.

The iref switch M20 is now 12 um by 0.13 um. A one-device run at ff_hot, with
1.26 V across the off device, gives 17.5 nA for a 6 um sg13_lv NMOS at 0.13 um,
51 nA at 0.2 um, 90 nA at 0.3 um and 116 nA at 0.5 um, and 46 nA for 12 um at
0.13 um. 12 um keeps the switch's drop at ss_cold at 100 mV, where 6 um at
0.13 um drops 214 mV and the former 6 um at 0.3 um 77 mV (bias-alone operating
points). A 6 um PMOS leaks 19 nA at 0.13 um and 2.4 nA at 0.3 um, so M21 keeps
0.3 um. The power bench at ff_hot gives ``power.pd_ua`` 4.23 uA (``signoff sim
signoff/dac.toml power --corner ff_hot``), of which 0.147 uA enters the iref
pin. A bias-alone operating point in power-down at ff_hot puts the bias at
0.24 uA, 0.092 uA from vdda and 0.147 uA from the iref pin, against 0.15 uA for
the former bias. The preset det lets the detector's eight and a third units
leak, and the shorter M20 saves 44 nA of it.

These attempts failed first. The first three ran on the wake bench's deck or on
operating points of the bias alone. The others ran in a scratch deck of the
bias with the array lumped into one source, cascode and switch per output, both
loads and 2 pF per output, which gives vbn at the end of the boost within
1 mV of the wake bench but reads the settling up to three times too short at
ff_hot.

- det's own pull-up alone, with the former boost logic. The reference run of
  the wake bench at ff_hot started from a second DC state, with kick at 0.54 V,
  the iref switch open and vbn at 422 mV instead of 475 mV, and the bench
  refused its 147 mV span. With kick partly low, M47 feeds vbn in a linear loop
  that the detector closes, and a pull-up on det does not remove that state.
- M48 switched with the iref switch instead of with kick. The bias-alone
  operating point found the same kind of state at ff_hot and ss_cold.
- The redesign found uncommitted in the worktree, with arm, seven copies of M13
  as the vcas load and run as a NOR of pd and boost. It has one DC state, and
  the wake bench with the 570 ns record gave 62 ns at tt, 157 ns at ss_cold and
  177 ns at ff_hot. Its boosted vcas was 0.77 V at ss_cold, 0.81 V at tt and
  0.87 V at ff_hot, the opposite order to the final vcas, which runs from
  0.790 V at ss_cold to 0.740 V at ff_hot, so vcas fell about 130 mV after the
  boost at ff_hot. Its run also pulsed high at the release before boost rose,
  and kick bounced back to 0.41 V at ff_hot.
- A replica unit source mirrored into vcas. The replica carries no current
  until vbn passes its threshold, so vcas stayed near 0 V for 30 ns and ended
  the boost 170 mV short.
- M61 switched by arm. arm takes 2 ns to discharge after the boost, and M60
  pulled vcas 95 mV low in that time.
- kick as a NAND of pdb and runb, so that M47 stops sharply with run. vbn ended
  the boost 7 to 13 mV high, because M47 ran at full strength through the
  logic delay. The NAND of det tapers M47 while det falls.
- M58 switched by run. run creeps up as det falls and tapered M58 while M60
  still loaded vcas, so vcas fell 45 mV at tt, to 26 mV below its final level.
  handover, run delayed by two inverters, switches M58 as sharply as runb
  switches M61.
- pg without M62 rose to 1.59 V at tt, because M10's gate couples vbn's rise
  into pg and M11 cannot pull pg down above vdda. An M62 of 1 um tied pg to
  vcas, about 130 mV above its final level at tt and 220 mV at ss_cold, and
  vcas dipped 88 mV after the boost at ss_cold. M62 of 0.3 um by 2 um holds pg inside
  the supply and leaves it near the level that M11 sets.
- M20 of 12 um in two fingers leaks 35 nA, but its narrow fingers drop 170 mV
  at ss_cold.

Fit refused the planted column swap
-----------------------------------

The first CI run with the model fault planted gave 42.7 to 43.0 dBc on ten of
its fifteen sfdr runs, but the fit refused the other five, because a switch
current was not within 1 % of its step 2.7 to 3.0 ns after the update edge.
With eight units in the 4-unit switch and four in an 8-unit switch, the swapped
cells settle more slowly, and the rising clk edge 2.5 ns after the update moved
their currents by another 1.2 %. The same edge moves the currents of the
correct cells by up to 0.6 %. The fit now counts a share within 2 % of its step
as settled, and every record of that run, faulted and correct, then fits.

The first CI run with the faster driver refused one faulted record again, at
ff_hot sample 5, for cell 30 onto outp. Its share sat within 0.5 % of the
step over the last 0.3 ns except one point 2.2 % low, where the trapezoidal
integration rang from point to point. The fit now judges that span by its
time-weighted mean, within 2 % of the step, and bounds each point at 5 %, so
that ringing is averaged while a current still moving or ringing widely
fails. Every record that met the former test meets this one, with the same
fitted instants.

Output pole measured on free outputs
------------------------------------

The fit deck first released both outputs onto their loads for the AC run that
gives each output's capacitance. On one ff_hot sample of the sfdr bench that
operating point failed gmin and source stepping, and the transient operating
point that ngspice then tried ran past the bench's 10-minute limit. The outputs
now stay held at mid-scale through 0 V sources, and the AC run drives each
output through its own holding source and divides the source current by the
output voltage. The same sample then fitted in 25 s, with capacitances within
1 % of those of the free outputs at tt.

Skew contributors measured one by one
-------------------------------------

The contributors to row ``cell_skew`` were measured at tt with scratch runs of
the fit deck's switching transient alone (every cell to outn and back, schematic
leaves with the extracted array), read with the fit's own step-equivalent
instant, and with the switching instants' spread of the sfdr bench.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Result at tt
     - Run
   * - en arrival over the 34 latches
     - Not measured. en is one lumped node with 70 fF of wire in the schematic
       core, so every latch sees it at the same instant. A 1 um trunk fed at
       its centre is estimated at under 2 ps.
     - none
   * - Gate crossing per slice, mismatch
     - Unary crossings spread 8.5 to 14.8 ps (16 to 23 ps on one edge), and
       the unary instants 5.5 to 9.2 ps, over 5 samples
     - switching run, seeds 1 to 5, before the changes below
   * - Binary gate load, dummies on vss
     - Gates of the 4-, 2- and 1-unit cells cross 22, 32 and 37 ps after the
       unary ones
     - switching run, no mismatch
   * - cn capacitance per unit, the fit's context
     - 7.0 fF for a unary cell, 10.9, 14.5 and 24.0 fF for the 4-, 2- and
       1-unit cells (AC current into each cn at 100 MHz, with the
       extracted cn-to-cn coupling taken off)
     - AC scratch run, tt
   * - cn capacitance per unit, coupling included
     - 21 to 35 fF for the unary cells, 75 fF for the 1-unit cell, of which
       51 fF is coupling to other cn nets in the drawn array
     - same run and ``signoff extract signoff/dac.toml dac_array``

The 1-unit cell's instant lags the unary mean by 118 ps without mismatch. Its
gate crossing accounts for 37 ps of it, and the rest comes after the crossing,
from its common node.

Output stage with larger pull-downs
-----------------------------------

The output stages' pull-downs M15 and M19 are now 1.2/0.26 um instead of
0.6/0.13 um, the same strength at four times the area, so their threshold
mismatch halves. The driver bench then gives the following figures (schematic,
extracted array).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Lowest switch-gate crossing
     - 1.133 V (94.4 %)
     - 1.090 V (95.6 %)
     - 1.188 V (94.3 %)
   * - clk pin edge to crossing
     - 0.500 ns
     - 0.667 ns
     - 0.394 ns
   * - Common-node dip
     - 0.018 V
     - 0.019 V
     - 0.016 V
   * - Lowest common node
     - 0.767 V
     - 0.635 V
     - 0.896 V

Buffers between the latch and the output stage were tried in scratch driver
runs at ss_cold and not kept. An inverter from the opposite latch node in
front of each stage lets the falling gate start before the rising gate, so the
gates crossed at 0.49 V. Two inverters from the same node sped up the latch's
regeneration from 192 to 117 ps, but their own delay held the rising gate back
and the delay stayed at 0.68 to 0.70 ns. Splitting each stage's pull-up and
pull-down onto different nodes made them fight, and the gates crossed at
0.43 V. A stronger latch pmos (1.5 um) gave 0.62 ns but a crossing of 0.996 V,
and latch devices of 0.26 um length slowed it to 0.71 ns. Most of the delay is
the clock buffer (247 ps to en at ss_cold) and the latch's slow node, so the
0.4 ns budget is still missed at tt and ss_cold.

The cn wire estimates now follow the weight, 1 fF a unit (8, 4, 2 and 1 fF),
for binary buses cut at their taps. The drawn array of this version did not
cut them, and every binary bus still spanned the whole array (see "Binary
cells beside their taps" below). With both changes the sfdr bench (``signoff
sim signoff/dac.toml sfdr --corner tt --samples 5``) gave a skew of 101.7 to
109.7 ps (118 to 127 ps before), a unary spread of 4.7 to 6.7 ps, and 65.6 to
68.0 dBc. The step bench settled in 1.42 ns at tt and 1.57 ns at ss_cold.

Attempts on the binary cells' lag
---------------------------------

1. Dummies with drain and source on their own cn, at the full missing width
   (16, 24 and 28 um a gate). The binary gates then crossed within 2.7 to
   4.0 ps of the unary ones, but the dummies' channel charge lands on a cn that
   carries one or two units, and the 1-unit cell lagged by 137 ps instead of
   118 ps. Not kept.
2. The same dummies, with every other cn padded by a gate capacitor on cn
   (25, 15 and 6 um by 1 um for the 8-, 4- and 2-unit cells). The switching run
   without mismatch gave 68.5 ps of skew, but the unary spread grew to 11.8 ps,
   the step settled in 2.34 ns at tt, and the fit refused every sfdr sample,
   because the padded common nodes show through the switches in the outputs'
   admittance (3.52 pF at 20 MHz against 3.13 pF at 1 GHz, not one pole). Not
   kept.
3. Dummies on a node of their own, tied to cn through 200 kOhm and held by a
   gate capacitor, with the unary cn padded by 80 fF. The binary gates crossed
   6 to 8 ps late and the unary spread fell to 1.1 ps, but the 1-unit cell
   still lagged by 96 ps without mismatch. Its cn couples 51 fF to other cn
   nets, but 41 fF of that is to the 2-unit cell's node and only about 10 fF
   to the unary ones. This ran only with an ideal resistor in scratch and was
   not kept.

This note first put the remaining cause in the 1-unit cell's common node.
The binary buses of that drawing were not cut, and most of the lag came from
the switch pairs' finger count ("Switch fingers set the binary lag"). Row
``cell_skew`` was then 101.7 to 109.7 ps at tt.

CI cost counted in iterations
-----------------------------

The same CI run took about 10 ms a Newton iteration of the whole macro on one
machine and about 20 ms on another, so the CI budget is now kept in iterations
(550,000 in all), which ``.ci/run`` prints for every bench beside its time. The
largest item was the agreement ramp, nine 350 ns transients of about 25,400
iterations each. The ramp is read at settled instants, so it now runs at
reltol 3e-3 with a charge tolerance of 1e-13. On tt sample 1 that took 17,506
iterations and moved the readings by 0.0008 LSB and the period means by
0.0015 LSB (chgtol alone took 18,672 and moved the readings by 0.0010 LSB).

The same charge tolerance does not suit the function and power decks. On the
function deck at tt it moved single readings by up to 0.09 LSB (worst error
0.099 LSB against 0.014 LSB), because the large code steps leave slow tails
that the charge tolerance lets drift, and on the power deck it moved the idle
current by 0.065 uA. Both decks therefore run at reltol 3e-3 alone, which took
15,794 instead of 17,117 iterations on function (worst error 0.0165 against
0.0143 LSB) and 15,394 instead of 16,277 on power (active power within
0.0002 mW, idle current 0.191 against 0.200 uA). The step deck times edges and
keeps reltol 2e-3.

Odd and even cells apart
------------------------

The fit's switching run moves all 34 cells on one edge, which cancels the
coupling between neighbouring common nodes. A second run now switches the odd
cells and the even cells on separate edges. On the first tt sample of the sfdr
bench the largest difference of any cell's instant between the two runs was
90.1 ps at the 2-unit cell before the output-stage change and 77.5 ps after it
(``signoff sim signoff/dac.toml sfdr --corner tt --samples 5``). A common node
whose neighbours do not move loses the help of their coupled swing, so the
binary cells, whose own capacitance per unit of current is smallest against
their coupling, move furthest. The figure is printed as ``sfdr.oddeven_ps``
and gates nothing, and the model keeps the instants of the run with all cells
together. The run costs about 3,200 iterations, so it is made on the first
sample of each corner alone.

Clock to crossing cut to 0.41 ns
--------------------------------

The clock buffer and the latch were resized against the driver bench. The
buffer keeps its three stages, so en is still the inverse of clk and pd still
holds en low and clkd high. Each stage is now skewed towards the edge that
opens the latches (clkb rising, clki falling, en rising), and the last stage
is 80 um of pmos instead of 16 um. In the latch, the clocked feet M6 and M8
went from 1.5 to 3 um, the data devices M5 and M7 from 1.5 to 4 um, the
latch pmos M9 and M11 from 0.6 to 1 um, and the static pd headers M13 and M17
from 6 to 18 um. A wider header strengthens the switch gate's pull-up without
loading the latch node, so the crossing rises and the delay falls together.
That margin then paid for the faster latch pmos.

The larger feet doubled the gate load on en, so the bench's lumped 230 fF,
which stood for the other 33 latches and the wire, no longer fitted. The
driver bench now carries the 33 latches themselves, held as at code 40, and
70 fF of wire. With the old sizes the two loads agree within 5 ps
(0.662 ns against 0.667 ns at ss_cold in a scratch run).

The table gives ``signoff sim signoff/dac.toml driver --corner X`` on the new
sizes (schematic, extracted array).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - clk pin edge to crossing
     - 0.315 ns
     - 0.414 ns
     - 0.250 ns
   * - Lowest switch-gate crossing
     - 1.150 V (95.8 %)
     - 1.105 V (96.9 %)
     - 1.205 V (95.6 %)
   * - Common-node dip
     - 0.013 V
     - 0.015 V
     - 0.011 V
   * - Lowest common node
     - 0.772 V
     - 0.640 V
     - 0.900 V
   * - Total iterations
     - 3924
     - 3867
     - 3850

The 0.4 ns budget is still missed at ss_cold by 14 ps. In a scratch copy of
the bench with one more measurement, en rises 136 ps after clk falls at
ss_cold (247 ps before), and the rest is the latch and the switch gate's rise
to the crossing. en falls 326 ps after clk rises at ss_cold, well before the
decoder's data can change.

Scratch runs at ss_cold on the same deck, not kept:

.. list-table::
   :header-rows: 1

   * - Change from the kept latch
     - Delay
     - Crossing
     - Cause
   * - Buffer skewed harder (weak sides 0.6, 2 and 6 um), latch pmos 0.8 um,
       data devices 3 um
     - 0.415 ns
     - 98.0 %
     - en fell 736 ps after clk rose, past the data change at 500 ps
   * - Clocked feet of 4 um
     - 0.422 ns
     - 97.0 %
     - the larger en load ate the latch's gain
   * - Latch nmos M10 and M12 of 1.5 um
     - 0.437 ns
     - 97.5 %
     - more load on the latch nodes
   * - Output pmos M14 and M18 of 8 um, headers of 24 um
     - 0.438 ns
     - 99.4 %
     - more load on the latch nodes, the crossing rose instead
   * - The same with latch pmos of 1.5 um
     - 0.431 ns
     - 98.1 %
     - the gate's own rise sets the crossing time

Every row ran with a 60 um last buffer stage, on which the kept latch gives
0.425 ns, so compare them with that figure.

The planted fault that swaps the output-stage widths still fails row
``common_node_dip`` on the new sizes. Scratch copies of the driver bench with
the fault in all 34 latches gave a dip of 0.074 V at tt and 0.084 V at ss_cold.

Headers of 12 um instead of 18 um gave 0.420 ns and 95.7 % at ss_cold in the
same scratch deck. They would leak less in power-down, but that was not run.
With half of the other latches toggling with the slice, each fed by its own
data buffer, the delay at ss_cold moved by 2 ps or less on both the old and
the new sizes (scratch runs).

The wider devices cost power-down leakage and some clock power. The table
gives one run of each bench on the new sizes (schematic, extracted array).

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Before
     - Total iterations
   * - ``signoff sim signoff/dac.toml power --corner ff_hot``
     - pd_current 3.83 uA
     - 2.14 uA
     - 16459
   * - ``signoff sim signoff/dac.toml power --corner tt``
     - active_power 3.02 mW
     - 2.88 mW
     - 16691
   * - ``signoff sim signoff/dac.toml pdsplit --corner ff_hot``
     - pd_current_split 3.81 uA
     - 2.15 uA
     - 11896
   * - ``signoff sim signoff/dac.toml step --corner ss_cold``
     - settle 1.05 ns
     - 1.57 ns
     - 5266

Of the 890 um of pmos that the change adds, off in power-down, the headers M13
and M17 of the 34 latches hold 816 um, so they are the likely cause of the
added leakage. Their share was not measured.

Binary cells beside their taps
------------------------------

The notes above took the binary buses as cut, but in the drawn array every
binary bus spanned the whole array, and c32 and c33 sat at the centre, about
50 um of track above their buses. The array script now moves c33 and c32 to
the first three positions of the bottom row, beside their ports, gives the
three unary units from there the centre positions, and ends each binary bus
0.1 um past its last track. The 4-unit cell keeps its quad.

.. list-table:: The move, extracted array
   :header-rows: 1

   * - Figure
     - Centre, full buses
     - Beside the taps, cut buses
   * - cn wiring of c31, c32 and c33, fF a unit
     - 27.2, 50.0, 56.7
     - 20.1, 10.3, 9.5
   * - cn wiring of the unary cells, fF a unit
     - 15.6 to 29.6
     - 15.6 to 29.6
   * - INL from a 1 % gradient along x, along y and quadratic
     - 0.0007, 0.0007, 0.016 LSB
     - 0.026, 0.030, 0.015 LSB
   * - Row ``array_inl``, worst at ss_cold
     - 0.237 LSB
     - 0.247 LSB

The wiring comes from ``signoff extract signoff/dac.toml dac_array`` and
``python3 -m tekwake.array --extracted build/extracted/dac_array.spice``
(``doc/layout.rst`` gives every cell), the gradient figures from
``python3 scripts/placement.py`` and the row from ``signoff run
signoff/array.toml -j 2``, which also gave DRC clean and LVS matched. The
three unary cells that lost a corner unit to the centre carry the gradient
error.

The move alone hardly changed the skew. In scratch runs of the fit deck's
switching transient at tt without mismatch (schematic leaves with the
extracted array), the 1-unit cell lagged the unary mean by 103.5 ps before and
by 99.2 ps after.

Switch fingers set the binary lag
---------------------------------

With the 1-unit switch pair hung on the gates of the c0 slice in a scratch
copy of the core, so that both see one gate waveform, the 1-unit cell still
switched 110 ps after c0 (tt, no mismatch). The lag lies in the switch pair.
Isolated pairs with ideal gate ramps and an ideal tail of 7.84 uA a unit give
an instant that follows the finger count alone, whatever the width or the
number of units.

.. list-table:: Isolated switch pair, 4 um a unit, L 0.4 um, tt
   :header-rows: 1

   * - Fingers
     - Instant after the gate ramp
   * - 1 (4, 8 or 32 um)
     - 363 ps
   * - 2
     - 302 ps
   * - 4
     - 272 ps
   * - 8
     - 257 ps

The kit's model sets the outer fringe capacitance ``cfrw`` to 2e-16/ng
(``sg13g2_moslv_parm.lib``), so a device of many fingers carries the fringe
of one. An AC run at tt with the gate at 0 V gives 2.12 fF a unit of gate to
drain capacitance for the 1-finger 4 um switch and 1.42 fF for the 8-finger
unary one. The extra 0.7 fF at 1.2 V of swing is 0.83 fC on the output, 106 ps
of a 7.84 uA unit.

Every binary switch device now has 8 fingers. The 1-unit cell's fingers are
then 0.5 um wide, which in the model raises their threshold, puts cn 12 to
23 mV below a unary cn at tt and makes the binary cells switch 1.0 to 7.5 ps
late. The switch widths are therefore 15.72, 7.8 and 3.76 um, 1.75, 2.5 and
6 % under 4 um a unit, at about 2.2 ps of instant for each % of width. The
1-unit cell's cn then settles at 0.623 V at ss_cold against 0.656 V for a
unary cell, which leaves it about 20 mV over the 0.57 V that source and
cascode need at the bottom of its dip.

Binary gate loads that follow a real switch pair
------------------------------------------------

Each binary pair carries a replica of the missing part of a unary pair. M3 and
M4 have the missing width (16, 24 and 28 um) in 4 um fingers, gates on gp and
gn, drains on vdda and sources on a shared node dn. M5, 1.1 um long on vbn
with the W/L of the missing units, sinks dn. dn sits near the cn level, so the
dummies form their channel only near the top of the swing, and their channel
charge cancels through dn as a real pair's does through cn. xschem takes a
subcircuit's pin order from the symbol and exits with code 10 when the
schematic has pins that the symbol lacks, so the three switch symbols got
vdda and vbn pins. The planted fault ``unary_column_swapped`` now carries the
binary slices' vbn port. Applied by hand to a copy and run with ``signoff sim
signoff/dac.toml sfdr -j 2``, it still fails row ``sfdr`` with 42.96 to
43.14 dBc over the 15 samples.

.. list-table:: Binary cells against the unary mean, no mismatch, scratch
   runs of the switching transient
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gate crossing, 4-, 2- and 1-unit cells
     - +0.3, -0.4, -0.9 ps
     - +0.5, -0.3, -0.9 ps
     - +0.2, -0.4, -0.9 ps
   * - Instant, 4-, 2- and 1-unit cells
     - 0.0, +0.3, -1.1 ps
     - +1.6, +1.7, +2.3 ps
     - -0.9, -0.8, -3.3 ps
   * - Skew of the 34 cells
     - 1.9 ps
     - 2.8 ps
     - 3.9 ps

Attempts not kept, scratch runs of the switching transient at tt without
mismatch unless noted:

1. Dummies with drain and source on dn, tied to cn through a 200 kOhm rhigh
   resistor. The gates crossed within 7 ps, but the instants lagged by
   16 to 62 ps, because a few tens of mV between dn and cn drive a fraction
   of a uA through the resistor over the fit's 3.3 ns window.
2. dn held by a source follower from vdda over one unit-sized source. The
   gates crossed within 1.6 ps, but the instants lagged by 12.5 to 25.4 ps.
   The follower holds dn only upwards, so the rising gate lifts dn and with it
   the gate that stays high, 45 mV above a unary gate.
3. One unit-sized source (2.36 by 4.4 um) on dn. dn sat about 0.1 V above cn
   at tt, and ``signoff sim signoff/dac.toml sfdr --corner ss_cold --samples
   5`` gave 5.7 to 11.6 ps, which misses the row.
4. Unit-sized sinks of the full missing current (9.44, 14.16 and 16.52 um by
   4.4 um) met the row at every corner, but added 6.5 % to vbn's gate load,
   and ``signoff sim signoff/dac.toml wake --corner ff_hot`` gave 377 ns
   against 347 ns.

Cell skew met
-------------

``signoff sim signoff/dac.toml sfdr --corner X --samples 5 -j 2`` (model fitted
to the schematic leaves with the extracted array) gives the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Row ``cell_skew``, 5 samples, at most 10 ps
     - 3.60 to 6.13 ps
     - 5.06 to 9.11 ps
     - 3.30 to 8.52 ps
   * - Unary spread, 5 samples
     - 3.60 to 4.63 ps
     - 4.27 to 5.70 ps
     - 3.24 to 4.48 ps
   * - Row ``sfdr``, 5 samples
     - 61.6 to 63.8 dBc
     - 59.0 to 60.4 dBc
     - 62.8 to 65.3 dBc
   * - Odd and even apart, sample 1
     - 41.5 ps at c27
     - 55.8 ps at c27
     - 35.8 ps at c27
   * - Newton iterations, fits and odd and even run
     - 18,220
     - 16,092
     - 17,058

The worst samples are set by the 1-unit cell, whose instant follows its own
current, because its switch's gate to drain charge is fixed. At ss_cold sample
2 its unit is 1.4 % low and its instant 7.0 ps after the unary mean, and at
ff_hot sample 5 it is 1.4 % high and 6.4 ps early. A line through the five
samples of each corner gives 2.1 to 2.5 ps for each % of current. The margin
is 0.9 ps at ss_cold and 1.5 ps at ff_hot.

Cost of the dummy sinks
-----------------------

The sinks draw real current from vdda. A scratch operating point at tt
(``dac_bias`` schematic, each switch cell with gp high and its dummy drains on
an ammeter) gives 47.6, 40.0 and 25.5 uA for the 1-, 2- and 4-unit cells,
113.1 uA in all, or 14.8 units of the 7.64 uA unit there, with dn at 0.795 to
0.798 V. The cost and the benches that the sinks could move are in the table.
"Without" is a scratch copy with the gates of the three sinks on vss.

.. list-table::
   :header-rows: 1

   * - Figure, command
     - Without the sinks
     - With the sinks
   * - Row ``active_power``, ``signoff sim signoff/dac.toml power --corner tt``
     - 3.009 mW
     - 3.145 mW
   * - Row ``pd_current``, same run
     - 0.264 uA
     - 0.270 uA
   * - Row ``wake_fast``, ``signoff sim signoff/dac.toml wake --corner ff_hot``
     - 347.3 ns
     - 347.3 ns

The vdda current rises by 113.4 uA, the sinks' whole current, and the active
power by 0.136 mW (4.5 %), within the 6 mW row. The sinks' gates do not move
the wake, which misses its 300 ns stretch row with or without them.

Sinks of half the width (2.065, 1.77 and 1.18 um, scratch copy) draw 53.0 uA
with dn at 0.827 V, but ``signoff sim signoff/dac.toml sfdr --corner ss_cold
--samples 5 -j 2`` then gives 5.70 to 10.19 ps, which misses the row by
0.19 ps (5.06 to 9.11 ps with the full sinks). The full sinks are kept.

The whole-core sweep of ``signoff sim signoff/dac.toml static_check --corner
tt`` converges at every code, with dynamic gmin stepping completing as before,
and takes 23,277 Newton iterations against 23,487 with the previous drawing
and switch cells. Row ``static_methods`` is met with 0.0079 LSB at sample 1
(0.00002 LSB before). That difference lies at code 192 alone, 6 uV of the
differential output, and every other code agrees within 0.00002 LSB.

Driver leakage in power-down and the latch ratio
------------------------------------------------

In power-down one 18 um header of each latch driver sat in series with an
output pmos that was on, so it was the only off device in its path and leaked
61 nA at ff_hot, and the latch pmos were as wide as the latch nmos (1 um each).
The driver now takes both latch nodes high in power-down. A footer M21 of
0.5 um under the latch nmos opens the latch pair, and the pull-ups M22 and M23
take q and qb high, so both output pmos are off and each static header M13 or
M17 sits in series with one of them. An inverter M24 and M25 makes pdb for the
footer and the pull-ups. The headers are 20 um at 0.26 um, which leak a third
as much per unit of drive as 18 um at 0.13 um, and the first stage's header M1
is 4 um at 0.4 um. The latch pmos M9 and M11 are 1 um at 0.15 um and the latch
nmos M10 and M12 are 1.2 um at 0.13 um, so Wp/Wn is 0.83 and the pmos has 0.72
of the nmos's W/L. In the clock buffer the last stage's pmos is 90 um at
0.15 um, which drives like 80 um at 0.13 um and leaks 151 nA instead of 259 nA
alone off at ff_hot, and M6 grew from 10 to 12 um to drive its larger gate.

The table gives ``signoff sim signoff/dac.toml driver --corner X`` on the new
sizes (schematic leaves, extracted array).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - clk pin edge to crossing
     - 0.337 ns
     - 0.430 ns
     - 0.274 ns
   * - Lowest switch-gate crossing
     - 1.150 V (95.9 %)
     - 1.106 V (97.0 %)
     - 1.201 V (95.3 %)
   * - Common-node dip
     - 0.015 V
     - 0.016 V
     - 0.013 V
   * - Lowest common node
     - 0.770 V
     - 0.639 V
     - 0.899 V
   * - Total iterations
     - 4037
     - 3856
     - 3927

The delay at ss_cold rose by 16 ps from 0.414 ns. The clock buffer's longer
last stage takes 4 to 5 ps of it, and en now rises 110 ps after clk falls at
tt instead of 106 ps. The rest is the switch gate's slower rise behind the
0.26 um headers and the weaker latch pmos. In a scratch copy of the bench at
ss_cold, on the slower edge, the switch gates cross 157 ps after the latch
nodes, against 138 ps with the former latch and the new clock buffer, while the
latch nodes cross 9 ps sooner after en.

The planted fault that swaps the output-stage widths still fails row
``common_node_dip``. The driver bench in a copy of the project with the patch
applied gave a dip of 0.072 V at tt and 0.081 V at ss_cold, and 0.063 V at
ff_hot, where it passes (3957, 3880 and 3931 iterations).

The power benches now run on a copy of the core with a 0 V ammeter in the vdda
branch of each block and in the iref pin, which ``python3 -m tekwake.ngspice
power`` writes at build time. They print each block's share of the power-down
current as figures that gate nothing, and they stop with an error if the
shares and the pins' current differ by more than 0.01 uA. The table gives
``signoff sim signoff/dac.toml power --corner ff_hot`` and the same with
``pdsplit`` (schematic leaves, extracted array).

.. list-table::
   :header-rows: 1

   * - Share at ff_hot
     - ``power``
     - ``pdsplit``
   * - 34 latch drivers
     - 0.787 uA
     - 0.782 uA
   * - Clock buffer
     - 0.249 uA
     - 0.227 uA
   * - Array, through the loads
     - 1.194 uA
     - 1.194 uA
   * - Bias and detector
     - 0.058 uA
     - 0.058 uA
   * - iref pin
     - 0.093 uA
     - 0.093 uA
   * - Power-down current
     - 2.381 uA (4.14 uA before)
     - 2.354 uA (4.13 uA before)
   * - Total iterations
     - 16675
     - 12094

The power bench at tt gives 3.039 mW of active power, 0.265 uA in power-down
and 16726 iterations. With the same command, the wake bench at tt still wakes
in 197 ns (2889 and 27364 iterations), and the step bench at ss_cold settles in
1.35 ns (5596 iterations).

A scratch deck of one latch at ff_hot (schematic, d at 1.26 V or 0 V, en low)
splits a driver's leakage 5 us after pd rises as follows. It leaks 21.5 nA
with d high 0.5 us after pd, because the headers' inner nodes take about a
microsecond to recharge through the headers' own leakage.

.. list-table::
   :header-rows: 1

   * - Path
     - d high
     - d low
   * - Two headers, each over an off output pmos
     - 12.3 nA
     - 12.3 nA
   * - Pull-up on q, into M7 and M8, the footer and the gate of M19
     - 2.9 nA
     - 2.9 nA
   * - Pull-up on qb, into M5 and M6, the footer and the gate of M15
     - 6.8 nA
     - 2.9 nA
   * - First-stage header M1
     - 1.1 nA
     - 1.3 nA
   * - pdb inverter M24
     - 0.15 nA
     - 0.15 nA
   * - Driver
     - 23.2 nA
     - 19.4 nA

The driver is still above the 20 nA of the power budget at code 255. With d
high, M5 is on and the clocked foot M6 is the only off device between qb and
vss, 5.3 nA of the 23.2 nA. It is the one path that keeps a single off device.
Each gate of the two on pull-downs M15 and M19 takes 1.1 nA of gate current.

Scratch copies of the driver deck (schematic) that were not kept are listed
below. The first five start from a first cut with latch pmos of 1.2 um at
0.16 um, latch nmos of 1.4 um, a 1 um footer and M1 at 0.26 um, which gave
0.429 ns at ss_cold, 95.1 % at ff_hot and 24.7 nA with d high. The last starts
from the kept sizes.

.. list-table::
   :header-rows: 1

   * - Change
     - Delay, ss_cold
     - Crossing, ff_hot
     - Driver, d high
     - Cause
   * - One 20 um header shared by both output stages
     - 0.403 ns
     - 91.0 %
     - 19.5 nA
     - until its latch node rises, the falling gate is joined to the rising
       one through both output pmos
   * - The same with 80 fF on the shared node
     - 0.406 ns
     - 91.3 %
     - not run
     - the same
   * - Output pmos M14 and M18 at 0.15 um
     - 0.443 ns
     - 94.2 %
     - 22.0 nA
     - a weaker pull-up on 60 fF
   * - Headers of 16 um
     - 0.433 ns
     - 94.1 %
     - 23.0 nA
     - the same
   * - Latch pmos of 1 um at 0.13 um
     - 0.421 ns
     - 93.5 %
     - 24.7 nA
     - the latch nodes rise sooner, so the gates cross lower
   * - Clocked foot M6 of 2.4 um
     - 0.436 ns
     - 95.3 %
     - 22.0 nA
     - the qb side opens slower

Leakage was chosen from one-device runs at ff_hot (85 C, 1.26 V across the
device, gate at its source). An sg13_lv pmos of 1 um leaks 4.07 nA at 0.13 um,
2.17 nA at 0.15 um, 0.65 nA at 0.26 um and 0.33 nA at 0.5 um. An sg13_lv nmos
of 1 um leaks 1.82 nA at 0.13 um and 8.17 nA at 0.26 um, and one of 6 um leaks
17.5 nA at 0.13 um, 90.5 nA at 0.3 um and 116 nA at 0.5 um, so no nmos here is
made longer for leakage.

Header length against cell skew
-------------------------------

The figures of the note above are for headers of 20 um at 0.26 um and a
0.5 um footer. With the new bias, that driver missed row ``cell_skew`` at
ss_cold, 10.42 ps on sample 4 of ``signoff sim signoff/dac.toml sfdr --corner
ss_cold`` (model fitted to the schematic leaves with the extracted array),
because the long headers slow the switch gates' rise, so the same mismatch
spreads the instants further. On the former bias's draws, a 2 um footer alone
took sample 2 from 10.96 to 10.43 ps, and the former 0.4 um first-stage
header gave 10.98 ps. The same ss_cold run with the new bias gave:

.. list-table::
   :header-rows: 1

   * - Headers, footer
     - Skew, 5 samples
     - Power-down current at ff_hot
   * - 20 um at 0.26 um, 0.5 um
     - 6.75 to 10.42 ps
     - 2.38 uA, the former bias
   * - 19 um at 0.18 um, 2 um
     - 6.02 to 9.86 ps
     - 2.76 uA, 1.08 uA of it in the drivers
   * - 18 um at 0.13 um, 2 um
     - 5.50 to 9.53 ps
     - 2.88 uA, the former bias, 1.28 uA in the drivers

The driver keeps 0.18 um headers and the 2 um footer, about 32 nA a driver at
ff_hot, so power-down stays above the 2.5 uA aim. The same driver gave 3.82 to
5.74 ps at tt and 3.49 to 5.53 ps at ff_hot.

CI budget at 500,000 iterations
-------------------------------

The clean-clone CI run before this change took 616,469 iterations against a
budget of 500,000, of which 15,000 are kept for the drawn core's step. The
changes below were each tried on a deck that ``signoff sim`` had assembled
(schematic leaves with the extracted array, no mismatch), run by hand with
ngspice in a scratch folder, and compared reading by reading.

The planted column swap ran the sfdr bench's 15 fits and tones at every
corner, 52,549 iterations, to fail a row it misses by a few dB. It now fails
``sfdr_nominal``, a project row of the model's own at tt without mismatch
(SFDR 50 dBc or more), which costs one fit and one tone. The clean design gives
63.29 dBc there in 2,555 iterations, the swapped copy 43.07 dBc in 2,509.

.. list-table:: Step limit of 1 ns on the whole-macro decks
   :header-rows: 1

   * - Deck and corner
     - Iterations before
     - Iterations after
     - Figure before and after
   * - function, tt
     - 17,037
     - 15,306
     - worst error 0.0168 and 0.0215 LSB
   * - function, ss_cold
     - 17,607
     - 16,150
     - worst error 0.0196 and 0.0145 LSB
   * - function, ff_hot
     - 16,235
     - 14,785
     - worst error 0.0157 and 0.0145 LSB
   * - agree ramp, tt
     - 18,594
     - 16,679
     - period means within 0.0002 LSB
   * - agree ramp, ss_cold
     - 19,368
     - 17,686
     - period means within 0.0002 LSB
   * - agree ramp, ff_hot
     - 19,046
     - 17,052
     - period means within 0.0002 LSB

The function deck also runs at a voltage tolerance of 10 uV and a current
tolerance of 0.1 nA. Its single readings moved by up to 0.0144 LSB (ss_cold),
but its gating figure, the worst error, moved by 0.0051 LSB at most. The
agreement ramp's readings moved by up to 0.0076 LSB.

Attempts not kept:

1. The step deck with the same 1 ns limit took 5,112 instead of 5,421
   iterations at tt, but the settling time moved from 1.197 to 1.225 ns, more
   than 10 ps, so the step deck keeps its own settings.
2. ``trtol=20``, ``itl4`` of 5 or 20 and a limit of 2.5 ns saved nothing
   more on the function deck.
3. A smooth (tanh) clock without breakpoints gave fewer time points but more
   iterations (13,054 against 11,687 on a deck at a constant code). The
   clock edges alone take about 74 % of a transient's iterations, with 55 to
   60 time points within 0.5 ns of each edge.
4. The whole-core sweep of static_check needs dynamic gmin stepping at 36 of
   its 37 code steps, and each stepping restarts from zero (10,991 iterations
   for tt sample 1). ``itl2=10`` with ``gminfactor=100`` took 7,579 with equal
   results, but small changes of either (``itl2=20``, ``gminfactor`` of 30 or
   1000, ``itl2=5``) gave 11,075 to 14,519 or fell back to source stepping,
   so it is too fragile to keep. ``gminsteps=4`` took 25,705 with failed
   points, and a ``gshunt`` of 1e-10 moved the results by 0.03 LSB.

Later changes, each tried on decks that ``signoff sim`` had assembled, run by
hand:

* The DC, fit and odd and even decks step gmin by a factor of 3 instead of 10.
  On the whole-core sweep of static_check (former bias) tt sample 1 took 7,269
  iterations instead of 11,581, tt sample 2 7,349 instead of 12,076, ss_cold
  7,647 and 7,409 instead of 6,559 and 16,670, and ff_hot 4,121 and 4,280
  instead of 4,429 and 4,222, with outputs within 2e-7 LSB. A cell deck took
  439 instead of 603 and a fit deck 2,699 instead of 3,257, with records equal
  to 1e-9. A factor of 5 took 13,923 on tt sample 1. With the new bias a
  factor of 4 took 8,507 and 21,576 on the ss_cold samples against 11,814 and
  11,663 at 3, so the factor stays at 3. The whole-core sweep fails Newton at
  almost every code step only when the code lines come from behavioural
  sources, and a sweep of an independent line source converged without gmin
  stepping, but no decode without behavioural sources was built.
* The agreement ramp at reltol 4e-3 and 5e-3 took 16,339 and 16,042
  iterations instead of 17,663 on tt sample 1, but moved single readings by
  0.024 LSB, so it keeps 3e-3.
* ``tekwake/cputime.py`` counted only the last iteration count of a log, so
  it missed the wake bench's reference run, which ``reset`` counts apart. It
  now adds the last count of every circuit that a run loads.

The clean-clone CI run of this version made 504,236 iterations, 19,236 over
the 485,000 that the present benches may take (README, CI time).
