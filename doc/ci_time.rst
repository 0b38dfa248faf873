CI time
=======

CI (``.ci/run``) runs ``make test`` and ``make layout``, then ``signoff run`` on every
configuration in ``signoff/`` at once. Nearly all of its CPU time goes to the benches of
``signoff/duplex.toml`` at tt, ss_hot and ff_cold. The offset and zq benches run once for each of
30 mismatch samples at each corner, and each fault reruns the row it is aimed at on its own bench
at every corner, after all the rows. The configurations of the drawn cells (sst_slice, ref_net
and slicer) run beside duplex. CI must finish within 60 minutes of wall time on 8 cores,
and we aim at 200 CPU-minutes, which a 2-core machine would run in about 100 minutes.

Two benches set both figures. The lane bench reruns the blocks characterisation for its codes
before its own transients, because benches share no results, and its PRBS7 run is the longest
single simulation of CI. The offset bench runs 90 samples.

How CI measures it
------------------

Every CI run prints a table of CPU time (user plus system) for each bench at each corner, after
the sign-off runs and whatever their verdicts. Two sources feed it:

- ``.ci/run`` marks the ledger after each step with bash's ``times``, which adds up the CPU time of
  every child the shell has waited for. Each ``signoff run`` runs in a subshell that keeps a ledger
  of its own in the same way, so its CPU and wall time stay exact while the runs overlap. The
  marks give the exact CPU and wall time of ``make test`` with ``make layout``, of each ``signoff
  run``, of the sign-off runs together and of the whole run.
- ``python3 -m duplex.cpu_time watch`` runs beside the sign-off runs and reads ``/proc`` every
  0.25 s. A process whose working folder lies under ``build/signoff``, or whose ``SIGNOFF_DIR``
  does (a command bench), starts a tree, and every process it starts belongs to the same bench,
  corner and sample. The tree's CPU is its own time, that of the children it has waited for, and
  that of its living children, and the largest reading is kept. Runs of a fault's copy sit under
  ``build/signoff/duplex/faults/NAME/run`` and are filed under that fault. The watcher also keeps
  the first read that saw a run of each bench and the last read that saw one alive, and the
  table prints them as the bench's first and last minute beside each ``signoff run``'s own, so
  every CI run shows which bench ended last.

A process can lose the CPU it spent in the last 0.25 s before it ended, and one that starts and
ends between two reads is lost whole unless a process of its own bench waited for it (a post
script run straight from signoff, for example). The table prints what the benches summed to, what
signoff itself used, and the difference from the exact whole of each ``signoff run`` as "not seen
by the watcher", which bounds what the benches lost. The watcher itself uses about 0.35 CPU-s a
minute. If it can't read ``/proc``, stops early or leaves no record, the table fails and so does
CI.

The watcher was checked against ``/usr/bin/time`` on the design runs of this note (717996b and
8b63ad1). For the lane at tt it gave 5,132.5 CPU-s for the bench and 13.7 for signoff, against
5,149 by ``time``. For the blocks bench it gave 2,143.9 and 6.7 against 2,153.6. For the zq bench's
30 samples it gave 259 and 2.5 against 269, because each sample's post script ends within a read
or two.

The CPU table of the final CI run
---------------------------------

The table printed by the CI run of the integrated tree goes here, with its commit and the wall
time of each ``signoff run``.

Benches at tt
-------------

We ran each bench alone at tt with ``/usr/bin/time -v signoff sim CONFIG BENCH --corner tt``
(``-j 1`` for zq, ``--samples 2 -j 1`` for offset), one to three at a time, on the schematic cells
with the extracted sst_slice and ref_net, as CI runs them. The blocks and lane benches ran with
``BLOCKS_WORKERS=1`` or ``2`` and ``LANE_WORKERS=1``. Other design runs kept the machine's load
between 5 and 12 on 8 cores throughout. At that load a CPU figure is 1.3 to 2.1 times what the same
bench took at a load of 3 to 6 in earlier runs (clkpath 768 against 358 CPU-s, zq 269 against
138, logic 508 against 240), so these figures compare with each other, not with older ones.

