Design review
=============

We keep every review of the plan and of the built project here as a table. Each finding has its
failing case, a severity, the fix or the reason for none, and the test or run that covers it. Rows
named here are rows of ``signoff/duplex.toml``. Where the part that covers a finding is not built
or not met yet, the finding stands in ``signoff/pending`` under the key given. Where no key exists
there yet, the table names the key that the finding belongs under.

First review
------------

The plan was read by reviewers who had no part in it, working from the requirements and the plan
alone. Each failing case was worked through by hand or with a linear model of the channel.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The slicer's common mode follows the own bit (0.22 V for own 0, 0.92 V for own 1 at
       ss_hot), so one input pair decides in each state and one trim leaves 10 to 20 mV.
     - breaks offset
     - Two trims a slicer, trim_n through the NMOS pair and trim_p through the PMOS pair, found
       with the own driver held high and then low and the far end quiet.
     - The lane's trim search (both trims of every slicer) and rows ``prbs_tt`` and ``prbs``.
       The ``offset`` bench trims both pairs of every slicer on each mismatch sample, and its rows
       ``offset`` and ``trim_monotonic`` miss at every corner (``duplex:spec:offset`` and
       ``duplex:spec:trim_monotonic``).
   * - R2
     - At 30 ps edges the pad moves 12.8 mV/ps, so 2 ps of replica skew is 34 mV of echo at
       ff_cold.
     - breaks echo at ff_cold
     - Echo budgeted at the own-edge instants. Pad edges 55 to 100 ps with the predriver
       following the ZQ code, replica skew at most 1 ps, R_a + R_b = 4 Z_in(0).
     - ``edges`` bench, rows ``pad_edge_min``, ``pad_edge_max`` and ``replica_skew``; lane
       ``echo_mv``.
   * - R3
     - Four slicers put 48 fF on both nodes, so with route and network the ref node is 20 %
       above a quarter of the pad's, 16 to 28 mV of echo.
     - costs most of the echo margin
     - Balance with MIM at the pad, never by starving ref. Slicer inputs at most 8 fF.
     - ``caps`` bench with the real slicers on both nodes, row ``cref_match``, with ref_net and
       sst_slice extracted. The slicer's input capacitance rows of the ``slicer_cap`` bench read
       8.20 fF at ff_cold against 8 fF (``duplex:spec:slicer_input_cap_inp`` and
       ``duplex:spec:slicer_input_cap_inn``).
   * - R4
     - A whole-UI wrap of the clock path gives 1.77 ns of latency against 1.5 ns.
     - breaks latency
     - D_clk is UI/2, or a whole UI more where the fixed path passes UI/2. Latency counts from
       the far data's own crossing, so a clock one UI later samples the next bit with no more
       latency. Line range at least 300 ps at ff_cold.
     - ``clkpath.sp`` in the blocks bench, rows ``clk_half_ui``, ``clk_range`` and
       ``clk_step``; lane ``latency_ns``.
   * - R5
     - Counting in ngspice makes the offset bench take 1 to 3 hours on 8 cores.
     - breaks the CI time limit
     - One decision a SAR step in ngspice, counting kept in the model and the logic's bench.
     - The lane's trim search and the ``offset`` bench take one decision a step.
   * - R6
     - Fixed-length SAR loops never time out, so an open precision resistor trains a 65 ohm
       driver with no flag.
     - breaks the logic bench
     - A validity check at the end of every loop, a status code and the driver held quiet.
     - Logic bench cases with the precision resistor open and three times too large, iref missing
       and the far end absent, row ``logic_bench``; the zq_nobias bench's ``zq_no_bias``.
   * - R7
     - Every rotation of PRBS7 is PRBS7, so word alignment locks on the first slip tried.
     - breaks word alignment
     - A training word whose 16 rotations differ.
     - Logic bench cases for rotations 1 to 15, row ``logic_bench``.
   * - R8
     - Slicer 0 resolves 50 to 100 ps after ck0 at ff_cold, under the flop's hold, so a bit
       lands a word early.
     - breaks prbs at ff_cold
     - q0 and q1 retimed onto ck2, then all four onto ck0.
     - ``des4`` bench at every corner with 250 mV slicer inputs, rows ``des4_setup`` and
       ``des4_hold``; lane at every corner.
   * - R9
     - One word cycle a SAR step samples the own pattern's echo, and serial counting over 32
       slicers takes 84 us.
     - breaks training or offset
     - Trims with the own bit static, every slicer in parallel.
     - phy_ctrl's trim SARs hold the own bit static and count 64 decisions a step for every
       slicer at once. Training time from the logic bench on the model, row ``training``
       (``blocks`` bench).
   * - R10
     - The conducting side sees 0.455 V in data mode and 0.227 V with the far end quiet, so 5
       ohm of slice nonlinearity is 14 mV of eye centre that neither trim sees.
     - costs most of model_agreement
     - Slice resistance within 1.5 % from 0.2 to 0.5 V across it, 75 % or more in rppd.
     - ``slice.sp`` in the blocks bench, row ``slice_flatness``.
   * - R11
     - Budgets were taken at 1.2 V. At 1.14 V the far eye is 432 mV.
     - minor
     - Budgets recomputed at the corner's supply, replica and network at most 2.8 mW at
       ff_cold.
     - Every bench runs at the corner's supply.

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave five more cases. We
ran the shortest bench that shows each where one exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The delay search has no eye edge within reach. With a fixed path of 154 ps and a range of
       327 ps at ff_cold (``clkpath`` bench), every code samples inside the open eye, so a
       search that looks for far transitions either never ends or stops at code 0, 246 ps early.
     - breaks training
     - A matched copy of the clock path's delay in series, clocking a training-only edge
       sampler. Both codes step together until the copy samples the far data transition, and
       one copy is then UI/2. The lane bench is not affected, because it measures D_clk on the
       clock path directly.
     - The edge slicer on the clock wire, clocked by ``clk_copy`` (revised by A1). Rows
       ``clk_copy_match``, ``clk_vote_boundary``, ``clk_vote_single`` and ``clk_vote_early`` from
       ``clkpath.sp`` in the blocks bench, and the logic bench's delay search at every corner.
   * - S2
     - The two ends fall out of step when their delay searches take different times, because
       the schedule has no handshake. The end that finishes first sends its training word
       before the other listens.
     - breaks training
     - Every training step gets a fixed slot counted from reset, with guard cycles for reset
       skew. Early finishers wait and time-outs expire at the slot's end. The logic bench gets a
       case with two sequencers and unequal search times.
     - phy_ctrl's slot sequencer, and the logic bench's case with resets 8 cycles apart (revised
       by A4).
   * - S3
     - echo_mv as first defined subtracts the mean over PRBS7 samples of the same own level. A
       replica lagging by 6 ps at 8 mV/ps leaves 48 mV at rising own edges and 0 elsewhere, and
       the mean reports 24 mV.
     - hides echo
     - echo_mv subtracts the static pad-minus-reference levels with the own driver held high and
       low, as the trim search sees them, and at an own edge the level that leaves the larger
       residue.
     - ``duplex.measure.echo_peak`` and its test with exactly that case (48 mV, not 24 mV); lane
       row ``echo``.
   * - S4
     - Each trim is found near one rail, where one input pair decides, but half the decisions in
       data fall near 0.6 V with both pairs conducting. A latch error shared by both pairs can
       then be corrected twice.
     - may break offset
     - The offset bench must also measure the residual offset at mid-rail common mode with both
       final trim codes applied and include it in offset_mv. A shared latch gets a trim of its
       own if that residue exceeds 10 mV.
     - The ``offset`` bench prints the mid-rail residue with both trims applied among its
       ``offset_mv`` figures. It misses with the offset row at every corner
       (``review_midrail_offset``).
   * - S5
     - The delay code is frozen after training. At ff, -40 C, the code trained at 1.26 V (48)
       gives D_clk = 405 ps, the same code at 1.14 V gives 511 ps, and at 1.14 V and 105 C 501 ps
       (``clkpath`` bench run at ff_cold with vdd and temp set outside CI). 106 ps of drift takes the 269 ps margin to 163 ps,
       0.20 UI against 0.25 UI.
     - breaks timing margin over supply drift
     - A drift term in the timing budget, and background tracking of the delay code during
       traffic by a phase detector. A model case that trains at one end of the range and
       measures the margin at the other.
     - Tracking on the edge slicer's votes, one step per 64 net votes (revised by A1). The logic
       bench drifts the delay table from its ff_cold values to ff, 105 C, 1.14 V during traffic
       and during idle.

