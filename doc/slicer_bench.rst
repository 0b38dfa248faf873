Slicer benches
==============

We measure the slicer on trial slicers. Each sits behind the hybrid's resting impedances (31 ohm
and 150 fF at pad, 123 ohm and 40 fF at ref), takes 12.5 uA into iref, is clocked by a phase of a
real clk_div from the local clock and drives des4's input inverter on q. A phase without a trial
slicer carries the gates that the slicer puts on clk (13 um of NMOS and 4.5 um of PMOS) and its
10 fF of clock wire, and ck0 and ck2 carry des4's clock pins. In the lane each phase reaches the
slicers through clk_buf with eight wires' clock pins on it, so these benches' clock edges are not
the lane's (``bench_clock_drivers`` in ``signoff/pending``). A trial's trim codes
are set as voltages on two nodes (33 V for code 33), which the trial turns into bits behind
1 kohm as the core's flops would hold them. The edge slicer's trial is ``clk_path``'s StrongARM edge
slicer, which takes no bias current.

Search over successive words
----------------------------

Every trial decides once a word (3.2 ns), and ``benches/slicer_search.inc`` sets its input, trim
codes and common mode between one decision and the next. One trial slicer therefore serves many
measurements in one transient, and a bench costs about the number of trial words that it needs.
Each deck gives the search a list of jobs:

- a threshold, for which pad steps out from a guess, doubling its stride, until the decision
  turns, and then bisects to a bracket of 0.1 mV (0.25 mV for untrimmed offsets)
- the sampling instant of a rising or a falling step, by the same search on the step's time
- a run of decisions at +10 mV and -10 mV in turn

The search reads q against qb 1.3 ns after each clock edge and applies the next input then, 1.9 ns
ahead of the next edge. After a change of trim code or common mode it leaves one word unread,
because the trim bias may take up to a word to settle. A trim code's guess comes from the nearest
codes that any trial has found, between two of them where it can, and the first stride is smaller
the better founded the guess is. In the blocks bench the codes wait in one queue and go to
whichever trial is free, farthest code first, so the four trials finish together.

``duplex.slicer`` takes every figure from the waveforms and none from the search's own
bookkeeping. It reads the codes and ref level 0.1 ns before each edge, pad_s minus ref for a
level, the time at which a step on pad_s crosses its middle, and q against qb 1.3 ns after the
edge. A word
whose codes or level differ from the word before is a settling word and is left out. A threshold
lies between the highest level decided low and the lowest decided high. A decision against the
input, or a bracket wider than the search's resolution, fails the figure.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 16 38 46

   * - Bench
     - Trial slicers
     - Rows
   * - ``slicer``
     - two data slicers and the edge slicer, all on ck1
     - slicer_aperture
   * - ``slicer_mid``
     - one on each phase, two of them with 0.5 fF more on oa or on ob
     - slicer_offset_sys, slicer_decision, slicer_imbalance
   * - ``slicer_cap``
     - two with static clocks, three clocked and one frozen for the noise
     - slicer_input_cap_inp and _inn, and ``noise_rms_v`` for the model
   * - ``blocks``, thresholds
     - four on the hybrid's resting level, one run for each trim
     - the model's trim tables and the slicer_trim rows
   * - ``des4``
     - four slicers into des4, 250 mV inputs and then 10 mV
     - des4_setup, des4_hold, des4_order, des4_setup_10mv
   * - ``slicer_kick``
     - the lane's receive side on each own level
     - slicer_kickback
   * - ``slicer_lane``
     - four slicers into des4 on the lane's receive clock and levels
     - slicer_lane_errors, slicer_lane_decision_tt, _ss_hot and _ff_cold

slicer_mid is also the short bench of the fault slicer_trim_swap.

Slicers on the lane's clock and levels
--------------------------------------

The other slicer benches hold the common mode at 0.25, 0.6 and 0.95 V and clock from clk_div's
ring. In the lane the common mode follows both bits, and with both ends sending a 0 the pad sits
within a few millivolts of ground and ref near 0.23 V. The ``slicer_lane`` bench
(``duplex/slicer_lane.py``, deck ``benches/slicer_lane.sp``) drives the four data slicers as
``lane_rx`` does:

- one pad source through 31 ohm with the pad's 150 fF and one ref source through 123 ohm with
  40 fF, the four slicers on both, trims at code 32 and 50 uA into the shared iref
- q0 to q3 into des4, whose outputs carry the core flops' 5 fF
- the forwarded clock through the wire and ``clk_path`` at delay code 32, with the link's clock
  load of seven more wires and the whole spine, as in ``benches/lane_clock.inc``

The levels of the four (own, far) states come from the model's parameter file of the corner
(``duplex/data/CORNER.json``). Own 0 and own 1 give the hybrid's resting levels with the far
end at mid-rail, and the far bit moves pad by half the peak of the far end's pulse response
either way. At tt the file puts pad at 0.004, 0.448, 0.753 and 1.197 V and ref at 0.225 and
0.974 V, so pad minus ref is about 222 mV either way at common modes of 0.11, 0.34, 0.86 and
1.09 V.

