Link logic
==========

``phy_ctrl`` trains one end of the link, both directions of every wire, and then carries its
traffic. It is
synthesisable SystemVerilog with a ``WIRES`` parameter (8 in the product), one module a file
under ``rtl/``. The transmit word clock ``tx_wclk`` (78.125 MHz) runs the training sequencer, the
ZQ loop and the APB registers. The receive word clock ``rx_wclk`` comes from the far end and runs
the trim, delay, alignment and PRBS7 steps, because their decisions arrive on it. Each side has a
312.5 MHz quarter clock for its 16:4 or 4:16 gearbox.

Both ends count the same fixed slots from a common reset, so no step waits for the other end. A
step that finishes early idles to the end of its slot, and a step that has not finished by then
fails. Every loop ends with a validity check, and a failed check stops the sequencer with a
status code and the drivers quiet until the next reset.

Ports
-----

Bit 0 of every word is sent first. Wire ``w`` holds bits ``[16w+15:16w]`` of a data word,
``[4w+3:4w]`` of ``ser_d`` and ``des_q``, and slicer ``k`` of wire ``w`` holds bits
``[24w+6k+5:24w+6k]`` of ``trim_n`` and ``trim_p``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - clock
     - function
   * - ``tx_wclk``, ``tx_qclk``
     - in
     - 1 each
     -
     - transmit word and quarter clocks from the tx ``clk_div``
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - low-active reset, released through a synchroniser in each of the four clocks
   * - ``end_a``
     - in
     - 1
     - static
     - strap, high on end A, which trims first
   * - ``psel``, ``penable``, ``pwrite``, ``paddr`` (12), ``pwdata`` (32)
     - in
     -
     - ``tx_wclk``
     - APB requester signals, byte address
   * - ``prdata`` (32), ``pready``, ``pslverr``
     - out
     -
     - ``tx_wclk``
     - APB completer signals, ``pready`` tied high
   * - ``tx_data``
     - in
     - 16 a wire
     - ``tx_wclk``
     - core words, sent once the link is up
   * - ``rx_data``
     - out
     - 16 a wire
     - ``rx_wclk``
     - received words at the rotation found in training
   * - ``link_up``, ``status``
     - out
     - 1, 4
     - ``tx_wclk``
     - training confirmed, and the status code below
   * - ``ser_d``
     - out
     - 4 a wire
     - ``tx_qclk``
     - d0 to d3 of each ``ser4``
   * - ``drv_quiet``
     - out
     - 1
     - ``tx_qclk``
     - every driver quiet (4 slices up and 4 down)
   * - ``zqp``, ``zqn``, ``zqt``
     - out
     - 5 each
     - static
     - ZQ codes of pull-up, pull-down and replica network leg
   * - ``zq_en``, ``zq_sel``
     - out
     - 1, 2
     - ``tx_wclk``
     - ZQ comparator on, and the leg under calibration (0 ``zqp``, 1 ``zqn``, 2 ``zqt``)
   * - ``zq_strong``
     - in
     - 1
     - ``tx_wclk``
     - high when the selected leg is below its target resistance
   * - ``rx_wclk``, ``rx_qclk``
     - in
     - 1 each
     -
     - receive word and quarter clocks, absent when the far end is absent
   * - ``des_q``
     - in
     - 4 a wire
     - ``rx_qclk``
     - rq0 to rq3 of each ``des4``
   * - ``edge_q``
     - in
     - 1
     - ``rx_qclk``
     - edge slicer output, retimed by two flops inside
   * - ``dly_code``
     - out
     - 6
     - static
     - delay code of ``dly_line`` and ``clk_copy``
   * - ``trim_n``, ``trim_p``
     - out
     - 24 a wire
     - static
     - 6-bit slicer trims of the NMOS and PMOS input pairs

Training slots
--------------

Cycles are ``tx_wclk`` cycles of the sequencer, counted from the first cycle after its
synchronised reset release. Every slot after settle starts with 16 guard cycles (8 for reset skew
between the ends and 8 for the gearbox, ``ser4``, channel, ``des4`` and gearbox pipeline). A
sender switches to the slot's content when its guard starts, and a receiver counts only in the
work cycles after it. Training takes 1152 cycles (14.7 us), and ``link_up`` is asserted from
cycle 1152.

