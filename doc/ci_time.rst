CI time
=======

CI runs ``make test``, ``make layout`` and ``signoff run`` on each configuration in ``signoff/``.
Most of its CPU time goes to the benches of ``signoff/duplex.toml``, each at tt, ss_hot and
ff_cold, with the offset and zq benches once for each of 30 mismatch samples at each corner. CI
must finish within 120 minutes of wall time on a machine that may have only 2 cores, so the whole
run should stay near 200 CPU-minutes.

Measurement
-----------

We ran each bench alone at tt with ``/usr/bin/time -v signoff sim signoff/duplex.toml BENCH
--corner tt -j 1``. Slice, caps, des4, zq, zq_table and offset ran on commit 12d2bac, and the
others on 30c437e, which differs from it only in the four decks changed below, notes and
tests. CPU time is user plus system time of the whole command. It includes every ngspice run
that signoff and the bench's own script waited for (the offset bench's two samples took 417 s,
where a run that stopped before its first simulation took 2 s). The machine has 8 cores, and
other design runs kept its load between 7 and 12 throughout, so a CPU figure is good to about
20 to 30 %. Where a deck change is compared, both decks ran on the same composed netlist and
seed, side by side or one right after the other.

The blocks bench ran with ``BLOCKS_WORKERS=2`` and the offset bench with ``--samples 2``, so that
no more than two ngspice processes ran at once. The lane bench was not run, because it always
runs three simulations at once. Its figure is the one recorded in the note Lane time step for
the deck as kept, from before sst_slice and ref_net were extracted.

.. list-table:: Benches of ``signoff/duplex.toml`` at tt
   :header-rows: 1
   :widths: 18 16 16 50

   * - Bench
     - CPU s
     - Wall
     - Notes
   * - offset
     - 208 a sample
     - 3:29 a sample
     - 6,240 s for the 30 samples of one corner
   * - lane
     - 2,597
     - 43:19
     - recorded in the note Lane time step, not run here (see Lane bench below)
   * - blocks, 12d2bac
     - more than 1,598
     - 20:04
     - stopped by its 20-minute limit in the driver deck
   * - blocks, changed
     - 1,833
     - 16:30
     - KLU in the driver and hybrid decks, see below
   * - clkpath
     - 703
     - 11:48
     -
   * - zq
     - 533
     - 9:00
     - 30 samples and the nominal run
   * - clkstep
     - 495
     - 8:34
     -
   * - zq_table
     - 388
     - 6:43
     -
   * - caps
     - 99
     - 1:39
     -
   * - des4
     - 91
     - 1:31
     -
   * - slice
     - 72
     - 1:14
     -
   * - slicer
     - 1,699
     - 28:51
     -
   * - edges
     - 187
     - 3:07
     -
   * - ser4
     - 653
     - 11:03
     -
   * - logic
     - 482
     - 4:16
     - once, with no corners; Icarus runs side by side

Solver on the extracted slices
------------------------------

Since sst_slice is simulated from its layout, a deck with many slices holds a large matrix of
wiring capacitors. The default sparse solver then takes seconds an iteration, where KLU takes a
few tens of milliseconds. Four decks had no ``option klu`` and now have it. Each ran twice on the
same composed netlist at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Deck
     - CPU s, default
     - CPU s, KLU
     - Figures
   * - driver (blocks), four drivers, one operating point
     - 572
     - 28
     - every printed figure the same, 218 and 221 iterations
   * - hybrid_dc (blocks)
     - 82
     - 28
     - pad_low 0.225829 V against 0.225824 V, pad_ohm_low 30.9304 against 30.9303 ohm, the rest
       the same
   * - slice
     - 56
     - 48
     - all 141 figures the same
   * - caps
     - 116
     - 95
     - all 11 figures the same

The driver deck was the step that the blocks bench had not finished when its 20-minute limit
ran out in our run, and at 572 CPU-s a corner it also held up the CI run of commit 9361184. With
both changes the blocks bench printed the same figures as before up to the driver, and
driver_ohm 49.69 and 50.67 ohm. The clock path deck was also run with KLU, and it took 330 s
against 341 s, within the noise, so it was left as it is.

Offset bench
------------

Sample 1 ran its three decks alone at tt, on its composed netlists, first as on commit fb04028
and then as changed. Newton iterations are the measure that the machine's load does not move.
The CPU seconds are user plus system time of each ngspice run at a load of 5 to 9 on 8 cores,
where the same deck ran twice at 21.0 and 27.5 CPU-s.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Deck
     - Iterations before
     - Iterations after
     - CPU s before
     - CPU s after
     - Of which, after
   * - offset_zq
     - 3,708
     - 3,367
     - 26.0
     - 21.0
     - 2.8 s to read the netlist, three fresh operating points of about 390 iterations
   * - offset_hybrid
     - 905
     - 567
     - 27.7
     - 24.0
     - about 6 s to read the netlist, three fresh operating points
   * - offset, the slicer deck
     - 17,778
     - unchanged
     - 95.3
     - unchanged
     - 3,544 time points over about 101 ns

Sample 3 then ran its old and new ZQ and hybrid decks side by side, at a load of 3 to 4: the ZQ
deck took 3,560 and 3,358 iterations in 24.9 and 25.0 CPU-s, with the same codes (11, 9 and
11), and the hybrid deck 871 and 596 iterations in 26.8 and 20.8 CPU-s, with the same levels.
So the bench saves about 6 CPU-s a sample, against the 208 measured for it above, which is
within what the load moves that figure. Two runs of the same two samples on the same trial decks
took 234 and 303 CPU-s at loads of 5 to 7 and 3 to 5, so only side-by-side runs and iteration
counts compare. ``option nodedamping=1`` left the ZQ deck's 3,358 iterations as they were.

