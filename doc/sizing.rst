Unit sizing
===========

Every one of the 255 units in the array is a cascoded sg13_lv NMOS current
source of I_u = 2 mA / 255 = 7.843 uA. The source device sets the current and
its matching, and the cascode holds the source's drain still while the switch
above it steers the current. The unit is the leaf cell ``dac_unit``.

.. list-table:: dac_unit ports
   :header-rows: 1

   * - Port
     - Function
   * - d
     - Cascode drain, tied to the cell's common node under the switch pair
   * - vbn
     - Source gate, from ``dac_bias``
   * - vcas
     - Cascode gate, from ``dac_bias``
   * - vss
     - Source and body

.. list-table:: dac_unit devices
   :header-rows: 1

   * - Device
     - W / L
     - Set by
   * - M1 (source)
     - 2.36 um / 4.40 um
     - Area for 1.0 % current sigma at 250 mV overdrive, W/L from the kit's K' at ss_cold
   * - M2 (cascode)
     - 2.75 um / 0.50 um
     - 75 mV overdrive at ss_cold, so that its V_dsat at slow process and 85 C leaves room for both margins

Both devices leave ``as`` and ``ad`` at zero, so the kit's MOS subcircuit
computes the junction areas from the width.

Running the sizing
------------------

Type ``make size``. The target netlists ``cells/dac_unit.sch`` and runs
``scripts/size.py``, which runs ngspice on two processes, one thread each,
with fixed seeds. A run takes about 15 s. The decks, logs and data files go to
``build/size/`` and the printed summary is also written to
``build/size/size.txt``.

The script exits with an error when any of these holds:

* a deck fails, a data file is missing, short or unreadable, or a printed value is missing;
* the mismatch of a fit geometry lies more than 25 % off the fitted 1/sqrt(WL) line;
* the sizes in ``build/cells/dac_unit.spice`` differ from the solution;
* a drain junction of the unit is zero;
* the sampled sigma(I_u)/I_u exceeds 1.0 %;
* the source's or the cascode's V_DS - V_dsat is below 0.10 V, or the cascode keeps less than 0.07 V above that for the common-node dip;
* the unit's output resistance is below 10 Mohm.

If you change the unit, change the schematic to the sizes that ``make size``
prints, because the check runs on the netlisted cell.

Mismatch constants
------------------

The kit's mismatch library gives sg13_lv NMOS a threshold spread of 3.9 mV um
and a current-factor spread of 0.5 % um, both per device (sigma = A / sqrt(WL)
for one transistor), plus absolute spreads of 4 nm in width and 2 nm in
length. The script reads these values from the library and then fits its own
constants from mismatch runs of the unit topology.

Each fit deck uses ``mos_tt_mismatch`` at 27 C with one seed, and holds eight
copies of the unit at each of five source geometries (1/1, 2/2, 4/4, 1.5/6 and
6/1.5 um). Every copy draws its own mismatch. A DC sweep of vbn gives each
copy's I(V_GS). Twenty-four seeds give 192 samples per geometry. For each
sample the gate voltage is found at five fixed current densities, from 0.1 to
25.6 uA per square. At a fixed current the gate-voltage shift is

.. math::

   \Delta V_{GS} = \Delta V_T - \frac{\Delta\beta}{\beta}\,\frac{I}{g_m}

so a straight line in I/g_m through each sample's shifts separates the
threshold and current-factor parts. Their spreads per geometry, with the kit's
width and length terms taken out of the current factor, give A_VT and A_beta
on a 1/sqrt(WL) line. The summary also lists the plain sigma(V_GS) at fixed
current and sigma(I)/I at fixed gate voltage for each geometry.

Matching and headroom relations
-------------------------------

The relations follow "Design of a 10-bit Segmented Current-Steering CMOS D/A
Converter for High Speed Communication System", section 3.1, equations 1 to
3. Equation 1 there carries a factor 1/(2WL) because its constants describe
the difference of a pair. The kit's constants describe one device, so the
factor becomes 1/(WL), and the kit's width and length spreads are added:

.. math::

   \left(\frac{\sigma_I}{I}\right)^2 = \frac{1}{WL}\left(A_\beta^2 + \frac{4A_{VT}^2}{V_{od}^2}\right)
   + \left(\frac{\sigma_W}{W}\right)^2 + \left(\frac{\sigma_L}{L}\right)^2

