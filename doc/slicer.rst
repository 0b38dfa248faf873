Slicer
======

The slicer is a double-tail latch-type sense amplifier with complementary inputs. Its first stage
sums an NMOS and a PMOS pair on one pair of integrating nodes, ``da`` and ``db``, which are
precharged to VDD while ``clk`` is low. The NMOS pair integrates on them directly. The PMOS pair
is folded onto them through NMOS cascodes (gate ``vcas``, about 0.75 V) above clocked sinks at
the folding nodes ``fa`` and ``fb``, so both pairs work in saturation from the clock edge at
every common mode from 0.15 to 1.05 V. When ``inp`` is above ``inn``, ``da`` falls faster than
``db``.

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

``edge_slicer`` is the same schematic with both trims tied at code 32, so it carries the same
trim load as the data slicers. Its ports are ``inp inn clk iref q qb vdd vss``, and
``clk_path`` passes it an ``iref`` of its own.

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
costs the 0.25 V decisions. During reset its current leaves through weak resets on ``fa`` and
``fb`` (0.3 x 1 um), which hold the folding nodes near their working level. Equalizers on
``fa``/``fb`` and on ``da``/``db`` clear any difference left from before the edge.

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
  smaller one the long ``vcas`` diode, which is decoupled by four 2 x 2 um NMOS gates. The
  static current is about 31 uA, ``iref`` included.

Trims
-----

Each trim steers 64 units of current between the two sides of its own pair. The units are long
devices (NMOS 0.15 x 8 um, PMOS 0.3 x 8 um) on unit diodes of their own (``vtn``, ``vtp``) fed
from ``iref``. Bits 0 to 3 are binary segments, and bits 4 and 5 are decoded inside the cell to
three equal segments of 16 units, so the code is monotonic by construction. One unit stays on
the low-code side, so code 32 is balanced. Every segment has exactly one switch to each side.

The steered current reaches the pair's nodes only through a device gated by the input itself:

- ``trim_n`` units go to ``ua`` or ``ub``, and from there through NMOS devices gated by ``inp``
  and ``inn`` onto ``da`` and ``db``. Below about 0.4 V those devices cannot conduct, so the trim
  vanishes where the NMOS pair is off.
- ``trim_p`` units go to ``va`` or ``vb``, and from there through PMOS devices gated by ``inp``
  and ``inn`` onto ``fa`` and ``fb``. Above about 0.8 V they cannot conduct.

The trim paths are never clocked. A clocked path let ``ua``, ``ub`` and the segment nodes
discharge every cycle, and the charge that refilled them at the edge acted as a second trim
twice as strong as the current (note "Trim weight set by refilled segment nodes"). Kept
conducting, they carry their current through reset and start every evaluation at their operating
point. The unit diodes see no switched node, so a code change moves no bias voltage.

Results
-------

Design decks outside the repository, on the schematic of this note's commit (same netlist as
``make netlist``), clk_div phases from a 625 MHz pulse with 50 ps edges through 50 ohm, the
hybrid's Thevenin resistances and capacitances (31 ohm and 150 fF at pad, 123 ohm and 40 fF at
ref), 5 fF on ``q`` and ``qb``, 12.5 uA of ``iref`` from the bench. Thresholds are the mean held
input over the last six decisions of a delta-modulation loop that halves its step every three
decisions, with the input split equally between pad and ref.

.. list-table:: Design decks, schematic at commit 608cfe9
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
   * - smallest input of the staircase decided right with 0.5 fF (20 down to 1 mV)
     - 1 mV, 2 mV at 0.95 V on ``ob``
     - 1 mV, 6 mV at 0.6 V and 4 mV at 0.95 V on ``ob``
     - 1 mV, 2 mV at 0.95 V on ``ob``
     - margin, reported
   * - 10 mV, clock 50 % to ``q`` or ``qb`` 50 %, at 0.25 / 0.6 / 0.95 V (ps, worst)
     - 477 / 429 / 372
     - 541 / 563 / 483
     - 456 / 381 / 320
     - near 450 at ss_hot
   * - sampling instant against the edge slicer's (VDD/2), data slicer at 0.25 / 0.95 V
     - -0.1 / -7.3 ps
     - -21.8 / +18.0 ps
     - -1.9 / -17.8 ps
     - within 10 ps
   * - offset at code 32, no mismatch, 0.25 / 0.95 V
     - -0.5 / -1.2 mV
     - -0.5 / -1.6 mV
     - -1.0 / -0.8 mV
     - 15 mV
   * - trim_n at 0.95 V, code 0 / 63 from code 32
     - -95.6 / +66.6 mV
     - -103.0 / +68.7 mV
     - -109.2 / +77.2 mV
     - 60 mV each way
   * - trim_p at 0.25 V, code 0 / 63 from code 32
     - -40.6 / +39.0 mV
     - -34.3 / +33.8 mV
     - -47.4 / +47.0 mV
     - 60 mV each way
   * - trim_p code 0 at 0.95 V, trim_n code 0 at 0.25 V, from code 32
     - +0.3 / +0.2 mV
     - +0.5 / -0.3 mV
     - -0.2 / +0.3 mV
     - small against the own level
   * - mean step over the range, trim_n / trim_p
     - 2.6 / 1.3 mV
     - 2.7 / 1.1 mV
     - 3.0 / 1.5 mV
     - 3 mV
   * - input capacitance at 1 GHz (``slicer_cap`` bench by ``signoff sim``)
     - 10.0 fF
     -
     -
     - 8 fF

The decision figures come from a deck of eight slicers on two dividers with a staircase of 20, 10,
6, 4, 2 and 1 mV of alternating sign (largest time step 10 ps at tt and ff_cold, 20 ps at ss_hot).
The sampling instant comes from a loop that moves the time at which the input flips from +10 to
-10 mV until the decisions alternate. The trim figures use a largest time step of 20 ps.

Open items
----------

- The input capacitance is 10.0 fF at tt against 8 fF. Each input carries, beside its two pair
  devices, the 1 um input-gated devices of both trims. Their share was not measured.
- trim_p reaches only 34 to 47 mV. Its unit current should rise by about two thirds (``XMfp``
  from three to five units), which was not run.
- The sampling instant moves by up to 22 ps at ss_hot and 18 ps at ff_cold. At ss_hot the
  0.25 V slicer samples early and the 0.95 V slicer late. The cause was not isolated.
- The decision takes up to 563 ps at ss_hot.
- Individual trim steps, monotonicity in mismatch samples, the mid-rail residue with both trims,
  kickback, the des4 margin and the trim bias after a code change were not measured. The trim
  unit diodes are not switched, but that is an argument, not a run.
- ``slicer_mid`` reads ``ina``, ``inb``, ``dpa`` and ``dpb`` inside the slicer, which this design
  does not have.
