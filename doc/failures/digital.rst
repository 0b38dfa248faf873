Serialiser and deserialiser
===========================

NAND select too slow for the serialiser budget
----------------------------------------------

The first ser4 selected each window with a NAND3 of the retimed bit, ck_k and
ck_(k+3), and combined the four windows in a NAND4. Select edge to so was
100 to 170 ps at tt against 80 ps at ss_hot, because the path is two gates and
the NAND4 falls through a four-high NMOS stack loaded by so and its own drains.
A fanout-of-four inverter alone takes 61 ps at ss_hot in this process, so no
two-gate select can meet the budget. We moved to one switch level that drives
so directly.

Clocked-inverter mux delay set by data history
----------------------------------------------

Four clocked inverters on so (opening phase next to so, closing phase in the
middle, bit at the rail) reached 58 to 86 ps at ss_hot with 10 fF on so. The
spread came from charge sharing. While window k is open, the opening device of
window k-1 is still on, and the stack nodes under it, as well as the unused
half of window k, float at levels left by earlier words. Wider bit devices at
the rail helped, while reordering the stack made it worse. We replaced the
clocked inverters with two transmission gates in series per window, the opening
phase on so and the closing phase on the retimed bit. A 10u/20u inverter drives
each bit, so the one node per window that so can see is held by a strong
driver. Select edge to so fell to 60 ps at ss_hot, with no runt above 11 mV
between equal bits.

Predriver input grew
--------------------

When the predriver input became a 7u/14u inverter (about 30 fF), the mux above
gave 79 ps at ss_hot. We widened the opening gates to 4u/8u, the closing gates
to 10u/20u and the bit drivers to 14u/28u, which gives 67 ps. Each clock phase
now takes about 77 fF (charge per edge over vdd at tt), and clk_div has to
drive that with 40 ps edges. With 80 ps clock edges the delay at ss_hot rises
by 10 ps, and ck_(k+2) falling 15 ps after ck_k rises adds 12 ps.

Comparisons in ngspice control lines
------------------------------------

In the first bench ``let expected = applied > half`` returned the voltage
itself and ``if low < -0.5`` never held, because ngspice reads ``>`` and ``<``
as redirection in control lines. The benches use ``gt``, ``lt``, ``ge``,
``le``, ``eq`` and ``ne`` throughout.
