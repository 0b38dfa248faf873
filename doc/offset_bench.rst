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
     - zq_cal against the 400 ohm precision resistor, as zq_table arranges it. The logic's SAR
       runs on the pull-up, then on the network, then on the pull-down with the pull-up at its
       result, and a leg not under search rests at mid-code. Each leg is one transient with
       backward Euler steps of up to 1,000 s, paused for every decision, so each point is the
       code's DC solution, found by Newton from the last code's. The comparator decides at
       exactly VDD/2, because its own offset is the zq bench's. A level that moves by more than
       10 uV over the last step of a pause fails the run, as does a code at an end stop.
   * - ``offset_hybrid.sp``
     - The driver's 8 slices, the replica's 2 and ref_net on those codes, with the channel's far
       end and both neighbours at mid-rail through 50 ohm. One DC sweep holds the own driver high
       and then low and steps 1 mA into both nodes, which gives pad and ref and their Thevenin
       resistances. The capacitances come from the admittance at 5 GHz at each state's resting
       level.
   * - ``offset_clock.sp``
     - clk_div at 625 MHz with 50 ps edges through 50 ohm, loaded as in the lane: a slicer on
       each phase and des4 on ck0 and ck2. It reads each phase's 20 to 80 % rise and fall, the
       charge that the slicer's clock pin takes on the rise, and the output resistance at both
       rails from an AC analysis at the operating point.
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

The period is one word, 3.2 ns, high for half of it as clk_div's phases are. Each decision is
read 1.45 ns after the rising edge, late in the high phase, because a decision close to the
threshold takes longest. In design runs of the bench at ss_hot without mismatch the present
slicer left decisions unresolved when read at 0.8 ns (in a 1.6 ns period) and at 1.3 ns, and
none at 1.45 ns. The next input and codes are applied at the read and have the 1.75 ns to the
next edge to settle, which holds the whole reset phase.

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

A decision whose q and qb are not at complementary rails (within 20 % of the supply) fails the
run, as does a pause that falls short of its time, a missing level or clock file, or any ngspice
error. An offset outside the +-12 mV window reads at least 11.6 mV and fails the 10 mV row. A
bisection that never moved one of its bounds leaves that level's threshold outside the window,
where a code either side proves nothing, so the trim's monotonic flag is cleared. A trim at an
end stop has no code beyond it, and its flag is cleared too.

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
       ``clock_ohm``, ``clock_rise_ps``, ``clock_fall_ps``
     - 
     - the sample's operating point, which no row reads

Tests
-----

``tests/test_offset.py`` runs the decks on behavioural stand-ins. Four slicers of known unequal
offsets reach the SAR's codes and residues, and one whose trim_p moves its high-level threshold
shows that the high level is read again after trim_p. A DAC step that goes backwards at the
final code clears its flag, as do an end stop and a threshold outside the window. A slicer that
never resolves fails the run, as does a missing or garbled level file or a missing clock file.
The clock deck reads a divider stand-in of known ramps and resistances, unequal in both orders,
and fails on a phase that never moves or on a divider whose phases all rest high. The ZQ deck
runs on a zq_cal stand-in whose three legs are linear in their codes with different thresholds,
so a wrong decoding or a pull-up not held at its own code during the pull-down search changes
the codes. Each search must visit the logic's codes in order. A leg at an end stop fails the
run, and so does a zq node whose time constant is close to the deck's steps. The hybrid deck
runs on linear stand-ins of known levels, resistances and capacitances, and on one with a
junction on ref, whose capacitance must be read at the resting level.

Results
-------

The figures below come from the slicer frozen for layout (schematic), with clk_div and des4 on
their schematics and sst_slice and ref_net extracted. That slicer decides small inputs by its
latch's own imbalance (failure note Latch resolving before the pairs), so these runs show that
the bench runs end to end and what it costs, not a trimmed slicer. The runs are
``signoff sim signoff/duplex.toml offset --corner CORNER --samples 3 -j 2``, on commit 1b12ccb at
tt and on commit 0a692db, whose bench is the same, at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 3 samples
     - tt
     - ss_hot
     - ff_cold
   * - offset_mv within 10 mV
     - 5 of 36
     - 8 of 36
     - 6 of 36
   * - worst offset_mv
     - 11.62 (outside the window)
     - 11.62 (outside the window)
     - 11.62 (outside the window)
   * - trim_monotonic flags set
     - 2 of 24
     - 2 of 24
     - 2 of 24
   * - final codes at an end stop
     - 18 of 24
     - 17 of 24
     - 18 of 24
   * - CPU time a sample
     - 195 s
     - 187 s
     - 182 s

