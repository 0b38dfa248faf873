Bench time step
===============

The block benches that sign-off runs at each corner are plain ngspice decks on the schematics.
Most of their CPU time goes to two things. Caps, edges and ser4 first make a plain ZQ search, a
32-point DC sweep of the whole deck with the cells under test on a rail held at 0 V. The
transients of edges and des4 had no largest step of their own, and ngspice then takes the smaller
of tstep and a fiftieth of the run, so ``tran 5p 35n`` forced a point every 5 ps. The zq deck's
offset search runs nine transients of 21 ns in each of its 30 mismatch samples, with its largest
step held at 20 ps.

The decks now differ from those of commit a0e40bc as follows.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Deck
     - Change
   * - ser4
     - ``option rshunt=1e12`` before the ZQ sweep, and a largest step of 12 ps (was 10 ps)
   * - edges
     - ``option klu``, ``option rshunt=1e12``, and a largest step of 10 ps (was 5 ps)
   * - des4
     - ``option klu``, and a largest step of 10 ps (was 5 ps)
   * - caps
     - ``option rshunt=1e12``
   * - zq
     - a largest step of 40 ps in the offset search (was 20 ps)
   * - zq_table
     - ``option klu`` up to the timing run, and ``option sparse`` before it (see below)

Shunts in the ZQ sweep
----------------------

Newton's iteration failed at four codes of the sweep, and ngspice fell back on dynamic gmin
stepping at each. The failures come from the ZQ copies themselves, and they go away when ngspice
puts 1 Tohm from every node to ground (``rshunt``), which points at inner nodes of the copies' off
transistor stacks that have no DC path. A higher iteration limit and a sweep in Gray order, which
changes one bit a step, did not help. We ran the sweep alone in ngspice with ``rusage``, on the
decks of a0e40bc at tt:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Sweep
     - Newton iterations
     - gmin steppings
     - analysis time
   * - caps, as it was
     - 2283
     - 4
     - 37.6 s
   * - caps, KLU
     - 2283
     - 4
     - 33.5 s
   * - caps, ZQ copies alone
     - 2264
     - 4
     - 3.3 s
   * - caps, ZQ copies alone, ``itl2=300``
     - 3064
     - 4
     - 7.6 s
   * - caps, ZQ copies alone, ``rshunt=1e12``
     - 1117
     - 0
     - 2.3 s
   * - caps, ZQ copies alone, ``rshunt=1e12``, Gray order
     - 1121
     - 0
     - 2.6 s
   * - edges, as it was
     - 2276
     - 4
     - 47.8 s
   * - edges, KLU and ``rshunt=1e12``
     - 1131
     - 0
     - 20.9 s

The cells under test only make each iteration dearer (14 ms against 1.3 ms for the copies alone).
A shunt of 1 Tohm draws 1.2 pA at the rail, far below anything that the decks print, and the
tables below show no printed figure moving because of it.

Check at tt
-----------

Each deck ran twice at tt through ``signoff sim``, once as in commit a0e40bc and once as changed,
on the same schematic netlists and with nothing else changed. The figures are every number that
the deck and its post script printed. CPU seconds are user plus system time of the whole
``signoff sim`` command from ``/usr/bin/time``. The machine's eight cores were shared with other
runs throughout, so a CPU figure is good to about 10 to 20 %.

ser4
~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - deck of a0e40bc
     - deck of 2dc8569
     - Change
   * - ser4_delay_ps
     - 107.745
     - 107.805
     - +0.06 ps
   * - ser4_rise_fall_ps
     - 1.46728
     - 1.41464
     - -0.0526 ps
   * - ser4_runt_mv
     - 37.7685
     - 37.3957
     - -0.373 mV
   * - ser4_margin_ps
     - 1043.35
     - 1043.26
     - -0.09 ps
   * - ser4_ok
     - 1
     - 1
     - 0
   * - tx_delay_ps
     - 377.55
     - 377.793
     - +0.243 ps
   * - tx_rise_fall_ps
     - 3.4147
     - 3.4927
     - +0.078 ps
   * - CPU seconds (user and system)
     - 424
     - 340
     - -20 %

edges
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - deck of a0e40bc
     - deck of 1ef0ce4
     - Change
   * - pad_edge_min_ps
     - 75.8849
     - 76.1686
     - +0.284 ps
   * - pad_edge_max_ps
     - 78.1344
     - 78.1085
     - -0.0259 ps
   * - rep_edge_ps
     - 78.1338
     - 78.1698
     - +0.036 ps
   * - replica_skew_ps
     - 0.348125
     - 0.336923
     - -0.0112 ps
   * - predrv_ps
     - 103.258
     - 103.294
     - +0.036 ps
   * - hybrid_mw
     - 1.84394
     - 1.84397
     - +0.00163 %
   * - CPU seconds (user and system)
     - 166
     - 85
     - -49 %

