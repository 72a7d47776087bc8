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
and 1.14 V. Every row holds there, but the cascode keeps only 95 mV above its
V_dsat in the settled state and about 63 mV at the bottom of the common-node
dip, against 0.10 V in the headroom budget. The cause is the vcas diode in
``dac_bias``. It runs at a high overdrive, so its V_GS rises by 75 mV from
-40 to 85 C, and the source device takes that rise as extra V_DS while the
cascode loses it. The static and step figures there are normal, so the first
cut keeps this bias. A vcas taken from a replica of the unit stack, which
tracks the source's V_dsat, would share the margin between the two devices,
and about 20 mV more common node (a wider switch pair) would keep 0.10 V for
each device at the bottom of the dip.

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

The rest comes from the drawn array. In its extracted netlist the common node of
the 2- and 1-unit cells carries 50 and 57 fF per unit of current, against about
25 fF for a unary cell, much of it coupling between neighbouring cn nets. The
row ``cell_skew`` therefore stays open. Closing it needs cn routing for the
binary cells with the unary capacitance per unit, or faster drivers for them.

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
decides. The next note describes the boost that was kept.

Boost ended on the reference current
------------------------------------

The bias now ends its boost on iref itself and brings vcas up during the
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

Cost of the wake bench
----------------------

The wake bench took about 51,000 Newton iterations for its wake run at tt and
155,000 for its three corners. ngspice's ``reset``, which the bench needs to
rerun the circuit powered down, also drops the options given before it, so the
wake run integrated by Gear at reltol 1e-3 and not by trapezoids at 2e-3 as
the comment said. A small test deck confirmed that an option given before
``reset`` has no effect after it. The bench now gives its options again after
``reset``, adds ``chgtol=1e-13``, ends the record 420 ns after release instead
of 570 ns, and prints the iterations of its reference run as well, which
``reset`` had left out of the count.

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