The bench as changed then ran with ``/usr/bin/time -v signoff sim signoff/duplex.toml offset
--corner tt --samples 2 -j 2`` (commit 1c2bd7d, load 2 to 4). Sample 1 printed every figure as on
commit fb04028, to the digit, trim codes included. Sample 2 ran to its end, where on fb04028 it
had stopped at 78.7 ns (failure note Time step too small at the divider's input). Both samples
took 323 CPU-s together.

What changed:

- ZQ deck. Each sweep runs through the 32 codes in Gray order, so one bit changes from point to
  point. The codes are the same on samples 1 and 2 (11, 10 and 11), and the deck's test reads
  three legs of different thresholds through the Gray decoding.
- Hybrid deck. One DC sweep holds the own driver high, steps pre to low in four points, and
  holds it low, with the same nine test-current points in each state, so the low state starts
  from its neighbour's solution rather than from a fresh operating point. ``option noopiter``
  skips the first try of the two fresh operating points left for the ``.ac`` runs, since every
  one of them ended in gmin stepping (788 iterations with this option alone). Levels and
  resistances are the same to the six printed digits on samples 1 and 2 (resistances within
  0.1 milliohm). The capacitances moved by 0.02 to 0.16 %, because the high state's ``.ac`` now
  follows a sweep that ended low and its operating point lands on a slightly different solution
  (with ``noopiter`` alone they did not move). That is far below what their use as the slicers'
  source impedance notices.
- ZQ deck, after commit 1d38b36. Each leg's SAR runs on one transient with backward Euler steps
  of up to 1,000 s, paused for every decision, so each level is the DC solution found from the
  last code's. On samples 1 to 3 at tt and 1 and 2 at ss_hot and ff_cold it took 11.0 to 18.0
  CPU-s against 33.8 to 39.6, with the same codes (note Offset bench, section CPU time).
- Clock deck, after commit 1d38b36. ``option noopiter`` on its two fresh operating points saves
  202 iterations at tt and ff_cold and 10 at ss_hot, with the same figures.

The slicer deck was not changed. Its iterations are set by clk_div and des4 rather than by the
slicers' regeneration: over the first 6 words it took 4,348 iterations, 4,405 with every input
100 mV, and 3,086 with the four slicers replaced by resistors on their outputs. The largest cut
was clk_div's input written as a B source of time, the same trapezoid without the four
breakpoints a period that a pulse source sets (ngspice restarts the step at a tenth of the last
one after each). Together with pad and ref ramped over 200 ps at each pause rather than stepped,
it took 14,965 iterations against 19,106 on sample 3, and 70.6 against 107.7 CPU-s side by side.
It was not kept, because the slicer's decisions depend on how finely the clock edges are
resolved, and the breakpoints resolve them best. With a largest step of 20 ps in place of 50 ps,
both decks ended every trim of sample 3 at code 63, and so did both with 10 ps (38,664 and
36,488 iterations). At 50 ps the old deck ended four of eight there (59, 59, 63, 63, 56, 25, 63,
63), and the changed deck none (7, 12, 30, 24, 34, 32, 57, 31). Over samples 3 to 9 the old deck
ended 22 of 56 trims at a stop and the changed deck 4, with about as many offsets within 10 mV
(8 of 84 against 9) and monotonic flags cleared (52 of 56 against 50). So the deck's figures
at a 50 ps largest step are not converged (failure note Slicer deck not converged in time step),
and a converged deck would cost more, not less: 21,334 iterations at 20 ps with the B source,
23,551 with the pulse source. On sample 4 the two decks at 20 ps also printed the same codes
(0, 18, 63, 63, 0, 0, 63 and 63, every flag 0), in 21,492 and 23,572 iterations and 160 and 174
CPU-s side by side, against 63, 62, 63, 61, 0, 28, 63 and 60 from the old deck at 50 ps. So the
B source would save about 9 % of a deck run at 20 ps.

Tried and not kept:

- ZQ deck. A step of the sweep takes about 24 iterations in Gray order, and every fresh
  operating point of zq_cal about 390, so the five codes that the SAR visits would cost more
  than the sweep. The pull-up and network legs in one two-dimensional sweep took 3,572 iterations
  against 3,367, because the change of select starts a fresh operating point anyway.
  ``noopiter``, ``vntol=1e-4`` and ``abstol=1e-9`` left the count within 1 %. A SAR of fresh
  operating points with ``noopiter``, 96 to 364 iterations each, took 1,908 to 2,458 iterations
  on samples 1 to 3 at tt. One long-step transient for all three legs spent up to 1,271
  iterations on a change of select, so each leg starts its own.
- Hybrid deck. Levels from one operating point a state, with the resistances from the
  impedance at 1 Hz in the same ``.ac`` as the capacitances, took 572 iterations against 774.
  That operating point lands up to 0.14 mV from the fully converged level at the default
  tolerance, against 0.01 mV for the sweep's middle point, which moved rest_high_mv on sample 2
  from -0.376 to -0.243 mV. With ``reltol=1e-5`` it agrees to 1 uV but costs as much as the
  sweep. ``rshunt=1e9`` moved pad_high by 20 uV for 2 % fewer iterations, and
  ``ng_nomodcheck`` did not shorten the 6 s of reading. A sweep of 13 points in place of 21
  saved under 4 % of the iterations over seven samples.
- Slicer deck. Each slicer decides once a word on its own clk_div phase, so the 31 steps of the
  schedule take 31 words. A largest step of 100 ps in place of 50 ps saved 1.5 % of the
  iterations with the pulse source and added 13 % with the B source, from rejected steps.
  ``trtol=25`` cut the iterations by 5 %, 1 kohm to 20 kohm on the trim bus by 4 %, and
  ``method=gear`` added 27 %. A looser ``abstol`` and ``vntol`` or ``rshunt`` changed
  nothing. Without des4 the deck took 18,603 iterations against 17,778, and des4 also loads ck0
  and ck2, which clock slicers 0 and 2. The step, ``trtol``, trim-bus and des4 changes each moved
  the final trim codes as well.

Lane bench
----------

The lane bench first runs the blocks bench's characterisation, the model and the logic for its
codes, then its own transients. This section is about its own transients. We ran them at tt on
the netlist that ``signoff sim`` composed, with the extracted sst_slice and ref_net, and with the
codes of the README's tt row, through the bench's own functions and one simulation at a time.
Commit fb04028 and the changed bench ran side by side from 06:45 and 06:48, while the load of the
machine stayed between 5 and 11 on 8 cores. The CPU figure of a run is ngspice's own time (every
run got 98 % of a core or more), and that of the whole command is user plus system time from
``/usr/bin/time -v``.