des4
~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - deck of a0e40bc
     - deck of db6febe
     - Change
   * - des4_setup_ps
     - 577.633
     - 578.232
     - +0.599 ps
   * - des4_hold_ps
     - 1670.87
     - 1670.94
     - +0.07 ps
   * - des4_ok
     - 1
     - 1
     - 0
   * - CPU seconds (user and system)
     - 108
     - 80
     - -26 %

caps
~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - deck of a0e40bc
     - deck of bdf8a6c
     - Change
   * - cpad_ff
     - 608.075
     - 608.075
     - 0
   * - cref_ff
     - 150.602
     - 150.602
     - 0
   * - cref_error_pct
     - 1.15076
     - 1.15076
     - 0
   * - net_ra_ohm
     - 49.6157
     - 49.6157
     - 0
   * - net_rb_ohm
     - 32.2419
     - 32.2419
     - 0
   * - net_tau_ps
     - 162.923
     - 162.923
     - 0
   * - CPU seconds (user and system)
     - 70
     - 50
     - -29 %

zq
~~

The zq deck runs at tt without mismatch and in 30 mismatch samples. Six of the 30 samples moved by
one step of the bisection (62.5 uV), each in its last step, where the input sits within a step of
the trip point.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - deck of a0e40bc
     - deck of 8df4694
     - Change
   * - zq_offset_mv, no mismatch
     - -0.15625
     - -0.15625
     - 0
   * - zq_offset_mv, 3 sigma of 30 samples
     - 3.43185
     - 3.44470
     - +0.0128 mV
   * - zq_offset_mv, largest change of a sample
     -
     -
     - 0.0625 mV (samples 9, 11, 12, 17, 18, 25)
   * - zq_iref_stuck, every run
     - 1
     - 1
     - 0
   * - CPU seconds (user and system), 31 runs
     - 566
     - 344
     - -39 %

Every figure moves by less than 1 ps, 1 mV and 0.1 % for resistances and capacitances, and no flag
or code changes, so the changes are kept.

The caps pair in the table ran one after the other. An earlier run of the changed deck, at a
busier time, took 64 CPU seconds against 62 for the old deck, so the caps saving is the least
certain of the set.

Some settings were tried and dropped:

- edges with a largest step of 20 ps: the slowest pad edge moved by 1.14 ps and the replica edge
  by 1.22 ps, and the run was no cheaper, since the ZQ sweep took most of it.
- ser4 with 20 ps: tx_delay_ps moved by 1.68 ps and ser4_runt_mv by 1.99 mV. With 14 ps the runt
  still read 1.18 mV low. The runt is a peak of so between samples, so it follows the step most.
- des4 with 20 ps: des4_setup_ps moved by 1.73 ps.
- caps with KLU: the real deck printed the same figures, but on the ideal stand-in cells of the
  caps fit's test the AC analyses returned no data and the fit printed no figure, so caps keeps
  the default solver.
- zq with KLU and the shunts: the same figures, and 2 % less CPU time, which is within the noise.

ZQ table
--------

KLU alone, and KLU with the shunts, each left every figure of zq_table as it was except
zq_decision_ns, which fell from 1.56 to 1.27 ns. The deck's timing run gives clk_div no initial
condition, so its operating point picks the divider's phase, and the other solver started the
word clock 3.2 ns later (first rise at 5.32 ns against 2.12 ns). The 1.56 ns is the decision at
the edge at 2.12 ns, and the first decision of the later phase took 1.24 ns. The figure therefore
depends on how the operating point converges. The deck now uses KLU for the trip search, the
sweeps and the decisions, and goes back to the default solver for the timing run, which then
starts in the same phase as before. The shunts are left out, since they would reach the timing
run too.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - zq_table at tt
     - deck of a0e40bc
     - KLU
     - KLU and shunts
     - deck of d22d4b7
   * - zq_decision_ns
     - 1.56064
     - 1.2693
     - 1.2693
     - 1.56064
   * - the other 205 figures
     -
     - equal
     - equal
     - equal
   * - CPU seconds (user and system)
     - 195
     - 169
     - 133
     - 168

The last column ran side by side with a second run of the old deck, which took 218 CPU seconds
and printed the same figures as the first.

Other corners
-------------

Each changed deck ran once more at ss_hot and ff_cold, as changed (the commits named above). The
zq deck ran its 30 mismatch samples at each corner, and no search step stalled. The decision
times of zq_table at ss_hot and ff_cold agree with those of the CI run of commit 773728a (1.99
and 1 ns), so the word clock started in the same phase there too.

.. list-table:: ser4
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_hot
     - ff_cold
   * - ser4_delay_ps
     - 150.499
     - 79.6576
   * - ser4_rise_fall_ps
     - 1.31453
     - 3.5666
   * - ser4_runt_mv
     - 33.5103
     - 38.2826
   * - ser4_margin_ps
     - 1135.87
     - 978.156
   * - ser4_ok
     - 1
     - 1
   * - tx_delay_ps
     - 507.057
     - 285.261
   * - tx_rise_fall_ps
     - 1.33692
     - 3.83625
   * - CPU seconds (user and system)
     - 337
     - 301