The slicer benches, des4, the offset bench and the blocks bench's threshold runs changed when
main was merged at 493ff9b, and those rows were run again there. The other benches ran on
8b63ad1, whose decks are the same as at 493ff9b.

.. list-table:: CPU time at tt, and over all runs of CI at the tt figure
   :header-rows: 1
   :widths: 30 20 14 12 24

   * - Bench (commit)
     - Runs in CI
     - CPU s at tt
     - Wall at tt
     - CPU min, all runs
   * - lane (see below)
     - 3 corners
     - about 4,280
     -
     - 214
   * - blocks (493ff9b, two workers)
     - 3 corners
     - 1,712 to the failed training
     - 16:01
     - 91, with 1,820 a corner
   * - offset (493ff9b)
     - 90 samples
     - 208 a sample
     - 3:48 a sample
     - 312
   * - slicer_kick (493ff9b)
     - 3 corners
     - 528
     - 8:49
     - 26
   * - slicer_mid and the fault slicer_trim_swap (493ff9b)
     - 6 runs
     - 88
     - 1:28
     - 9
   * - slicer (493ff9b)
     - 3 corners
     - 107
     - 1:47
     - 5
   * - slicer_cap (493ff9b)
     - 3 corners
     - 70
     - 1:10
     - 4
   * - ser4
     - 3 corners
     - 851
     - 15:46
     - 43
   * - des4 (493ff9b)
     - 3 corners
     - 231
     - 3:58
     - 12
   * - clkstep
     - 3 corners
     - 332
     - 6:18
     - 17
   * - zq
     - 90 samples
     - 269 for 30
     - 5:01
     - 13
   * - edges
     - 3 corners
     - 200
     - 3:21
     - 10
   * - caps
     - 3 corners
     - 126
     - 2:08
     - 6
   * - clkcopy and the fault copy_bank_off (40b0011)
     - 6 runs
     - 118
     - 2:18
     - 12
   * - zq_nobias
     - 3 corners
     - 3
     - 0:03
     - 0.2
   * - logic and the fault trim_sar_wrong_way
     - 2 runs
     - 508
     - 10:02
     - 17
   * - slicer configuration (slicer_sys, extracted slicer)
     - 3 corners
     - 407
     - 12:52
     - 20
   * - sst_slice configuration (slice)
     - 3 corners
     - 81
     - 1:27
     - 4
   * - ref_net configuration (net)
     - 3 corners
     - 9
     - 0:09
     - 0.5

Notes on the rows:

- The lane's figure is reckoned from measured parts, because the lane was not run again after
  the merge: 5,149 CPU-s for the lane with its cut characterisation on 717996b (below), less the
  605 CPU-s that ``trtol=15`` took off its own runs, less the 262 CPU-s by which the blocks
  bench's characterisation came out cheaper at 493ff9b than at 515991b (1,820 against 2,082 with
  two workers).
- At 493ff9b the blocks bench stopped at training at tt: the p trim's threshold table from the
  new threshold runs falls at 15 of its 63 steps, and both ends of the logic flag status 6. Its
  figure adds the 57 CPU-s of the driver deck and about 50 CPU-s of training from the run of
  717996b. The lane fails at the same point on that tree.
- The slicer configuration's run printed no offset (the extracted slicer reads high at every
  step of its staircase), so its figure is that of a failing run.
- The sst_slice row is the run of ``signoff sim corners/crossed.toml slice``, the same deck on the
  same extracted cell.

Kept cuts
---------