The command runs the deck twice. A 20 ns run with pad and ref held at their first levels gives
each phase's sampling instant (its rising VDD/2 crossing) after 12 ns. The second run places
144 bits on those instants: far PRBS7 (seed 0x71) with 100 ps edges centred UI/2 before each
instant, and own PRBS7 (seed 0x54) moving pad and ref together with 100 ps edges centred on
the instant. Each edge leads by its node's RC delay (5.6 ps at pad, 8.9 ps at ref), so that the
node crossings land on their marks. With these seeds every slicer sees the pad reach ground at
least twice from each of the other three states.

The post reads each decision's bit as the sign of pad minus ref a quarter UI after its instant,
and puts it at the low common mode where the pad is then below VDD/8. q is read at the slicer's
next instant and must lie within 10 % of VDD of the rail of the bit, or the decision counts as
wrong. Where q changes, the delay is from the instant to q's last VDD/2 crossing before the next
instant. The run fails unless every far crossing (pad minus ref through zero) lies within 20 ps
of UI/2 before its instant and every own edge (ref through its middle) within 10 ps of its
instant.

The delay rows follow from the latency row (1.5 ns, select edge to pad plus far crossing to SR
latch). The far crossing lies UI/2 ahead of the instant, so clock to q may take 1500 ps less the
transmit part less 400 ps. The transmit parts are 405 ps at tt, 541 ps at ss_hot and 305 ps at
ff_cold (``latency_tx_ns`` of the lane by ``signoff sim`` at each corner on 4829a24, schematic),
which leaves 695, 559 and 795 ps. The tt row holds 640 ps, the figure of a transmit part of
460 ps, so it is 55 ps tighter than the latency row needs there.

The bench ran by ``signoff sim signoff/duplex.toml slicer_lane --corner C`` on the schematics of
5e28a8e at tt and ss_hot and of e99e388 at ff_cold, which differ only in how much spread the clock
run accepts. Every far crossing lay within 1.6 ps of its mark and every own edge within 1.4 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - errors (of 143 decisions, 34 with the pad near ground)
     - 1
     - 0
     - 2
   * - decision_low_ps, worst / median
     - 699.9 / 541.6
     - 739.9 / 601.6
     - 712.2 / 536.0
   * - decision_other_ps, worst / median
     - 435.1 / 353.5
     - 508.3 / 389.4
     - 429.8 / 317.2
   * - limit of decision_ps
     - 640
     - 559
     - 795
   * - CPU time of ``signoff sim``
     - 276 s
     - 258 s
     - 290 s

Every wrong decision has the pad at 0.004 V and ref at 0.23 to 0.24 V. At tt slicer 1 left q high
for a far 0, and at ff_cold slicer 1 did the same and slicer 0 turned q from low to high, as
slicer 0 did in the lane (failure note Slicer 0 loses a bit at 0 V common mode). The decisions with
the pad near ground are the slowest at every corner and miss the rows at tt and ss_hot. The other
common modes stay within the limits.