.. list-table:: Runs of commit fb04028 at tt
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Run
     - Simulated
     - Time points
     - Iterations
     - Equations
     - CPU s
   * - hybrid_dc
     - operating points
     - 0
     - 942
     - 11,620
     - 25
   * - transmit phase, ``lane_tx_phase.sp``
     - 28.8 ns
     - 1,754
     - 7,085
     - 15,045
     - 197
   * - clock phase
     - 22.4 ns
     - 2,050
     - 8,077
     - 4,083
     - 45
   * - the long deck's first three words
     - 9.6 ns
     - 936
     - 5,317
     - 16,084
     - 240
   * - echo
     - 49.9 ns
     - 5,480
     - 21,768
     - 16,084
     - 713
   * - PRBS7, part one
     - 75.5 ns
     - 10,067
     - 37,385
     - 16,084
     - 1,239
   * - PRBS7, part two
     - 75.5 ns
     - 10,780
     - 39,553
     - 16,084
     - 1,414
   * - clock lane
     - 16 ns
     - 1,730
     - 7,756
     - 9,451
     - 622
   * - whole command
     -
     -
     -
     -
     - 4,459

Where the time goes:

- Loading the devices takes 80 to 90 % of every long run (581 of 713 s in the echo run), about
  29 ms an iteration. The ten extracted sst_slice instances of the data wire hold 2,570 of the
  long deck's 3,700 transistors. Their 8,610 wiring capacitors cost little, and KLU factors the
  matrix in about a millisecond.
- The time points are set by the sources' breakpoints rather than by tmax. The echo run averages
  9 ps a step with 3.6 iterations a point.
- The long deck's operating point takes about 1,900 iterations with gmin stepping (a singular
  matrix at the edge slicer's dnb node), a third of the first-words run.
- The clock lane's deck solves without KLU, and its eight slices took 80 ms an iteration.

We made three changes:

- Merged slices. sst_drv's eight slices are two groups of four, and each four share every node.
  The lane now writes its level netlists with each group as one instance with ``m=4``, for the
  long deck and for the clock lane's deck alike. Under mismatch every slice draws its own
  devices, so a corner whose header selects a mismatch library keeps the eight instances. A
  check deck of eight extracted slices against two ``m=4`` instances, driven from 100 ohm into
  50 ohm, gave the same high and low levels, crossing time and supply current to every printed
  digit, in 3.7 against 14.7 CPU-s. In the lane an iteration now takes about 17 ms.
- The transmit phase runs on the long deck. Every source starts there at the level of the long
  runs, so the operating point, and with it the state that the transmit divider starts in, is
  theirs. The first-words run is gone. The run now carries the clock path and its forwarded
  clock (on a grid at 0), so it takes 2,811 time points against 1,754.
- The PRBS7 run is one part of 39 words (3 settling, 34 data, 2 tail) instead of two of 23.
  One operating point, three settling words and two tail words are saved. Two parts only
  helped wall time on a machine with cores to spare, while CI on 2 cores is bound by CPU time.
  The echo run and the PRBS7 run still start together, and the PRBS7 run now sets the lane's
  wall time.

.. list-table:: Runs of the changed bench at tt
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Run
     - Simulated
     - Time points
     - Iterations
     - Equations
     - CPU s
   * - hybrid_dc
     - operating points
     - 0
     - 942
     - 11,620
     - 28
   * - transmit phase, ``lane.sp``
     - 28.8 ns
     - 2,811
     - 12,415
     - 10,072
     - 237
   * - clock phase
     - 22.4 ns
     - 2,050
     - 8,077
     - 4,083
     - 91
   * - echo
     - 49.9 ns
     - 5,597
     - 22,004
     - 10,072
     - 436
   * - PRBS7
     - 126.7 ns
     - 17,804
     - 63,815
     - 10,072
     - 1,196
   * - clock lane
     - 16 ns
     - 1,730
     - 6,831
     - 3,439
     - 68
   * - whole command
     -
     -
     -
     -
     - 2,026

The clock phase deck did not change and made the same 8,077 iterations in both runs, so its 45
against 91 s shows how much the load moved a CPU figure. The own transients went from 4,459 to
2,026 CPU-s at tt, and the command's wall time from 75 to 34 minutes with one simulation at a
time. That is 34 CPU-minutes, well short of the 13 that CI would need from the lane.

