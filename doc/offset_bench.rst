Offset bench
============

The offset bench gives the slicer offset after trim on every mismatch sample, at tt, ss_hot and
ff_cold, 30 samples each. It trims the four slicers of one wire the way the logic does, with the
far end quiet and the own driver held high and then low, on the levels that the sample's own
hybrid gives. Sign-off runs ``python3 -m duplex.offset`` once a sample, and that command runs three
decks in turn on the same header, so every deck draws its devices' mismatch from the sample's seed.

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - What it does
   * - ``offset_zq.sp``
     - zq_cal against the 400 ohm precision resistor, as zq_table arranges it. One DC sweep over
       the 32 codes of each leg in Gray order, then the logic's SAR on those levels (start at 16,
       a trial bit is dropped where the leg is stronger than its target). A code at an end stop
       fails the run. The comparator decides at exactly VDD/2 here, because its own offset is the
       zq bench's.
   * - ``offset_hybrid.sp``
     - The driver's 8 slices, the replica's 2 and ref_net on those codes, the channel with the far
       end and both neighbours at mid-rail through 50 ohm. One DC sweep holds the own driver high
       and then low and steps test current into both nodes in each state, which gives pad and ref
       and their Thevenin resistances from the slopes. The capacitances come from the admittance
       at 5 GHz in each state.
   * - ``offset.sp``
     - Four slicers clocked by clk_div, loaded by des4, each on its own copy of the hybrid's
       sources (level, resistance and capacitance), so every slicer takes its own step at once.

The hybrid cannot sit in the slicers' deck. With its 1,900 transistors in the matrix a transient
of the four slicers costs 2.8 CPU-s a simulated ns against 0.64 alone (tt, measured on the
schematics), and the slicers need about 100 ns.

Schedule of the slicer deck
---------------------------

Each slicer decides once a word on its own phase. The deck pauses the transient 1.3 ns after
each slicer's clock edge, reads q and qb, and sets that slicer's next input and trim codes, which
then have 1.9 ns to settle before its next edge. A decision whose q and qb are not at
complementary rails (within 20 % of the supply) fails the run, as does a pause that falls short
of its time.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Steps
     - Decision
   * - 0
     - warm-up, not read
   * - 1 to 6
     - trim_n SAR from 32 with the own driver's levels held high, a trial bit kept on a high
       decision as in the logic
   * - 7 to 11
     - bisection of the input at the final trim_n, +-12 mV, 0.75 mV at the end
   * - 12, 13
     - trim_n one code up at the bisection's upper bound (must decide low) and one code down at
       its lower bound (must decide high)
   * - 14 to 26
     - the same for trim_p with the own driver's levels held low, trim_n held at its code
   * - 27 to 30
     - bisection at mid-rail (pad and ref at VDD/2 through the mean of both states' impedances),
       both trims applied, +-12 mV, 1.5 mV at the end

The input steps are split evenly between pad and ref, so the common mode stays put. An offset
outside the +-12 mV window reads at least 11.6 mV and fails the 10 mV row. The bench prints 12
``offset_mv`` values a sample (trim_n, trim_p and mid-rail for each slicer) and 8
``trim_monotonic`` flags (each slicer and pair). A trim at an end stop has no code beyond it and
its flag is 0.

The deck's arithmetic is tested on behavioural stand-ins for clk_div, the slicer and des4
(``tests/test_offset.py``): four slicers of known offsets reach the SAR's codes and residues, a
DAC step that goes backwards at the final code clears its flag, a slicer that never resolves
fails the run, and a missing level file fails it. The ZQ deck runs on a zq_cal stand-in whose
three legs are linear in their codes with different thresholds, so a wrong Gray decoding or a
pull-up not held at its own code during the pull-down sweep changes the codes, and a leg at an
end stop fails the run. The hybrid deck runs on linear stand-ins of known levels, resistances and
capacitances.

Results
-------

The runs below are ``signoff sim signoff/duplex.toml offset --corner CORNER --samples 30`` outside
CI, on the slicer schematic of commit 8c9fe96 (the circuit frozen for layout) and the extracted
sst_slice. The tt run used the ref_net schematic. The ss_hot and ff_cold runs used the extracted
ref_net and the pad balance of commit 6550dcc, one sample at a time each, side by side, and were
stopped after 17 samples each to keep the time left, so they hold 16 samples with figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - samples run, with figures
     - 30, 29
     - 17, 16
     - 16, 16
   * - samples with every offset within 10 mV
     - 0
     - 0
     - 0
   * - worst offset_mv, pairs after trim
     - 11.6 (outside the window)
     - 11.6 (outside the window)
     - 11.6 (outside the window)
   * - worst offset_mv, mid-rail
     - 11.2 (outside the window)
     - 11.2 (outside the window)
     - 11.2 (outside the window)
   * - pair offsets within 10 mV
     - 21 of 232
     - 17 of 128
     - 8 of 128
   * - trim_monotonic flags cleared
     - 204 of 232
     - 117 of 128
     - 122 of 128
   * - final trim codes at an end stop
     - 82 of 232
     - 74 of 128
     - 105 of 128
   * - ZQ codes found (zqp, zqn, zqt)
     - 11-12, 9-11, 11
     - 17-18, 15-17, 16
     - 5-6, 4-6, 6
   * - CPU time a sample
     - 138 s
     - about 145 s
     - about 150 s

The tt figure is the run's user time over its 30 samples. The other two are the wall time a
sample with two runs side by side on a shared machine.

Sample 14 at tt stopped on the deck's own check of its pause times, which compared the
six-digit stop time against the exact one. The check now allows 1 ps. Sample 10 at ss_hot stopped
with a time step too small at ckloc, the divider's input, at 40.4 ns, and the deck's pause check
failed the run as it should. Its cause was not found.

The trims do not converge, because the slicer does not decide small inputs by their sign when
clk_div clocks it. The deck's own codes are not converged in time step either: sample 3 at tt
ended all eight trims at code 63 with a largest step of 20 or 10 ps, and four of them at 50 ps
(failure note Slicer deck not converged in time step). At tt without mismatch, with pad and ref at VDD/2 and pad 20 mV above ref
through the hybrid's impedances, all four slicers decided low, and with pad 20 mV below ref three
of four decided high. With des4's bench clocks (40 ps edges through 50 ohm) in place of clk_div,
the same slicers decided both cases correctly. These were short design decks outside CI, not
committed. In the waveforms the latch nodes split about 80 ps after the clock's 50 % point,
before the n-pair inverters or the p-pair drains have moved, so the decision comes from the
latch's own imbalance and not from the input.

A second cause may lie in the trim DAC's PMOS bias. When clocking starts, the PMOS units' drains
kick ``vbp`` by up to 70 mV, and the bias diode restores its cycle mean with 40 to 80 ns (failure
note Trim DAC settling in a short run). This bench starts from the operating point and changes the
p-trim code every word, so its p-trim decisions see a bias that has not settled. A code change
switches units on the same node and may kick it too, which was not simulated. The slicer bench
avoids both by giving each code a slicer of its own and starting its bias off by the kick.
