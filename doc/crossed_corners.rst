Crossed corners
===============

The locked corners pair slow transistors with slow passives at low supply and high temperature
(ss_hot), and fast with fast at high supply and low temperature (ff_cold). The specification allows
any supply from 1.14 to 1.26 V and any temperature from -40 to 105 C, and the poly and MIM corners
are independent of the transistors, so we ran each leaf cell's shortest testbench once at the
crossings below before counting the corners as closed. These are design runs and are not part of
CI. The corners are defined in ``corners/crossed.toml``, which includes the sign-off configuration
and adds six corners to the locked three.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res, cap, hbt
   * - ss_cold
     - ss
     - 1.26 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - fs
     - fs
     - 1.2 V
     - 25 C
     - typical
   * - sf
     - sf
     - 1.2 V
     - 25 C
     - typical
   * - ss_hot_fast_passives
     - ss
     - 1.14 V
     - 105 C
     - res and cap bcs, hbt wcs
   * - ff_cold_slow_passives
     - ff
     - 1.26 V
     - -40 C
     - res and cap wcs, hbt bcs

Runs
----

Every figure below comes from the schematics on main (first-cut transistors with estimated wire
loads), none from the model or an extracted layout. Each run was made by::

   signoff sim corners/crossed.toml BENCH --corner NAME --out build/crossed/BENCH_NAME -j 2

The zq bench was run with ``--samples 0`` added, so only its nominal run counts and the
``zq_offset`` row (3 sigma over 30 mismatch samples) was left out. That leaves it the
``zq_no_bias`` row. The comparator's decision time comes from the zq_table bench, which was run
at sf alone. ``make crossed`` reruns the whole set, two runs at a time, prints every row and
fails when a row misses or a run gives no value.

.. list-table::
   :header-rows: 1

   * - bench
     - cells under test
     - CPU at ss_cold
     - crossings run
   * - slice
     - sst_slice
     - 19 s
     - all six
   * - edges
     - predrv, sst_slice, ref_net, replica_seg, slicer loads
     - 301 s
     - ss_cold, ff_cold_slow_passives
   * - caps
     - ref_net, sst_slice, slicer loads
     - 68 s
     - all but fs and sf
   * - ser4
     - ser4 with predrv, clocked by clk_div
     - 328 s
     - ss_cold, fs, sf
   * - des4
     - four slicers and des4
     - 81 s
     - ss_cold, ff_hot, fs
   * - clkpath
     - clk_rx, dly_line, clk_div, clk_copy, edge_ref and the edge slicer
     - 388 s
     - ss_cold, fs, sf
   * - zq
     - zq_cmp
     - 9 s
     - all six
   * - zq_table
     - zq_cmp in zq_cal with sst_slice, clocked by clk_div
     - 147 s at sf
     - sf

Every bench but zq_table at all six crossings would take about 120 CPU-minutes, judging by
ss_cold. To keep near an hour we ran the costly benches only where they are stressed most:

- caps ran first at the passive crossings and ff_hot. edges then ran at the crossing with the
  largest C_ref error after ss_cold (ff_cold_slow_passives, 2.50 %), because a C_ref error
  leaves ref lighter or heavier than pad.
- ser4 and clkpath ran at fs and sf, where the rise and fall of the transmit path and the clock
  duty cycle are unbalanced, and at ss_cold.
- des4 has no rppd or MIM, and its margins were more than three times their limit at the three
  crossings run, so sf and the passive crossings were left out.
- caps was left out at fs and sf, where the poly and MIM stay typical.
- zq_table ran only at sf, where the zq bench failed. Before the decision time moved to
  zq_table, our runs of the zq bench measured it at the other five crossings at 0.93 to 1.73 ns,
  against 6.4 ns.

CPU times rose by up to half when the machine was busy (des4 took 81 s at ss_cold and 123 s at
ff_hot).

The set that ran took 61 CPU-minutes. Not run: edges at ff_hot, fs, sf and
ss_hot_fast_passives, ser4 and clkpath at ff_hot and both passive crossings, des4 at sf and both
passive crossings, caps at fs and sf, and zq_table everywhere but sf.