Every figure that the lane prints, from the same codes and composed netlist:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - fb04028
     - Changed
     - Change
   * - errors (far to near, near to far)
     - 0 (0, 0)
     - 0 (0, 0)
     - 0
   * - bits_each_way
     - 128
     - 128
     - 0
   * - eye_height_mv
     - 397.536
     - 397.598
     - +0.06 mV
   * - echo_mv
     - 16.241
     - 16.432
     - +0.19 mV
   * - static_high_mv, static_low_mv
     - -2.505, 3.611
     - -2.505, 3.611
     - 0
   * - own_edge_offset_ps
     - 16.228
     - 17.175
     - +0.95 ps
   * - latency_ns
     - 1.08662
     - 1.08753
     - +0.91 ps
   * - latency_tx_ns
     - 0.495632
     - 0.496206
     - +0.57 ps
   * - latency_rx_ns
     - 0.590987
     - 0.591326
     - +0.34 ps
   * - energy_pj_per_bit (clock lane 0.38472 in both)
     - 3.39416
     - 3.39339
     - -0.02 %
   * - model_eye_height_mv
     - 378.599
     - 378.118
     - -0.48 mV
   * - model_error_pct
     - 4.763
     - 4.900
     - +0.14
   * - pad_edge_ps
     - 87.0
     - 86.9
     - -0.1 ps
   * - flight_ps
     - 176.3
     - 175.3
     - -1.0 ps

Every figure that a row judges moves by less than 1 ps and 0.5 mV, and no row changes from pass
to fail or back at tt. The energy and the model's eye move with the one-part window. The flight
only places the far die's ideal sampler, which has half a UI of room either way. The own edges
moved most, because the worst own edge is read against instants that are placed on the middle
of the own edges from the transmit phase run. That middle came out 0.30 ps earlier on the long
deck (770.62 against 770.92 ps), while the echo run's own edges landed 0.83 ps later (middle of
their spread 771.06 against 770.23 ps). The two shifts add, which moves the worst of 16 edges
spread over 33 ps by about 1 ps. We have not separated how much of the 0.83 ps comes from the
merged slices' different matrix and how much from the forwarded clock's 0.3 ps shift. None of
ss_hot and ff_cold was run, so the rows there are not checked.

