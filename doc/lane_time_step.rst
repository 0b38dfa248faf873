Lane time step
==============

The lane bench runs four transients at each corner: the transmit phase run, the clock phase run,
the echo run (far end quiet, every own 5-bit history) and the PRBS7 run (both ends, all four
neighbours). All four use a largest time step (tmax) of 20 ps, because the lane takes most of
the CPU time in CI and a longer step cuts the time points that tmax forces.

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