Review of the built lane
------------------------

Two reviewers read the landed netlists, benches and measurement code and ran short decks at tt
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At tt a rising bit left ser4 117 to 126 ps after its select edge against 85 ps falling,
       because it waited for ck_(k+2) to fall, and the slice's N-leg gate driver made pre to pad
       122 ps rising against 110 ps falling. Own edges landed 28 to 75 ps off the instants.
     - breaks the echo measurement
     - Each ser4 window is switched from one clock edge, and the slice's gate drivers turn off
       before they turn on on both edges.
     - Row ``tx_rise_fall`` of the ``ser4`` bench, clocked by clk_div, at every corner.
   * - D2
     - The phase run drove the forwarded clock with other edges than the long run, the near-end
       neighbours switched on the far grid, and echo_mv covered 17 of 32 own 5-bit histories
       against transient medians.
     - echo row untested
     - Both runs take their clock edges from one deck, near-end neighbours switch on the own
       grid, and the echo run sends every own 5-bit history against the hybrid's DC levels.
     - Lane rows ``own_edge`` (own edges within 10 ps of the instants) and ``echo`` at every
       corner.
   * - D3
     - The ser4 bench clocked the mux from ideal phases that switched together, so ser4_delay read
       54 ps against the 126 ps that clk_div's phases give.
     - hides a failing row
     - The bench clocks ser4 from clk_div through a source impedance.
     - Row ``ser4_delay`` at every corner.
   * - D4
     - The receive half of latency could pair a crossing with another slicer's output (0.05 ns
       read for 0.75 ns), and a transmit path over 1 UI read 800 ps short.
     - latency can read low
     - Each crossing is paired with its own slicer's output, and each pad crossing with its own
       bit's select edge.
     - Known-answer tests of both cases in ``tests/test_measure.py``; lane row ``latency``.
   * - D5
     - The trim DAC units sit in weak inversion, so the step at mid-code can go backwards in 27 %
       of mismatch samples.
     - costs most of the offset budget
     - Larger units in strong inversion, every sample's trims checked monotonic.
     - Units four times the old area (0.3 x 2 um NMOS, 0.6 x 2 um PMOS), short of 4 um2 because
       larger units on the pair's source node lost the drain reset at ss_hot. The offset bench
       checks every sample's trims one code either side (row ``trim_monotonic``), which can't
       confirm them while the trims don't converge. ``review_trim_units`` in ``signoff/pending``.
   * - D6
     - The slicer has no bench of its own, and kickback moves ref four times as far as pad.
     - risk to decision time, offset and echo
     - A slicer bench at every corner.
     - The ``slicer``, ``slicer_mid``, ``slicer_cap`` and ``slicer_kick`` benches print decision
       time, input capacitance, trim reach and steps, untrimmed offset and kickback (0.07 to
       0.08 mV, met). Decision time misses (276.9 ps at tt and 395.2 ps at ss_hot against 200,
       design runs of the ``slicer`` bench on the schematic) and the trim steps scatter, because
       the latch resolves before the input pairs' signal arrives (failure note Latch resolving
       before the pairs, findings E1 and F1). The slicer rows stand in ``signoff/pending``.
   * - D7
     - CI took 35 minutes with the lane as its whole critical path.
     - CI time
     - tmax of 20 ps after a comparison with 10 ps at tt, split phase runs, the echo run and the
       two halves of the PRBS7 run side by side, shunts, KLU and longer steps in the block decks
       where every figure holds, the characterisation's clock path in two halves.
     - The notes Lane time step, Bench time step and Clock path (Time step and run time). CI is
       still over its time, and ``ci_time`` in ``signoff/pending`` gives the figures of the last
       run.
   * - D8
     - The lane's analysis and the decks' measurements had no known-answer tests, and the trim
       search accepted unresolved latches and end-stop codes.
     - figures unproven
     - Known-answer cases for each measurement that gates a row.
     - Synthetic lane runs in ``tests/test_lane.py``, and the tests of ``duplex.transmit``,
       ``duplex.clocks``, ``duplex.zq`` and ``duplex.blocks``.