The whole bench then ran with ``BLOCKS_WORKERS=1 LANE_WORKERS=1 /usr/bin/time -v signoff sim
signoff/duplex.toml lane --corner tt -j 1`` on the changed bench as committed on fb04028, at a
load of 4 to 7. It took 3,416 CPU-s in 57 minutes, about 1,370 of them for the blocks
characterisation that the lane reruns for its codes and about 2,050 for its own runs (from the
run folders' times, with one simulation at a time). Every row of the lane kept the verdict of
the design runs at tt: 0 errors, 128 bits each way, eye 397.6 mV, echo 16.11 mV, latency
1.0872 ns, model error 2.32 %, energy 3.394 pJ/b and own edges 16.36 ps, on the logic's trims
(32 and 33, against the README's 33 and 31 to 32). Three times the tt figure gives about 171
CPU-minutes for the lane, against the 130 recorded before the extracted cells, which held
neither the drawn slices nor the characterisation. ``LANE_WORKERS`` sets how many simulations
the lane runs at once, 3 when unset.

We also read the sampling phase from the transmit phase run on the long deck, whose forwarded
clock and slicers run as in the clock phase run, to see whether the clock phase run could go.
It gave 670.54 ps against 670.69 ps, and single instants moved by up to 0.55 ps with the own
data on the pad against the clock phase run's fixed 100 mV. The clock phase run costs 45 s, so
it was kept.

The clock lane's deck also ran with ``option klu`` added, beside the deck as it is, on the same
netlist and codes. clklane_avg_i, ckfar_high and ckfar_low agreed to every printed digit (energy
0.38472 pJ/b in both), in 44 against 63 CPU-s, so the deck now has it. The whole lane bench
has not run with it outside CI.

The blocks characterisation's pulse decks, which drive lane_tx with its eight slices in the
blocks bench and again in the lane bench, now take the same merged level netlists. The
pulse_own deck of the blocks run of fb04028 at tt ran twice side by side, as composed and with
its levels merged: 97.0 against 49.4 CPU-s, and pad, ref and the four transmit phases agreed
within 0.1 uV at all 850 points.

Not yet tried on the lane:

- An operating point shared by the three runs on the long deck, about 1,900 iterations each.
- A truncation-error tolerance between 7 and 25 (note Lane time step).

Whole CI
--------

Three times each bench's tt figure, with 30 offset samples a corner, gives the CPU time below.
ss_hot and ff_cold were not run, and ss_hot runs slower than tt in most benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - CPU-minutes
     - Source
   * - offset, 90 samples
     - 303
     - measured at tt, less the hybrid deck's 6 CPU-s a sample saved
   * - lane
     - 171
     - signoff sim at tt after the cuts of section Lane bench, with the blocks characterisation
       that it reruns
   * - blocks
     - 92
     - measured at tt, changed decks (about 30 more before)
   * - slicer
     - 85
     - measured at tt
   * - clkpath, zq, clkstep, zq_table
     - 106
     - measured at tt
   * - ser4, edges, caps, des4, slice
     - 55
     - measured at tt
   * - logic
     - 8
     - measured, one run
   * - the faults, sst_slice, ref_net and slicer configurations, make test and make layout
     - not measured
     -

The parts measured come to about 820 CPU-minutes, so a 2-core machine would need at least
410 minutes of wall time, far over its 120. On a quiet machine the CPU figures would be lower
(the offset bench was recorded at 138 CPU-s a sample at tt, against 208 here), which still leaves
at least two to three times the 200 CPU-minutes. The offset bench alone is over that budget, and
it is set by the slicer deck's 31 words on four slicers. The blocks bench also needs about 30
CPU-minutes within its 20 minutes of wall time at each corner, which a 2-core machine running
other benches beside it cannot give.

The CI run of commit 90be858
----------------------------

``.ci/run`` ran in a fresh clone of commit 90be858 on this 8-core machine, with nothing else
running beside it, from 02:55. ``make test`` (560 passed) and ``make layout`` took about
4 minutes, and ``signoff run signoff/duplex.toml`` then kept the load between 12 and 28. It
started the blocks and lane benches at three corners first, with two offset samples beside them.
At 04:19, after 84 minutes:

- The blocks bench had finished at all three corners.
- The lane bench had finished its echo runs (about 33 minutes each) and was in its PRBS7 runs.
- The offset bench had started 48 of its 90 samples.
- No other bench of ``signoff/duplex.toml`` had started, and none of the faults or the three
  cell configurations.

Two earlier starts of the same run were stopped. In the first, the first two offset samples were
killed at their 10-minute limit, because CI's load stretched their 3.5 CPU-minutes past it. The
limits were then raised to fit each bench's CPU time under that load (blocks 45, lane 120,
offset 30, ser4 45 and slicer 120 minutes).

slicer_mid
----------

The row slicer_offset_sys takes its two figures from a bench of its own, ``slicer_mid``, which
holds the slicer bench's trials n32 and p32 and nothing else: the same trial slicer behind the
hybrid's resting impedances, both trims at code 32, pad and ref at 0.95 V and at 0.25 V, one
clk_div whose phases 3 and 1 clock them as in the slicer bench, the same bias starts and the same
ten-step bisection. The deck stops once its later trial has had 1.5 ns to resolve its last
decision. The fault slicer_trim_swap now reruns this bench alone, where it reran the whole slicer
bench, and the slicer bench no longer prints offset_sys_mv.

Both ran with ``/usr/bin/time -v signoff sim signoff/duplex.toml BENCH --corner tt -j 1`` on the
same schematic netlists, with the machine's load between 5 and 8.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slicer, n32 and p32
     - slicer_mid
     - Change
   * - offset_sys_mv, 0.95 V
     - 1.65286
     - 1.65676
     - +0.004 mV
   * - offset_sys_mv, 0.25 V
     - 0.413913
     - 0.411418
     - -0.0025 mV
   * - offset_sys_mv, 0.95 V, trim-swap fault
     - 58 (commit d05cddb)
     - 59.4151
     -
   * - CPU seconds (user and system)
     - 646 (whole bench)
     - 42
     -

Both offsets agree within 5 uV, far inside the row's 15 mV. With the fault's patch applied to a
copy and ``make netlist`` run there, slicer_mid read 59.4 mV at 0.95 V and failed the row at tt
(45 CPU-s). At ss_hot and ff_cold slicer_mid has not been run.

zq
--

The zq deck held a second zq_cmp with nothing on iref, for the ``zq_no_bias`` row, and every
run ended with a 44 ns transient of it. That cell was simulated in each of the nine search
transients of every mismatch sample too, although only the nominal run judges its row. It now
sits alone in the deck ``benches/zq_nobias.sp`` (bench zq_nobias), which runs once a corner
with the same clock pulse, enable, swing and solver settings. The zq deck keeps the biased
comparator and its offset search, and since none of its rows is judged without mismatch,
signoff runs only the 30 samples.

We ran the old deck (commit fb04028) and the new pair side by side at tt with ``signoff sim
... --corner tt -j 1``, on the same schematic netlist, with a load of 4 to 7 on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Old deck
     - New decks
     - Change
   * - zq_offset_mv, each of the 30 samples
     -
     -
     - none
   * - zq_offset_mv, 3 sigma of 30 samples
     - 3.444698
     - 3.444698
     - 0
   * - zq_iref_stuck
     - 1
     - 1 (zq_nobias)
     - 0
   * - CPU seconds (user and system)
     - 322 (31 runs)
     - 138 (30 runs) and 2
     - -56 %

The clock node now carries one comparator instead of two, and no sample's trip point moved by a
step of the bisection (62.5 uV), so the load of the second cell did not bear on the offset.

slicer_kick
-----------

We ran the composed deck of slicer_kick alone in ngspice at tt with ``rusage`` after each
analysis, on a machine loaded 6 to 7. Of its 444 CPU-s, the ZQ sweep took 68 s (1,160 Newton
iterations at about 59 ms, since both hybrids and channels sit in the matrix), the transient's
operating point about 90 s (1,516 iterations with gmin stepping) and the 9.6 ns transient the
rest (3,775 iterations). The transient's points were spaced by its 10 ps largest step almost
everywhere, so the largest step is now 20 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Largest step
     - kickback_mv
     - transient iterations
     - CPU s, ngspice alone
   * - 10 ps (as it was)
     - 0.0745499
     - 3,775
     - 444
   * - 20 ps (kept)
     - 0.0776598
     - 2,245
     - 317
   * - 40 ps
     - 0.178788
     - 1,555
     - 276

At 20 ps the figure moves by 3 uV against a limit of 3 mV, and the ZQ codes stay at 12, 11 and
11. At 40 ps it more than doubles, so that step was not kept. Through ``signoff sim`` the bench
took 358 CPU-s against 417 before (both with the extraction of sst_slice and ref_net, load 6 to 7).
``option noopiter`` before the transient saved 101 of the operating point's iterations and 2 % of
the time with the same figure, which is within the noise, so it was left out. Initial conditions
on the two dividers' latches, in the phase that the operating point picks, did not spare the gmin
stepping (1,803 iterations against 1,516), so they were left out too. The channel and
both hybrids stay in the deck, since the row reads the lane's receive side, and the ZQ sweep and
the operating point now take half of the bench. At ss_hot and ff_cold the deck has not been run.

zq_table
--------

The blocks bench runs ``benches/zq_table.sp`` at each corner for the model's ZQ tables and codes,
and the zq_table bench ran the same deck a second time for the rows zq_decision, zq_reach_up and
zq_reach_term. The blocks bench now prints every figure of its run under the deck's names, except
the three codes nearest the targets, which it prints as zqp_nearest_code, zqn_nearest_code and
zqt_nearest_code, because zqp_code and so on are the codes that the logic found. The three rows
read the blocks bench, and the zq_table bench has left ``signoff/duplex.toml``. For ``make
crossed``, ``corners/crossed.toml`` keeps a zq_table bench with three rows of the same limits.

We ran the blocks bench at tt before (commit fb04028) and after, each with ``BLOCKS_WORKERS=2``
and ``-j 1``, one after the other at a load of 6 to 10, and the zq_table bench of fb04028 alone.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - CPU s
     - Wall
     - Figures
   * - blocks, fb04028
     - 1,298
     - 13:24
     - 28
   * - blocks, changed
     - 1,392
     - 12:33
     - the same 28, and the 206 of its zq_table run
   * - zq_table bench, fb04028
     - 269
     - 4:30
     - no longer run

The 206 figures printed by the blocks bench equal those of the zq_table bench, and those that
``python3 -m duplex.zq table`` reads from the zq_table folder of the old blocks run
(zq_decision_ns 1.27399 ns in all three). The two blocks runs differ in CPU time by the
machine's load alone, since their decks are the same. Each corner saves the zq_table bench's
269 CPU-s at tt.

clkpath
-------

The clock path's 64-code sweep runs three times a corner: as two halves in the blocks bench,
whose model needs the main and copy tables, as the clkpath bench, whose rows need the whole
sweep, and again when the fault copy_bank_off reruns the clkpath bench for row clk_copy_match.
At tt the bench took 358 CPU-s (load 3 to 6) in 68,051 time points over 630 ns. Nothing in it
was cut, for the reasons below.

- Every code is needed, by the step, monotonic and copy-match rows and by the model's tables.
- The code window cannot be shorter. A delay read 4.8 ns after a code change is 0.03 ps short
  of its settled value at tt, and the slow bank-switch gates (row clk_switch_slew) are slower
  at ss_hot. In a window of two ``ck0`` cycles the read edge could not be both 4.8 ns after
  the change and 2 UI before the next one, which the copy and the vote need.
- The time step is set by the truncation error, not by the largest step. We ran the first 10
  codes (111.6 ns) of the deck on its composed netlist at tt. A 20 ps largest step moved the
  main and copy delays by up to 2.3 and 3.1 ps for 20 % less CPU time (66 to 53 s), and
  ``method=gear`` moved them by up to 2.6 ps and was no cheaper (72 s).
- Moving the clock rows to the blocks bench, which already runs the sweep, would make the fault
  rerun the whole blocks bench at every corner. That costs more than the clkpath bench as long
  as the rest of the blocks bench (about 930 CPU-s at tt) exceeds the sweep.

clkstep
-------

Most of the deck's time points sat at its largest step of 10 ps. It now sets ``trtol=25``, as the
clkpath deck does, with a largest step of 20 ps, which takes 11,368 points against 19,459. Both
decks ran through ``signoff sim ... clkstep --corner tt -j 1`` on the same schematic netlists,
the old one at a load of 3 to 6 and the new one at 5 to 6.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (31/32, 47/48)
     - Old deck
     - New deck
     - Change
   * - ``ck0`` period error (ps)
     - 74.489, 33.782
     - 74.645, 33.046
     - +0.16, -0.74
   * - ``wck`` period error (ps)
     - 64.610, 34.180
     - 65.597, 33.868
     - +0.99, -0.31
   * - settled ``ck0`` edge off the grid (ps)
     - 9.231, 8.940
     - 9.526, 8.857
     - +0.29, -0.08
   * - slips (rows clk_code_step_31 and _47)
     - 0, 0
     - 0, 0
     -
   * - fastest switch-gate edge (ps, row clk_switch_slew)
     - 2007.10
     - 2007.12
     - +0.02
   * - CPU seconds (user and system)
     - 239
     - 176
     - -26 %

Every figure moves by less than 1 ps. The slip rows are flags with a threshold of UI/2, the slew
row has a limit of 1000 ps, and the period errors are excursions of some tens of picoseconds
quoted to the picosecond in signoff/pending, so 1 ps is within their use. trtol 25 alone, with
the step kept at 10 ps, took 216 CPU-s in 18,583 points. A largest step of 40 ps took 168 CPU-s
but moved the settled offset at 31/32 by 2.5 ps and a ``wck`` error by 2.2 ps, so it was not kept.
The deck has not been run at ss_hot and ff_cold.

slicer
------

We ran the slicer deck's four trials of divider 1 (n8, n16, n31 and n32) in a deck of their own
with their clk_div, alone in ngspice at tt with ``rusage``, on the composed netlist of the bench.
Of its 112 CPU-s, the first operating point took 4.6 s (684 iterations), the 10 ns bias run
29.5 s (3,709 transient iterations over 1,087 points), and the measuring run about 78 s with its
own operating point, of which the transient to 40.2 ns made 15,058 iterations over 4,426 points.
Both transients ran at their 10 ps largest step almost everywhere.

Two changes were kept. The bias run now takes a largest step of 20 ps, which it uses only to read
the cycle means of vbp and iref. Those means moved by at most 0.06 mV (vbp) and 0.09 mV (iref),
the run's iterations fell from 3,709 to 2,143, and the four thresholds stayed the same to 1 uV.
The measuring run now stops once the last trial's last decision has had 1.5 ns to resolve
(40.18 ns), where it ran on to 41 ns, which leaves every point before it as it was.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - deck of fb04028
     - stop at the last decision
     - and 20 ps bias run
   * - trim_n_reach_mv
     - 107.339, 135.322
     - 107.339, 135.322
     - 107.339, 135.322
   * - trim_p_reach_mv
     - 80.2942, 60.7489
     - 80.2942, 60.7489
     - 80.2942, 60.7489
   * - trim_n_residue_mv
     - 39.8488
     - 39.8488
     - 39.8487
   * - trim_p_residue_mv
     - 50.3818
     - 50.3818
     - 50.3818
   * - trim_step_max_mv
     - 15.7902
     - 15.7902
     - 15.7902
   * - trim_step_min_mv
     - -30.8365
     - -30.8365
     - -30.8365
   * - decision_ps
     - 276.873
     - 276.873
     - 276.868
   * - CPU seconds (user and system)
     - 646
     - 791
     - 730

The three runs went through ``signoff sim`` one after the other with the load between 5 and 8.
The middle run printed the same figures and took more CPU time, so on this machine a CPU figure
of this bench is good to about 20 %. The iteration counts above put the two changes at about a
sixth of the bench, which these CPU figures do not resolve. The 20 ps bias run moved
trim_n_residue_mv by 0.1 uV and decision_ps by 0.005 ps, and no row changed from pass to fail.

Several cuts were tried and not kept:

- A largest step of 20 ps in both runs took 40 % less CPU time on divider 1, but moved n8 from
  -85.4 to -92.8 mV and n16 by 1.1 mV. With 40 ps the thresholds moved by up to 80 mV (n8 to
  -6.0 mV, n32 to -47.4 mV). The slicer decides inputs within some millivolts of its threshold by
  its latch's own imbalance (failure note Latch resolving before the pairs), so its decisions follow
  the measuring run's time steps.
- A run of its own for each clk_div and its four trials gave the same thresholds, but the four
  trials of divider 1 took 99 to 109 CPU-s against 646 for all 23, so the cost of a trial (25 to
  28 CPU-s) does not depend on how many share a run.
- A bias run with a largest step of 40 ps left the four thresholds as they were, but moved the
  cycle means by up to 0.25 mV, so 20 ps was kept.

The bench's cost is set by its 23 trials in a 41 ns transient at a 10 ps largest step, which the
present slicer's thresholds need. It stays near 10 CPU-minutes a corner until the slicer is
redesigned. The bench has not been run at ss_hot and ff_cold as changed.

ser4 and edges
--------------

Neither deck was changed. In the ser4 deck alone (ngspice with ``rusage`` at tt) the ZQ sweep took
31 s and the 37 ns transient 453 s, 12,147 iterations over 3,430 points at the 12 ps largest step,
which the runt needs (note Bench time step). We tried dropping the first of the two quiet words,
so the run would end at 33.8 ns. Every printed figure stayed within 0.2 ps (tx_rise_fall_ps 27.222
against 27.026), and the transient's iterations fell by 8 % to 11,148. But the first window then
follows the operating point directly, and its runt read 25.0 mV against 3.95 mV, which is a
start-up transient and not a runt of the serialiser, so the second quiet word was kept. The edges
deck's power figure is a mean over its window from the rise to the end of the run, which holds
the run's length, and a 20 ps largest step had moved its edges by more than 1 ps (note Bench time
step). The edges bench took 150 CPU-s at tt and slicer_cap 2 CPU-s, both as they were.

