Lane time step
==============

The lane bench runs four transients at each corner: the transmit phase run, the clock phase run,
the echo run (far end quiet, every own 5-bit history) and the PRBS7 run (both ends, all four
neighbours). All of them use a largest time step (tmax) of 20 ps, because the lane takes most of
the CPU time in CI and a longer step cuts the time points that tmax forces. The sections below
were written while the PRBS7 run was split in two parts, which it no longer is (note CI time,
section Lane bench).

Check against 10 ps
-------------------

We ran the whole lane at tt twice from the schematic netlists of commit 14ec4ae, once with each
tmax, with the same codes (those the bench's own searches find at tt) and nothing else changed.
The figures below are the lane's own printout of each run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - tmax 10 ps
     - tmax 20 ps
     - Change
   * - errors, both ways
     - 0
     - 0
     - 0
   * - bits_each_way
     - 128
     - 128
     - 0
   * - eye_height_mv
     - 385.9
     - 386.4
     - 0.46 mV
   * - echo_mv
     - 17.07
     - 16.93
     - 0.13 mV
   * - own_edge_offset_ps
     - 36.53
     - 36.57
     - 0.04 ps
   * - latency_ns
     - 0.9961
     - 0.9969
     - 0.8 ps
   * - latency_tx_ns (part of latency_ns)
     - 0.3913
     - 0.3924
     - 1.1 ps
   * - latency_rx_ns (part of latency_ns)
     - 0.6048
     - 0.6045
     - 0.3 ps
   * - energy_pj_per_bit
     - 2.5601
     - 2.5607
     - 0.02 %
   * - pad_edge_ps (transmit phase run)
     - 73.9
     - 74.7
     - 0.8 ps
   * - flight_ps (transmit phase run)
     - 174.3
     - 177.2
     - 2.9 ps
   * - CPU time of the whole command
     - 38.1 min
     - 34.3 min
     - 10 %

Every figure that a row judges moves by less than 1 mV and 1 ps, so 20 ps is kept. The whole
run shifts by 0.5 to 2.4 ps between the two steps (every clock and pad edge moves the same way),
which is why the transmit part of the latency moves by 1.1 ps while the sum moves by 0.8 ps. The
flight only places the far die's ideal sampler, which has half a UI of room either way.

The saving is smaller than the step suggests. In the PRBS7 run, 9,600 of 18,800 time points sat
at tmax with 10 ps, and 15,000 points remain with 20 ps, because the step control takes 1 to 10 ps
around every edge whatever tmax is. CPU time is the user time of each command on a machine shared
with other runs, so it is good to a few percent.

Note that the own edges miss their 10 ps row in both runs for the same reason. In those
schematics the transmit path's rising edge lags its falling edge by about 50 ps, so the rising
edges land 23 to 37 ps after the sampling instants and the falling edges 20 to 28 ps before them.

PRBS7 run in two parts
----------------------

The PRBS7 run was the longest transient of the lane (43 words, 137.6 ns), so it set the lane's
wall time at every corner. It now runs as two transients side by side, on the same deck, the same
forwarded-clock edges, the same grids and the timing of the same phase runs:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Part one
     - Part two
   * - Bits compared each way (index in one long run)
     - 0 to 63
     - 64 to 127
   * - Settling words
     - 3, driver quiet, far end and neighbours at mid-rail
     - 3, carrying bits 52 to 63 of every source
   * - Data words, then tail words
     - 18, then 2
     - 18, then 2
   * - Eye, receive latency and energy window (data words of one long run)
     - 2 to 18
     - 18 to 34

Every source of part two (own driver, far die, both far-end and both near-end neighbours)
continues its own sequence from its own seed, so the first compared bits see the same
inter-symbol interference and crosstalk as in one long run. The settling words still start
from the levels of the operating-point deck, so both dividers start in the same state in every
run. Each part sends 8 bits beyond its compared ones, because the receive pipeline aligns at a
lag of 5 bits each way at tt. The two windows together span 128 UI, one whole PRBS7 period on
every source, where the one run took words 2 to 38 (144 UI).

The parts are joined as follows:

- Errors and compared bits add up. Each direction must align at the same lag in both parts,
  otherwise the bench fails, because a part that slipped would compare the wrong bits.
- The eye samples are pooled by slicer before the worst eye is taken.
- The receive latency is the worst of the two parts, and the energy is weighted by window length.
- The model's levels are pooled by slicer, with one sampling phase and one own edge offset
  taken from both parts.

The echo run and the two parts run at once, and the clock-lane energy run starts when the echo
run ends, so the lane never runs more than three simulations.

The model placed the own edges at the median pad crossing of VDD/2. With the far signal on
the pad these crossings fall into two clusters, near -40 ps and +60 ps from the instants by
the far bit, so the median followed the mix of edges. It was 10.3 ps in the one run (36 edges
in each cluster) and -30.9 and +54.5 ps in the two parts. The offset is now the mean of ref's
crossings of its mid-level, which carries no far signal (1.75 ps in the one run). The echo
run's worst own edge, 5.0 ps, agrees with this.

Check against the one run
-------------------------

We ran the lane at tt from the schematic netlists twice with the codes of the README's tt row,
once on commit a0e40bc (one PRBS7 run) and once on commit c74a7c7 (two parts), on a shared
machine with other simulations running. The model rows are from the analysis of commit 16d3e5b
on the waveforms of both runs, with the parameters in ``duplex/data/tt.json``. Every other
figure is the lane's own printout.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - One run
     - Two parts
     - Change
   * - errors, both ways (far to near, near to far)
     - 0 (0, 0)
     - 0 (0, 0)
     - 0
   * - bits_each_way
     - 128
     - 128
     - 0
   * - eye_height_mv
     - 396.643
     - 396.634
     - 0.009 mV
   * - echo_mv (echo run)
     - 17.505
     - 17.505
     - 0
   * - own_edge_offset_ps (echo run)
     - 5.007
     - 5.007
     - 0
   * - latency_ns
     - 0.97115
     - 0.97115
     - 0
   * - latency_tx_ns (echo run)
     - 0.37810
     - 0.37810
     - 0
   * - latency_rx_ns
     - 0.59305
     - 0.59305
     - 0
   * - energy_pj_per_bit
     - 2.5566
     - 2.5922
     - 1.4 %
   * - model_eye_height_mv
     - 378.90
     - 378.75
     - 0.15 mV
   * - model_error_pct
     - 4.47
     - 4.51
     - 0.04
   * - pad_edge_ps, flight_ps (phase runs)
     - 78.3, 176.6
     - 78.3, 176.6
     - 0
   * - time points of the PRBS7 transients
     - 15,119
     - 7,945 and 8,495
     - 8.7 %
   * - wall time of the PRBS7 transients
     - 24.2 min
     - 16.1 and 17.0 min
     - -30 %
   * - wall time of the whole command
     - 27.2 min
     - 20.9 min
     - -23 %
   * - CPU time of the whole command
     - 37.7 min
     - 47.5 min
     - 26 %

Every figure that a row judges agrees within 0.01 mV and 0.01 ps, the error counts are equal
and 128 bits are compared each way. The energy moves only with its window: the one run's
waveform over words 2 to 34 gives 2.5923 pJ, against 2.5922 pJ from the two parts. The model's
eye with the old offset was 386.27 mV (2.61 %) in the one run and 375.32 mV (5.37 %) in the
two parts, which is what led to the ref crossings.

The CPU time grows by more than the 8.7 % of time points that the second part's settling and
the extra tail add. The two parts took about 110 ms of CPU a time point, while the one run took
about 82 ms if its other transients cost what they did in the second command. The second command
ran three long transients at once beside other jobs, so some of the rest is likely the shared
machine. We have not run the two commands on a quiet machine to separate the two.

Truncation-error tolerance
--------------------------

Below tmax, the step around every edge is set by ngspice's truncation-error control, whose
tolerance ``trtol`` is 7 by default. We ran the lane at tt twice side by side on commit 66af440,
one worker each, with the codes of the README's tt row. The first run used that commit's decks,
and the second had ``option trtol=25`` added to ``lane.sp``, ``lane_tx_phase.sp`` and
``lane_clock_phase.sp``, with nothing else changed. The figures are the lane's own printout.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - trtol 7
     - trtol 25
     - Change
   * - errors, both ways (far to near, near to far)
     - 0 (0, 0)
     - 0 (0, 0)
     - 0
   * - bits_each_way
     - 128
     - 128
     - 0
   * - eye_height_mv
     - 396.645
     - 396.511
     - -0.134 mV
   * - echo_mv (echo run)
     - 17.855
     - 17.501
     - -0.354 mV
   * - static_high_mv, static_low_mv
     - -2.504, 3.545
     - -2.504, 3.545
     - 0
   * - own_edge_offset_ps (echo run)
     - 5.425
     - 5.630
     - +0.20 ps
   * - latency_ns
     - 0.970702
     - 0.972157
     - +1.46 ps
   * - latency_tx_ns (echo run)
     - 0.378449
     - 0.378887
     - +0.44 ps
   * - latency_rx_ns
     - 0.592253
     - 0.593271
     - +1.02 ps
   * - energy_pj_per_bit (clock lane 0.243837)
     - 2.59227
     - 2.59227
     - 0
   * - pad_edge_ps, flight_ps (phase runs)
     - 78.3, 176.6
     - 78.3, 176.6
     - 0
   * - time points: transmit phase, clock phase, echo
     - 1,700, 1,703, 4,242
     - 1,655, 1,324, 3,370
     - -3 %, -22 %, -21 %
   * - time points: PRBS7 parts one and two
     - 7,954, 8,510
     - 5,788, 6,016
     - -27 %, -29 %
   * - CPU time of the whole command (user and system)
     - 2,597 s
     - 2,031 s
     - -22 %
   * - wall time of the whole command
     - 43:19
     - 33:51
     - -22 %

trtol 25 is not kept. The receive latency moves by 1.02 ps and the whole latency by 1.46 ps,
beyond the 1 ps that a kept setting may move a figure, although every other figure stays
within 0.4 mV and 0.2 ps. The clock lane's own deck was not changed, so its energy is equal in
both runs.

``trtol=15`` is kept in ``lane.sp`` (the transmit phase, echo and PRBS7 runs) and
``lane_clock_phase.sp``. We ran the lane's own runs at tt twice side by side, one worker each, on
the netlist that ``signoff sim signoff/duplex.toml lane --corner tt`` composed on commit 717996b
(schematic cells with the extracted sst_slice and ref_net) and with that run's codes and parameter
file. The runs called the bench's own functions from a script outside the repository, once on
the decks of 717996b and once with the option added. The machine's load was 6 to 10.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - trtol 7
     - trtol 15
     - Change
   * - errors, bits_each_way
     - 0, 128
     - 0, 128
     - 0
   * - eye_height_mv
     - 397.660
     - 397.457
     - -0.20 mV
   * - echo_mv
     - 15.928
     - 15.770
     - -0.16 mV
   * - own_edge_offset_ps
     - 4.081
     - 3.236
     - -0.85 ps
   * - latency_ns (tx, rx)
     - 0.995305 (0.403398, 0.591907)
     - 0.995659 (0.404047, 0.591612)
     - +0.35 ps (+0.65, -0.30)
   * - model_error_pct
     - 1.798
     - 1.746
     - -0.05
   * - energy_pj_per_bit (clock lane 0.404459 in both)
     - 3.50908
     - 3.50955
     - +0.01 %
   * - pad_edge_ps, flight_ps (phase runs)
     - 86.1, 175.3
     - 86.6, 177.6
     - +0.5, +2.4 ps
   * - CPU time (user and system)
     - 3,194 s
     - 2,589 s
     - -19 %

Every gated figure moves by less than 1 ps and 1 mV. The flight only places the far die's ideal
sampler. The trtol 7 run printed every figure of the signoff run it was taken from, to the
digit. ss_hot and ff_cold were not run with trtol 15.

Commands
--------

Both runs were made from the repository root after ``make netlist``:

.. code-block:: sh

   python3 -m duplex.lane --corner tt --folder build/tt10 --tmax 10 \
       --codes 12,11,11,21,32,31,32,32,32,32,32,31
   python3 -m duplex.lane --corner tt --folder build/tt20 \
       --codes 12,11,11,21,32,31,32,32,32,32,32,31

The codes are zqp, zqn, zqt, the delay code, trim_n of slicers 0 to 3 and trim_p of slicers 0
to 3.

The check of the two parts ran both commits the same way, each in its own checkout after
``make netlist``:

.. code-block:: sh

   /usr/bin/time -v python3 -m duplex.lane --corner tt --folder build/one \
       --codes 11,11,10,20,33,33,33,33,31,31,32,32
   /usr/bin/time -v python3 -m duplex.lane --corner tt --folder build/split_tt \
       --codes 11,11,10,20,33,33,33,33,31,31,32,32 --params duplex/data/tt.json

The check of the truncation-error tolerance ran both decks the same way, the first in a checkout
of commit 66af440 and the second in one with the option added, each after ``make netlist``:

.. code-block:: sh

   /usr/bin/time -v python3 -m duplex.lane --corner tt --folder build/lane_base \
       --codes 11,11,10,20,33,33,33,33,31,31,32,32 --workers 1
