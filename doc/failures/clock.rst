Clock path
==========

Fixed delay far over 350 ps
---------------------------

The first cut (a two-inverter receiver with a 5 ns AC coupling, four loaded
inverters in the line and four master-slave flops) took about 610 ps from pad
to ck0 at tt with the line at code 0, and a leaner second cut still took 440 ps
at ss_hot. Every stage was close to its fan-out optimum, so we removed stages
instead. The receiver is now one inverter whose coupling network (100 fF into
2.7 kohm) puts the crossing at the start of the pad's fast edge, the divider is a ring of two latches instead of four flops, and the line
has two inverters. The path is 333 ps at ss_hot.

Phases of the divider 10 to 20 ps off
-------------------------------------

With the complement clock one inversion behind the true clock, the latch that
opens on the rising edge was switched by its PMOS and the other by its NMOS,
so ck1 and ck3 came 10 to 20 ps early. We now make the true clock with two
inversions and the complement with a pass gate and one inversion, and set the
pass gate width (0.5u) so both latches capture alike. The error from a clean
clock is under 4 ps at every corner.

Top codes at ss_hot never reached the rails
-------------------------------------------

With loads on only two nodes, 300 ps of range at ff_cold meant about 300 ps per
node at ss_hot, and at code 63 the line output swung between 0.30 and 0.99 V.
We put a third bank on the line input, which clk_rx drives, so no node carries
more than a third of the range. At code 63 and ss_hot the line output now swings from 0.07 to 1.03 V and the
divider runs.

Switch junctions slowed code 0
------------------------------

Transmission gates on the top plate of each load put about 19u of junction on
every node, and each stage took 40 ps at code 0 and tt. The MIM bottom plate is now switched by one NMOS to vss, so
an open bit adds only its small junction in series with the MIM.

Bottom-plate switches load falling edges more than rising ones
--------------------------------------------------------------

On a falling node the bottom plate goes below vss and the NMOS conducts harder,
so each bank alone moved the duty cycle by about 20 ps at code 63 and tt.
Three banks do not pair off. We set the P/N ratio of stage 1 (2.3u against
1.5u) so the three cancel, and the duty-cycle error at the divider input stays
under 0.3 % at the trained code at every corner.

Non-monotonic steps at 7 to 8 and 15 to 16
------------------------------------------

Bits carried on different nodes, with minimum-width switches on the small
pieces, had unequal weight, and the delay fell by up to 6 ps at ss_hot at the
bit 3 carry. Every bit except bit 0 is now spread evenly over the three nodes,
switch width follows the MIM (0.04u a fF), and bit 1 is trimmed to 0.85. The
smallest step is above 3.5 ps at every corner.

Receiver duty cycle 13.6 ps at ss_hot
-------------------------------------

A P/N ratio of 2.5 in the receiver gave equal trip points but unequal dynamic
delay on the AC-coupled input. A ratio of 1.9, with the replica at the same
ratio, brings it under 2 ps.

Bench could not find the source crossing
----------------------------------------

At ss_hot code 39 the path delay came within 1 ps of a whole number of UIs, and
the search for the pad crossing in the UI before the clock edge failed. The
bench now looks half a UI either side of where the previous code's delay puts
the crossing.