.. list-table:: edges
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_hot
     - ff_cold
   * - pad_edge_min_ps
     - 96.1784
     - 66.0136
   * - pad_edge_max_ps
     - 96.2339
     - 67.7144
   * - rep_edge_ps
     - 98.8611
     - 68.0537
   * - replica_skew_ps
     - 0.328981
     - 0.511431
   * - predrv_ps
     - 131.246
     - 82.3416
   * - hybrid_mw
     - 1.66054
     - 2.00931
   * - CPU seconds (user and system)
     - 115
     - 108

.. list-table:: des4
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_hot
     - ff_cold
   * - des4_setup_ps
     - 499.39
     - 633.67
   * - des4_hold_ps
     - 1696.79
     - 1654.19
   * - des4_ok
     - 1
     - 1
   * - CPU seconds (user and system)
     - 57
     - 71

.. list-table:: caps
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_hot
     - ff_cold
   * - cpad_ff
     - 616.545
     - 607.685
   * - cref_ff
     - 152.262
     - 153.544
   * - cref_error_pct
     - 1.51023
     - 1.1426
   * - net_ra_ohm
     - 49.7925
     - 48.8766
   * - net_rb_ohm
     - 32.5135
     - 33.8391
   * - net_tau_ps
     - 198.312
     - 135.506
   * - CPU seconds (user and system)
     - 38
     - 47

.. list-table:: zq
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_hot
     - ff_cold
   * - zq_offset_mv (3 sigma of 30 samples)
     - 3.810218
     - 3.528622
   * - zq_iref_stuck (every run)
     - 1
     - 1
   * - CPU seconds (user and system)
     - 321
     - 341

.. list-table:: zq_table (the per-code decisions and resistances left out)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_hot
     - ff_cold
   * - zq_cal_offset_mv
     - -0.09375
     - -0.21875
   * - zqp_code
     - 18
     - 6
   * - zqn_code
     - 17
     - 6
   * - zqt_code
     - 16
     - 6
   * - zqp_switch_code
     - 18
     - 6
   * - zqn_switch_code
     - 17
     - 7
   * - zqt_switch_code
     - 17
     - 7
   * - zqp_weakest_ohm
     - 626.665
     - 476.437
   * - zqn_weakest_ohm
     - 615.609
     - 478.518
   * - zqt_weakest_ohm
     - 602.774
     - 478.869
   * - zq_decision_ns
     - 1.99026
     - 1.00066
   * - CPU seconds (user and system)
     - 144
     - 130

Commands
--------

The runs were made from the repository root after ``make netlist``, one bench at one corner, for
example:

.. code-block:: sh

   /usr/bin/time -v signoff sim signoff/duplex.toml ser4 --corner tt --out build/cmp/ser4_new_tt
   /usr/bin/time -v signoff sim signoff/duplex.toml zq --corner tt -j 1 --out build/cmp/zq_new_tt

The runs of the old decks used a copy of ``signoff/duplex.toml`` whose ``deck`` entries point at
copies of the decks of commit a0e40bc, with the same command otherwise.

Order of the block runs
-----------------------

The blocks and lane benches each characterise the blocks at their corner
(``duplex.blocks.characterise``, which the lane runs without the ZQ decisions and timing run).
Only the hybrid, pulse and threshold runs need the ZQ codes. The ZQ table run now starts together
with the clock-path runs and the slice run, which need none, and the runs at the ZQ codes follow
when the ZQ table is read. The parameter file is unchanged by the order: at tt the file of the
new order equals that of the old one number for number.

We timed ``BLOCKS_WORKERS=2 python3 -m duplex.blocks --corner tt`` on the schematics, with the
clock path still one sweep, on a machine whose eight cores were shared with other simulations
(load average 4 to 6). Start and end are the first and last file of each run folder, in seconds
from the start of the ZQ table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run
     - ZQ first (a0e40bc)
     - ZQ beside (77a887b)
   * - zq_table
     - 0 to 186
     - 0 to 155
   * - clkpath
     - 186 to 660
     - 0 to 499
   * - last pulse or threshold run
     - 606
     - 574
   * - driver, end
     - 694
     - 612
   * - wall time of the command
     - 695 s
     - 614 s
   * - CPU time of the command
     - 1104 s
     - 1182 s

With two workers the clock path takes one worker for the whole run, so the other runs queue on
the second and the saving is the ZQ table's time less what the queue adds, about 80 s. With the
default four workers the runs at the ZQ codes no longer wait behind the clock path, and the
clock-path sweep alone sets the length. Both columns hold the same work. The CPU time of one
commit varied by up to 17 % between runs with the load of the machine.
