Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and a second set of cases was raised later against
the same plan. Cases R4 to R26 were found by reading the landed netlists,
benches, layout and waveforms of each landing, and cases P1 to P6 by a review
of the plan for the drawn core before it was drawn. Each finding below is a
case that broke the plan, the fix that the design carries, and the test or run
that covers it. A finding whose cover is still missing is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 60 % gate crossing leaves both switches of a pair off at ss_cold, and
       the common node falls by tens of millivolts.
     - Serious
     - The latch driver crosses at least one switch threshold above the common
       node (1.1 V at ss_cold in the driver run), and the dip is held to 0.07 V.
     - Rows ``common_node_dip`` and ``common_node_low`` of the driver bench,
       which also prints the crossing voltage, at every corner, and the
       planted fault ``latch_ratio_swapped``. The step bench prints the same
       common node for the whole macro.
   * - DR2
     - A continuous band on each output reads the clock feed-through at
       mid-scale as an unsettled wake-up.
     - Serious
     - Wake and function read each output once a cycle, 0.1 ns before the next
       update edge.
     - ``tests/cases/wake_known.toml`` (edge spikes between readings) and the
       wake bench.
   * - DR3
     - The step is read while the non-updating clock edge kicks the outputs.
     - Serious
     - Settling is the last exit from the 0.5 LSB band before the next update
       edge.
     - ``tests/cases/step_late_kick.toml`` and the step bench.
   * - DR4
     - A code that changes on the rising clk edge races the decoder's input
       register, whose clock comes after the latch clock buffer.
     - Minor
     - Benches change the code on the falling clk edge.
     - The function bench at every corner. The flow's input delay is not built
       yet.
   * - DR5
     - The power-down budget does not close at ff_hot with vbn alone at vss.
     - Serious
     - Both switch gates of every pair are held at vss by the NOR output stages,
       so each unit leaks through three off devices. Idle current is read
       500 ns after pd.
     - Row ``pd_current`` of the power bench at ff_hot (2.17 uA). A scratch
       run outside CI of one dac_unit under an off switch pair at ff_hot gave
       3.5 nA, 0.9 uA for the array, above the plan's 0.5 uA line.
   * - DR6
     - A swapped output polarity, or a half-span output, passes every
       measurement.
     - Serious
     - Every measurement fails unless v(outp) - v(outn) rises with code over
       200 mV within 15 %.
     - ``tests/cases/*_swapped.toml`` and ``*_half_span.toml``.
   * - DR7
     - Shunting iref to vss in power-down burns 62.75 uA.
     - Serious
     - A transmission gate opens iref, and pd_current counts the iref pin.
     - Row ``pd_current`` at ff_hot.
   * - DR8
     - A sweep cut at code 200, or a transient cut short, still writes a
       consistent raw file.
     - Serious
     - Each measurement checks its record against the deck's sweep and stop
       time.
     - ``tests/cases/static_cut_short.toml``, ``step_cut_short.toml``,
       ``function_cut_short.toml`` and ``wake_cut_short.toml``.
   * - DR9
     - The wake slew was budgeted at tt instead of ss_cold.
     - Minor
     - The budget uses ss_cold.
     - Row ``wake`` at ss_cold.
   * - DR10
     - The CI time did not fit once the fault phase is counted.
     - Serious
     - The driver fault aims at the 30-second driver bench, the wake record
       ends 570 ns after release with its settled level from the last 100 ns,
       and the ngspice time of every bench is recorded in the README.
     - The README's run times and the simulation time that ``.ci/run``
       prints.
   * - DR11
     - An ideal 8-bit quantiser gives only 54 dBc at exactly 45 MHz.
     - Minor
     - The model's tone is 919 cycles in 4096 samples, and the sfdr bench
       prints the spread of the 34 cells' fitted switching instants, which
       row ``cell_skew`` holds to 10 ps.
     - ``tests/test_spectrum.py`` (the ideal quantiser gives 67.86 dBc) and
       the sfdr bench. Row ``cell_skew`` is missed and stands in
       ``signoff/pending``.
   * - R1
     - The wake row passes when the bias never restarts or restarts at 60 %
       current, because the settled level came from the wake record itself.
     - Serious
     - Each output is judged against its code-128 level from a clocked run of
       the same deck that is never powered down, and it must enter and stay in
       that band.
     - ``tests/cases/wake_never_restarts.toml`` and
       ``wake_sixty_percent.toml``, and the wake bench.
   * - R2
     - An SFDR record of one settled sample per update cannot see switch skew.
     - Serious
     - The model's spectrum must use each cell's fitted switching delay, or the
       average over each update period, and its test must reproduce a known
       skew spur.
     - ``tests/test_model.py`` (a 100 ps gradient gives its calculated
       second harmonic) and the sfdr bench.
   * - R3
     - With vddd below vdda, vdda gates driven from vddd lines leak in
       power-down.
     - Serious
     - Every vdda gate driven from a vddd line (the data complement in each
       latch, the clock input) is a NOR with pd, whose series pd device cuts
       the supply path in power-down.
     - Row ``pd_current_split`` of the pdsplit bench at ff_hot, vdda 1.26 V and
       vddd 1.14 V with code 255 held.
   * - R4
     - CI took 77 minutes on 8 cores, so a 2-core machine would pass the
       120-minute limit.
     - Serious
     - The static rows come from cell currents, the transient records are
       shorter, and CI prints the ngspice time of every run and the wall time.
     - The simulation time that ``.ci/run`` prints at its end, and the
       per-bench times in the README.
   * - R5
     - The whole-core static ``.dc`` sweep costs about 190 Newton iterations a
       code, because every code flips latch drivers.
     - Serious
     - INL and DNL are solved from each cell's current against its output
       voltage, with every latch holding its state. The whole-core sweep runs
       over 40 codes in CI and over all codes in ``make static``.
     - Row ``static_methods`` at every corner, and the ``make static`` results
       in the README. The cause and the iteration counts are in
       ``doc/design_notes.rst``.
   * - R6
     - The bench supplies, clock and iref mirror were in three copies, and the
       static copy's mirror had L = 1 um against 2 um.
     - Minor
     - ``benches/include/supply.spice`` and ``clock.spice`` hold the set-up
       that every deck includes.
     - The benches themselves.
   * - R7
     - Headroom at slow process, 85 C and 1.14 V is about 95 mV worse than at
       ss_cold, and no CI corner covers it.
     - Serious
     - The crossing is run outside CI. Every row held there, but the first
       cut's cascode kept 95 mV above V_dsat against the 0.10 V budget. The
       wider cascode of R13 now keeps 0.10 V there.
     - ``doc/crossings.rst``.
   * - R8
     - The project reads raw files with its own reader where a maintained
       package exists.
     - Minor
     - The own reader stays, because it already checks what that package
       lacks (finite values, counts against the header, a clear message on a
       garbled header) and needs only numpy. The README gives the reason.
     - ``tests/test_rawfile.py``.
   * - R9
     - Clock to switch-gate crossing is 0.50 to 0.67 ns against the plan's
       0.4 ns, and the full-scale step kicks the outputs above vdda before they
       move.
     - Minor
     - Both are printed as figures (``driver.delay_ns`` and ``step.kick_mv``),
       with no row.
     - The driver and step benches.
   * - R10
     - CI checked that each tool exists but not its version.
     - Minor
     - ``.ci/run`` prints the version of every tool it uses and fails on an
       ngspice older than 45.
     - ``.ci/run``.
   * - R11
     - The stated cause of the ``cell_skew`` miss was not supported: the unary
       common nodes span 15 to 29 fF per unit, as wide as the ratio blamed, and
       most of each cn's extracted capacitance is coupling to other cn nets,
       which a run that switches every cell on one edge cancels.
     - Serious
     - Each skew contributor was measured on its own (``doc/design_notes.rst``,
       Skew contributors measured one by one). The cn wire estimates follow
       the weight, and the fit adds a run with odd and even cells on separate
       edges. Padding cn to equal capacitance per unit and binary gate loads
       that behave as a real switch were tried in three recorded attempts and
       not kept. The remaining cause is the 1-unit cell's 51 fF of coupling to
       the unary cn nets in the drawn array.
     - Row ``cell_skew``, open in ``signoff/pending``, and the figure
       ``sfdr.oddeven_ps`` on the first sample of each corner.
   * - R12
     - The switch gates cross at 96 to 97 % of vdda, so every transfer is timed
       by the minimum pull-down and latch devices, with 2.7 ps sigma a cell and
       0.68 ns from clk to crossing at ss_cold.
     - Serious
     - The output-stage pull-downs have four times the area at the same
       strength. The crossing stays at 94 % of vdda or higher. The buffer
       before the output stage was tried and not kept, so the 0.4 ns delay is
       still missed (``doc/design_notes.rst``).
     - The driver bench's ``vcross_low`` and ``delay_ns`` at every corner, and
       row ``cell_skew``.
   * - R13
     - The cascode keeps 63 mV above V_dsat at the bottom of the dip at slow
       process, 85 C and 1.14 V, and about 39 mV with 3 sigma of the vcas
       diode.
     - Serious
     - The cascode is 2.75 um wide, as ``make size`` finds, and the vcas
       branch is resized so that source and cascode keep equal margins at
       that crossing (vcas diode 0.93 um by 2 um, fed by a long device whose
       current falls with temperature). Both keep 113 to 114 mV at the bottom
       of the dip, and about 101 mV with 3 sigma of the vcas branch.
     - The static bench with 20 samples and the driver bench at corner
       ``ss_hot`` of ``benches/crossings.toml``, recorded in
       ``doc/crossings.rst``, and ``make size``.
   * - R14
     - The full-scale step kicks the outputs to 1.36 V at ff_hot, outside the
       1.03 to 1.26 V that the pin tables gave.
     - Minor
     - The pin tables of the README and the datasheet give the transient range
       of the outputs.
     - ``step.kick_mv`` at every corner.
   * - R15
     - The model's parameter reader counted lines only, so a file with one
       index twice and another missing was accepted.
     - Minor
     - The reader refuses a repeated index and an index out of range of its
       parameter, so a full count means that every value is set once.
     - ``tests/test_model.py``, a repeated index with one missing, and a side
       index out of range.
   * - R16
     - The wake boost ends 119 to 171 mV short of the final vbn, and the tail
       needs about 5.5 time constants, so the stretch row misses at ff_hot.
     - Minor
     - A boost that ended on iref through a detector of eight unit sources,
       with vcas clamped near its final level, met 300 ns at every corner but
       made the DC benches fail to converge, so it was not kept
       (``doc/design_notes.rst``). The stretch row stays missed at ff_hot.
     - Row ``wake_fast`` at every corner and the figure ``wake.vbn_boost_mv``.
   * - R17
     - Bench timing was written in the pattern generator, in the decks and in
       the plot script, so a change to one drifted the others silently.
     - Minor
     - ``tekwake/patterns.py`` writes each bench's stop time, update instants
       and reading windows into its include, the decks read them there, and
       the post scripts and plots take them from the generator or the deck.
     - ``tests/test_patterns.py`` (committed includes equal the generator's
       output) and ``tests/test_measure.py`` (the committed decks' stop times
       are the generator's).
   * - R18
     - Deck assembly and the ngspice runner lived in the static method, and
       the sizing script carried a second runner and reader.
     - Minor
     - ``tekwake/ngspice.py`` assembles and runs every deck of the static
       method, the fits, the model benches and ``make size``, and reads
       printed values. ``tekwake/static.py`` keeps the transfer method.
     - ``tests/test_ngspice.py``.
   * - R19
     - One pd header of each latch driver sat in series with an output pmos
       that was on, so it was the only off device in its path, and the 34 of
       them leaked 2.10 uA of the 4.14 uA of power-down current at ff_hot.
     - Serious
     - In power-down a footer opens the latch pair and two pull-ups take both
       latch nodes high, so each output pmos is off in series with its
       header. The headers are 20 um at 0.26 um, and the clock buffer's last
       stage is 90 um at 0.15 um (``doc/design_notes.rst``, Driver leakage in
       power-down and the latch ratio).
     - Row ``pd_current`` at ff_hot and the per-block shares that the power
       and pdsplit benches print (``tests/test_ngspice.py``).
   * - R20
     - Longer sg13_lv nmos leak more at ff_hot, so the iref switch's length,
       chosen to cut leakage, raised it.
     - Minor
     - Lengths for leakage come from one-device runs at ff_hot, given in the
       design notes, and the iref switch is sized from them.
     - The bias share of the power bench.
   * - R21
     - The latch's cross-coupled pmos were as wide as its nmos, against the
       specification's technique.
     - Serious
     - The latch pmos are 1 um and the latch nmos 1.2 um (Wp/Wn 0.83), with
       the switch-gate crossing at 95 % of vdda or higher.
     - ``tests/test_leaves.py`` (the committed latch netlist) and the driver
       bench's ``vcross_low`` and ``delay_ns``.
   * - R22
     - The wake boost ended on a fixed detector load, with vbn 119 to 171 mV
       short and vcas at a third of its final value at ff_hot, because pg was
       driven above vdda; the boost that ended on iref had two DC states.
     - Serious
     - The boost ends when eight and a third detector units sink iref, vcas
       is boosted into a short load beside vbn, pg is held weakly inside the
       supply, and a node charged only in power-down arms the boost, so that
       every DC solution has the boost off and det is set against its own
       pull-up (``doc/design_notes.rst``, Wake boost ended on iref, with one
       DC state).
     - Row ``wake_fast`` at every corner, ``wake.vbn_boost_mv``, and the
       iterations of the static, static_check and fit runs that ``.ci/run``
       prints.
   * - R23
     - Most of the 1-unit cell's 51 fF of common-node coupling went to the
       2-unit cell's node, and no binary bus was cut, although the design
       notes said they were.
     - Serious
     - The 1- and 2-unit cells sit at the array's edge beside their taps and
       each binary bus ends at its last track. The notes are corrected.
     - Row ``cell_skew``, row ``array_inl``, and the table of cell-node
       capacitance per unit in ``doc/layout.rst``.
   * - R24
     - The full-scale step moves the idle output 119 mV the wrong way first,
       from the gate charge of the switches that turn on.
     - Minor
     - The datasheet will give the glitch impulse of the major carry and of
       the full-scale step, which belongs to the drawn core, not built yet.
     - ``step.kick_mv`` now, and ``drawn_core`` in ``signoff/pending``.
   * - R25
     - The skew budget's lines added up to 12 ps against the 10 ps row.
     - Serious
     - Lines of 2, 4, 2 and 2 ps. The binary switch pairs have eight fingers
       like the unary pair, and their gate loads are replica pairs of the
       missing width with a sink on vbn, so that they follow a real pair's
       charge curve.
     - Row ``cell_skew``.
   * - R26
     - CI at 550,000 iterations does not fit 2 cores of a machine that takes
       24 ms an iteration.
     - Serious
     - The budget is 500,000 iterations with 15,000 kept for the drawn core's
       step. The model fault fails a one-run row, the whole-macro decks take a
       1 ns step limit, the DC decks step gmin by a third, and the wake record
       is shorter (``doc/design_notes.rst``, CI budget at 500,000 iterations).
     - The iterations that ``.ci/run`` prints for every bench
       (``tekwake/cputime.py``).
   * - P1
     - A macro configuration that takes the whole dac_core from its layout
       cannot meter its cells.
     - Serious
     - The macro configuration will keep dac_core as SPICE with every drawn
       leaf below it, and the core gets its own configuration. This belongs
       to the drawn core, which is not built yet.
     - ``drawn_core`` in ``signoff/pending``, then rows ``static_methods`` and
       ``core_settle``.
   * - P2
     - The en and cn wiring rules alone cannot hold 10 ps, because the unary
       cells already spread 12.3 ps at ss_cold and the binary cells lag.
     - Serious
     - The skew budget by contributor, measured one by one. The attempts to
       equalise cn and the binary gate loads are recorded (see R11).
     - Row ``cell_skew`` and ``sfdr.oddeven_ps``.
   * - P3
     - A switch-gate crossing at 88 to 90 % of vdda dips the common node by
       0.064 to 0.092 V and fails ``common_node_dip``.
     - Serious
     - The crossing stays at 94 % of vdda or higher. Every faster driver that
       lowered it was not kept.
     - Rows ``common_node_dip`` and ``common_node_low``, and the driver
       bench's ``vcross_low``.
   * - P4
     - A standby state that cuts the units at their cascode gates moves vbn by
       40 to 140 mV and wakes no faster than power-down.
     - Serious
     - Set aside. The macro has power-down only.
     - Nothing to build.
   * - P5
     - The CI budget had no line for the drawn core and the new rows, and on
       2 cores of a machine that takes 20 ms an iteration CI would not finish
       in 120 minutes.
     - Serious
     - The budget is kept in Newton iterations (550,000 in all). The odd and
       even fit run is made on the first sample of each corner alone, and the
       agreement, function and power decks run at looser tolerances whose
       shifts were measured (``doc/design_notes.rst``, CI cost counted in
       iterations).
     - The iterations that ``.ci/run`` prints for every bench
       (``tekwake/cputime.py``, ``tests/test_cputime.py``).
   * - P6
     - A full-scale adjust down to 0.5 mA puts the switches in weak inversion
       and misses the 3 ns settling.
     - Serious
     - Set aside. The full scale stays at 2 mA.
     - Nothing to build.
