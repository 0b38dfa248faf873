Design review
=============

The plan was read by reviewers who had no part in it, working from the requirements and the plan
alone. Each finding below has a failing case worked through by hand or with a linear model of the
channel, a severity, the fix taken into the plan, and the test or run that now covers it. Rows
named here are rows of ``signoff/duplex.toml``. Where the part that covers a finding is not built
yet, the finding stands in ``signoff/pending`` under the key given.

First review
------------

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
       The slicer's own bench (``slicer_bench``) and the offset bench (``offset_bench``) are
       pending.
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
     - ``caps`` bench with the real slicers on both nodes, row ``cref_match``. The slicer's
       input capacitance row waits for its bench (``slicer_bench``), and the extracted check for
       the layout (``layout_ref_net``).
   * - R4
     - A whole-UI wrap of the clock path gives 1.77 ns of latency against 1.5 ns.
     - breaks latency
     - D_clk is UI/2 exactly. Fixed path at most 350 ps at ss_hot, line range at least 300 ps
       at ff_cold, search from code 0.
     - ``clkpath`` bench, rows ``clk_fixed``, ``clk_range`` and ``clk_step``; lane
       ``latency_ns``.
   * - R5
     - Counting in ngspice makes the offset bench take 1 to 3 hours on 8 cores.
     - breaks the CI time limit
     - One decision a SAR step in ngspice, counting kept in the model and the logic's bench.
     - The lane's trim search takes one decision a step. The offset bench is pending
       (``offset_bench``).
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
     - ``slice`` bench, row ``slice_flatness``.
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
       ``clk_copy_match``, ``clk_vote_boundary``, ``clk_vote_single`` and ``clk_vote_early`` of
       the ``clkpath`` bench, and the logic bench's delay search at every corner.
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
     - Not built with the offset bench, ``review_midrail_offset``.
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
     - The ``slicer`` bench prints decision time, input capacitance, offsets and kickback
       (0.07 to 0.08 mV, met). Decision time misses (278 ps at tt, 398 ps at ss_hot against 200),
       because the latch resolves before the input pairs' signal arrives, and the trim rows print
       nothing yet. The failure note Latch resolving before the pairs, and the slicer rows in
       ``signoff/pending``.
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
     - CI time in each run's record. The offset bench is pending (``offset_bench``).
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
