Crossings of the operating ranges
=================================

The macro is signed off at three locked corners, each of which ties the process
to one supply and one temperature: tt (1.2 V, 27 C), ss_cold (slow, 1.14 V, -40
C, passives wcs) and ff_hot (fast, 1.26 V, 85 C, passives bcs). The decoder
supply vddd follows vdda at every corner. The specification allows any supply
from 1.14 to 1.26 V and any temperature from -40 to 85 C, and vdda and vddd may
sit at opposite ends of that range. The macro must therefore also work where
slow process meets 85 C, fast process meets low supply or -40 C, and the
passives drift against the transistors. The slow process at 85 C and 1.14 V
matters most, because the unit source and cascode need their largest drain
voltage there. Before the corners count as closed, the shortest bench of each
block is run once at these crossings, outside CI.

Running a crossing
------------------

The crossings use ``benches/crossings.toml``. It includes ``signoff/dac.toml``
for the benches, cells and locked corners, and adds three corners and two rows.
The corner ss_hot is crossing 1 (slow process, 1.14 V, 85 C, passives wcs),
and ff_hot_wcs and ss_cold_bcs swap the passives against the transistors. The
rows crossing_inl and crossing_dnl judge the nominal whole-core sweep at the
specification's 1.0 and 0.5 LSB. It is kept out of ``signoff/`` because CI
runs every configuration there. You can check it with ``signoff validate
benches/crossings.toml``.

Every other crossing is a locked corner changed with ``--at``. Give ``--at``
once for each name (``--at vdd=1.14 --at vddd=1.26``), where vdd is the vdda
supply and vddd the decoder's. The whole-core sweep runs without mismatch
(``--samples 0``). Each run also had ``-j 1`` and a folder of its own under
``build/crossings/`` through ``--out``.

Results
-------

The crossings are numbered as in the table below. Crossing 1 is slow process at
85 C and 1.14 V, 2 is fast process at 85 C and 1.14 V, 3 is fast process at -40
C and 1.26 V, 4a and 4b swap the passives against the transistors, and 5a to 5d
set vdda and vddd apart.

The table was run with the first cut's 1.4 um cascode and vcas branch. Only
crossing 1 was run again with the present unit and bias (see the next section).
Every figure in the table comes from the schematics. The driver and step runs
were made before the array had its layout key, so they simulated the schematic
array without the flag. Add ``--schematic`` to repeat them on the schematics.
The static and wake runs were given the flag. The step runs used the 18-word
record of 120 ns, and the wake runs the record that ends 570 ns after the
power-down release. The step figure at crossing 5d was taken from the record of
that run by the measurement code of the other step runs.

In the driver rows, dip and lowest are the figures of the rows common_node_dip
and common_node_low, crossing is the lowest switch-gate crossing (vcross_low),
and delay is the time from the clk pin edge to that crossing (delay_ns). In the
step rows, common node is the common node of a toggling unary cell before the
rising step, and lowest is its lowest level after it. Limits are the
specification's, and the driver limits are those of the sign-off configuration.