Review of revision 2
--------------------

One reviewer read revision 2 of the plan and worked its cases by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Tracking on data votes stalls in idle traffic. Trained at ff, -40 C, 1.26 V and idle while
       the supply settles to 1.14 V, D_clk is 111 ps late and the margin 0.19 UI.
     - breaks timing_margin
     - Votes are taken from the forwarded clock's wire, which has an edge every UI.
     - The edge slicer in ``clk_path``, and the logic bench's drift cases during idle and traffic.
   * - A2
     - The PRBS7 run needs at least 148 UI, and an offset bench on the hybrid's transient would
       take about 490 CPU-minutes.
     - breaks the CI aim
     - Offset bench on the slicers alone with the hybrid's DC levels, short phase runs.
     - CI time in each run's record. The ``offset`` bench runs the four slicers alone on the
       hybrid's DC levels.
   * - A3
     - At the 31/32 carry bank 5 switches on against a node that is high and pulls it down 0.7 to
       1 V, which can step the divider.
     - breaks traffic under tracking
     - Bank switches driven through slew-limited gates (1 ns or more).
     - The ``clkstep`` bench, rows ``clk_code_step_31``, ``clk_code_step_47`` and
       ``clk_switch_slew``, at every corner.
   * - A4
     - 8 guard cycles covered reset skew but not the pipeline, so 11 of the 16 confirm cycles
       carried the training word.
     - breaks training
     - 16 guard cycles, senders switch at slot start and receivers count after the guard.
     - The logic bench's case with resets 8 cycles apart.
   * - A5
     - One edge slicer on one data wire loads that wire alone and moves 4 C_ref against C_pad by 4
       to 8 %.
     - costs echo and margin
     - The edge slicer sits on the clock wire.
     - ``caps`` bench unchanged, row ``cref_match``.