.. list-table::
   :header-rows: 1

   * - slot
     - guard
     - work
     - content sent
     - work done at this end
   * - settle
     -
     - 0 to 15
     - quiet
     - none
   * - ZQ
     - 16 to 31
     - 32 to 175
     - quiet
     - ``zqp``, ``zqn`` and ``zqt`` in turn, 48 cycles each
   * - trims A
     - 176 to 191
     - 192 to 479
     - end A: all ones to work cycle 133, then all zeros; end B: quiet
     - end A: ``trim_n`` then ``trim_p``
   * - trims B
     - 480 to 495
     - 496 to 783
     - the same with the ends swapped
     - end B: ``trim_n`` then ``trim_p``
   * - delay
     - 784 to 799
     - 800 to 959
     - quiet
     - delay search on the edge votes
   * - align
     - 960 to 975
     - 976 to 1103
     - training word ``0xED14`` on every wire
     - rotation search
   * - confirm
     - 1104 to 1119
     - 1120 to 1135
     - PRBS7
     - 8 words a wire checked
   * - link up
     - 1136 to 1151
     - from 1152
     - PRBS7 in the guard, then ``tx_data`` (or PRBS7 when ``prbs_enable`` is set)
     - tracking, and PRBS7 counting when enabled

The steps on the receive clock start 2 to 4 cycles after their work cycles begin, because the
request passes a synchroniser, and their result comes back through another. Their verdict is
therefore due by cycle 7 of the next guard. A receive step that has not answered by then fails
with its slot's code, which is how a missing far end or receive clock is caught. The ZQ loop runs
on the sequencer's own clock and is judged at the end of each leg.

Loops
-----

ZQ
~~

Each leg runs a 5-bit SAR from code 16, one bit a step of 8 cycles, and reads ``zq_strong`` in the
last cycle of the step. A strong leg has too many slices on, so a strong decision drops the trial
bit. The last trial lies one LSB from the final code on one side, and an 8-cycle check step
measures the other side, so the comparator must be weak at the final code and strong one LSB
above it. A final code of 0 or 31 fails, which catches an open or far too large precision
resistor and a missing ``iref``. ``zqp`` is found against the precision resistor, ``zqn`` against
the pull-up at ``zqp``, and ``zqt`` last.

Slicer trims
~~~~~~~~~~~~

An end trims with the far end quiet and its own drivers held static, every slicer of every wire in
parallel. ``trim_n`` is found with the drivers high and ``trim_p`` with them low.

- A SAR step applies the trial code, waits 2 word cycles and counts 16 words from ``des_q``, 64
  decisions for each slicer. The bit is kept when more than 32 decisions were high, because a
  slicer that reads high with a static input needs a higher threshold.
- After 6 steps the check counts 8 words (32 decisions) at the final code minus 4 and plus 4. It
  needs more than 16 high decisions below and fewer than 16 above. A final code of 0 or 63 fails.
- 12 idle cycles between the pairs let the drivers turn from high to low. The sender turns at work
  cycle 134, a few cycles after the last ``trim_n`` word has been counted and well before the
  first ``trim_p`` word.

A pair takes 128 cycles and both take 268, so the result is back about 10 cycles before the work
cycles end. We shortened the check to 32 decisions to make room for the driver to turn inside the
slot. At 4 LSB from the final code the decisions are far from 50 %, so 32 are enough.

Delay
~~~~~

The delay search uses the edge slicer on the forwarded clock, one vote a quarter cycle. The edge
clock samples the clock pad main plus copy delay (about 2 D_clk) after a falling crossing, so
``edge_q`` is low while D_clk lies between a data crossing (n UI) and the next far-eye centre
(UI/2 + n UI) and high from there to the following crossing. A low vote is early and a high vote
late at every code and corner. The search therefore ends at a low-to-high change, which is an eye
centre whatever level code 0 reads. A centre one UI on samples the next bit equally well, and the
word alignment takes up the extra bit.

A step applies a code, waits 2 word cycles for the line's slew-limited bank switches, and counts
14 words (56 votes).

- Steps 0 to 5 are a SAR from code 32. A bit is kept when most votes are early.
- Step 6 measures the SAR result plus 1. If most of its votes are late, the result stands and
  step 7 needs the result minus 1 to vote early. Otherwise that code sits at the crossing and
  becomes the result. The code below it voted early in the SAR, and step 7 needs the code above it
  to vote late. Either way the codes one step either side of the final code vote in
  opposite directions, and a code that votes near 50 % can't fail the search on its own. A final
  code of 0 or 63 fails.
