Lane time step
==============

The lane bench runs four transients at each corner: the transmit phase run, the clock phase run,
the echo run (far end quiet, every own 5-bit history) and the PRBS7 run (both ends, all four
neighbours). All four use a largest time step (tmax) of 20 ps. With 10 ps most of the time
points were forced by tmax, so the longer step saves CPU time in CI, which the lane dominates.

Check against 10 ps
-------------------

We ran the whole lane at tt twice from the schematic netlists, once with each tmax, with the same
codes (those the bench's own searches find at tt) and nothing else changed. The figures below are
the lane's own printout of each run.

@TABLE@

Every figure moves by less than 1 mV and 1 ps, so 20 ps is kept.

Note that the own edges miss their 10 ps row in both runs for the same reason: the transmit
path's rising edge lags its falling edge by about 50 ps, so the rising edges land after the
sampling instants and the falling edges before them.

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