logic
-----

The logic bench took 235 CPU-s of user time and 5 of system time at a load of 6 to 10 (3:38 of
wall time, two Icarus runs at a time), and the fault trim_sar_wrong_way reruns it once. Each of
its 29 cases starts its own simulator and trains the link from reset, which takes 1,152 word
clocks (14.7 us). The 15 word-rotation cases at two wires took about 185 of the 300 s of
simulator time summed over the cases, the three corner cases at eight wires about 17 s, and each
case where calibration can't succeed 2 to 4 s.

No case runs longer than its checks need. After training, a passing case checks 64 more word
clocks and 128 words of traffic, and a case where an end flags runs to the end of the training
window, because the checks that the flagged end never raises link_up and keeps the wire quiet,
and that its partner never comes up, hold up to that point. A profile of one rotation case
(11.5 s) put 7.3 s in Python, spread over cocotb's scheduler, signal reads and the model's
receive step, with no single part that a change would remove. Nothing was cut.

slice
-----

The blocks bench also runs ``benches/slice.sp`` for the model's slice tables, so the slice rows
could read it as the ZQ table rows do. We tried that at tt: the blocks bench printed the 139
figures of its slice run equal to those of the slice bench (48 CPU-s), and every slice row was
met with the same value. It was not kept. The slice bench holds only the extracted sst_slice,
where the blocks bench also holds cells that have no layout, so signoff would report the six
slice rows as met on the schematic rather than on the drawn slice, for 48 CPU-s a corner.