Those runs had folding-node resets of 0.3 x 1 um. With the resets of 42ceca5 the bench reads no
wrong decision at any corner and meets every delay row (slicer note, table Decisions at the
lane's levels).

Trims
-----

The trims are measured once, in the blocks bench, where the model's tables come from. Its
thresholds run holds the four slicers on the hybrid's resting level and resistances at the ZQ codes,
trim_n at the high level and trim_p at the low level with the other trim at code 32.

With B binary bits below the thermometer-decoded top bits (``BINARY_BITS`` in
``duplex/slicer.py``), a trim is measured at code 0, at each binary bit alone, at each thermometer
unit with no binary bit set, at the code below each unit (the binary part's carry into it), and at
31, 33 and 63. The slicer has four binary bits, so the codes are 0, 1, 2, 4, 8, 15, 16, 31, 32,
33, 47, 48 and 63. The table takes a code's threshold as that of its thermometer level plus the weights
of its binary bits, each weight measured from code 0. The steps of all 63 code changes follow from
the table. The steps measured directly at each carry and at 32 to 33 are added to them, and the
largest and smallest of these are the step rows. The additive rows compare every measured code
with the table, so a binary weight that changes with the thermometer level, or a carry that the
table does not predict, shows there. The model takes the same table, except that where a step of
it goes backwards the model gets the nearest table that never falls, since the logic's trim search
assumes one. threshold_n_fit_mv and threshold_p_fit_mv give the largest distance between the
model's table and a measured threshold.

Sampling instant and noise
--------------------------

The sampling instant is the time after the slicer's clock edge at which a step of 40 mV with 50 ps
edges, centred on the slicer's own threshold, flips the decision. The search finds it to 0.5 ps for
a rising and a falling step. slicer_aperture is the largest difference between a data slicer at
0.25 or 0.95 V and the edge slicer on edge_ref's VDD/2, step for step of the same direction, all
three on the same clock.

ngspice's devices are silent in a transient, so the noise is an estimate from a .noise run, and we
quote it as such. A clocked trial gives the integration window at each level, from the clock's
mid-rail crossing until the common mode of ``da`` and ``db`` has fallen by half the supply, and
the voltages of ``da``, ``db``, ``fa``, ``fb``, ``oa`` and ``ob`` half way through it. A second
slicer holds its clock high with those nodes on 1 kH from sources at those voltages, which fixes
its operating point at mid-integration and leaves the nodes to integrate above 1 MHz. The
input-referred density at ``da`` against ``db``, integrated over the window's sinc-squared
response, is ``noise_rms_v``. It leaves out the latch's own noise and the change of operating
point through the window.

Results
-------

These are the benches on the folded-summing slicer with the mirrored trim_n path, by ``signoff sim
signoff/duplex.toml BENCH --corner C`` on the schematics of 0dbf569, whose schematics and decks
are those of 30e0b35, on which slicer, slicer_mid, slicer_cap, des4 and blocks ran at tt.
slicer_kick ran at tt only. The trim bias of dc4674c, whose unit diodes are fed by copies of the
bias diodes, came after these runs, and the benches were not rerun on it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - aperture_ps
     - 156.4
     - 81.0
     - 70.0
   * - sampling instant, data slicer at 0.25 V, rising / falling step
     - 155.9 / 156.0 ps
     - 121.5 / 95.2 ps
     - 190.3 / 174.1 ps
   * - sampling instant, data slicer at 0.95 V, rising / falling step
     - 204.4 / 204.5 ps
     - 164.5 / 162.2 ps
     - 270.3 / 262.9 ps
   * - sampling instant, edge slicer at VDD/2, rising / falling step (the folded-summing edge slicer of those runs)
     - 108.4 / 48.1 ps
     - 83.5 / 91.7 ps
     - 200.3 / 199.0 ps
   * - offset_sys_mv, 0.95 / 0.25 V
     - 0.38, 0.38
     - 0.38, 0.63
     - 0.13, 0.38
   * - decision_ps
     - 579.1
     - 641.5
     - 616.3
   * - imbalance_errors (of 12)
     - 0
     - 0
     - 0
   * - input_cap_inp_ff, input_cap_inn_ff
     - 8.03, 8.03
     - 7.95, 7.96
     - 8.63, 8.63
   * - noise_rms_v, 0.25 / 0.6 / 0.95 V
     - 0.93, 1.40, 0.63 mV
     - 1.27, 3.52, 0.83 mV
     - 0.76, 0.63, 0.53 mV
   * - des4_setup_10mv_ps
     - 208.3
     - -1725.9 (words wrong)
     - 215.4
   * - kickback_mv
     - 0.186
     -
     -
   * - trim_n_reach_mv, to code 0 / to code 63
     - 91.4, 105.1
     - 69.9, 75.1
     - 123.0, 145.8
   * - trim_p_reach_mv, to code 0 / to code 63
     - 94.9, 78.4
     - 73.7, 63.4
     - 127.0, 100.7
   * - trim_step_max_mv, trim_step_min_mv
     - 13.72, -25.82
     - 12.92, -20.17
     - 13.20, -20.98
   * - trim_n_residue_mv, trim_p_residue_mv
     - 28.24, 11.98
     - 21.77, 14.85
     - 24.81, 19.53
   * - train_us
     - 14.77
     - 14.77
     - 14.77
   * - cref_error_pct (caps)
     - 3.41
     - 1.62
     - 6.34

The logic trains on the model's tables at every corner. Both trims reach beyond 60 mV each way,
but neither is additive, so the step rows miss. The steps measured directly at the carries and at
32 to 33 are 1.6 to 4.3 mV at tt, all positive. On the n trim at tt, bit 2 alone moves the
threshold by 20.7 mV from code 0 against 4.3 mV for bit 1, and the table built from code 0's
weights misses code 31 by 28.2 mV. The p trim moves about 3.2 mV a unit from code 0 to 16 and 2.6
mV from 48 to 63 at tt, and its table misses code 47 by 12.0 mV. Each code is read from the second
word after its change, and how far the trim bias's settling after a change (note Slicer) moves
these tables was not run.

The data slicers sample 43 to 89 ps later at 0.95 V than at 0.25 V. With 10 mV at its inputs at ss_hot,
des4 receives wrong words. The causes were not isolated.

CPU time
--------

At tt, by ``/usr/bin/time`` around ``signoff sim`` on a machine loaded 6 to 8 on 8 cores, so good
to about 20 %: slicer 104 CPU-s, slicer_mid 79, slicer_cap 84, des4 189, caps 159, slicer_kick 624
and blocks 1,846 (two workers, 16 minutes of wall time). At ss_hot slicer took 154 CPU-s,
slicer_mid 93, slicer_cap 112, des4 198 and blocks 2,069 (one worker), and blocks took 2,120 at
ff_cold (one worker). slicer_kick's cost is its ZQ sweep (about 1,200 Newton iterations) and the
operating point of the powered lane sides (about 1,500, by dynamic gmin stepping), not its
transient.