Review of the trained lane and the first drawn cells
----------------------------------------------------

This reading took the project at commit 515991b: the slicer's netlist and its failure notes, the
offset, slicer and lane benches, ``signoff/pending``, the CI time notes and the README. The whole
of CI ran once in a clean clone with an empty HOME. No other deck was rerun.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The slicer decides small inputs by its latch's own imbalance. The clk tail (1.96 um) and
       the 2.8 um NMOS latch pull oa and ob from 1.2 V to 0.77 V within 60 ps, while the series
       hold PMOS (1.4 um, gated by ina and dpb) let go about 200 ps after the edge. 0.05 fF on oa
       turns every 10 mV decision one way, the trims do not converge, the drawn slicer decides 2
       of 20 bits wrong, and the offset deck's codes change with its time step.
     - breaks offset, trim_monotonic and the drawn slicer
     - A slicer after the double-tail latch-type sense amplifier, whose latch waits at its rail
       until the pairs' difference has built up. The main pairs carry no degeneration, the trims
       act without cutting their gain, and the core is compact.
     - The folded-summing double-tail slicer (note Slicer). Row ``slicer_imbalance`` of the
       slicer_mid bench (10 mV of each sign at 0.25, 0.6 and 0.95 V with 0.5 fF added to oa and
       then ob) reads 0 wrong decisions at every corner. The offset deck's final codes were the
       same at 50 and 20 ps largest steps on three samples at tt (note Offset bench). The
       decision time, trim steps and layout stay open under ``duplex:spec:slicer_decision``, the
       ``duplex:spec:slicer_trim_*`` rows and ``layout_slicer``, with ``duplex:spec:offset`` and
       ``duplex:spec:trim_monotonic``.
   * - E2
     - CI is at the edge of its limit. The CI run of cacb44f took 111 minutes and 603
       CPU-minutes on 8 cores, and a run of 515991b in a clean clone on a quiet machine 74 minutes
       and 481 CPU-minutes. The offset bench took about 250 of them, the lane about 55 a corner
       with the characterisation it reruns, and the clock-path sweep ran three times a corner. A
       2-core machine can't run it.
     - stops every landing
     - An aim of 200 CPU-minutes. The offset bench runs at the slicer's own pace, each block deck
       runs once a corner outside the lane, and every CI run prints each bench's CPU time.
     - ``.ci/run`` prints each bench's CPU time at each corner and the total
       (``duplex.cpu_time``, tested in ``tests/test_cpu_time.py``). The offset bench at the
       slicer's own pace and the block decks run once a corner are not landed, and ``ci_time``
       in ``signoff/pending`` stands until CI is within 200 CPU-minutes.
   * - E3
     - Stepping the delay code across 31/32 moves one ck0 edge by 164 ps for a cycle at ss_hot
       (74.6 ps at tt, 42 ps at ff_cold, ``clkstep`` deck on the schematic). Tracking steps the
       code during traffic, so that cycle samples 0.2 UI off.
     - takes most of the 241 ps timing budget on a live link
     - Thermometer-coded top bits, so that every code change moves the edge by one step's delay,
       and a clock-step row within one step at every corner (revised by F4).
     - Later work, ``clock_carry_excursion`` in ``signoff/pending``.
   * - E4
     - The ZQ SAR on a comparator returns the floor, so zqt ends at 10 at tt where 11 is
       nearest. The lane's echo reads 15.9 mV at tt and 20.5 mV at ff_cold on the logic's codes
       (``signoff sim`` of the lane on 018260a, extracted sst_slice and ref_net). At tt it read
       11.3 mV on code 11 before those cells were drawn.
     - costs the echo_stretch row
     - The SAR ends on the nearest code through a half-weight unit in every comparison (F5), with
       a logic bench case of known nearest code.
     - Later work, ``echo_stretch`` in ``signoff/pending``.
   * - E5
     - The parameter files list the slicer offset sigma (9 mV), input noise (1 mV) and aperture
       (10 ps) as assumed, so margin_ui and the eye budget rest on guesses.
     - figures unproven
     - ``make slicer-measured`` takes the runs of the ``offset`` bench (30 samples), the
       ``slicer`` bench and the ``slicer_cap`` bench at every corner and records, with the runs that
       made each value, the residue after trim (sigma and worst over every slicer, level and
       sample), the untrimmed sigma of each pair, the input noise and the aperture in
       ``duplex/data/slicer_measured.json``. The untrimmed sigma is the spread of the thresholds
       that the parameter file's table gives the final trim codes, and it is left out where a
       final code sits at an end stop. The blocks bench puts each recorded figure in the
       parameter file in place of its assumption. The residue is a new parameter that neither eye
       uses yet (G4). The note Model parameters lists what is still assumed.
     - ``tests/test_slicer_measured.py`` (known answers on synthetic runs, an uneven threshold
       table, the pairs' and slicers' own tables, the worst in either order, missing and garbled
       logs, runs of another corner, a sample without figures) and the merge tests of
       ``tests/test_blocks.py``. The file is not generated yet, because no offset run has
       converged, so ``model_assumptions`` in ``signoff/pending`` stands.
   * - E6
     - The README holds two results tables from different commits. The first is from the CI run
       of 4c4a9ab on schematics, the second mixes a CI run and design runs with extracted cells,
       and their own-edge and energy figures differ.
     - a reader cannot tell what the product does
     - One results table from the last CI run, each figure naming its run, and older figures in
       the notes.
     - Later work. ``datasheet`` in ``signoff/pending`` stands for the datasheet, and
       ``review_results_table`` for the README's table.
   * - E7
     - The engineering notes read as run diaries. The CI time note runs to 1,104 lines of runs
       tried and kept, and the failure notes to 773 lines.
     - the next designer cannot find the reasons
     - Each note states the present design and its reasons in a few paragraphs, each failure note
       its cause and fix in a few lines, and the runs stay in the commit history.
     - Later work, ``review_notes`` in ``signoff/pending``. The failure notes of the slicer before
       the folded one are cut to cause and fix.
   * - E8
     - Energy per bit rose by a third with the drawn slice and the tapered predriver. The CI run
       of 515991b reads 3.51, 3.13 and 3.83 pJ/b at tt, ss_hot and ff_cold against 2.59, 2.33 and
       2.87 on the schematics before, so the stretch row ``energy`` (3.0) is missed at every
       corner, and no bench says which block took the 0.9 pJ/b.
     - the field's headline figure, unexplained
     - The lane prints energy per bit by block (driver, predriver, serialiser, clock path,
       receiver, hybrid) from supplies split by block, and the README carries that table.
     - Later work, ``review_energy_by_block`` in ``signoff/pending``.