Results
-------

Each figure is judged against the limit of the row in the sign-off configuration that its bench
feeds. Misses are in bold. The clkpath figures at ss_cold, fs and sf are of the clock path before
``clk_buf`` and without the link's clock load, so they do not close those crossings for the path
as built. The path as built, with the link's load, is under Clock path at every supply and
temperature below.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - limit
     - ss_cold
     - ff_hot
     - fs
     - sf
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - ``slice_up`` (slice)
     - min 360, max 440 ohm
     - 397
     - 397
     - 400
     - 398
     - 397
     - 398
   * - ``slice_down`` (slice)
     - min 360, max 440 ohm
     - 401
     - 397
     - 395
     - 398
     - 396
     - 399
   * - ``slice_flatness`` (slice)
     - max 1.5 %
     - 0.44
     - 0.70
     - 0.57
     - 0.66
     - **1.56**
     - 0.24
   * - ``slice_rppd`` (slice)
     - min 75 %
     - 86.31
     - 83.31
     - 84.13
     - 86.59
     - 79.13
     - 89.91
   * - ``zq_reach_low`` (slice)
     - min 440 ohm
     - 564
     - 496
     - 531
     - 534
     - 519
     - 560
   * - ``zq_reach_high`` (slice)
     - max 360 ohm
     - 296
     - 258
     - 279
     - 271
     - 271
     - 285
   * - ``pad_edge_min`` (edges)
     - min 55 ps
     - 74.7
     - not run
     - not run
     - not run
     - not run
     - 63.3
   * - ``pad_edge_max`` (edges)
     - max 100 ps
     - 79.8
     - not run
     - not run
     - not run
     - not run
     - 66.9
   * - ``replica_edge`` (edges)
     - min 55, max 100 ps
     - 80.7
     - not run
     - not run
     - not run
     - not run
     - 68.1
   * - ``replica_skew`` (edges)
     - max 1 ps
     - **1.17**
     - not run
     - not run
     - not run
     - not run
     - 0.37
   * - ``predrv_delay`` (edges)
     - max 140 ps
     - 108.6
     - not run
     - not run
     - not run
     - not run
     - 80.9
   * - ``hybrid_power`` (edges)
     - max 2.8 mW
     - 2.06
     - not run
     - not run
     - not run
     - not run
     - 2.02
   * - ``cref_match`` (caps)
     - max 5 %
     - 3.96
     - 1.17
     - not run
     - not run
     - 1.67
     - 2.50
   * - ``ser4_delay`` (ser4)
     - max 80 ps
     - **115.7**
     - not run
     - **112.7**
     - **108.9**
     - not run
     - not run
   * - ``tx_rise_fall`` (ser4)
     - max 8 ps
     - 4.53
     - not run
     - 1.92
     - 1.82
     - not run
     - not run
   * - ``ser4_order`` (ser4)
     - min 1
     - 1
     - not run
     - 1
     - 1
     - not run
     - not run
   * - ``ser4_runt`` (ser4)
     - max 60 mV
     - 38.3
     - not run
     - 40.0
     - 34.1
     - not run
     - not run
   * - ``ser4_retime`` (ser4)
     - min 400 ps
     - 1055
     - not run
     - 1045
     - 1041
     - not run
     - not run
   * - ``des4_setup`` (des4)
     - min 150 ps
     - 551.2
     - 603.9
     - 578.3
     - not run
     - not run
     - not run
   * - ``des4_hold`` (des4)
     - min 150 ps
     - 1674
     - 1666
     - 1673
     - not run
     - not run
     - not run
   * - ``des4_order`` (des4)
     - min 1
     - 1
     - 1
     - 1
     - not run
     - not run
     - not run
   * - ``clk_fixed`` (clkpath)
     - max 350 ps
     - 251.3
     - not run
     - 231.8
     - 225.1
     - not run
     - not run
   * - ``clk_range`` (clkpath)
     - min 300 ps
     - 627.7
     - not run
     - 525.5
     - 517.6
     - not run
     - not run
   * - ``clk_step`` (clkpath)
     - max 20 ps
     - 13.4
     - not run
     - 11.4
     - 10.3
     - not run
     - not run
   * - ``clk_monotonic`` (clkpath)
     - min 0 ps
     - 4.94
     - not run
     - 6.13
     - 3.52
     - not run
     - not run
   * - ``clk_duty`` (clkpath)
     - max 2 %
     - 0.53
     - not run
     - 0.06
     - 0.34
     - not run
     - not run
   * - ``clk_phase`` (clkpath)
     - max 10 ps
     - 4.19
     - not run
     - 2.51
     - 2.03
     - not run
     - not run
   * - ``clk_half_ui`` (clkpath)
     - min 390, max 410 ps
     - 396.3
     - not run
     - 396.4
     - 399.8
     - not run
     - not run
   * - ``clk_copy_match`` (clkpath)
     - max 20 ps
     - 17.0
     - not run
     - 9.40
     - 18.5
     - not run
     - not run
   * - ``clk_vote_boundary`` (clkpath)
     - min 380, max 420 ps
     - 400.7
     - not run
     - 391.6
     - 404.8
     - not run
     - not run
   * - ``clk_vote_single`` (clkpath)
     - min 1, max 1
     - 1
     - not run
     - 1
     - 1
     - not run
     - not run
   * - ``clk_vote_table`` (clkpath)
     - max 0
     - 0
     - not run
     - 0
     - 0
     - not run
     - not run
   * - ``clk_vote_early`` (clkpath)
     - min 1
     - 1
     - not run
     - 1
     - 1
     - not run
     - not run
   * - ``edge_ref_level`` (clkpath)
     - max 5 mV
     - 0.50
     - not run
     - 0.91
     - 0.60
     - not run
     - not run
   * - ``zq_no_bias`` (zq)
     - min 1
     - 1
     - 1
     - 1
     - no value
     - 1
     - 1
   * - ``zq_decision`` (zq_table)
     - max 6.4 ns
     - not run
     - not run
     - not run
     - 1.31
     - not run
     - not run
   * - ``zq_reach_up`` (zq_table)
     - max 1200 ohm
     - not run
     - not run
     - not run
     - 538
     - not run
     - not run
   * - ``zq_reach_term`` (zq_table)
     - max 1200 ohm
     - not run
     - not run
     - not run
     - 534
     - not run
     - not run