With I = (K'/2)(W/L) V_od^2 and the width and length spreads left out, this
gives equations 2 and 3:

.. math::

   W^2 = \frac{2I}{K'(\sigma_I/I)^2}\left(\frac{A_\beta^2}{V_{od}^2} + \frac{4A_{VT}^2}{V_{od}^4}\right)
   \qquad
   L^2 = \frac{K'}{2I(\sigma_I/I)^2}\left(A_\beta^2 V_{od}^2 + 4A_{VT}^2\right)

Note that the text of equation 2 shows V_od^2 under both terms, and the
threshold term needs V_od^4. The script solves the full relation, spreads
included, for the target of 1.0 %.

Equation 3 of the paper bounds the sum of the three overdrives by the output
swing. Here the switch gates swing to vdda, so the common node sits at vdda
minus the switch V_GS, and that node bounds the source and the cascode. At
ss_cold (1.14 V, -40 C, rppd worst case) the chain is:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Lowest output, 1.14 V - 2 mA x 55 ohm
     - 1.030 V
   * - Lowest common node, 1.14 V - 0.50 V switch V_GS
     - 0.640 V
   * - Kept for the common-node dip of a toggling cell
     - 0.070 V
   * - V_DS margin above V_dsat, source and cascode
     - 0.100 V each
   * - Source plus cascode overdrive (limit 0.44 V)
     - 0.370 V
   * - Cascode share of that
     - 0.120 V
   * - Source overdrive
     - 0.250 V
   * - Cascode overdrive, as sized
     - 0.075 V

The square law only starts the search. The script takes K' from an
operating point of the trial unit at ss_cold (``mos_ss``, -40 C), with vbn set
for I_u and vcas set for a source V_DS of V_dsat + 0.10 V, solves again, and
stops when both overdrives (V_GS - V_T from the model) are within 3 mV of
their targets. L is rounded up to 0.05 um and W to 0.01 um. The cascode length
is fixed at 0.5 um and its width is solved for 75 mV, below its 120 mV share
of the stack. At ss_cold the share would do, but at slow process and 85 C the
cascode's V_dsat takes part of the room that the source, the common-node dip
and the spread of vcas need, so the cascode is made as wide as that crossing
asks (see the last section). For the switch, the
script finds the width per unit at L = 0.4 um that carries I_u at
V_GS = 0.50 V with its source at 0.64 V.

The check then runs the netlisted ``dac_unit`` at ss_cold with its drain at
0.64 V, prints each device's overdrive, V_dsat and margin, takes the output
resistance from a 50 mV step of the drain, and samples 384 units
(``mos_ss_mismatch``, 24 seeds of 16 units) at the same vbn and vcas.

Results
-------

These figures are from one run of ``make size`` on this tree, with ngspice-45
and the kit at ``$PDK_ROOT/ihp-sg13g2``.

.. list-table:: Fitted constants (mos_tt_mismatch, 27 C)
   :header-rows: 1

   * - Constant
     - Fit
     - Kit library
   * - A_VT
     - 3.92 mV um
     - 3.90 mV um
   * - A_beta
     - 0.470 % um
     - 0.500 % um

Every geometry lies within 10 % of the fitted lines.

.. list-table:: Unit at ss_cold, drain at 0.64 V
   :header-rows: 1

   * - Quantity
     - Source (M1)
     - Cascode (M2)
   * - V_GS
     - 0.538 V
     - 0.478 V
   * - V_T
     - 0.288 V
     - 0.404 V
   * - Overdrive
     - 250.0 mV
     - 73.4 mV
   * - V_dsat
     - 218.6 mV
     - 114.4 mV
   * - V_DS - V_dsat
     - 99.9 mV
     - 207.0 mV
   * - Drain junction area
     - 0.802 um2
     - 0.935 um2

.. list-table:: Unit figures
   :header-rows: 1

   * - Figure
     - Value
   * - vbn, vcas at ss_cold
     - 0.5376 V, 0.7964 V
   * - sigma(I_u)/I_u, matching relation
     - 0.999 %
   * - sigma(I_u)/I_u, 384 sampled units
     - 0.948 %
   * - Output resistance at 0.64 V
     - 13 Mohm
   * - Switch width per unit at L = 0.4 um for V_GS = 0.50 V
     - 2.64 um (V_T 436 mV, overdrive 64 mV)

The 13 Mohm is the unit alone. The switch above it multiplies that by its own
gain, so the 10 Mohm budget through the switch holds with margin.

Slow corner at 85 C
-------------------

The script also repeats the headroom check with ``mos_ss`` at 85 C and 1.14 V,
which is not one of the specification's corners. There it takes the common
node from the product's unary switch pair in ``build/cells/dac_switch.spice``,
with eight unit currents on one side and the other output at the lowest output
voltage, because that node, not the minimum switch above, is the one that the
units see. The lower mobility raises the source V_dsat to 315.7 mV and the
cascode V_dsat to 162.9 mV, so 233.7 mV is left above both for the two 0.10 V
margins, the common-node dip and the spread of vcas. The summary prints these
figures on every run, and they do not fail it.

The row of the 1.4 um cascode comes from the same check run once on a copy of
the unit netlist with that width.

.. list-table:: Room above both V_dsat at mos_ss, 85 C, 1.14 V, from make size
   :header-rows: 1

   * - Cascode W / L
     - Cascode V_dsat
     - Room above both V_dsat
   * - 1.40 um / 0.50 um, before
     - 190.1 mV
     - 206.5 mV
   * - 2.75 um / 0.50 um
     - 162.9 mV
     - 233.7 mV

The room that a width buys shrinks as the cascode nears weak inversion. In the
driver bench at that crossing (scratch operating-point runs, schematic array),
widths of 1.4, 2.8, 4.2 and 5.6 um left 214, 239, 249 and 254 mV. The 75 mV
target gives 2.75 um, whose room in the bench on the drawn array (241 mV) just
covers 2 x 0.10 V, the 14 mV dip of the drawn array and 3 sigma of vcas
(12.5 mV) on each side. It still fits the unit's 4.4 um height as one finger.
``dac_bias`` sets vcas so that the source and cascode share the room equally at
that crossing, and ``doc/crossings.rst`` gives the margins that the benches
show.