Review of revision 3
--------------------

One reviewer read the requirements, revision 3 of the plan and the built slicer, failure notes,
pending list and CI time notes, and worked the cases by arithmetic. Nothing was run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A PMOS pair summed onto nodes that start at VDD has no headroom. At ss_hot and 0.22 V its
       drains start at Vsd = 0 and stay in triode for 0.5 V of the 0.74 V fall, so its pre-gain
       is about 1. The fall rate differs 2 to 3 times between common modes, which moves the
       sampling instant by about 100 ps with the own bit.
     - breaks the imbalance row, the aperture and offset
     - Each pair is saturated from the clock edge, either on nodes of its own that start at the
       far rail or folded through cascodes. The aperture is taken at 0.25 V and at 0.95 V.
     - The slicer of E1 folds its PMOS pair through NMOS cascodes onto the NMOS pair's nodes, so
       both pairs are saturated from the edge. Row ``slicer_aperture`` of the slicer bench takes
       the instant at 0.25 and 0.95 V against the edge slicer's and misses
       (``duplex:spec:slicer_aperture``), and ``slicer_imbalance`` is met (E1).
   * - F2
     - Trims of fixed weight act as one trim. With equal weight at every common mode only their
       sum matters, so trim_n trained at 0.92 V and then trim_p at 0.22 V leave the pairs' offset
       difference at 0.92 V, about 20 mV worst of 30 samples. The data slicers carry 126 trim
       unit drains on a latch node and the edge slicer none, which moves their sampling instants
       apart by up to half an integration time.
     - breaks offset and timing margin
     - Each trim is fed from a copy of its own pair's tail or is an auxiliary pair on that tail.
       The offset bench reads both levels again with both trims applied, and the edge slicer
       carries the same trim load at mid-code.
     - Each trim steers units of current through devices gated by its own pair's inputs, and
       the edge slicer carries both trims at code 32 (note Slicer). The offset bench's second
       reading of both levels and its mid-rail residue stand under ``duplex:spec:offset`` and
       ``review_midrail_offset``, the trim bias that does not settle within a word under
       ``slicer_trim_bias_settling``, and the instants under ``duplex:spec:slicer_aperture``.
   * - F3
     - Revision 3's CPU table did not match the measured benches. At tt the block decks took
       2,328 CPU-s, blocks 1,300 to 1,400, the lane's own runs 2,026 and an offset sample about
       80 s even at 64 ns, about 450 CPU-minutes in all.
     - nothing lands
     - A table kept from each CI run's measured CPU time per bench, 60 minutes of wall time on 8
       cores as a hard limit and 200 CPU-minutes as the aim, and the offset deck clocked with
       clk_div's edges and output impedance.
     - The CPU table that ``.ci/run`` prints (E2). The offset deck's clock with clk_div's
       edges and output impedance is not landed (``duplex:spec:offset``), and ``ci_time`` in
       ``signoff/pending`` stands.
   * - F4
     - Two thermometer bits leave a 79 ps carry. The excursion follows the weight that swaps at
       once (164 ps at ss_hot for 31 LSB), so the 15/16 carry still swaps 15 LSB, and a bench that
       steps only the old carries would not see it.
     - breaks timing margin while tracking
     - The top four bits thermometer-coded, each unit switched by its own slew-limited gate, and
       a bench that steps every remaining carry at the code of widest step.
     - Later work, ``clock_carry_excursion`` in ``signoff/pending``.
   * - F5
     - One ZQ step is 1.85 mV at the divider node, and zq_cmp's offset is 3.5 to 3.8 mV at
       3 sigma. A comparison against VDD/2 returns the floor and can land two steps off, which adds
       9 mV of echo where the echo budget gave ZQ 1.5 mV. A final code above the trip would fail
       the present check.
     - breaks training at the check and the echo budget
     - A half-weight unit switched into the leg for every comparison and for the check, zq_cmp's
       offset stored or cancelled below half a step, and 2.3 mV of the echo budget for ZQ.
     - Later work. ``echo_stretch`` in ``signoff/pending`` stands for the code, and
       ``review_zq_half_step`` for zq_cmp's offset below half a step. The ``zq_offset`` row holds
       the present comparator to 6 mV at 3 sigma.