Clock path at every supply and temperature
------------------------------------------

The clock path with the link's eight-wire clock load ran at each crossing of slow, typical and
fast transistors (passives wcs, typ and bcs with them) with 1.14 and 1.26 V and -40 and 105 C,
by ``signoff sim signoff/duplex.toml clkcross --corner C --at vdd=V --at temp=T`` on commit
4b54319 (schematic). The bench is the blocks bench's sweep alone, with ``delay_loop`` in Icarus on
its 64 votes. The trained phase is D_clk less whole UIs at the code the search returns, against
the 380 to 420 ps of ``clk_trained``.

.. list-table::
   :header-rows: 1

   * - process, supply, temperature
     - D_clk at code 0 and 63 (ps)
     - copy against main, worst code (ps)
     - code returned, D_clk (ps)
     - trained phase (ps)
   * - ss, 1.14 V, 105 C (ss_hot)
     - 479.7, 1284.0
     - 10.6
     - 56, 1205.1
     - 405.1
   * - ss, 1.14 V, -40 C
     - 466.6, 1313.3
     - 50.6
     - 58, 1241.8
     - **441.8**
   * - ss, 1.26 V, 105 C
     - 389.1, 1042.5
     - 7.0
     - 1, 398.2
     - 398.2
   * - ss, 1.26 V, -40 C
     - 360.5, 995.0
     - 18.4
     - 7, 422.4
     - **422.4**
   * - tt, 1.14 V, 105 C
     - 376.0, 962.4
     - 11.2
     - 2, 391.0
     - 391.0
   * - tt, 1.14 V, -40 C
     - 371.5, 982.0
     - 38.3
     - 5, 413.2
     - 413.2
   * - tt, 1.26 V, 105 C
     - 309.6, 788.9
     - 12.1
     - 12, 390.6
     - 390.6
   * - tt, 1.26 V, -40 C
     - 292.4, 761.2
     - 12.3
     - 17, 414.7
     - 414.7
   * - ff, 1.14 V, 105 C
     - 294.5, 705.2
     - 14.9
     - 16, 390.0
     - 390.0
   * - ff, 1.14 V, -40 C
     - 290.6, 713.0
     - 19.9
     - 18, 404.5
     - 404.5
   * - ff, 1.26 V, 105 C
     - 245.2, 584.7
     - 17.9
     - 28, 390.3
     - 390.3
   * - ff, 1.26 V, -40 C (ff_cold)
     - 231.8, 563.2
     - 15.5
     - 33, 403.6
     - 403.6

