Blocks characterisation cache
=============================

The blocks and lane benches both start from the same work at each corner: the block benches on
the schematics, the parameter file, the model on it and phy_ctrl trained on the model
(``duplex.blocks.run``). Sign-off starts the two benches together at every corner, and this work
takes about 15 CPU minutes, so it is done once and kept as a cache entry under ``build/cache/``.
The driver's impedance at the logic's codes (``benches/driver.sp``) is still measured by the
blocks bench on every run.

Key and entry
-------------

An entry is named by a SHA-256 over everything that decides it:

- the corner, its supply and temperature
- the header and netlist text in use (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under
  sign-off), less their comment lines
- the path and contents of every file under ``benches/``, ``spice/``, ``duplex/``, ``tb/`` and
  ``rtl/``, Python byte code aside

Comment lines are left out because sign-off names the bench in the first line of the netlist it
writes, and the two benches must arrive at one key. A planted fault patches a source or changes
the netlist, so it gets a key of its own. Any edit under those folders, a comment included, makes
a new entry, and old entries stay until ``build/`` is removed.

The entry holds the parameter file, the slicer threshold tables, the model's figures, the codes
and the training time, with its key and a SHA-256 of its contents. It is written under a
temporary name and renamed. An entry that can't be read, belongs to another key, fails its
checksum or lacks a field is removed, and the work is run again.

Lock
----

Each key has a lock file beside its entry, taken with ``flock`` from before the entry is looked
up until a new entry is stored. The second bench to arrive waits at the lock and then reuses the
entry, writing the same parameter file into its own run folder. A run that fails stores nothing,
so a bench waiting behind it runs the work itself. The kernel drops the lock of a process that
is killed, so a lock file left behind never blocks.

Each bench prints one line that says which way it went, for example::

    blocks: ran the characterisation, model and logic at tt, cache entry fbfce9147969, 0 s at its lock
    blocks: reused cache entry fbfce9147969 at tt after 677 s at its lock

These two lines come from one run on commit ee3992a. ``signoff sim signoff/duplex.toml blocks
--corner tt`` ran the work (713 s wall, 1330 s CPU, two workers), and the lane's first step,
``duplex.lane.codes_from_logic``, was started 5 s later in sign-off's folder layout with the
netlist that sign-off writes for the lane bench. It waited 677 s, used 1.7 s of CPU, and wrote a
parameter file equal to the blocks bench's byte for byte. A later ``signoff sim
signoff/duplex.toml lane --corner tt`` found the same entry at once.

Order of the runs
-----------------

Only the hybrid, pulse and threshold runs need the ZQ codes. The ZQ table run now starts together
with the clock-path runs and the slice run, which need none, and the runs at the ZQ codes follow
when the ZQ table is read. The parameter file is unchanged by the order: at tt the file of the
new order equals that of the old one number for number.

We timed ``BLOCKS_WORKERS=2 python3 -m duplex.blocks --corner tt`` on the schematics, with the
clock path still one sweep, on a machine whose eight cores were shared with other simulations
(load average 4 to 6). Start and end are the first and last file of each run folder, in seconds
from the start of the ZQ table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run
     - ZQ first (a0e40bc)
     - ZQ beside (77a887b)
   * - zq_table
     - 0 to 186
     - 0 to 155
   * - clkpath
     - 186 to 660
     - 0 to 499
   * - last pulse or threshold run
     - 606
     - 574
   * - driver, end
     - 694
     - 612
   * - wall time of the command
     - 695 s
     - 614 s
   * - CPU time of the command
     - 1104 s
     - 1182 s

With two workers the clock path takes one worker for the whole run, so the other runs queue on
the second and the saving is the ZQ table's time less what the queue adds, about 80 s. With the
default four workers the runs at the ZQ codes no longer wait behind the clock path, and the
clock-path sweep alone sets the length. Both columns hold the same work. The CPU time of one
commit varied by up to 17 % between runs with the load of the machine.