Slice and clock-path rows from the blocks bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The blocks bench runs ``benches/slice.sp`` and the clock-path sweep (``clkpath.sp`` as two halves
of 32 codes) for the model at every corner, and the slice and clkpath benches ran the same decks a
second time for the rows. The blocks bench now prints every figure of its slice run, in the
deck's order and under its names, and the clock path's figures under the names of the whole
sweep. The half that holds code 0 gives the fixed delay and the first vote, the half that holds
the code nearest UI/2 gives D_clk and the duty-cycle and phase errors, and the reference error is
the worse of the two. The rows that read every code (range, steps, copy match and votes) are
taken from the joined tables. The six slice rows and the thirteen clock rows read ``blocks.*``,
and the slice and clkpath benches have left ``signoff/duplex.toml``.

At tt the blocks bench of 717996b printed every clock row within 0.002 ps of the clkpath bench of
515991b (the halves print six digits), with the same code nearest UI/2 (21), the same 64 votes and
every main and copy delay within 0.002 ps. Its 139 slice figures equal those of the slice bench
to every printed digit.

.. list-table::
   :header-rows: 1
   :widths: 36 22 22 20

   * - Figure at tt
     - clkpath or slice bench
     - blocks bench
     - Row limit
   * - fixed_delay_ps, range_ps
     - 228.438, 523.562
     - 228.438, 523.562
     - at most 350, at least 300
   * - step_max_ps, step_min_ps
     - 10.9995, 5.06074
     - 11, 5.06
     - at most 20, at least 0
   * - dclk_ps, copy_match_ps
     - 400.298, 10.2301
     - 400.298, 10.23
     - 390 to 410, at most 20
   * - vote_boundary_ps, edge_ref_error_mv
     - 403.741, 0.958667
     - 403.74, 0.958667
     - 380 to 420, at most 5
   * - slice_up_ohm, slice_dn_ohm, slice_flat_pct
     - 404.737, 396.848, 0.541607
     - 404.737, 396.848, 0.541607
     - 360 to 440, at most 1.5
   * - CPU s
     - 768 and 81
     - none added
     -

This saves the clkpath bench's 768 CPU-s and the slice bench's 81 at tt at each corner. Note that
signoff marks every row of the blocks bench as simulated on the schematic, because the bench also
holds cells without a layout, although its slice run is on the extracted sst_slice as before. The
drawn slice keeps its own row in ``signoff/sst_slice.toml``. ``corners/crossed.toml`` holds the
slice and clkpath benches with rows of the same limits, for ``make crossed`` and for ``make
clock-drift``, which now runs there.

Short bench for the fault copy_bank_off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault ties the copy line's code bit 4 low, and it reran the whole clkpath bench at every
corner. It now reruns ``clkcopy``, a deck of its own that holds code 11 through the sweep's 12 ns
start and then steps codes 12 to 19 with the sweep's 9.6 ns window and 50 ps code edges, so bank
4 switches in half way. Row ``clk_copy_window`` takes the largest difference of copy and main
path over those codes, at most 20 ps as ``clk_copy_match``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run at tt
     - copy_window_ps
     - CPU s
     - Wall
   * - clkcopy, clean (40b0011)
     - 6.22
     - 118
     - 2:18
   * - clkcopy, copy_bank_off applied
     - 120.70
     - 122
     - 2:12
   * - clkpath of 515991b, clean
     - 10.23 (copy_match_ps)
     - 768
     - 13:27

Its main and copy delays at codes 12 to 19 are within 0.15 ps of the whole sweep's. The clean
copy meets the row at every corner: 6.22 ps at tt, 3.23 ps at ss_hot (115 CPU-s) and 10.80 ps at
ff_cold (127 CPU-s), by ``signoff sim signoff/duplex.toml clkcopy`` on the schematic clock path of
58be023, whose cells and deck are those of 493ff9b. The fault was run at tt only.

