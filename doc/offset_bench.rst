Offset bench
============

The offset bench gives the slicer offset after trim on every mismatch sample, 30 samples at each
of tt, ss_hot and ff_cold. It trims the four slicers of one wire as the logic does, with the far
end quiet and the own driver held high and then low, on the levels that the sample's own hybrid
gives, and then reads what the trims leave. Sign-off runs ``python3 -m duplex.offset`` once a
sample. The command runs four decks in turn on the same header, so every deck draws its devices'
mismatch from the sample's seed.

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - What it does
   * - ``offset_zq.sp``
     - zq_cal against the 400 ohm precision resistor, as zq_table arranges it. A first DC sweep
       takes the pull-up's 32 codes and then the network's in Gray order, a second the
       pull-down's with the pull-up at its result, and the logic's SAR runs on those levels. The
       comparator decides at exactly VDD/2, because its own offset is the zq bench's. A code at
       an end stop fails the run.
   * - ``offset_hybrid.sp``
     - The driver's 8 slices, the replica's 2 and ref_net on those codes, with the channel's far
       end and both neighbours at mid-rail through 50 ohm. One DC sweep holds the own driver high
       and then low and steps 1 mA into both nodes, which gives pad and ref and their Thevenin
       resistances. The capacitances come from the admittance at 5 GHz at each state's resting
       level.
   * - ``offset_clock.sp``
     - clk_div at 625 MHz with 50 ps edges through 50 ohm, loaded as in the lane: a slicer on
       each phase and des4 on ck0 and ck2. It reads each phase's 20 to 80 % rise and fall, the
       charge that the slicer's clock pin takes on the rise, and the output resistance at the
       phase's resting rail.
   * - ``offset.sp``
     - The four slicers, each on its own copy of the hybrid's sources, clocked together and
       trimmed one SAR step a clock period. q and qb carry 5 fF each for des4's input and wire.

The hybrid stays out of the slicers' deck, because with its 1,900 transistors in the matrix the
slicer transient cost more than four times as much (failure note Hybrid and slicers in one transient).

Clock
-----

Each slicer's clock is a trapezoid behind the divider's output resistance (the mean of its
pull-up and pull-down figures), into the slicer's pin with the 10 fF wire that clk_div carries on
each output. ``duplex.offset`` sets the ramps so that the 20 to 80 % rise and fall at the pin
equal those of the clk_div phase that clocks the same slicer in the lane. For that it treats the
pin as the RC of the resistance and the pin's charge over the supply. The four sources switch at
once. The slicer deck reads its own pins on the first period, and a rise or fall more than 10 %
away from clk_div's fails the run.

The clock deck reads the output resistance in its transient. It steps 20 uA into each phase
1.3 ns after that phase's last edge, when the phase and the slicer on it have settled, and
divides the step in voltage by the current. A phase that moves by more than 0.2 mV in the 40 ps
before the step fails the run. An AC analysis at the operating point does not serve, because
clk_div's operating point can leave a phase near mid-rail. On sample 1 at tt it held ck0 at
1.04 V, where the AC analysis read 1.9 kohm and no ramp could reach clk_div's edges.

The period is one word, 3.2 ns, high for half of it as clk_div's phases are. Each decision is
read 1.45 ns after the rising edge, while the clock is still high, and the next input and codes
are applied then. A decision counts only when q, qb and the latch outputs oa and ob all sit
within 20 % of the supply from their rails, with q on the side of oa. oa and ob are read as
well as q, because a latch that resolved only after the clock fell would leave q at the last
decision. The deck times each decision from the clock pin's 50 % point to the winning latch
output's and prints the slowest as ``decision_ps``.

Schedule
--------