.. list-table:: Crossing runs, schematics
   :header-rows: 1
   :widths: 6 5 5 5 5 7 7 28 13 25

   * - Bench
     - Crossing
     - Process
     - vdda
     - vddd
     - Temperature
     - Passives
     - Figures
     - Result (limit)
     - Command
   * - driver
     - 1
     - ss
     - 1.14 V
     - 1.14 V
     - 85 C
     - wcs
     - dip 0.032 V, lowest 0.684 V, crossing 1.093 V, delay 0.69 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ss_cold --at temp=85``
   * - driver
     - 2
     - ff
     - 1.14 V
     - 1.14 V
     - 85 C
     - bcs
     - dip 0.037 V, lowest 0.765 V, crossing 1.089 V, delay 0.46 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ff_hot --at vdd=1.14 --at vddd=1.14``
   * - driver
     - 3
     - ff
     - 1.26 V
     - 1.26 V
     - -40 C
     - bcs
     - dip 0.040 V, lowest 0.812 V, crossing 1.209 V, delay 0.37 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ff_hot --at temp=-40``
   * - driver
     - 4a
     - ff
     - 1.26 V
     - 1.26 V
     - 85 C
     - wcs
     - dip 0.042 V, lowest 0.869 V, crossing 1.200 V, delay 0.39 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ff_hot_wcs``
   * - driver
     - 4b
     - ss
     - 1.14 V
     - 1.14 V
     - -40 C
     - bcs
     - dip 0.029 V, lowest 0.626 V, crossing 1.103 V, delay 0.67 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ss_cold_bcs``
   * - driver
     - 5a
     - tt
     - 1.14 V
     - 1.26 V
     - 27 C
     - typical
     - dip 0.034 V, lowest 0.696 V, crossing 1.093 V, delay 0.56 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner tt --at vdd=1.14 --at vddd=1.26``
   * - driver
     - 5b
     - tt
     - 1.26 V
     - 1.14 V
     - 27 C
     - typical
     - dip 0.041 V, lowest 0.800 V, crossing 1.204 V, delay 0.46 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner tt --at vdd=1.26 --at vddd=1.14``
   * - driver
     - 5c
     - ff
     - 1.14 V
     - 1.26 V
     - 85 C
     - bcs
     - dip 0.037 V, lowest 0.765 V, crossing 1.089 V, delay 0.46 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ff_hot --at vdd=1.14 --at vddd=1.26``
   * - driver
     - 5d
     - ff
     - 1.26 V
     - 1.14 V
     - 85 C
     - bcs
     - dip 0.042 V, lowest 0.870 V, crossing 1.200 V, delay 0.39 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ff_hot --at vdd=1.26 --at vddd=1.14``
   * - step
     - 1
     - ss
     - 1.14 V
     - 1.14 V
     - 85 C
     - wcs
     - settle 2.05 ns, span 211.8 mV, common node 0.714 V, lowest 0.682 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ss_cold --at temp=85``
   * - step
     - 2
     - ff
     - 1.14 V
     - 1.14 V
     - 85 C
     - bcs
     - settle 1.61 ns, span 181.3 mV, common node 0.801 V, lowest 0.764 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ff_hot --at vdd=1.14 --at vddd=1.14``
   * - step
     - 3
     - ff
     - 1.26 V
     - 1.26 V
     - -40 C
     - bcs
     - settle 1.33 ns, span 178.8 mV, common node 0.851 V, lowest 0.811 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ff_hot --at temp=-40``
   * - step
     - 4a
     - ff
     - 1.26 V
     - 1.26 V
     - 85 C
     - wcs
     - settle 1.53 ns, span 217.2 mV, common node 0.910 V, lowest 0.869 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ff_hot_wcs``
   * - step
     - 4b
     - ss
     - 1.14 V
     - 1.14 V
     - -40 C
     - bcs
     - settle 1.85 ns, span 174.4 mV, common node 0.655 V, lowest 0.624 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ss_cold_bcs``
   * - step
     - 5a
     - tt
     - 1.14 V
     - 1.26 V
     - 27 C
     - typical
     - settle 1.74 ns, span 194.8 mV, common node 0.729 V, lowest 0.694 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner tt --at vdd=1.14 --at vddd=1.26``
   * - step
     - 5b
     - tt
     - 1.26 V
     - 1.14 V
     - 27 C
     - typical
     - settle 1.57 ns, span 196.2 mV, common node 0.839 V, lowest 0.798 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner tt --at vdd=1.26 --at vddd=1.14``
   * - step
     - 5c
     - ff
     - 1.14 V
     - 1.26 V
     - 85 C
     - bcs
     - settle 1.62 ns, span 181.3 mV, common node 0.801 V, lowest 0.764 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ff_hot --at vdd=1.14 --at vddd=1.26``
   * - step
     - 5d
     - ff
     - 1.26 V
     - 1.14 V
     - 85 C
     - bcs
     - settle 1.49 ns, span 182.5 mV, common node 0.911 V, lowest 0.869 V
     - met (3.0 ns)
     - ``signoff sim benches/crossings.toml step --corner ff_hot --at vdd=1.26 --at vddd=1.14``
   * - static
     - 1
     - ss
     - 1.14 V
     - 1.14 V
     - 85 C
     - wcs
     - INL 0.00038 LSB, DNL 0.00038 LSB, span 211.8 mV
     - met (1.0 LSB, 0.5 LSB)
     - ``signoff sim benches/crossings.toml static_core --corner ss_cold --at temp=85 --samples 0 --schematic``
   * - static
     - 2
     - ff
     - 1.14 V
     - 1.14 V
     - 85 C
     - bcs
     - INL 2e-06 LSB, DNL 2e-06 LSB, span 181.3 mV
     - met (1.0 LSB, 0.5 LSB)
     - ``signoff sim benches/crossings.toml static_core --corner ff_hot --at vdd=1.14 --at vddd=1.14 --samples 0 --schematic``
   * - static
     - 3
     - ff
     - 1.26 V
     - 1.26 V
     - -40 C
     - bcs
     - INL 0.00093 LSB, DNL 0.00092 LSB, span 178.8 mV
     - met (1.0 LSB, 0.5 LSB)
     - ``signoff sim benches/crossings.toml static_core --corner ff_hot --at temp=-40 --samples 0 --schematic``
   * - static
     - 4a
     - ff
     - 1.26 V
     - 1.26 V
     - 85 C
     - wcs
     - INL 0.00017 LSB, DNL 0.00017 LSB, span 217.2 mV
     - met (1.0 LSB, 0.5 LSB)
     - ``signoff sim benches/crossings.toml static_core --corner ff_hot_wcs --samples 0 --schematic``
   * - static
     - 4b
     - ss
     - 1.14 V
     - 1.14 V
     - -40 C
     - bcs
     - INL 0.0006 LSB, DNL 0.00059 LSB, span 174.4 mV
     - met (1.0 LSB, 0.5 LSB)
     - ``signoff sim benches/crossings.toml static_core --corner ss_cold_bcs --samples 0 --schematic``
   * - wake
     - 1
     - ss
     - 1.14 V
     - 1.14 V
     - 85 C
     - wcs
     - wake 337 ns, drift 0.038 LSB
     - met (1000 ns), stretch missed (300 ns)
     - ``signoff sim benches/crossings.toml wake --corner ss_cold --at temp=85 --schematic``
   * - wake
     - 2
     - ff
     - 1.14 V
     - 1.14 V
     - 85 C
     - bcs
     - wake 352 ns, drift 0.052 LSB
     - met (1000 ns), stretch missed (300 ns)
     - ``signoff sim benches/crossings.toml wake --corner ff_hot --at vdd=1.14 --at vddd=1.14 --schematic``
   * - wake
     - 3
     - ff
     - 1.26 V
     - 1.26 V
     - -40 C
     - bcs
     - wake 132 ns, drift 0.000 LSB
     - met (1000 ns), stretch met (300 ns)
     - ``signoff sim benches/crossings.toml wake --corner ff_hot --at temp=-40 --schematic``
   * - wake
     - 4a
     - ff
     - 1.26 V
     - 1.26 V
     - 85 C
     - wcs
     - wake 342 ns, drift 0.044 LSB
     - met (1000 ns), stretch missed (300 ns)
     - ``signoff sim benches/crossings.toml wake --corner ff_hot_wcs --schematic``
   * - wake
     - 4b
     - ss
     - 1.14 V
     - 1.14 V
     - -40 C
     - bcs
     - wake 147 ns, drift 0.000 LSB
     - met (1000 ns), stretch met (300 ns)
     - ``signoff sim benches/crossings.toml wake --corner ss_cold_bcs --schematic``

