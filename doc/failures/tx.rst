Driver and hybrid
=================

Poly substrate terminal floated
-------------------------------

With ``body=sub!`` on rppd, ngspice scoped ``sub!`` to each subcircuit, so the
resistors' substrate capacitance hung on a floating node (it settled at 0.70 V
in an operating point). We tie the body of every rppd in sst_slice and ref_net
to vss, which is the substrate. Other cells that still use ``sub!`` have the
same fault.

Predriver took twice its delay budget
-------------------------------------

The first predriver was a small inverter driving a coded final stage. The data
gates of all 31 coded units loaded the small stage whether enabled or not, and
the ten slices put about 300 fF on pre, so in to pre was 230 ps at tt and
340 ps at ss_hot. We cut the slice input to 21 to 25 fF by moving the static
force and enable devices of each gate driver to the rail side at twice the
width of the input device, made the first stage 8u/17u, and kept the coded
share of the final stage small. In to pre is now 127 ps at ss_hot.

Shared force device pulled enabled gates high
---------------------------------------------

One cut shared a single fu PMOS among all OAI pull-ups. With fu high and in low,
the disabled fingers held their gates at vdd, the shared node followed them
through their input PMOS, and it fought the enabled finger's gate. The pull-up
read 1.7 Mohm at code 0. Each finger has its own series force device again.

Pad edges hardly follow pre
---------------------------

The slice's own gate drivers set the pad edge. Slowing pre from 50 to 150 ps
moved the ff_cold pad edge by only 5 %, so the ZQ-coded predriver could not keep
ff_cold above 55 ps on its own, and the rise spread 1.65 to 1 between ss_hot and
ff_cold. We size the gate drivers for the window, give the coded fingers'
drivers 1.8 times the relative strength of the always-on finger so the edge
speeds up as the code rises, and keep the NMOS turn-off slow, which sharpens the
rise at ss_hot. The pad edges now run from 65 ps (ff_cold) to 91 ps (ss_hot).

Replica lagged the pad by 3 to 4 ps
-----------------------------------

The ref node carried about 45 fF of network capacitance (poly, the C_b bottom
plates that C_b couples onto ref at the edge, and the route), against the
22 fF that 4 C_ref = C_pad leaves for it with 5 fF slicer inputs. We removed
C_sh and placed 95 fF of MIM at the pad in sst_drv. The skew is now 0.52 ps
or less at every corner and 4 C_ref matches C_pad within 1.6 %.

Network time constant follows the poly sheet
--------------------------------------------

Each ref_net finger carries its own share of R_b and C_b, so every finger has
the same R_b C_b. ZQ trims the total resistance, but the number of enabled C_b
shares grows with the sheet resistance, so tau follows the poly and MIM corners
together: 135 ps at ff_cold, 163 ps at tt and 198 ps at ss_hot, outside the
150 to 200 ps range at ff_cold. A linear model of the channel gives under
0.5 mV of extra echo at the own-edge instants over that spread, so we left it.

Bench traps
-----------

Three bench faults cost runs. ``meas`` prints ``name = value`` lines that the
sign-off reads as figures, so every ``meas`` in a deck is redirected to
/dev/null. Vectors in an AC plot are complex, and a comparison between complex
values was always false, so the network fit chose its first trial until we took
real parts. A 3000-step loop over a vector in a plot of a large circuit took
70 s, so the fit finds its minimum with vector operations instead.