All four slicers take the same steps. A kept trial bit follows a high decision, as in the logic
(``rtl/trim_sar.sv``). Every input step is split evenly between pad and ref, so the common mode
stays put.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Steps
     - Decision
   * - 0 to 5
     - trim_n SAR from 32 at the high level (own driver high), trim_p at 32
   * - 6 to 11
     - trim_p SAR from 32 at the low level (own driver low), trim_n at its code
   * - 12 to 16
     - bisection of the input at the high level with both trims, +-12 mV, 0.75 mV at the end
   * - 17, 18
     - trim_n one code up at the bisection's upper bound (must decide low) and one code down at
       its lower bound (must decide high)
   * - 19 to 23
     - bisection at the low level with both trims
   * - 24, 25
     - trim_p one code up and one code down, as for trim_n
   * - 26 to 29
     - bisection at mid-rail (pad and ref at VDD/2 through the mean of both states' impedances),
       both trims applied, +-12 mV, 1.5 mV at the end

A decision that does not count fails the run, as does a pause that falls short of its time, a
missing level or clock file, or any ngspice error. An offset outside the +-12 mV window reads at
least 11.6 mV and fails the 10 mV row. A bisection that never moved one of its bounds leaves that
level's threshold outside the window, where a code either side proves nothing, so the trim's
monotonic flag is cleared. A trim at an end stop has no code beyond it, and its flag is cleared
too.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Count
     - Meaning
   * - ``offset_mv``
     - 12
     - magnitude of the residue at the high level, at the low level and at mid-rail, for slicer
       0 to 3 in turn
   * - ``trim_monotonic``
     - 8
     - 1 when both codes either side of the final code move the threshold the right way,
       trim_n then trim_p for each slicer
   * - ``trim_n_code``, ``trim_p_code``
     - 4 each
     - final codes
   * - ``zqp_code``, ``zqn_code``, ``zqt_code``, ``rest_high_mv``, ``rest_low_mv``,
       ``clock_ohm``, ``clock_rise_ps``, ``clock_fall_ps``, ``decision_ps``
     - 
     - the sample's operating point, which no row reads

Tests
-----

``tests/test_offset.py`` runs the decks on behavioural stand-ins. Four slicers of known unequal
offsets reach the SAR's codes and residues, and one whose trim_p moves its high-level threshold
shows that the high level is read again after trim_p. A DAC step that goes backwards at the
final code clears its flag, as do an end stop and a threshold outside the window. A slicer that
never resolves fails the run, and so does one whose latch outputs settle only after the read,
as does a missing or garbled level file or a missing clock file. The stand-in's latch outputs
follow the clock behind 10 kohm and 10 fF, and the deck must time them at 69 ps, and at 139 ps
behind 20 kohm, within 15 ps. The clock deck reads a divider stand-in of known ramps and
resistances, unequal in both orders, and fails on a phase that never moves or on a divider whose
phases all rest high. The ZQ deck runs on a zq_cal stand-in whose three legs are linear in their
codes with different thresholds, so a wrong decoding or a pull-up not held at its own code during
the pull-down search changes the codes, and a leg at an end stop fails the run. The hybrid deck
runs on linear stand-ins of known levels, resistances and capacitances, and on one with a
junction on ref, whose capacitance must be read at the resting level.

Results
-------

The figures below come from the slicer of commit c96978a on its schematic, with clk_div and
des4 on their schematics and sst_slice and ref_net extracted. The runs are ``signoff sim
signoff/duplex.toml offset --corner CORNER --samples N`` on commit bdbc795, 30 samples at tt with
``-j 2`` and 3 samples at ss_hot and at ff_cold with ``-j 1``. The slicer of commit ca04fcf feeds
its trim unit diodes from copies of the bias diodes. On it, samples 1 and 2 at tt (``--samples 2
-j 2`` on commit 4bafcb9) left 19 of 24 residues within 10 mV, every pair's within 3.4 mV and 5 of
the 8 mid-rail residues at 11.25 mV, set 14 of 16 flags, and took 196 CPU-s a sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 30 samples
     - ss_hot, 3 samples
     - ff_cold, 3 samples
   * - offset_mv within 10 mV
     - 289 of 360
     - 25 of 36
     - 34 of 36
   * - offset_mv within 10 mV, high / low / mid-rail
     - 120 / 115 / 54 of 120
     - 12 / 11 / 2 of 12
     - 12 / 12 / 10 of 12
   * - worst offset_mv, high / low level
     - 3.38 / 11.62 (beyond 11.25 mV)
     - 6.38 / 11.62 (beyond 11.25 mV)
     - 6.38 / 3.38
   * - worst offset_mv, mid-rail
     - 11.25 (beyond 10.5 mV)
     - 11.25 (beyond 10.5 mV)
     - 11.25 (beyond 10.5 mV)
   * - trim_monotonic flags set, trim_n / trim_p
     - 113 / 58 of 120
     - 10 / 2 of 12
     - 12 / 6 of 12
   * - final codes at an end stop
     - 2 of 240
     - 0 of 24
     - 0 of 24
   * - slowest decision (decision_ps)
     - 770 ps
     - 917 ps
     - 916 ps
   * - CPU time a sample
     - 182 s
     - 184 s
     - 187 s

Every decision of the 36 samples resolved before its read. The CPU time is user plus system
time of the whole command by ``/usr/bin/time -v`` over its samples, on a machine that other runs
loaded. The ss_hot and ff_cold commands ran at the same time. A mid-rail residue of 11.25 mV is the last bracket of that
bisection, a threshold beyond 10.5 mV, so the mid-rail figures tell only that most residues
there exceed 10 mV. Of the 69 flags cleared at tt, 3 belong to a threshold outside the window and
2 to a code at an end stop. The other 64 come from a wrong decision one code up or one code down,
which the deck applies for a single period, just after the trim bias has moved with the code
(section Trim bias).

Trim bias
---------

The deck changes trim codes every period and the common mode four times, and it takes the trim
bias to settle within a period. On the present slicer it does not. We ran a design deck outside
the repository with one slicer of commit c96978a on its schematic at tt without mismatch, both
trims at 32, clocked at 3.2 ns behind 227 ohm, and pad and ref stepped together from 0.95 to
0.25 V and back, each level held for 150 ns. ``vtn`` and ``vtp`` sat at 488.0 and 377.8 mV at
0.95 V. At 0.25 V they fell to 460.9 and 298.3 mV within two periods and were still rising by 0.2
and 0.5 mV a period after 150 ns. Back at 0.95 V they rose to 515.2 and 444.8 mV and were still
2.9 and 13.8 mV high after 145 ns. The slicer note gives the moves at a code change. Each level's
first decisions and the single-period codes either side of a final code therefore see trim
currents away from their settled values, and the figures above carry that error. In the lane
the common mode changes with every own bit, so neither bias settles there either.

Period
------

The deck keeps the lane's period, because neither a shorter period nor an earlier read holds
every figure. These design runs used the sample runs' levels and clock on the slicer of commit
3790b8b, the deck of commit 4da563c and ``--period`` and ``--read``:

- With a 1.6 ns period and the read at 0.7 ns, q was still moving at the read on all three
  samples at tt, although oa and ob had resolved.
- With a 2.0 ns period and the read at 0.9 ns, q was still moving at the read on all three
  samples at ss_hot. On samples 1 to 3 at tt six of the 24 final codes moved from those of the
  3.2 ns period, five by one code and sample 1's slicer 0 trim_p by seven (31 against 38).

The present slicer takes up to 917 ps from the clock to its latch output at ss_hot, later than a
read at 0.9 ns.

Largest time step
-----------------

We ran the slicer deck of samples 1 to 3 at tt again with its largest time step at 20 ps in place
of 50 ps, composed as ``duplex.offset`` composes it, on each sample's header, netlist, levels and
clock from the runs above (commit bdbc795, schematic slicer). All 24 final codes were the same as
at 50 ps. Two of the 36 residues moved, slicer 1's at the low level on sample 1 from 0.38 to
3.38 mV and slicer 3's at the high level on sample 3 from 1.13 to 0.38 mV, and slicer 1's trim_p
flag on sample 1 went from 0 to 1. The deck took 6,766 to 6,945 time points at 20 ps against
4,276 at 50 ps (sample 1), and 162 to 192 CPU-s against 109 s.

CPU time
--------

A sample costs about 182 to 187 CPU-s, against an aim of 40. We timed each deck alone beside one other
run, and a deck's CPU time follows the machine's load by up to a third.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Deck
     - CPU s
     - What sets it
   * - ``offset_zq.sp``
     - 26 to 40
     - two Gray-order DC sweeps of 64 and 32 points on zq_cal (eight samples at three corners)
   * - ``offset_hybrid.sp``
     - 30
     - reading ten extracted driver slices of 257 transistors each, and three fresh operating
       points (sample 1 at tt)
   * - ``offset_clock.sp``
     - 21 to 22
     - one fresh operating point and 4.9 ns of transient on clk_div, four slicers and des4
       (sample 2 at tt, slicer of commit 3790b8b)
   * - ``offset.sp``
     - 109
     - 4,276 time points and 13,498 Newton iterations over 30 periods, 90 % of the time in the
       transistors' evaluation (sample 1 at tt)

The slicer deck alone is above the aim, and its figures move with any change of its numerics.
These cuts were tried at tt and not kept:

- A shorter period (section Period).
- ``trtol=15`` in the slicer deck moved three final codes of sample 1 by one (slicer of commit
  3790b8b).
- The hybrid's levels, resistances and capacitances from one ``.ac`` at each state, with two
  fresh operating points in place of three, took 24.8 against 30.4 CPU-s side by side on sample 1.
  Its levels came within 10 uV of the sweep's once the operating points were converged to a
  relative tolerance of 1e-5, but that moved sample 1's slicer 0 mid-rail residue from 2.25 to
  0.75 mV.
- Saving only the 20 vectors that the slicer deck reads gave the same figures for about 2 % less
  time, within the load's spread.

The ZQ deck went back from long backward Euler steps (11 to 18 CPU-s) to its sweeps, because the
long steps stopped with a time step too small at the pull-up's first code change on sample 3 at
ff_cold. The sweeps give that sample 6, 5 and 6 and the same codes as the long steps on samples 1
to 3 at tt and ss_hot and 1 and 2 at ff_cold.