Review of the model
-------------------

One reviewer read the model's code and parameter files and recomputed the peak-distortion eye and
timing margin at tt from the parameter file alone with a script of its own (369.9 mV and 0.380 /
0.379 UI, as the model gives). The channel's pulse was checked against an FFT of its S21 from an
independent nodal solve of the channel netlist (peak 447.0 against 444.1 mV, first post-cursor
10.0 against 10.3 mV). No deck was run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The worst eye is taken with own and near-end edges at the sampling instant (theta = 0),
       which only one end of a link can have. The two ends' offsets add to minus twice the
       flight, so the other end sits near theta = -370 ps at tt with 346 mV of eye and 24 mV of
       echo. The worst over a UI is 310.9 mV at -260 ps, with 29.7 mV of echo at -290 ps.
     - the link is judged at its better end only
     - The model sweeps theta over a UI and prints the worst eye and echo and the pair of phases
       that both ends get. The transmit phase becomes a design choice (theta = +215 ps at both
       ends gives 390 mV at tt).
     - Later work, ``review_model_phase`` in ``signoff/pending``.
   * - G2
     - The model's echo is built from one superposed pulse taken with the slicers held in reset,
       so it carries neither kickback nor the 5.6 ps rise-fall difference. It reads 11.5, 13.9
       and 15.5 mV against the lane's 17.9, 13.2 and 19.5 mV.
     - the hybrid's key figure is not modelled
     - The own response from separate rising and falling edge responses with the slicers
       clocked, and a project row holding the model's echo within 20 % of the lane's echo_mv.
     - Later work, ``review_model_echo`` in ``signoff/pending``.
   * - G3
     - The near-end crosstalk records start at the source's 50 % point, where NEXT is already
       6.7 mV, and the earlier instants are dropped. pda reads 369.9 mV at 400.0 ps and 383.4 mV
       at 399.9 ps.
     - understates crosstalk for some skews
     - Each record starts before its response leaves zero, and a record that is not zero at its
       first sample is refused.
     - Later work, ``review_next_records`` in ``signoff/pending``.
   * - G4
     - The model's trim is noiseless and lands every slicer on the nearest code of one smooth
       fit, so from 0 to 30 mV of offset sigma the offset after trim stays at 1.16 to 1.36 mV,
       and the timing eye takes no offset at all.
     - the eye and margin ignore offset and noise
     - The offset bench's residue (the specification's 10 mV until it is recorded) and the input
       noise enter both the voltage and the timing eye.
     - The parameter file carries the residue (``slicers.residue_sigma`` and
       ``slicers.residue_worst``, assumed from the 10 mV limit until recorded, E5), which neither
       eye uses yet. Later work, ``review_model_offset`` in ``signoff/pending``.
   * - G5
     - The clock pad is unterminated and crosses 8 to 15 ps after the data's half-peak on
       schematic loads, and the edge slicer's untrimmed offset adds up to 6 ps at 7.1 mV/ps.
       Neither is in the timing budget, so the right margin is near 0.35 UI, not 0.38.
     - timing origin misplaced
     - A clock-to-data arrival item and an edge-slicer offset item in the timing budget, both
       from benches.
     - Later work. ``edge_slicer_bench`` in ``signoff/pending`` stands for the edge slicer's
       decision point, and ``review_clock_arrival`` for the arrival item.