- If every vote of the search had the same level, no edge was seen and the step fails with its
  own code.

With votes free of noise the SAR ends on a code that votes early below one that votes late. Where
code 0 reads high and the line ends before the next centre, the range holds only the far data's
crossing, and the search runs into an end stop and fails.

After ``link_up`` the same votes keep the code centred during traffic and idle alike. Each word
adds its late votes and subtracts its early votes. At a sum of 64 the code steps down by one, at
minus 64 it steps up by one, and the sum restarts. Tracking runs while ``track_enable`` is set and
the delay is not overridden.

Alignment and PRBS7
~~~~~~~~~~~~~~~~~~~

The training word ``0xED14`` differs from each of its 15 other rotations in at least 8 bits. For
every wire the receiver compares all 16 windows of the previous and current word with it, and the
wire locks once the same rotation has matched for 16 words in a row. Alignment fails unless every
wire locks. Rotation ``r`` gives ``rx_data`` the bits ``r`` to ``r+15`` of the 32 bits received
over two words, where bit 0 of the previous word is the earliest. A wire's ``rx_data`` reads zero
until it has locked.

PRBS7 follows x^7 + x^6 + 1 with 16 bits a word, and the newest bit is held in bit 0 of the 7-bit
register. Each wire and end loads its own seed, ``(7i mod 127) + 1`` with ``i = 2w`` at end A and
``i = 2w + 1`` at end B, so neighbouring wires carry different phases of the sequence. A checker
seeds itself from one received word and then predicts the rest, so the phase of the far sequence
does not matter. A word with more than 4 wrong bits reseeds that wire's checker, so a restarted
sender costs a few words of errors rather than a count that never stops. The confirm step checks
8 words a wire and passes only with no error.

Status codes
------------

.. list-table::
   :header-rows: 1

   * - code
     - meaning
   * - 0
     - training
   * - 1
     - link up
   * - 2, 3, 4
     - ZQ check or end stop failed for ``zqp``, ``zqn`` or ``zqt``
   * - 5, 6
     - trim check or end stop failed for ``trim_n`` or ``trim_p``
   * - 7
     - the trim step did not answer (no receive clock)
   * - 8
     - the delay search saw no edge, or did not answer
   * - 9
     - delay check or end stop failed
   * - 10
     - a wire found no rotation, or alignment did not answer
   * - 11
     - PRBS7 errors in the confirm window, or no answer

Registers
---------

Addresses are byte addresses of 32-bit registers. A read of a code returns the code applied at the
output. A write to a code register sets the value used while that code's override bit is set,
and an overridden loop is not run in training. Writes to read-only registers are ignored. An
address not listed, or not word aligned, completes with ``pslverr``.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - fields
   * - 0x000
     - ID
     - RO
     - 0x0000_0108
     - [7:0] ``WIRES``, [15:8] register map revision 1
   * - 0x004
     - STATUS
     - RO
     - 0
     - [3:0] status code, [4] ``link_up``, [10:8] slot (0 settle to 7 link up), [11] guard,
       [24:16] cycle within the guard or the work
   * - 0x008
     - CONTROL
     - RW
     - 0x0000_0001
     - [0] ``track_enable``, [1] ``prbs_enable`` (send and count PRBS7 after ``link_up``),
       [2] ZQ override, [3] trim override, [4] delay override
   * - 0x00C
     - ZQ
     - RW
     - 0x0010_1010
     - [4:0] ``zqp``, [12:8] ``zqn``, [20:16] ``zqt``
   * - 0x010
     - DELAY
     - RW, [9] RO
     - 0
     - [5:0] ``dly_code``, [9] delay search passed, [8:6] reserved (read 0)
   * - 0x014
     - ROTATION
     - RO
     - 0
     - [4w+3:4w] rotation of wire ``w``
   * - 0x018
     - ALIGNED
     - RO
     - 0
     - [w] wire ``w`` locked
   * - 0x01C
     - ERROR_CLEAR
     - WO
     -
     - any write clears every error counter
   * - 0x040 + 4w
     - ERRORS
     - RO
     - 0
     - [15:0] PRBS7 bit errors of wire ``w``, saturating, cleared at the confirm step
   * - 0x100 + 8w
     - TRIM_N
     - RW
     - 0x2020_2020
     - [8k+5:8k] ``trim_n`` of slicer ``k`` of wire ``w``
   * - 0x104 + 8w
     - TRIM_P
     - RW
     - 0x2020_2020
     - [8k+5:8k] ``trim_p`` of slicer ``k`` of wire ``w``