The CPU time is user plus system time of the whole command by ``/usr/bin/time -v`` (586, 561 and
546 s), two samples at a time on a machine that other runs loaded. Every decision of the nine
samples resolved. Sample 2 at tt, run again alone on its own header and netlists, took 41 CPU-s
in the ZQ deck, 31 in the hybrid deck, 22 in the clock deck and 94 in the slicer deck.

We ran the three samples at tt again with the slicer deck's largest time step at 20 ps in place
of 50 ps (``python3 -m duplex.offset --largest-step 20e-12`` with ``SIGNOFF_HEADER`` and
``SIGNOFF_NETLIST`` set to each sample's files from that run). Samples 1 and 2 ended on the same
eight codes, but sample 3 ended slicer 1's trim_n at 56 against 62. On sample 2 the codes held
while three residues and one flag moved, for example slicer 3's pair residues read 6.4 and 1.9 mV
against 0.4 and 0.4 mV. The slicer deck took 163 to 169 CPU-s at 20 ps.

CPU time
--------

We ran the three decks ahead of the slicer deck alone, as on commit 1d38b36 and as changed, on
the composed netlists of samples 1 to 3 at tt and samples 1 and 2 at ss_hot and ff_cold, at most
two ngspice runs at a time on a loaded machine. Iteration counts are the figure that the load
does not move.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Deck
     - CPU s before
     - CPU s after
     - Iterations before
     - Iterations after
   * - ``offset_zq.sp``
     - 33.8 to 39.6
     - 11.0 to 18.0
     - 2,322 to 3,244
     - 730 to 996
   * - ``offset_clock.sp``
     - 17.6 to 22.5
     - 16.7 to 23.6
     - 1,970 to 3,137
     - 1,768 to 2,935
   * - ``offset_hybrid.sp``, not cut
     - 26.8 to 34.3
     - 26.7 to 32.2
     - 457 to 596
     - 438 to 614

- ZQ deck. Its two DC sweeps over 96 codes, each from a fresh operating point, gave way to one
  operating point a leg and one long backward Euler step a decision. On all seven samples it
  found the same codes, and every level it decided on was within 1 uV of the sweep's.
- Clock deck. Its two fresh operating points skip their first Newton try, which saves 202
  iterations at tt and ff_cold and 10 at ss_hot, under 2 CPU-s a sample. Every figure it prints
  is the same to the digit.

The hybrid deck's ``.ac`` runs used to take their operating points with -1 mA in both nodes,
because the sweep source returns to its first point, which put ref 126 mV under its resting
level. Read at the resting levels, the capacitances moved by 0.04 to 0.22 % on the same seven
samples, and the levels and resistances not at all.

The whole bench then ran with ``/usr/bin/time -v signoff sim signoff/duplex.toml offset
--corner CORNER --samples N -j 1`` on commit 69ece1b. Every figure it printed was the same as on
commit 1d38b36, the slicer deck's codes and offsets included.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Samples
     - CPU s a sample, 1d38b36
     - CPU s a sample, 69ece1b
   * - tt
     - 3
     - 198
     - 149
   * - ss_hot
     - 2
     - 202
     - 147
   * - ff_cold
     - 2
     - 204
     - 149

About 18 CPU-s of a sample go to reading the netlists, 4 in the ZQ deck, 12 in the hybrid deck
and 2.5 in the clock deck, because the kit's mismatch wrapper reads its parameter library again
for each MOSFET (about 3.8 ms each). The hybrid deck's three fresh operating points take about 450
of its 550 iterations. Its levels still come from the sweep, because a fresh operating point at
the resting level put pad 0.13 mV from the sweep's level on sample 2 at tt. A sweep of 13 points
in place of 21 saved under 4 % of the iterations, within what the operating points vary, and
was not kept.