blocks
------

In the blocks run of fb04028 at tt (two workers, load 6 to 10) the decks took about the wall
times below, which is close to their CPU time, since each ngspice had a core of its own.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Deck
     - Wall s
     - Of which
   * - clkpath, two halves of 32 codes
     - 470
     - the same sweep as the clkpath bench
   * - zq_table
     - 340
     - 111 s trip search, 23 s sweeps, 63 s decisions, 74 s timing run, run alone (253 CPU-s)
   * - pulse_own and the two sequence runs
     - about 280
     - 89 s and 107 s for the two longest
   * - thresholds, n and p
     - about 250
     - 23 to 29 s a round, 50 s for the p pair's settling
   * - slice, hybrid_dc, then training and the driver
     - about 120
     - 42 s, 28 s and 48 s

We tried the following on the decks of that run, each on its composed netlist at tt, and kept
none of them.

- ``trtol=25`` in the pulse decks: pulse_own took 92 CPU-s and the first sequence run 102, no
  less than before, since most of their steps sit at the 20 ps largest step (850 points over
  14.95 ns in pulse_own, about 0.1 s each).
- ``trtol=25`` for zq_table's trip search: 123 s against 111 s, within the noise.
- Each search step of the zq deck read 5 ns after the first clock edge, in an 8 ns transient,
  in place of after the second edge at 21 ns: 75 CPU-s against 138 for the 30 samples, but every
  sample's offset moved by +0.31 to +0.38 mV and the 3 sigma from 3.44 to 3.79 mV, so the first
  decision after the operating point differs from the one after a reset. The same change in
  zq_table's trip search and decisions was not tried for that reason.