Every binding row holds at every crossing that was run. The stretch wake row
of 300 ns misses at the three crossings at 85 C (1, 2 and 4a), as it does at
ff_hot itself (342 ns with the same deck, against 147 ns at ss_cold). The
nominal sweep holds no mismatch, so its INL and DNL show only the systematic
error of the core, which stays below 0.003 LSB. The specification's INL and
DNL rows, which take the worst of 20 mismatch samples, were not run at the
crossings.

A few runs were repeated outside the table. At crossing 1 the step bench with
its present 75 ns record gives 2.06 ns on the schematics and 2.05 ns on the
extracted array, against 2.05 ns in the table. On the extracted array the
driver bench at crossing 1 gives a dip of 0.015 V and a lowest common node of
0.701 V, because the drawn cell bus adds about 200 fF to the common node. The
whole-core sweep at crossings 1 to 4 on the extracted array gives INL and DNL
below 0.003 LSB.

Headroom at slow process and 85 C
---------------------------------

The driver rows hold the common node to 0.57 V, which is what the unit source
and cascode need at ss_cold. At slow process and 85 C both devices need more,
because the lower mobility raises their V_dsat. With the first cut's cascode
(1.4 um by 0.5 um) and vcas diode (0.34 um by 0.7 um), an operating point of
the driver bench on the schematic array at crossing 1 left the cascode 95 mV
above its V_dsat settled and about 63 mV at the bottom of the 32 mV dip. Three
sigma of that diode's 8 mV spread would have left about 39 mV.

The cascode is now 2.75 um wide in ``dac_unit`` and in the drawn array, and the
vcas branch of ``dac_bias`` is resized so that vcas sits where the two devices
keep equal margins at this crossing (``doc/sizing.rst``, ``doc/design_notes.rst``).

The margins below come from a scratch operating-point deck. It is the deck that
``signoff sim`` wrote for the driver bench, with the extracted array, whose
control block saves the drain voltage and V_dsat of the cascode and source of
one unit of the toggling cell c5 (extracted devices x88 and x584) through the
transient. The settled value is read at 12.4 ns, before the first update, and
the lowest from there to the end of the record at 27 ns. The decks were run
from ``signoff sim signoff/dac.toml driver --corner NAME`` at tt, ss_cold and
ff_hot and from ``signoff sim benches/crossings.toml driver --corner ss_hot``
at crossing 1, all on the extracted array.