Every crossing trains on a far eye's centre. At slow transistors and 1.14 V the line's range holds
3 UI/2 and the search ends there, and elsewhere it ends near UI/2. The narrowest reach is at ss,
1.26 V, 105 C, where code 0 is 389 ps, 11 ps short of UI/2, and a path 11 ps slower there would
hold no centre within codes 1 to 62. The two misses are at -40 C with slow transistors. There the
edge slicer reads a rising pad about 55 ps late (the votes turn at main + copy 55 ps past three UI
at 1.14 V and past one UI at 1.26 V), and at 1.14 V the copy also runs 39 ps short of the main
path near code 58, so the votes change about (55 + 39) / 2 ps of D_clk past the centre and the
search ends one code below that. Row ``clk_trained_ss_cold_low`` holds the 1.14 V crossing in CI,
and the failure notes Edge slicer late at cold and Copy short at the top codes give the causes and
what was tried.

What failed
-----------

Four rows miss or give no value. None of them was mended here, since each fix changes a cell that
other benches and the lane depend on.

- ``slice_flatness`` at ss_hot_fast_passives is 1.56 % against 1.5 %. Fast poly lowers the rppd
  share of the slice to 79.1 % (86.3 % at ss_cold), so the slow, hot transistor, whose
  resistance depends on the voltage across it, carries more of the slice.
- ``replica_skew`` at ss_cold is 1.17 ps against 1 ps. Ref leads pad by 0.91 ps on the rising step
  and 1.17 ps on the falling step. The caps bench at the same corner gives the largest C_ref error
  of the crossings (3.96 %, 4 C_ref below C_pad), so ref is the lighter node. At
  ff_cold_slow_passives the skew is 0.37 ps.
- ``ser4_delay`` misses at every crossing run, with 115.7 ps at ss_cold, 112.7 ps at fs and
  108.9 ps at sf against 80 ps. The other ser4 rows hold with margin, and ``tx_rise_fall`` stays
  under 5 ps.
- The zq bench gives no value at sf. ngspice stops the fifth step of the offset search (input
  at 0.601 V, 1 mV above mid-supply) at 16.6 ns with a time step too small on the comparator's
  ``bias`` node, so the run is void and ``zq_no_bias`` has no value. zq_table at the same corner
  passes, with a decision time of 1.31 ns.

Everything else holds at every crossing run. The closest rows are ``clk_copy_match`` at sf
(18.5 ps against 20 ps) and ss_cold (17.0 ps), and ``cref_match`` at ss_cold (3.96 % against 5 %).
The zq comparator's nominal offset is at most 0.6 mV at the five crossings where the zq bench
finished. It is not judged here, because its row is 3 sigma over the mismatch run.

No row with ``at`` was added to the sign-off configuration. The two supply and temperature misses
are on the edges and ser4 benches, which take about 5 CPU-minutes a run, and ``ser4_delay`` is
already a row at every locked corner. The process and passive misses cannot be expressed with
``at``.