Sign-off runs side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` starts every ``signoff run`` at once, each in a subshell with a log and a ledger of
its own, and prints each log whole as soon as its run ends. The exit status of every run counts.
In the last CI run the slicer, sst_slice and ref_net runs took about 9 minutes after duplex (the
845 s outside the duplex run, less about 4.5 minutes of ``make test`` and ``make layout``). Beside
duplex they end within its first 20 minutes in the model of the section Schedule of a CI run, and
their 19 or so CPU-minutes add about two minutes to it.

The kickback row ahead of the short benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

slicer_kick is one of the longest single runs of CI (561 CPU-s and 9:24 at tt by ``signoff sim
signoff/duplex.toml slicer_kick --corner tt`` on the folded slicer of c96978a, schematic, load 11
to 15). Its row was the last of ``signoff/duplex.toml``, so its three runs started after the 90 zq
samples and ended the rows alone. The row now stands after the ser4 rows. In the model of the
section Schedule of a CI run this takes about 4 minutes off the duplex run, and no row changed.

Test files side by side
~~~~~~~~~~~~~~~~~~~~~~~

pytest-xdist is not installed, so ``make test`` runs each test file in a pytest process of its
own, as many at a time as there are cores (``TEST_JOBS``), the slowest files first, with each
file's output kept together. Every file runs when another fails, and the target fails afterwards.
The pair bench of ``tests/test_rtl.py`` runs six cases at a time instead of four. That file sets
the floor, 81.5 s when run alone at a load of about 5.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - ``make test`` on this machine (commit)
     - Wall
     - Tests passed
   * - One pytest process, load about 5 (146c9cc)
     - 3:20
     - 696
   * - Two files at a time (``TEST_JOBS=2``), load about 6 (fcd14e3)
     - 1:40
     - 708
   * - Eight files at a time, load 12 to 14 from six other ngspice runs (f368e46)
     - 2:59
     - 704

The last run had less than half the machine. On a machine that runs CI alone we expect about a
minute and a half at eight files at a time.

``.ci/run`` builds the drawn cells' GDS side by side as well, one Magic run a core, 14 s against
23 s one cell after another on this machine at a load of about 6 (29e10b2).

Short bench for the fault trim_sar_wrong_way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault makes the trim SAR keep a trial bit on the wrong majority, and it reran the whole
logic bench, 29 cases in about 7 CPU-minutes, the longest of the three faults that run after the
rows. It now reruns ``logic_tt``, the logic bench's typical corner case alone (``python3 -m tb.run
corner_tt``), behind row ``logic_corner_tt`` at tt. The case builds in its own run folder, so it
never shares ``build/tb`` with the logic bench running beside it. The logic bench keeps all 29
cases and its rows.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run (commit)
     - failures
     - CPU s
     - Wall
   * - ``signoff sim signoff/duplex.toml logic_tt``, clean (8ee351c)
     - 0
     - 15.6
     - 0:16
   * - The same on a copy with the fault applied
     - 1
     - 19.4
     - 0:20
   * - The logic bench's 29 cases one at a time, clean (146c9cc)
     - 0
     - 422
     - 7:20

With the fault both ends flag status 5, at cycles 330 and 634, as in the two-wire cases.

The lane's characterisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane trains the logic on a parameter file of its own corner, and ``tb.train`` and the model's
eye read every table of it: ZQ tables and the comparator offset, hybrid levels, slicer thresholds,
clock tables, pulse responses and slice tables. What only the blocks bench's rows read is now left
out of the lane's run: the zq_table deck's decisions on transistors and its 44 ns timing run
(zq_decision), and the model's margin and peak-distortion figures (timing_margin). The deck is cut
at its ``DECISIONS ON TRANSISTORS`` section, so its trip search and sweeps are those of the
blocks bench, and the parameter file is the same.

We ran the lane at tt twice side by side, through ``signoff sim`` with one worker each: commit
40b0011 with the whole characterisation and 717996b with the cut.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - whole characterisation
     - cut
     - Change
   * - codes (zqp, zqn, zqt, delay, trims n, trims p)
     - 11, 11, 10, 20, 32 32 32 33, 33 33 33 33
     - the same
     - none
   * - errors, bits_each_way
     - 0, 128
     - 0, 128
     - none
   * - eye_height_mv, echo_mv
     - 397.66, 15.9284
     - 397.66, 15.9284
     - none
   * - latency_ns, own_edge_offset_ps
     - 0.995305, 4.08135
     - 0.995305, 4.08135
     - none
   * - model_error_pct, energy_pj_per_bit
     - 1.79818, 3.50908
     - 1.79818, 3.50908
     - none
   * - zq_table run (wall, one worker)
     - 498 s
     - 279 s
     - -219 s
   * - CPU s of the whole command
     - 5,380
     - 5,149
     - -231
   * - wall of the whole command
     - 1:43:20
     - 1:39:06
     - -4:14

The parameter files of the two runs are equal key for key, so every lane figure is equal to the
printed digit. The lane no longer prints the model's ``blocks_*`` figures, which the blocks
bench prints as its rows.

The lane's own runs at trtol 15
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lane.sp`` and ``lane_clock_phase.sp`` now set ``option trtol=15``, where the default is 7. On
the netlist, codes and parameter file of the lane run of 717996b at tt, the lane's own runs took
2,589 against 3,194 CPU-s, and the gated figures moved by at most 0.85 ps (own_edge_offset_ps,
4.08 to 3.24 ps) and 0.20 mV (eye_height_mv). The note Lane time step gives every figure. ss_hot
and ff_cold were not run with it.

Earlier cuts that hold
~~~~~~~~~~~~~~~~~~~~~~

Each was kept only where every gated figure moved by less than 1 ps and 1 mV at tt. The figures
are in git history with the commits that made them.

- The lane's four driver slices on the same nodes solved as one instance with ``m=4`` (without
  mismatch only), its transmit phase run on the long deck, and its PRBS7 run in one part: the
  lane's own runs went from 4,459 to 2,026 CPU-s at tt (note Lane time step).
- The blocks pulse decks on the same merged slices, pulse_own from 97 to 49 CPU-s, and KLU in the
  driver (572 to 28 CPU-s), hybrid_dc, slice, caps and clock-lane decks.
- zq_table runs only in the blocks bench, and the missing-bias ZQ run (zq_nobias) once a corner
  beside the 30 offset samples of zq.
- slicer_mid holds the mid-code trials, so the fault slicer_trim_swap reruns 88 CPU-s rather than
  the whole slicer bench.
- Largest steps and tolerances: clkstep at ``trtol=25`` and 20 ps, slicer_kick at 20 ps, and the
  decks of note Bench time step.
- The offset bench's ZQ deck as one transient a leg with backward Euler steps of up to 1,000 s
  and a pause for each decision, 11.0 to 18.0 CPU-s against 33.8 to 39.6 on seven samples with
  the same codes, and ``noopiter`` on the clock deck's two operating points. A whole sample went
  from 198 to 149 CPU-s at tt with every figure the same (note Offset bench, section CPU time).

Tried and not kept
------------------

- ``trtol=25`` in the lane's decks moved the latency by 1.46 ps (15 is kept, note Lane time step).
- A 20 ps largest step in the clock-path sweep moved delays by up to 3.1 ps, and ``method=gear``
  by 2.6 ps for no saving.
- A 40 ps largest step in clkstep moved the settled offset by 2.5 ps, and 40 ps in slicer_kick
  doubled the kickback figure.
- A 20 ps largest step in the slicer bench's measuring run moved a threshold by 7.4 mV.
- Reading the zq offset search after the first clock edge moved every sample's offset by about
  0.35 mV.
- Dropping ser4's first quiet word left a start-up runt of 25 mV in the first window.
- ``trtol=25`` in the blocks pulse decks and the zq_table trip search saved nothing measurable.
- In the offset bench, a hybrid sweep of 13 points in place of 21 saved under 4 % of its
  iterations. A ZQ SAR of fresh operating points took 1,908 to 2,458 iterations against 2,670 to
  3,244 for the sweeps, and one long-step transient for all three legs spent up to 1,271
  iterations on a change of select.

Whole CI
--------

The table above sums to about 820 CPU-minutes at the load of these runs, with the offset bench at
312 of them. With the offset bench at the plan's 40 CPU-s a sample (60 CPU-minutes) and the
slicer benches as they are now (44 CPU-minutes with the slicer_trim_swap reruns), it is about
570. ``make test`` (691 tests, 4:09 of wall time) and ``make layout`` add a few CPU-minutes, and
the drawn cells' extraction, DRC and LVS a few more. The CI run of 515991b took 481
CPU-minutes where the same reckoning for its tree gives about 1,000, so on a machine that runs
CI alone we expect roughly half of these figures: about 400 CPU-minutes with the present offset
bench and 280 with the offset bench at its aim. That is still above the 200 CPU-minutes aimed at.
The lane (214 at this load) and the blocks bench (91) are now the largest parts after the
offset bench.

Schedule of a CI run
--------------------

signoff runs the checks of a configuration side by side, with at most ``-j`` tool runs at a time
(all 8 cores unless told otherwise). The bench runs of its rows go into one queue in the order of
the rows, the specification's rows first, and each starts when a slot frees up. In
``signoff/duplex.toml`` that puts the lane and the blocks bench at three corners first, then the
90 offset samples and the logic bench, then the benches of the project's own rows in the order of
their first row, ser4 and slicer_kick first. A command bench holds one slot whatever it
starts. The lane's characterisation runs four decks at a time (``BLOCKS_WORKERS``), its own runs
three (``LANE_WORKERS``) and the blocks bench four, so the first minutes of the duplex run hold
about 26 decks on 8 cores. The faults run after every row of their configuration, side by side,
each rerunning its row at every corner on two of the 8 slots. Each configuration is a signoff run
of its own, which knows nothing of the others.

While more than 8 processes run, each gets an equal share of the cores. The wall time of the
duplex run is then set by two things:

- The CPU over 8 cores, with the tail of the queue, where too few runs are left to fill the
  cores.
- The lane's chain at one corner (characterisation and training, the phase runs, then the PRBS7
  transient of 39 words), the longest single path of CI, which is stretched while the cores are
  shared.

We modelled a CI run that way, with the CPU figures of the table Benches at tt scaled by 0.75,
every runnable process taking an equal share of 8 cores, and signoff's queue and slots as above.
At 0.75 the model gives 76 minutes for the duplex run, as the last CI run took (4,582 s of its
5,427 s, with the lane and blocks benches stopping early at ss_hot). The model leaves out
everything but the sharing of the cores, so its minutes are a rough guide, and the CPU table of
each CI run now gives the real first and last minute of every bench.

.. list-table:: Minute at which each step ends, from the model
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - One configuration after another
     - Side by side, offset at 149 CPU-s a sample
     - Side by side, offset at 40 CPU-s a sample
   * - ``make test`` and ``make layout``
     - 3.8
     - 1.7
     - 1.7
   * - The lane at each corner
     - 52
     - 53
     - 53
   * - The 90 offset samples
     - 58
     - 59
     - 37
   * - The rows of duplex
     - 76
     - 73
     - 58
   * - The faults of duplex
     - 79
     - 76
     - 61
   * - slicer, sst_slice and ref_net
     - 86.5
     - 20
     - 20
   * - Whole CI
     - 86.5
     - 76
     - 61

The lanes start first and end well before the rows. The runs that wait behind the 90 offset
samples in the queue end the rows, and the whole run ends a few minutes after the CPU over
8 cores. The cuts of this note take about 10 minutes off, and the rest of the way to 60 minutes
has to come from CPU, most of it from the offset bench.

The PRBS7 run stays in one part. Two parts side by side (``PRBS_PARTS = 2`` in
``duplex/lane.py``) shorten the lane's longest transient from 39 to 23 words, at the CPU of a
second set of settling and tail words (the note Lane time step measured 26 % more CPU for the two
parts on an older tree). In the model they end the lanes about 4 minutes earlier and the whole
run about a minute later, because the lanes are not what ends it. If the CPU table of a CI run
shows the lane ending last, two parts are the first change to make.