.. list-table:: Unit of the toggling cell, driver bench, extracted array, without mismatch
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Crossing 1 (ss_hot)
   * - vbn
     - 0.503 V
     - 0.531 V
     - 0.475 V
     - 0.554 V
   * - vcas
     - 0.762 V
     - 0.790 V
     - 0.741 V
     - 0.855 V
   * - Common node, settled and lowest
     - 0.785 V, 0.770 V
     - 0.655 V, 0.641 V
     - 0.912 V, 0.898 V
     - 0.715 V, 0.701 V
   * - Source V_dsat
     - 262 mV
     - 214 mV
     - 307 mV
     - 312 mV
   * - Source V_DS - V_dsat, settled and lowest
     - 106 mV, 105 mV
     - 102 mV, 101 mV
     - 116 mV, 115 mV
     - 114 mV, 113 mV
   * - Cascode V_dsat
     - 138 mV
     - 113 mV
     - 159 mV
     - 162 mV
   * - Cascode V_DS - V_dsat, settled and at the bottom of the dip
     - 280 mV, 265 mV
     - 226 mV, 212 mV
     - 330 mV, 317 mV
     - 127 mV, 114 mV

vcas is common to every unit, so its spread moves the source and cascode
margins of the whole array in opposite directions. A second scratch deck holds
25 copies of the ``dac_bias`` schematic, each fed with an ideal 62.75 uA into
iref, and was run with ``mos_ss_mismatch`` at 85 C and 1.14 V over 16 seeds
(400 samples). Its vcas has a mean of 0.858 V and a sigma of 4.15 mV, for the
diode, M10 and the PMOS mirror together. The diode alone (0.93 um by 2 um)
gives about 3.1 mV from the fitted constants of ``make size`` (2.9 mV of
threshold and 1.1 mV of current factor). The same deck gives 3.96 mV at
ss_cold.

.. list-table:: Margins at crossing 1 with 3 sigma of vcas
   :header-rows: 1

   * - Margin
     - Without mismatch
     - Less 3 sigma of the diode (9.2 mV)
     - Less 3 sigma of the branch (12.5 mV)
   * - Source, lowest
     - 113 mV
     - 104 mV
     - 101 mV
   * - Cascode, settled
     - 127 mV
     - 118 mV
     - 115 mV
   * - Cascode, bottom of the 14 mV dip
     - 114 mV
     - 105 mV
     - 101 mV

Both margins hold 0.10 V at crossing 1 with 3 sigma of the whole branch. The
dip on the schematic array is about 30 mV, against 14 mV on the drawn array,
whose cell bus adds about 200 fF to the common node, so on the schematic array
the cascode would keep about 97 mV at the bottom of the dip without mismatch.
At ss_cold the source keeps 101 mV without mismatch and about 89 mV with
3 sigma of the branch, because a diode that matches well enough for crossing 1
still rises 66 mV from -40 to 85 C.

.. list-table:: Crossing 1 with the wider cascode, extracted array
   :header-rows: 1

   * - Bench
     - Figures
     - Result (limit)
     - Command
   * - static, 20 samples
     - INL 0.183 LSB, DNL 0.103 LSB (worst samples), span 211.1 to 214.4 mV
     - met (1.0 LSB, 0.5 LSB)
     - ``signoff sim benches/crossings.toml static --corner ss_hot --samples 20``
   * - driver
     - dip 0.014 V, lowest 0.701 V, crossing 1.102 V, delay 0.70 ns
     - met (0.07 V, 0.57 V)
     - ``signoff sim benches/crossings.toml driver --corner ss_hot``

Wake-up at 85 C
---------------

After the first 100 ns of wake-up, both outputs approach mid-scale along an
exponential. Its time constant, read from the output records, is about 60 ns at
every 85 C crossing and 20 to 40 ns at -40 C. The bias diode that sets vbn
explains it. Each of its eight devices has a g_m of 43 uS at crossing 1 and 63
uS at ss_cold, while the capacitance on vbn is nearly the same at both. The
binding row keeps more than 600 ns of margin. The stretch row needs more g_m on
vbn during wake-up at 85 C, for example a start-up boost in ``dac_bias`` that
stays on until vbn is within a few millivolts of its final level.

Not run
-------

These were not run at the crossings:

* the static and wake benches at crossing 5 (vdda and vddd apart),
* mismatch samples of any bench except the static bench at crossing 1, so the
  specification's INL and DNL rows at the other crossings,
* any bench at crossings 2 to 5 with the 2.75 um cascode and the resized vcas
  branch,
* the power, pdsplit, function and agreement benches, and the model,
* the step and driver benches on the extracted array, except at crossing 1.