Review of the logic
-------------------

One reviewer read rtl/, tb/ and the logic notes, ran Yosys (read_slang and generic synthesis,
17,718 cells and 3,674 flops, a third of them in trim_sar) and five small Icarus benches of single
modules and of the sequencer, and ran Monte Carlo trials of the ZQ and delay searches with noisy
decisions. PRBS7, the training word's 16 rotations, the clock crossings, reset and the delay
search were found sound. The cocotb bench and the decks were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The ZQ SAR returns one below the flip code for every flip from 2 to 31 (E4). On the tt
       model zqt ends at 10 (409.6 ohm) where 11 gives 400.0 ohm, and at ff_cold zqp at 5
       (+2.7 %) where 6 gives 400 ohm.
     - echo_stretch lost, 2.7 % of the driver's 10 % spent
     - The half-weight comparison of F5.
     - Later work, ``echo_stretch`` in ``signoff/pending``.
   * - H2
     - Each ZQ step and its check rest on one comparator decision. With 0.3 mV rms of comparator
       noise the check, which measures again the code nearest the trip, fails on 2.5 % of legs
       and 14 % of trainings (22 % at 0.5 mV).
     - random training failures
     - Each step and the check decided by a majority over the slot's cycles, and a check whose
       count is near half passes, as in the delay search. The model's comparator gets the zq
       bench's noise.
     - Later work, ``review_zq_majority`` in ``signoff/pending``.
   * - H3
     - Some logic bench cases cannot fail on what they claim. ZQ codes are accepted anywhere next
       to the flip, so the floor passes, failure cases only assert a status of 2 or more, and no
       case fails the zqt leg, where end A drives a word of ones with the driver on for one cycle
       into the next guard.
     - faults pass unseen
     - Each case asserts its expected codes and status, a zqt failure case is added, and the
       driver is quiet on the cycle the status appears.
     - Later work, ``review_logic_cases`` in ``signoff/pending``.
   * - H4
     - Seeding the PRBS7 checker from a zero word predicts zeros for ever, so a wire stuck low
       after link up, or a far end sending zeros, reads no errors.
     - the link's only integrity evidence can mislead
     - The checker never loads a zero state. It stays unseeded and counts the word as 16 errors.
     - Later work, ``review_prbs_zero_state`` in ``signoff/pending``.
   * - H5
     - A step's verdict can be taken from a done level that was never seen low. If the
       forwarded clock stops a few cycles after a done rises, done and pass freeze high, and
       delay, align and confirm pass, so the link comes up with no receive clock.
     - defeats the lost-clock time-out
     - A verdict is taken only on a rising edge of the synchronised done while the step is
       pending.
     - Later work, ``review_done_edge`` in ``signoff/pending``.
   * - H6
     - With eight wires' clock pins on the phases the fixed clock path passes UI/2 at ss_hot,
       the vote at code 0 reads late and delay_loop locks near one UI.
     - breaks timing margin
     - Low is early at every code, so delay_loop's search ends where the votes turn from low to
       high, the centre of a far eye, UI/2 or 3 UI/2 after the launching crossing, whichever
       level code 0 reads.
     - ``clk_trained``, ``clk_trained_ss_cold_low``

Review of the documents
-----------------------

One reader checked the documents against the lane's benches and ran the lane deck once at ss_hot
with the eight wires' ser4 on one clk_div, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Read as one transmit clk_div for the link, eight wires' ser4 on its phases fail the
       latency row at ss_hot.
     - breaks latency
     - Each wire's own clk_div drives one ser4 (README, note Clock path).
     - Row ``latency``.