Clock domains
-------------

The transmit and receive word clocks are not related, and the receive clocks may be absent. The
sequencer never waits on the receive side. It counts its own slots and times out a receive step
that does not answer. Every crossing goes through one of the structures below.

.. list-table::
   :header-rows: 1

   * - crossing
     - direction
     - scheme
   * - step request (run and task)
     - tx to rx
     - two-flop synchronisers. The task is set 16 cycles before run rises and is read on that edge.
   * - step result (done, pass, reason)
     - rx to tx
     - two-flop synchronisers. Pass and reason settle two cycles before done rises, and done falls
       when run falls.
   * - tracking and PRBS7 counting enables
     - tx to rx
     - two-flop synchronisers on levels
   * - error counter clear
     - tx to rx
     - toggle, two-flop synchroniser and edge detector
   * - read-back of trims, delay code, rotations and error counters
     - rx to tx
     - toggle handshake on a held snapshot, refreshed about every 6 cycles
   * - ``edge_q``
     - ``clk_copy`` to ``rx_qclk``
     - two flops, because ``clk_copy`` moves with ``dly_code``
   * - gearboxes
     - word clock to quarter clock of one side
     - not a crossing. Both clocks come from one divider, and the quarter-clock side finds the word
       boundary from a toggle on the word clock.

The trim and delay codes leave the block as static levels. An override selects the register value
ahead of the trained one with a multiplexer at the output, so overrides work with the receive clock
absent.

Timing constraints
------------------

The word and quarter clocks of one side are synchronous, with a word clock edge on every fourth
quarter clock edge. The two sides are asynchronous to each other. The flow needs these exceptions:

.. list-table::
   :header-rows: 1

   * - paths
     - constraint
     - reason
   * - between the tx clocks and the rx clocks
     - asynchronous clock groups
     - every crossing ends in a synchroniser or a handshake
   * - ``tx_pattern`` words and quiet flag to the ``tx_gearbox`` shadow, ``ser_d`` and
       ``drv_quiet`` flops
     - multicycle, 2 quarter cycles for setup
     - the quarter clock side loads the word 2 quarter cycles after the word clock edge
   * - ``rx_gearbox`` words and votes to the receive word clock logic
     - multicycle, 2 quarter cycles for setup
     - the word is loaded 2 quarter cycles before the word clock edge that reads it
   * - ``rst_n``, and the static codes ``zqp``, ``zqn``, ``zqt``, ``dly_code``, ``trim_n``,
       ``trim_p``
     - false path
     - asynchronous reset with synchronised release, and levels that settle long before they are
       used

Tests
-----

``tests/test_rtl.py`` elaborates the design with Yosys (``read_slang``, ``hierarchy -check``,
``proc``, ``check -assert``) and compiles it with Icarus (``-g2012``), and both must refuse a copy
with an undeclared signal. Yosys's own parser (``read_verilog -sv``) must elaborate it as well
without a latch, so the flow's synthesis can take either front end.

The same test runs two ends joined by a bit-level stand-in for the lane
(``tests/cases/phy_ctrl_pair_tb.sv``). A slicer reads high while its trim is below a fixed code,
the ZQ comparator turns strong above a fixed code and the edge slicer turns late above a fixed
delay code. The cases are:

- both ends reach ``link_up`` with resets up to 8 cycles apart either way and rotations 0, 3, 5,
  9 and 15;
- both ends train with edge votes that are random at one code or late with probability 0.15,
  0.5 and 0.85 around the lock code, and each delay code ends within one code of its lock code;
- overridden ZQ codes and trims reach the outputs and read back, tracking follows a lock point
  that moves by 6 codes and holds while disabled, and the PRBS7 counters count exactly 10 flipped
  bits and clear;
- each end fails in its slot with the right code for a ZQ end stop, an absent far end, a lost
  forwarded clock and an edge slicer that never changes;
- a copy with ``tests/faults/trim_sar_wrong_way.patch`` applied fails in trims A with code 5.

The loops closed around the model are in the logic testbench.
