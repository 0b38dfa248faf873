Slicer
======

The slicer is a double-tail latch-type sense amplifier with complementary inputs. Its first stage
sums an NMOS and a PMOS pair on one pair of integrating nodes, ``da`` and ``db``, which are
precharged to VDD while ``clk`` is low. The NMOS pair integrates on them directly. The PMOS pair
is folded onto them through NMOS cascodes (gate ``vcas``, about 0.75 V) above clocked sinks at
the folding nodes ``fa`` and ``fb``. Between them the two pairs decide at every common mode that
the lane gives the slicer, from 0.11 V with the pad at ground and ref near 0.23 V to 1.09 V with
the pad at VDD at tt (table Decisions at the lane's levels). With the pad at ground the NMOS pair is off
and the PMOS pair decides alone. When ``inp`` is above ``inn``, ``da`` falls faster than ``db``.

The second stage is a cross-coupled latch on a PMOS tail clocked by ``clkb``. Its outputs ``oa``
and ``ob`` wait at ground, held by NMOS devices gated directly by ``da`` and ``db``, and the side
whose integrating node falls first is released first. Each latch output drives an inverter, and
the inverters drive an SR latch of two NAND gates, so ``oa`` and ``ob`` carry the same load and
``q`` is high when ``inp`` is above ``inn``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``inp``, ``inn``
     - in
     - pad and ref
   * - ``clk``
     - in
     - clock from ``clk_div``, evaluation while high
   * - ``trim_n5`` .. ``trim_n0``
     - in
     - NMOS pair trim, binary, higher code raises the threshold
   * - ``trim_p5`` .. ``trim_p0``
     - in
     - PMOS pair trim, binary, higher code raises the threshold
   * - ``iref``
     - in
     - 12.5 uA from vdd, about 0.6 V
   * - ``q``, ``qb``
     - out
     - decision, held until the next evaluation
   * - ``vdd``, ``vss``
     - supply
     -

``edge_slicer`` is a StrongARM slicer of its own, described in the clock path note. It has no
folding nodes and compares the clock pad with VDD/2, so it never sees the low common modes of
the data slicers and keeps its own sizes when the data slicer changes. The data slicer's
sampling instant against it is the ``slicer_aperture`` row of the slicer bench.

Constant discharge current
--------------------------

The sampling instant follows the time at which ``da`` and ``db`` reach the hold devices'
threshold, so it follows the current that discharges them. In a plain folded stage that current
changes three to four times between 0.25 and 0.95 V, because each pair turns off at one end of
the range. Here both tails are current sources from ``iref`` (switch above the source, so the
bias gate is not kicked), and each pair has a dump device on its own tail node:

- The NMOS dumps (gate ``vcas``) carry the NMOS tail into ``da`` and ``db`` where the NMOS pair
  is off.
- The PMOS dumps (gate ``vbp``, about 0.52 V) carry the PMOS tail into ``fa`` and ``fb`` where
  the PMOS pair is off.

The common-mode current into ``da`` plus ``db`` is then the NMOS tail plus both sinks less the
PMOS tail, whichever pair conducts. The PMOS tail is never switched off, because a switched tail
lets ``sp`` sag during reset and the PMOS pair then starts about 150 ps late at ss_hot, which
costs the 0.25 V decisions. During reset its current leaves through resets on ``fa`` and ``fb``
(NMOS 0.4 x 0.5 um, gate ``clkb``). With the pad at ground the whole PMOS tail flows into one
folding node, and the resets must still hold it low enough for the cascode to conduct at the
clock edge (0.23 to 0.43 V at tt in a design deck), or the sinks spend the evaluation pulling it
down and ``da`` and ``db`` fall alike. Stronger resets hold the folding nodes further below their
working level, and the charge that the cascodes then move from ``da`` and ``db`` shortens the
integration, which 0.6 x 0.5 um resets paid for with wrong decisions in the 0.5 fF test at
ss_hot (note Slicer 0 loses a bit at 0 V common mode). Equalizers on ``fa``/``fb`` and on
``da``/``db`` clear any difference left from before the edge.

Sizing
------

- Input pairs: 2 um NMOS and 2.5 um PMOS, both two fingers. They set the input capacitance, and
  the gain at release is their transconductance times the release time over the capacitance of
  ``da``.
- Tails and sinks: about 80 uA of NMOS tail, 35 uA of PMOS tail and 45 uA per sink, so each sink
  stays above the PMOS tail and trim current of its side at every corner.
- Hold devices: 4 um, two fingers. Their width decides the 0.5 fF test, since they are the
  latch's input from the first stage.
- Latch: 3 um NMOS and PMOS on a 10 um tail. Smaller devices left the winning output rising
  slowly through the inverter threshold and cost about 60 ps at ss_hot.
- Bias: ``iref`` into a 0.7 um diode gives about 0.6 V. One copy feeds the ``vbp`` diode, a
  smaller one the long ``vcas`` diode, which is decoupled by four 2 x 2 um NMOS gates.

Trims
-----

Each trim steers 64 units of current between the two sides of its own pair. The units are long
devices (NMOS 0.15 x 8 um, PMOS 0.3 x 8 um) on unit diodes of their own (``vtn`` with 56 units,
``vtp`` with 29 units). Each unit diode is fed by a device of the same size as a bias diode
(``fn`` as the ``vbp`` diode, ``fp`` as the ``iref`` diode), so it carries about 12 uA at every
corner and the unit current stays a fixed share of ``iref``. Bits 0 to 3 are binary segments, and bits 4 and 5 are decoded inside the cell to
three equal segments of 16 units, so the code is monotonic by construction. One unit stays on
the low-code side, so code 32 is balanced. Every segment has exactly one switch to each side.

The steered current reaches the pair only through a device gated by the input itself:

- ``trim_p`` units go to ``va`` or ``vb``, and from there through 0.6 um PMOS devices gated by
  ``inp`` and ``inn`` onto ``fa`` and ``fb``. Above about 0.8 V they cannot conduct.
- ``trim_n`` units pull from ``ua`` or ``ub``, and from there through 0.2 um NMOS devices gated
  by ``inp`` and ``inn`` from the PMOS mirror diodes ``ga`` and ``gb``. Below about 0.4 V those
  devices cannot conduct, and below about 0.75 V the clamps described below take most of the unit
  current, so the trim vanishes where the NMOS pair is off. Each mirror pushes
  1.5 times its current into the integrating node of the other side (``ga`` into ``db``), and an
  NMOS copy of the same mirror pulls 1.5 times its current from its own side (``ga`` from
  ``da``).

The trim_n mirror keeps ``vtn`` still. Its line carries about 1 pF of unit gates and its diode
less than 1 uA, so any charge taken from it returns only with a time constant of about 50 ns.
The units' drains must therefore not move. The mirror diodes hold the gate devices' drains at a
fixed level, and clamps from VDD gated by ``vcas`` feed the units where the gate devices are off,
so the units' drains stay near their operating point at every common mode and in every clock
phase. The trim_p path
needs no mirror, because its gate devices' sources never follow ``fa`` and ``fb``. The gate
devices are narrow because they load the inputs, and the mirror gain lets the trim_n units carry
a third of the current that the pair needs.

Push and pull are equal, so the trim changes the difference between the currents that discharge
``da`` and ``db`` but not their sum, and the sampling instant at 0.95 V does not depend on the
trim_n current. Near mid-rail the gate devices carry only a small part of the unit current
(0.42 uA at 0.6 V against 6.1 uA at 0.95 V in an operating-point sweep of one slicer at tt), and
that part still follows the input. The mirror diodes are 0.3 um so that their gate capacitance
follows such a small current within the evaluation. With 1 um diodes the edge slicer sampled a
falling step 44.8 ps before a rising one (design run of the slicer bench at tt).

The trim paths are never clocked. A clocked path let ``ua``, ``ub`` and the segment nodes
discharge every cycle, and the charge that refilled them at the edge acted as a second trim
twice as strong as the current (note "Trim weight set by refilled segment nodes"). Kept
conducting, they carry their current through reset and start every evaluation at their operating
point.

Results
-------

Decisions at the lane's levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are from ``signoff sim signoff/duplex.toml BENCH --corner C`` on the schematic of
commit 42ceca5. The lane runs on the corner's trained codes with the extracted sst_slice and
ref_net, and every other bench on schematics alone. ``slicer_lane`` drives the four data
slicers from the lane's receive clock with pad and ref at the lane's four levels (note Slicer
benches, section Slicers on the lane's clock and levels). Its low common mode is the pad near
ground with ref near 0.23 V, about 0.11 V.

.. list-table:: Schematic at commit 42ceca5
   :header-rows: 1

   * - figure (bench)
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - wrong decisions of 143, 34 with the pad near ground (slicer_lane)
     - 0
     - 0
     - 0
     - 0
   * - clock to q with the pad near ground, worst / median (slicer_lane)
     - 497.6 / 435.9 ps
     - 505.0 / 467.2 ps
     - 536.9 / 483.8 ps
     - 640 / 559 / 795 ps
   * - clock to q at the other common modes, worst / median (slicer_lane)
     - 377.2 / 334.4 ps
     - 443.2 / 358.9 ps
     - 385.1 / 297.7 ps
     - as above
   * - PRBS7 errors both ways, 128 bits each way (lane)
     - 0
     - 0
     - 0
     - 0
   * - latency, select edge to pad plus far crossing to SR latch (lane)
     - 1.278 ns
     - 1.429 ns
     - 1.190 ns
     - 1.5 ns
   * - 10 mV, clock to q (slicer_mid)
     - 461.8 ps
     - 587.0 ps
     - 451.1 ps
     - 200 ps
   * - 10 mV either way with 0.5 fF on ``oa`` or ``ob``, wrong of 12 (slicer_mid)
     - 0
     - 0
     - 0
     - 0
   * - sampling instant against the edge slicer (slicer)
     - 126.6 ps
     - 112.6 ps
     - 146.0 ps
     - 10 ps
   * - des4 setup margin with 10 mV at the slicer inputs (des4)
     - 278.1 ps
     - 119.9 ps
     - 331.9 ps
     - at least 150 ps
   * - input capacitance, ``inp`` / ``inn`` (slicer_cap)
     - 8.05 / 8.05 fF
     - 7.53 / 7.53 fF
     - 8.65 / 8.65 fF
     - 8 fF
   * - kickback (slicer_kick)
     - 0.086 mV
     - 0.094 mV
     - 0.078 mV
     - 3 mV

The slicer therefore decides every bit of the lane right from the pad at ground to the pad at
VDD at all three corners. The rows that still miss are the 200 ps decision time, the aperture,
the des4 setup margin at ss_hot and the input capacitance at tt and ff_cold, all on the pending
list.
On the schematic of 86e5a19, with resets of 0.3 x 1 um, ``slicer_lane`` read 1 wrong decision
at tt and 2 at ff_cold and clock to q of 699.9, 739.9 and 712.2 ps with the pad near ground.

Earlier runs
~~~~~~~~~~~~

The tables below are older and were not rerun with the present resets. Their decision times,
instants and trim figures are those of the schematics of the commits they name.

The slicer bench and the design decks below ran on the schematic of commit c62c8e4, which has
the split trim_n mirrors. The slicer bench was run as ``signoff sim signoff/duplex.toml slicer
--corner tt``. The imbalance deck is the one described after the second table.

.. list-table:: Slicer bench and design decks, schematic at commit c62c8e4
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - budget
   * - sampling instant after the clock edge, falling / rising step, 0.25 V data slicer (ps)
     - 122.1 / 121.4
     -
     -
     -
   * - the same, 0.95 V data slicer (ps)
     - 103.6 / 104.9
     -
     -
     -
   * - the same, edge slicer on ``edge_ref`` (ps)
     - 91.1 / 95.0
     -
     -
     -
   * - ``slicer_aperture``, largest data slicer instant against the edge slicer's (ps)
     - 31.0
     -
     -
     - 10
   * - 10 mV of each sign with 0.5 fF on ``oa``, then on ``ob``, 0.25 / 0.6 / 0.95 V
     - all right
     - all right
     - all right
     - every decision right
   * - trim_n / trim_p reach, smaller of code 0 and code 63 from code 32, by the blocks bench
     - 78.53 / 64.97 mV
     -
     -
     - 60 mV each way
   * - trim_n at 0.95 V and trim_p at 0.25 V, code 0 / 63 from code 32, design deck
     -
     - -64.2 / +61.4 mV and -61.9 / +61.0 mV
     -
     - 60 mV each way
   * - offset at code 32, no mismatch, 0.95 / 0.25 V, design deck
     -
     - -0.5 / -0.7 mV
     -
     - 15 mV
   * - ``slicer_mid`` bench: imbalance errors, systematic offset, decision time
     - 0, 0.625 mV, 511.8 ps
     -
     -
     - 0, 15 mV, 200 ps
   * - smallest input of the staircase decided right with 0.5 fF (20 down to 1 mV)
     - 1 mV, 2 mV at 0.95 V on ``ob``
     - 1 mV, 10 mV at 0.6 V on ``oa``, 6 mV at 0.6 V and 4 mV at 0.95 V on ``ob``
     - 1 mV
     - margin, reported
   * - 10 mV, clock 50 % to ``q`` or ``qb`` 50 %, at 0.25 / 0.6 / 0.95 V (ps, worst)
     - 492 / 443 / 357
     - 558 / 650 / 470
     - 480 / 397 / 310
     - near 450 at ss_hot

The reach row comes from ``BLOCKS_WORKERS=2 signoff sim signoff/duplex.toml blocks --corner
tt`` and the ``slicer_mid`` row from ``signoff sim signoff/duplex.toml slicer_mid --corner tt``. The trim_n mirrors changed after commit ca04fcf. The rows of the next table that depend on
them (trim reach at ff_cold, steps, offset at tt and ff_cold and the trim bias) were not rerun on
commit c62c8e4. The reach and offset design deck is the threshold loop described after the next
table. The trim units, clamps, gate devices and input devices are the same, so the input
capacitance is unchanged.

Design decks outside the repository, on the schematic of commit ca04fcf (same netlist as
``make netlist``), clk_div phases from a 625 MHz pulse with 50 ps edges through 50 ohm, the
hybrid's Thevenin resistances and capacitances (31 ohm and 150 fF at pad, 123 ohm and 40 fF at
ref), 5 fF on ``q`` and ``qb``, 12.5 uA of ``iref`` from the bench. Thresholds are the mean held
input over the last six decisions of a delta-modulation loop that halves its step every three
decisions down to 0.5 mV, with the input split equally between pad and ref, and a largest time
step of 20 ps.

.. list-table:: Design decks, schematic at commit ca04fcf
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - budget
   * - 10 mV of each sign with 0.5 fF on ``oa``, then on ``ob``, 0.25 / 0.6 / 0.95 V
     - all right
     - all right
     - all right
     - every decision right
   * - trim_n / trim_p reach, smaller of code 0 and code 63 from code 32, by the blocks bench
     - 78.53 / 64.97 mV
     -
     -
     - 60 mV each way
   * - trim_n at 0.95 V and trim_p at 0.25 V, code 0 / 63 from code 32, design deck
     -
     - -64.2 / +61.4 mV and -61.9 / +61.0 mV
     -
     - 60 mV each way
   * - offset at code 32, no mismatch, 0.95 / 0.25 V, design deck
     -
     - -0.5 / -0.7 mV
     -
     - 15 mV
   * - smallest input of the staircase decided right with 0.5 fF (20 down to 1 mV)
     - 1 mV, 2 mV at 0.6 V on ``ob``
     - 1 mV, 6 mV at 0.6 V on ``oa`` and ``ob``, 2 mV at 0.25 V on ``ob``
     - 1 mV
     - margin, reported
   * - 10 mV, clock 50 % to ``q`` or ``qb`` 50 %, at 0.25 / 0.6 / 0.95 V (ps, worst)
     - 505 / 465 / 438
     - 562 / 613 / 493
     - 497 / 460 / 427
     - near 450 at ss_hot
   * - trim_n at 0.95 V, code 0 / 63 from code 32
     - -79.6 / +79.8 mV
     - -65.9 / +65.6 mV
     - -94.8 / +94.9 mV
     - 60 mV each way
   * - trim_p at 0.25 V, code 0 / 63 from code 32
     - -68.0 / +65.0 mV
     - -62.9 / +60.2 mV
     - -77.9 / +74.8 mV
     - 60 mV each way
   * - mean step over the range, trim_n / trim_p
     - 2.53 / 2.11 mV
     - 2.09 / 1.95 mV
     - 3.01 / 2.42 mV
     - 3 mV
   * - offset at code 32, no mismatch, 0.95 / 0.25 V
     - -0.7 / -0.2 mV
     - -0.3 / -0.5 mV
     - -1.0 / 0.0 mV
     - 15 mV
   * - trim_p code 0 at 0.95 V, trim_n code 0 at 0.25 V, from code 32
     - +0.4 / -0.3 mV
     - -0.2 / -0.2 mV
     - +0.6 / -0.4 mV
     - small against the own level
   * - ``vtn`` / ``vtp``, mean of the first word against the word before a code change 100 ns later
     -
     - within 1.2 / 10.9 mV
     - within 2.1 / 0.8 mV
     - one word
   * - ``vtn`` / ``vtp`` step at a code change (32 to 0 on trim_n, 32 to 63 on trim_p), in the
       first word after it and 100 ns later
     -
     - -6.9 and +0.8 / +5.6 and +3.4 mV
     - -2.4 and -0.1 / +8.1 and -0.3 mV
     - one word
   * - input capacitance at 1 GHz, worst of clock phase and common mode
     - 8.02 fF, and 8.02 / 8.03 fF (``inp`` / ``inn``) by ``signoff sim signoff/duplex.toml
       slicer_cap --corner tt`` at commit dc4674c
     - 7.99 fF
     - 8.63 fF
     - 8 fF

The trim bias figures come from a deck that clocks one slicer for each of four code schedules
(trim_n 32 to 0 and 0 to 63 at 0.95 V, trim_p 32 to 63 and 63 to 0 at 0.25 V) for 64 words
(205 ns) from the operating point, changes the code after 32 words, and holds the input 2 mV
above and below the settled threshold of the present code in alternate words. At ss_hot three
schedules decided one word wrong within two words after the change, and the trim_p schedule that
starts at code 63 also decided its second word wrong. At ff_cold each schedule decided one word wrong,
within two words after the change, or in its first word for the slicer that starts at trim_n
code 0.

The input capacitance comes from an AC deck that drives each input of a slicer at 1 GHz, as the
``slicer_cap`` bench does, with the clock low and high at 0.25, 0.6 and 0.95 V.

The decision figures come from a deck of eight slicers on two dividers with a staircase of 20, 10,
6, 4, 2 and 1 mV of alternating sign (largest time step 10 ps). The sampling instant comes from
a loop that moves the time at which the input flips from +20 to -20 mV until the decisions
alternate (largest time step 10 ps).

Open items
----------

- The trim bias does not settle within a word after a code change. ``vtn`` moves by up to 7 mV
  and ``vtp`` by up to 6 mV at ss_hot (2 and 8 mV at ff_cold), and one or two decisions 2 mV from the threshold go
  wrong. The segments that change sides move between drains at different levels (``ua`` against
  ``ub``, ``va`` against ``vb``), and the units' gate charge follows their drains. The trim_p
  units run at about 0.85 V of gate drive at ss_hot, close to the edge of saturation, and at
  ss_hot and 0.25 V with trim_p at code 32 ``vtp`` also starts 11 mV off its clocked level.
- The trim_n steps average 3.01 mV at ff_cold, at the limit, and trim_p reaches +60.2 mV at
  ss_hot, within the loop's resolution of the limit. trim_n still varies by 1.45 times between
  ss_hot and ff_cold.
- The input capacitance is 8.63 fF at ff_cold and 8.02 fF at tt (also by the ``slicer_cap``
  bench), against 8 fF. The input-gated
  trim devices are 0.2 um (NMOS) and 0.6 um (PMOS), and at 1 um each they cost 2.1 fF more at
  tt than at 0.3 um.
- ``slicer_mid`` decides 10 mV in up to 587.0 ps at ss_hot on commit 42ceca5, against 200 ps.
- The sampling instant still misses at tt. The 0.25 V slicer samples 16.5 to 18.5 ps after the
  0.95 V slicer, and the edge slicer 9.9 to 12.5 ps before it, so the aperture is 31.0 ps
  against 10 ps. The trim_n path still moves the edge slicer's instant, which was 109.6 / 112.3 ps
  (falling / rising) with the mirror outputs removed in a design run of the slicer bench at tt.
  The instants at ss_hot and ff_cold were not
  measured on commit c62c8e4.
- The clock-path rows of the blocks bench are not met at tt on commit c62c8e4. The edge votes
  turn late between codes 11 and 12 (``clk_vote_boundary`` 317.9 ps against 380 to 420 ps), seven
  votes disagree with the delay tables (``clk_vote_table``) and ``clk_copy_match`` reads 22.5 ps
  against 20 ps, from ``BLOCKS_WORKERS=2 signoff sim signoff/duplex.toml blocks --corner tt``.
  With the trim_n gate devices pulling straight from ``da`` and ``db`` (no mirrors, no clamps) on
  the present units, the votes turn between codes 12 and 13 (326.8 ps) in the same bench's
  clock-path runs, so the slicer's instant is not the whole cause.
- Decisions at a largest time step of 10 ps against 20 ps, individual trim steps, monotonicity in
  mismatch samples, the mid-rail residue with both trims, kickback and the des4 margin were not
  measured.