Blocks, clock path, ZQ and logic in all
---------------------------------------

At tt, in our runs on this machine at loads of 3 to 10, the benches of this part of CI take the
CPU time below. The blocks bench runs the same decks as before, and its second run took more time
at a higher load.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Bench
     - CPU s before
     - CPU s after
     - Runs
   * - blocks
     - 1,298
     - 1,298
     - each corner
   * - clkpath, and its rerun for the fault copy_bank_off
     - 358 and 358
     - 358 and 358
     - each corner
   * - clkstep
     - 239
     - 176
     - each corner
   * - zq, and zq_nobias
     - 322
     - 138 and 2
     - each corner
   * - zq_table
     - 269
     - not run
     - each corner
   * - logic, and its rerun for the fault trim_sar_wrong_way
     - 240 and 240
     - 240 and 240
     - once

Over three corners, and taking each corner at the tt figure, these come to about 150 CPU-minutes
before and 125 after, against the 50 that would keep them to a quarter of the whole of CI. Most of
what is left is the blocks bench (about 65 CPU-minutes) and the clock path's sweep, which runs
three times a corner (about 54 CPU-minutes with the halves in the blocks bench), and neither
could be cut further without moving a figure (sections clkpath and blocks above). ss_hot runs slower
than tt in most benches, and none of the changed decks has been run at ss_hot or ff_cold.

The CI run of commit cacb44f
----------------------------

``.ci/run`` ran in a fresh clone of commit cacb44f with an empty HOME, on this 8-core machine,
from 08:32. Beside it ran at most four ngspice processes of design runs (the predriver's ser4
and edges runs, and from 09:14 one lane run). It ended with exit code 0 after 111 minutes of wall
time and 603 CPU-minutes (user 35,906 s, system 290 s, by ``/usr/bin/time -v``). The verdicts were
SIGNOFF OPEN for duplex and slicer, and SIGNOFF PASS for ref_net and sst_slice. ``make test``
passed 579 tests.

The folders' first and last files give the timeline below, in minutes from the start. signoff
ran eight jobs at a time, and the lane and blocks benches started their own ngspice runs on top,
so the load ran between 4 and 25.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Part
     - From
     - To
     - Notes
   * - make clean, make test, make layout
     - 0
     - 2
     - 579 tests in 84 s
   * - blocks, three corners
     - 2
     - 24
     -
   * - lane, three corners
     - 2
     - 58
     - with its own blocks characterisation
   * - offset, 90 samples
     - 2
     - 75
     - 3 samples stopped, see below
   * - logic, ser4, des4, clkpath, clkstep, slice, edges, caps, zq
     - 72
     - 82
     -
   * - slicer_mid, slicer_cap, slicer_kick, slicer
     - 82
     - 94
     - the slicer bench took 12 minutes
   * - the three faults
     - 94
     - 107
     - the clkpath rerun for copy_bank_off at three corners is most of it
   * - ref_net, slicer and sst_slice configurations
     - 107
     - 111
     -

Three offset samples gave no value (tt 19, ss_hot 1 and ff_cold 30), because the slicer deck
stopped with a time step too small at ckloc, clk_div's input node (failure note Time step too
small at the divider's input). Their rows are pending, as is the time step itself.

On 2 cores the same run needs at least 302 minutes, against 120. The run gives no CPU time for
each bench. By the tt figure of about 165 CPU-s a sample from the design runs above, the offset
bench is about 250 of the 603 CPU-minutes, and it can't come down far while its slicer deck
clocks four slicers through 31 words on clk_div and des4. The lane reruns the blocks characterisation for its codes
because the locked rows read figures of both the blocks and the lane bench, and that costs about
20 CPU-minutes a corner. Neither was changed here.
