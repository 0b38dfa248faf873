Slicer benches
==============

We measure the slicer on trial slicers. Each sits behind the hybrid's resting impedances (31 ohm
and 150 fF at pad, 123 ohm and 40 fF at ref), takes 12.5 uA into iref, is clocked by a phase of a
real clk_div from the local clock and drives des4's input inverter on q. A phase without a trial
slicer carries a slicer's clock input in gate load, and ck0 and ck2 carry des4's clock pins as
clk_div's own dummies carry them on ck1 and ck3, so no phase rises into a lighter divider than in
the lane. A trial's trim codes are set as voltages on two nodes (33 V for code 33), which the
trial turns into bits behind 1 kohm as the core's flops would hold them.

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

slicer_mid is also the short bench of the fault slicer_trim_swap.

Trims
-----

The trims are measured once, in the blocks bench, where the model's tables come from. Its
thresholds run holds the four slicers on the hybrid's resting level and resistances at the ZQ codes,
trim_n at the high level and trim_p at the low level with the other trim at code 32.

With B binary bits below the thermometer-decoded top bits (``BINARY_BITS`` in
``duplex/slicer.py``), a trim is measured at code 0, at each binary bit alone, at each thermometer
unit with no binary bit set, at the code below each unit (the binary part's carry into it), and at
31, 33 and 63. The table takes a code's threshold as that of its thermometer level plus the weights
of its binary bits, each weight measured from code 0. The steps of all 63 code changes follow from
the table. The steps measured directly at each carry and at 32 to 33 are added to them, and the
largest and smallest of these are the step rows. The additive rows compare every measured code
with the table, so a binary weight that changes with the thermometer level, or a carry that the
table does not predict, shows there. The model takes the same table, except that where a step of
it goes backwards the model gets the nearest table that never falls, since the logic's trim search
assumes one. threshold_n_fit_mv and threshold_p_fit_mv give the largest distance between the
model's table and a measured threshold.

On the present slicer the p trim's table steps back by up to 106 mV at tt, and even the table
that never falls leaves flat runs on which the logic's trim check fails: ``python3 -m tb.train``
on the parameter file of a blocks run at tt on 128147f, with its tables made as now, ends with
status 6 at end B. The blocks and lane benches stop there until the slicer is replaced. The square fit through four codes that the model had before hid
those steps.

Sampling instant and noise
--------------------------

The sampling instant is the time after the slicer's clock edge at which a step of 40 mV with 50 ps
edges, centred on the slicer's own threshold, flips the decision. The search finds it to 0.5 ps for
a rising and a falling step. slicer_aperture is the largest difference between a data slicer at
0.25 or 0.95 V and the edge slicer on edge_ref's VDD/2, step for step of the same direction, all
three on the same clock.

ngspice's devices are silent in a transient, so the noise is an estimate from a .noise run, and we
quote it as such. A clocked trial gives the integration window at each level, from the clock's
mid-rail crossing until the integrating nodes' common mode has moved by half the supply, and the
node voltages half way through it. A second slicer holds its clock high with those nodes and the
latch outputs on 1 kH from sources at those voltages, which fixes its operating point at
mid-integration and leaves the nodes to integrate above 1 MHz. The input-referred density at the
nodes, integrated over the window's sinc-squared response, is ``noise_rms_v``. It leaves out the
latch's own noise and the change of operating point through the window.

Results on the present slicer
-----------------------------

These runs check the benches on the slicer of 8c9fe96 before its redesign (``signoff sim
signoff/duplex.toml BENCH --corner C``, schematic). They ran on 7ecb006, whose decks are those of
104a993 but for slicer_kick, except slicer and slicer_mid at tt and slicer_kick on 104a993 and
des4 at tt on 128147f. They are not the new slicer's figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - aperture_ps
     - 85.0
     - 89.4
     - 65.4
   * - offset_sys_mv, 0.95 / 0.25 V
     - 1.63, 0.63
     - 1.38, 0.38
     - 1.63, 0.38
   * - decision_ps
     - 255.5
     - 363.3
     - 187.8
   * - imbalance_errors (of 12)
     - 6
     - 6
     - 6
   * - noise_rms_v, 0.25 / 0.6 / 0.95 V
     - 1.26, 0.74, 1.19 mV
     - 1.08, 0.80, 1.40 mV
     - 1.01, 0.62, 1.11 mV
   * - des4_setup_10mv_ps
     - 497.5
     - 382.1
     - 572.8
   * - kickback_mv
     - 0.079
     -
     -

The present slicer's thresholds and instants follow the time step (failure note Latch resolving
before the pairs). With a largest step of 10 ps in place of 20 ps, at tt, the offsets stayed within
0.25 mV and the imbalance errors stayed 6, decision_ps rose from 255.5 to 261.8 ps and aperture_ps
fell from 85.0 to 74.5 ps, the edge slicer's instant for a rising step moving by 14 ps.

CPU time
--------

At tt, by ``/usr/bin/time`` around ``signoff sim`` on a machine loaded 7 to 10 on 8 cores, so
good to about 20 %: slicer 106 CPU-s, slicer_mid 89, slicer_cap 68, des4 218 (both runs),
slicer_kick 506. The blocks bench's two threshold runs took 400 CPU-s on the present slicer, whose
scattered thresholds make the searches long (``duplex.blocks.measure_thresholds`` called at tt on
dd87d2b with the hybrid at 0.95 and 0.9529 V, 31.3 and 126 ohm, and at 0.25 and 0.2465 V, 31.4 and
126.4 ohm). slicer_kick's cost is its ZQ sweep (about 1,200 Newton iterations)
and the operating point of the powered lane sides (about 1,500, by dynamic gmin stepping), not its
transient.
