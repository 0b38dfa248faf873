Design failures
===============

Each entry is a failure met while closing the lane on first-cut transistors, with its cause and
the fix taken. Blocks come in signal order.

Channel
-------

Skin-effect branches fitted to a complex target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We first fitted the series R-L branches to the complex impedance
R_dc sqrt(1 + j f / f_s). To meet -3.0 dB at 625 MHz the fit moved f_s down to
314 MHz, which gave 5.4 nH of internal inductance at 625 MHz (70 % of the
external 7.8 nH) and a 185 ohm branch at 7.5 GHz, because the target grows
without bound at the top of the band. We now fit only the real part,
R_dc sqrt(1 + f / f_s), and let the minimum-phase branches supply the
reactance. The fit gives f_s = 1.16 GHz, with 40.1 ohm and 3.5 nH at 625 MHz
and no branch above 81 ohm.

Note that any causal R(f) that rises from 32 to 40 ohm by 625 MHz carries
several nH of internal inductance. This raises Z_in and the phase delay at
625 MHz above their lossless values.

Coupling for -30 dB of near-end crosstalk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a coupling of 2.5 % on both the K elements and Cm / C, NEXT at 625 MHz
was -39.4 dB, far below the -30 dB target. The 25 mm line is only 70 degrees
long on the round trip at 625 MHz, and its loss halves the backward wave from
the far end. We fit the coupling to the target instead, which gives k = 0.074
for both inductive and capacitive coupling (a backward coefficient
(k_L + k_C) / 4 of 3.7 %).

Driver and hybrid
-----------------

Poly substrate terminal floated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``body=sub!`` on rppd, ngspice scoped ``sub!`` to each subcircuit, so the
resistors' substrate capacitance hung on a floating node (it settled at 0.70 V
in an operating point). We tie the body of every rppd in sst_slice and ref_net
to vss, which is the substrate. Other cells that still use ``sub!`` have the
same fault.

Predriver took twice its delay budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first predriver was a small inverter driving a coded final stage. The data
gates of all 31 coded units loaded the small stage whether enabled or not, and
the ten slices put about 300 fF on pre, so in to pre was 230 ps at tt and
340 ps at ss_hot. We cut the slice input to 21 to 25 fF by moving the static
force and enable devices of each gate driver to the rail side at twice the
width of the input device, made the first stage 8u/17u, and kept the coded
share of the final stage small. In to pre is now 127 ps at ss_hot.

Shared force device pulled enabled gates high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One cut shared a single fu PMOS among all OAI pull-ups. With fu high and in low,
the disabled fingers held their gates at vdd, the shared node followed them
through their input PMOS, and it fought the enabled finger's gate. The pull-up
read 1.7 Mohm at code 0. Each finger has its own series force device again.

Pad edges hardly follow pre
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slice's own gate drivers set the pad edge. Slowing pre from 50 to 150 ps
moved the ff_cold pad edge by only 5 %, so the ZQ-coded predriver could not keep
ff_cold above 55 ps on its own, and the rise spread 1.65 to 1 between ss_hot and
ff_cold. We size the gate drivers for the window, give the coded fingers'
drivers 1.8 times the relative strength of the always-on finger so the edge
speeds up as the code rises, and keep the NMOS turn-off slow, which sharpens the
rise at ss_hot. The pad edges now run from 65 ps (ff_cold) to 91 ps (ss_hot).

Replica lagged the pad by 3 to 4 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ref node carried about 45 fF of network capacitance (poly, the C_b bottom
plates that C_b couples onto ref at the edge, and the route), against the
22 fF that 4 C_ref = C_pad leaves for it with 5 fF slicer inputs. We removed
C_sh and placed 95 fF of MIM at the pad in sst_drv. The skew is now 0.52 ps
or less at every corner and 4 C_ref matches C_pad within 1.6 %.

Network time constant follows the poly sheet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ref_net finger carries its own share of R_b and C_b, so every finger has
the same R_b C_b. ZQ trims the total resistance, but the number of enabled C_b
shares grows with the sheet resistance, so tau follows the poly and MIM corners
together: 135 ps at ff_cold, 163 ps at tt and 198 ps at ss_hot, outside the
150 to 200 ps range at ff_cold. A linear model of the channel gives under
0.5 mV of extra echo at the own-edge instants over that spread, so we left it.

Bench traps
~~~~~~~~~~~

Three bench faults cost runs. ``meas`` prints ``name = value`` lines that the
sign-off reads as figures, so every ``meas`` in a deck is redirected to
/dev/null. Vectors in an AC plot are complex, and a comparison between complex
values was always false, so the network fit chose its first trial until we took
real parts. A 3000-step loop over a vector in a plot of a large circuit took
70 s, so the fit finds its minimum with vector operations instead.

Serialiser and deserialiser
---------------------------

NAND select too slow for the serialiser budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ser4 selected each window with a NAND3 of the retimed bit, ck_k and
ck_(k+3), and combined the four windows in a NAND4. Select edge to so was
100 to 170 ps at tt against 80 ps at ss_hot, because the path is two gates and
the NAND4 falls through a four-high NMOS stack loaded by so and its own drains.
A fanout-of-four inverter alone takes 61 ps at ss_hot in this process, so no
two-gate select can meet the budget. We moved to one switch level that drives
so directly.

Clocked-inverter mux delay set by data history
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~

When the predriver input became a 7u/14u inverter (about 30 fF), the mux above
gave 79 ps at ss_hot. We widened the opening gates to 4u/8u, the closing gates
to 10u/20u and the bit drivers to 14u/28u, which gives 67 ps. Each clock phase
now takes about 77 fF (charge per edge over vdd at tt), and clk_div has to
drive that with 40 ps edges. With 80 ps clock edges the delay at ss_hot rises
by 10 ps, and ck_(k+2) falling 15 ps after ck_k rises adds 12 ps.

Comparisons in ngspice control lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first bench ``let expected = applied > half`` returned the voltage
itself and ``if low < -0.5`` never held, because ngspice reads ``>`` and ``<``
as redirection in control lines. The benches use ``gt``, ``lt``, ``ge``,
``le``, ``eq`` and ``ne`` throughout.

Clock path
----------

Fixed delay far over 350 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut (a two-inverter receiver with a 5 ns AC coupling, four loaded
inverters in the line and four master-slave flops) took about 610 ps from pad
to ck0 at tt with the line at code 0, and a leaner second cut still took 440 ps
at ss_hot. Every stage was close to its fan-out optimum, so we removed stages
instead. The receiver is now one inverter whose coupling network (100 fF into
2.7 kohm) puts the crossing at the start of the pad's fast edge, the divider is a ring of two latches instead of four flops, and the line
has two inverters. The path is 333 ps at ss_hot.

Phases of the divider 10 to 20 ps off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the complement clock one inversion behind the true clock, the latch that
opens on the rising edge was switched by its PMOS and the other by its NMOS,
so ck1 and ck3 came 10 to 20 ps early. We now make the true clock with two
inversions and the complement with a pass gate and one inversion, and set the
pass gate width (0.5u) so both latches capture alike. The error from a clean
clock is under 4 ps at every corner.

Top codes at ss_hot never reached the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With loads on only two nodes, 300 ps of range at ff_cold meant about 300 ps per
node at ss_hot, and at code 63 the line output swung between 0.30 and 0.99 V.
We put a third bank on the line input, which clk_rx drives, so no node carries
more than a third of the range. At code 63 and ss_hot the line output now swings from 0.07 to 1.03 V and the
divider runs.

Switch junctions slowed code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Transmission gates on the top plate of each load put about 19u of junction on
every node, and each stage took 40 ps at code 0 and tt. The MIM bottom plate is now switched by one NMOS to vss, so
an open bit adds only its small junction in series with the MIM.

Bottom-plate switches load falling edges more than rising ones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a falling node the bottom plate goes below vss and the NMOS conducts harder,
so each bank alone moved the duty cycle by about 20 ps at code 63 and tt.
Three banks do not pair off. We set the P/N ratio of stage 1 (2.3u against
1.5u) so the three cancel, and the duty-cycle error at the divider input stays
under 0.3 % at the trained code at every corner.

Non-monotonic steps at 7 to 8 and 15 to 16
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bits carried on different nodes, with minimum-width switches on the small
pieces, had unequal weight, and the delay fell by up to 6 ps at ss_hot at the
bit 3 carry. Every bit except bit 0 is now spread evenly over the three nodes,
switch width follows the MIM (0.04u a fF), and bit 1 is trimmed to 0.85. The
smallest step is above 3.5 ps at every corner.

Receiver duty cycle 13.6 ps at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A P/N ratio of 2.5 in the receiver gave equal trip points but unequal dynamic
delay on the AC-coupled input. A ratio of 1.9, with the replica at the same
ratio, brings it under 2 ps.

Bench could not find the source crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot code 39 the path delay came within 1 ps of a whole number of UIs, and
the search for the pad crossing in the UI before the clock edge failed. The
bench now looks half a UI either side of where the previous code's delay puts
the crossing.

The delay search locks on the far data's crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``delay_loop`` took the level of ``edge_q`` at code 0 as early. That holds only where D_clk at code
0 is below UI/2. With the clock pins of eight receive wires on each phase, D_clk at code 0 is
475 ps at ss_hot and 462 ps at ss, 1.14 V, -40 C, so code 0 read late, the loop took high as early,
and its SAR looked for the high-to-low change where D_clk is one UI, with the slicers' clock on the
far data's crossing. At ss_hot it then failed its check at code 24, and at ss, 1.14 V, -40 C it
passed at code 26 (D_clk 800 ps).

The edge slicer samples the clock pad main + copy after the falling crossing that launched
``ck0``, so low is early and high is late at every code, and a low-to-high change lies at a far
eye's centre, UI/2 or 3 UI/2 after that crossing. ``delay_loop`` now takes low as early always,
starts its SAR at code 32 and ends just below a low-to-high change, whichever level code 0 reads.
At ss_hot it ends at code 57 (D_clk 1210 ps, 410 ps less one UI) in the blocks bench.

Six earlier attempts tried to bring D_clk at code 0 under UI/2 at ss_hot instead. Phase drivers,
divider resizing and faster line stages reached 381 to 543 ps there, each with a cost elsewhere
(duty, the range at ff_cold, the transmit path's rise against its fall, the trim tables). From
the line's output to 712 fF the path needs about four stages at a fan-out of four, 75 to 83 ps
each at ss_hot, so 350 ps is out of reach with this load. The skewed ``clk_buf`` (18u/18u into
150u/40u) was kept. With the search centring on a later eye the fixed delay bears on no row.

Measurement failures
--------------------

Paired wrdata header read as single scale
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A file written with ``wr_vecnames`` in the paired layout (``time v(a) time v(b)``)
was accepted when read as single scale, with a vector named ``time``. Its four
columns matched the single-scale count of one scale and three vectors. We now
reject a single-scale header whose scale name appears again among the vectors.

Echo reference case off by a small fraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test that shows a per-level mean halving the edge echo put 48 mV on rising
edges and -48 mV on falling edges. The mean-subtracting figure came out at
24.4 mV instead of 24 mV, because PRBS7 holds 64 ones and 63 zeros and the
falling-edge mean is 32/63 of the residue. We put the residue on rising edges
only, where exactly half of the ones follow a zero.

Edge rule of the echo test not exercised
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first test of the own-edge rule still passed with the rule removed,
because the chosen edge was a falling one where the static level of the own
bit already left the larger residue. The test now covers a rising and a
falling edge, each placed so that only the edge rule gives 40 mV.

Lane bench
----------

Lane too slow with the clock lane inside
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transistor lane ran at about 10 s of CPU a UI, four times the plan's figure, because
the driver slices carry 138 devices each and the forwarded-clock lane added eight more slices to
the ten of the data wire. The clock lane only adds energy to the data wire's figures, so we moved
it to its own 16 ns deck (``benches/clklane.sp``) and add an eighth of its energy. We also cut
the settling and quiet phases to what the waveforms showed was needed.

Trim search in transient took longer than the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A SAR step on the whole hybrid in transient took about 19 ns of simulated time, so twelve runs
cost more than the lane itself. Nothing moves while the trims are found, so we now take the pad
and ref levels from two operating points of the hybrid (``benches/hybrid_dc.sp``) and run the SAR
on the four slicers alone, fed those levels through the driver's and the replica's source
impedances. A step was 9 ns of four slicers. The threshold bench (``benches/thresholds.sp``) now does this for the model.

Slicer netlist lost its ports outside sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

xschem comments out the top cell's ``.subckt`` line and its ``+`` continuation. Design runs of
the lane restored only the first line, so ngspice saw the slicer with 17 ports. The lane bench
now restores the continuation lines too.

Measure lines with trailing fields were not read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice prints ``name = value from= ...`` for an ``avg`` measure, and the reader took only lines
that end after the number, so the clock-lane energy came back missing. The reader now accepts
trailing fields and still fails when a figure is absent.

Transmit divider started half a word late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn ref_net in the lane, the phase run at tt started with ck0t high but ck1t and ck2t
in a state that resolved half a word later than in the long runs, and the lane stopped with ck0
1600 ps off the phase run's word grid. The bench had told the two start states apart by ck0t's
level at the long deck's operating point, which was the same in both. It then ran the long deck's
first three words and took its grid from their ck0 edges, so the long runs started on the grid
they were planned on. The transmit phase run now runs on the long deck itself, with every source
starting at the level of the long runs, so its operating point and its divider's state are theirs.

Operating point lost with the folded-summing edge slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the folded-summing slicers, the transmit phase run stopped at its operating point, because
dynamic gmin, true gmin and source stepping all failed and the transient start then ran out of
time step. The same deck converged with the new data slicers and the previous edge slicer, and
with the previous pair. No node lacks a DC path, since the deck converges once the states below
are set. The deck had left three bistable
stages to the Newton search: both clk_div keepers and the edge slicer's output latch, which is
symmetric in DC (the previous edge slicer's latch sat at its balance point, 0.645 V at tt). The
new edge slicer changed the path that the search took, and it found no solution.

Both dividers now get a nodeset at the state that their leak devices give on power-up (u0 and
u1 low in the transmit divider with ckloc low, u1 and u2 low in the receive divider with ck
high), and edge_q gets a nodeset low. At tt, the dividers' nodesets or the edge latch's alone
were enough. On the tt codes at ss_hot, the dividers' alone failed gmin stepping, and both
together converge in dynamic gmin stepping there and at ff_cold. The clock phase run now also starts its divider as the long runs do.

Training the lane
-----------------

The entries below were met while the lane gained its logic, its model, the edge slicer and the
ZQ comparator, and while the review findings on the built lane were repaired.

Transmit rise waited for a falling clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A rising bit in ser4 waited for ck_(k+2) to fall, and clk_div's falling edges lag its rising
ones by 39 to 47 ps at tt. Each phase now gets its own true and complement signal from its
rising edge, so every mux gate switches on one rising edge. The slice's N-leg gate driver also
turned on 35 ps before the P-leg turned off on a falling edge, which drew crowbar current and
made pre to pad 135 ps rising against 123 ps falling. The gate drivers were resized so turn-off
leads turn-on on both edges, and the transmit path's rise and fall now differ by 1.3 to 3.5 ps.
The predriver then rose about 10 ps late on ser4's slower edges, so its first NMOS went from 8u
to 10u.

ser4 delay out of reach on real clock phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the ser4 bench took its phases from clk_div, select edge to so read 108 ps at tt and 151 ps
at ss_hot against 80 ps. clk_div's phases rise in 77 ps (10 to 90 %) and the four-window mux
loads its own output. A second splitter stage gave 103 ps, one stage 86 to 108 ps, a NAND3 and
NAND4 mux 150 to 175 ps, a swapped gate order 77 to 90 ps with a data-dependent spread, and
doubled clk_div drivers 5 to 8 ps less. The row stands unmet in ``signoff/pending``.

ser4 bench data landed on the retiming edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clk_div's start phase changed with the load on its outputs, so the bench's data could land on
the retiming edge. An initial condition on the divider latch fixes the phase, and the post
script checks the word order.

Transmit divider started half a word off in the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of the long lane deck picked the other of clk_div's two states than the
phase run, so data reached ser4 2.5 UI after ck0. A nodeset was ignored, because the operating
point goes through gmin and source stepping, and an initial condition made it fail. An operating
point of the long deck then ran beside the phase runs and the launch moved by half a word when
needed (see Transmit divider started half a word late for how it is done now). Every long run
checks ck0 against the launch grid.

Clock copy too long, then edge slicer stuck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clk_copy was 78 ps long at tt, because clk_rx's AC-coupled input crosses its trip
point at the start of the pad edge and adds almost no delay. We dropped the copy's gate-and-latch
stage, drove its line with 0.88 of clk_rx's output stage and added 8 fF on the edge-clock route.
A copy that sent a falling edge through its line was 56 ps long at ss_hot, so it now sends the
same rising edge as the main path. At ss_hot the edge slicer never changed state, because the
trim DAC current through the fully-on input pair beat the precharge device on a rail-to-rail
clock pad. Its DAC bias is off, with both trims tied at mid-code.

Runts at delay-code carries
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal rise and fall on the slew-limited bank switches, the 32 to 31 step moved ck0 by
235 ps at tt and 401 ps at ss_hot. Unequal rise and fall (14 and 22 kohm into 42 fF) cut this
to 74 and 164 ps with no divider slip. The remaining excursion stands in ``signoff/pending``.

Edge votes a code late at ss_hot and ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The edge slicer, an instance of the data slicer with its trim DAC idle, turned its vote late only
once the edge clock was 20 to 30 ps past the pad crossing, so one code at ss_hot and one at
ff_cold voted against the delay tables (clk_vote_table). The DAC's idle units loaded the input
pairs' source nodes, and those nodes follow the pad with a lag. The edge slicer became a cell of
its own, ``edge_slicer``, the slicer without the DAC and with MIM capacitors on the source nodes
in its place. With 4.6 fF on all four nodes the rising pad was read within 6 ps of the edge
clock's crossing, and the table row was met at tt and ff_cold, but at ss_hot the falling pad was
still read 54 ps after the crossing, so code 35, 27 ps short of the wrap at 2 UI, voted early
against the tables. The falling edge depends on the PMOS sources, which now carry 18.4 fF
while the NMOS sources keep 4.6 fF. The falling pad is then read 14 ps after the crossing at
ss_hot (41 ps before it at tt, where the sweep never reaches the wrap), the rising pad within
5 ps at every corner, and clk_vote_table is met at all three corners with clk_copy_match
(10.1, 9.4 and 14.1 ps) and clk_vote_boundary (403.5, 395.6 and 401.6 ps) still met.

Edge slicer late at cold
~~~~~~~~~~~~~~~~~~~~~~~~

With the search ending where the votes turn from low to high, the edge slicer's sampling instant
sets the lock. In the clock path's sweep at each crossing of supply and temperature (clkcross on
4b54319, schematic) it reads a rising pad 18 to 55 ps after its clock's crossing at -40 C (55 ps
with slow transistors) and within 18 ps at 105 C, which puts the lock up to 28 ps of D_clk past
the centre. At ss, 1.14 V, -40 C it also reads a falling pad low 88 ps before the crossing and high
again 59 ps before it (codes 22 to 26 of the sweep), which the search never uses but the vote rows
count. A design deck of the slicer with its real pad, reference and clock found the cause: at cold
with the pad at VDD/2 only the NMOS half decides, and the latch tail (on ``clk``) starts to
regenerate before the hold devices are released, since the NMOS degeneration delays the release
and the first stage's drain kicks the release inverter the wrong way. Two rounds of design runs
did not close it:

- 29 sizings of the degeneration, latch tail, hold, release inverters, PMOS pair and source
  capacitors: the best (degeneration 1.4u, PMOS pair 5u, latch tail 1.5u) read +17 ps at ss,
  1.14 V, -40 C and -17 ps at ff, 1.14 V, 105 C against the 15 ps sought, because every change
  that moves the cold corner moves the hot one by about half as much;
- 25 designs with the latch tail clocked two inverters after ``clk``: the early commit and the
  non-monotonic falling pad at ss_hot are gone, but the first stage then reads 34 to 74 ps late
  depending on the corner, and no sizing brought that spread inside 15 ps.

A first stage that decides sooner at slow corners, for example with lighter drains, is the next
step. The slicer is kept as it was.

Copy short at the top codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The copy's line steps 5 to 8 % less than the main line at every code, so the copy runs 39 ps
short at code 58 at ss, 1.14 V, -40 C (51 ps worst over the codes), and 38 ps at tt, 1.14 V,
-40 C, while the three sign-off corners stay within 16 ps (clkcross on 4b54319). Two causes were found with a static-code
design deck. The main line's driver, clk_rx's output stage, has an AC-coupled gate that falls only
to 0.08 to 0.15 V and drifts back during the line's slow input edge, so it drives weaker than the
copy's replica, whose gate goes to 0 V. And the main line switches every UI while the copy's
switches every 2 UI, so at the top codes stage 1 of the main line does not settle between edges
(42 ps at code 63 at ss_hot, 23 ps at ss, 1.14 V, -40 C). 20 designs of the copy's input and of
clk_rx's output stage were run. The closest, clk_rx's output stage doubled with the copy's replica
at 0.88 of it, held every code within 22 ps at six crossings, but no copy fed by ``ck0`` alone can
follow the switching rate. A copy line that switches every UI, fed from two phases, is the next
step. The copy is kept as it was.

Divider phase error at long codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where the search ends near 3 UI/2, at ss_hot code 56, the received clock's duty-cycle error was
1.34 % and the divider's phase error 10.92 ps (blocks bench, schematic), because clk_rx's output,
stage 1 and the line's output all rise more slowly than they fall under the banks' load. Stage 1
now has P/N 1.53 (2.0u/1.31u) and the output stage is 1.15 times stronger (4.14u/2.59u), so stage
1's slow rise cancels the other two. In clkcross design runs with these sizes the phase error at the
code nearest a far eye's centre is 2.58 ps at ss_hot, 7.88 ps at tt and 5.31 ps at ff_cold, with
the range, steps and copy match within their rows. Of 39 sizings, those that held tt's short codes
within 7 ps lost range at ss_hot.

ZQ comparator
~~~~~~~~~~~~~

The zq_cal mux had its transmission-gate gates swapped, so the comparator input floated and
zq_strong always read low. A 1u switch then did not settle against about 0.5 pF of preamp gate,
so it was widened to 8u/16u. At 1 mV of input the current-limited latch fired set and reset
together for about 0.2 ns, which skewed set and reset inverters stop. An sst_slice can't conduct
up and down at once, so zq_cal compares the pull-down against a second pull-up slice.

Stalled transients read as decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bistable start states (clk_div's ring, the comparator's NOR latch) left half way after the
operating point made ngspice stall in some mismatch samples, and a stalled run passed its last
values to the bisection as a decision. Each step's end time is now checked, the latch gets an
initial condition and the bias line 1 pF and 1 Mohm, and the deck integrates with Gear. One tt
sample still stalls, which ``signoff/pending`` records.

Slicer p-trim bias drifts under clocking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the slicer before the folded one, the p-pair threshold at code 0 read -102 mV from the
operating point against -75 mV settled, because clocking raised the p-trim bias ``vbp`` from 0.684
to 0.744 V over about 50 ns. Codes changed between words gave thresholds up to 50 mV off for the
same reason. The threshold runs were changed to clock the slicers for 51 ns first and to hold each
run's codes throughout, and to read decisions just before the next edge, since the latch had not
resolved 1.4 ns after the edge near the threshold at ss_hot.

Logic sequencing
~~~~~~~~~~~~~~~~

The sequencer set the next slot's task before a late receive verdict arrived, so a trims-B
time-out read as a delay failure. The task is now latched when its step starts. The delay search
dropped the last word of each step (52 of 56 votes), and its check failed half the time when one
code sat at 50 %, so the result moves up a code when the code above votes near 50 %. A PRBS7
checker that was enabled before its sender never recovered, so a word with more than 4 wrong
bits reseeds that wire. The trims slot had no room for the driver to turn between the pairs, so
each check step counts 32 decisions.

Logic bench
~~~~~~~~~~~

With ``rst_n`` low from time zero the receive flops of the far-absent cases stayed unknown,
because they saw no edge and no clock. The bench drives reset low from unknown. Reading ports
bit by bit took about 60 % of the run, so ports are read as strings. The register case compared
a delay code read over APB with the live port while tracking moved it, so any code the port held
in the last 16 cycles is accepted.

Channel pulse by FFT
~~~~~~~~~~~~~~~~~~~~

The 24-section ladder's S-parameters blow up above its cut-off (|S21| about 5e5 at 80 GHz),
which ruined the inverse FFT of the channel's pulse. S is taken as zero above 25 GHz.

Model's own-edge offset from the pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the PRBS7 run was split into two halves, the model's eye on the lane's bits moved by 11 mV at
tt. The model placed the own edges by the median of the pad's crossings of VDD/2, but with far
data on the pad those crossings fall into two clusters (near -40 and +60 ps) set by the far bit,
so the median jumped between them with the mix of each run. The offset is now the mean of ref's
crossings of its mid-level, which carries no far signal, pooled over both halves: 1.75 ps on the
one run and 1.54 ps on the halves.

Slicer
------

Large trim units on the pair's source node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the slicer before the folded one, trim units of 4 um2 (0.5 x 8 um) put about 0.9 pF of triode
channel on the NMOS pair's source node, so its drain reset did not finish within the low half
period at ss_hot and the pair decided wrong. The units were cut to 0.3 x 2 um (NMOS) and 0.6 x 2 um
(PMOS) with wider drain resets, short of the 4 um2 of finding D5. The folded slicer's trim units
reach the pair only through input-gated devices, so no unit sits on a pair's source node (note
Slicer).

Reset lost behind a drawn slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the slicer before the folded one, with about 12 fF of wire on dna, the 0.3 um reset PMOS could
not both carry the trim DAC's current through the pair and charge dna within 1.6 ns at ss_hot, so
q stuck. Widening Mrn to 1 um cleared it in the des4 deck on the extracted slicer.

Latch resolving before the pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Clocked from clk_div (about 70 ps edges), the slicer before the folded one did not decide small
inputs by their sign. Its clocked NMOS tail pulled both latch outputs from 1.2 V to about 0.77 V
within 60 ps of the edge, while the series hold PMOS let go about 200 ps after it, so any imbalance
of the latch nodes decided first. 0.05 fF added to ``oa`` turned every 10 mV decision the same way
at tt. The slicer bench read 278 ps at tt and 398 ps at ss_hot for 10 mV, the offset bench's trims
did not converge, and the drawn slicer decided 2 of 20 bits wrong in the des4 deck at tt. Wider
devices, output pull-ups, self-timed tails and a double-tail second stage on the same first stage
were tried in design decks. Each either still decided by the imbalance, failed once drawn, or
sampled the input 60 ps after the edge.

The fix is the folded double-tail slicer (note Slicer). Its latch outputs wait at ground until the
integrating nodes release them, and in design decks it decided 10 mV of each sign right with
0.5 fF on either output at all three corners.

Trim weight set by refilled segment nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut of the folded slicer's trims a clock switch cut each trim path in reset. The
segment nodes then discharged every cycle and refilled from ``da`` or ``db`` at the clock edge,
and that charge, not the unit current, set the trim. With the unit currents at zero trim_n still
moved the threshold by -95 and +130 mV at tt, and the step was about 6 mV. The trim paths now
conduct through reset, so their nodes start each evaluation at their operating point, and the
reach follows the unit current.

Trim_n bias drifts under clocking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first folded design the trim_n units pulled straight from ``da`` and ``db`` through the
input-gated devices. Both integrating nodes fall to ground at the end of every evaluation, the
gate devices then conduct backwards, and ``ua`` and ``ub`` followed them down, so the units left
saturation once a cycle and their gate charge moved ``vtn``. The unit diode carries under 1 uA
into about 1 pF of unit gates, so it restores ``vtn`` with a time constant of about 50 ns. Started
from the operating point, ``vtn`` was 21 mV low in the first word at tt and 50 mV high at ss_hot,
and it took about 200 ns to return. The threshold at trim_n code 0 moved from -96 to -75 mV at tt
over that time, so the reach figures read in short runs were not the settled ones. A PMOS blocker
above each gate device with a clamp on ``ua`` and ``ub`` still left kicks of 6 to 20 mV, because
the drains still moved by about 100 mV near the edge of saturation.

The units now pull from PMOS mirror diodes whose voltage does not move, the mirrors copy the
current into the integrating nodes, and clamps gated by ``vcas`` feed the units where the gate
devices are off.

Trim reach spread over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit diodes were first fed by long devices (0.3 x 8 um PMOS on ``vbp``, 0.15 x 8 um NMOS on
``iref``) mirroring short-channel diodes. Their current moved with the threshold difference
between long and short devices, by 2.2 times between ss_hot and ff_cold for trim_p, so 60 mV of
reach at ss_hot gave steps of 3.5 to 3.8 mV at ff_cold. The feeds are now devices of the same
size as the bias diodes, and the unit diodes have more units to keep the unit current.

Sampling instant moved by the trim_n mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim_n mirrors only pushed current, three times each side's share, into the other
side's integrating node. That current slowed the discharge wherever the gate devices conducted,
so the 0.95 V slicer sampled later than the 0.25 V one. Near mid-rail the 1 um mirror diodes
carried well under 1 uA and lagged the input, so the edge slicer sampled a falling step long
before a rising one. The slicer bench read 78.5 ps (``signoff sim signoff/duplex.toml slicer
--corner tt`` at commit 72bba12, schematic). Each mirror now pushes 1.5 times its current into
the other side and pulls as much from its own, and the mirror diodes are 0.3 um. The same bench
then reads 31.0 ps at commit c62c8e4, still above its 10 ps (note Slicer, Open items).

Slicer 0 loses a bit at 0 V common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both ends sending a 0 the pad sits within a few millivolts of ground and ref near 0.23 V,
so the NMOS pair is off and the PMOS pair decides alone. The PMOS tail runs through reset and
leaves through the resets of the folding nodes. With resets of 0.3 x 1 um the whole tail flowed
into the pad side's folding node, and ``fa`` and ``fb`` stood at 0.81 and 0.59 V at the clock
edge. The cascodes (gate ``vcas``) were then off, the sinks could not pull ``fa`` down against
most of the PMOS tail, and ``da`` and ``db`` fell alike for about 600 ps. In the lane at ff_cold
slicer 0 read a far 0 as a 1 with the pad at 0.01 V and ref at 0.24 V (the lane's prbs1 deck of
the CI run of 8b9dcfb, rerun with the slicer's nodes saved, schematic), and the ``slicer_lane``
bench read 1 wrong decision at tt and 2 at ff_cold, with clock to q up to 699.9, 739.9 and
712.2 ps at tt, ss_hot and ff_cold (signoff sim on 5e28a8e and e99e388, schematic).

The resets are now 0.4 x 0.5 um. They hold the folding nodes at 0.23 to 0.43 V at tt in reset
(design deck, schematic), so the cascodes conduct from the clock edge. Resets of 0.6 x 0.5 um
also read every bit right and were faster, but they hold the folding nodes near 0.2 V, and the
charge that the cascodes then move from ``da`` and ``db`` shortens the integration: ``slicer_mid``
at ss_hot decided 10 mV at 0.6 V wrong both ways with 0.5 fF on a latch output (signoff sim on
4829a24). With 0.4 x 0.5 um that test is right at every corner again, and the figures are in
the slicer note (table Decisions at the lane's levels). Training on the model follows the
changed trim_n table, because the model shares each segment's measured span among its binary
weights (note Flat trim table fails training at ss_hot).

Trim DAC settling in a short run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer bench of the slicer before the folded one printed no trim figures, because its trials
ran from the operating point into a few clocked words and the trim DAC had not settled. Clocking
kicked ``vbp`` by up to 70 mV through about 1 pF of unit gates, and the bias diode restored its
mean within 40 to 80 ns. The bench was changed to give every code a slicer of its own from the
start, each started off by the kick read in a short first run. The trims are now measured in the
blocks bench's threshold runs.

Offset bench
------------

Hybrid and slicers in one transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the hybrid's 1,900 transistors in the matrix the slicer transient cost 2.8 CPU-s a simulated
ns, against 0.64 without them, and the ZQ sweeps beside the hybrid took 106 s against 15 s alone.
The bench runs its decks of a sample in turn on the same seed, and the four slicers are fed
through the hybrid's source impedances in a deck of their own.

End stop lost its code
~~~~~~~~~~~~~~~~~~~~~~

The check one code either side of the final code was computed from the clipped code, so a trim at
an end stop came back one off. A separate final-code vector keeps it, with a test.

Time step too small at the divider's input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the slicer before the folded one, sample 2 at tt and sample 10 at ss_hot stopped in the offset
bench's slicer deck with a time step too small at ``ckloc``, clk_div's input, and the deck's pause
check failed those runs as it should. The cause was not found. A clock written as a B source,
without breakpoints, ran through but resolved the edges less well, so the pulse source stayed.
Sample 2 ran to the end after the hybrid deck's capacitances moved by at most 0.16 %, so the
failure follows small changes of the run. It is open.

Slicer deck not converged in time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the slicer before the folded one, the offset bench's final trim codes followed the slicer
deck's largest time step. On sample 3 at tt all eight trims ended at code 63 with a 20 ps or 10 ps
step, against four at 50 ps, and sample 4 changed as much. The latch decided small inputs by its
own imbalance within the few picoseconds in which its input inverters switched (note Latch
resolving before the pairs), so the numerical error around the clock edges decided part of the
codes. The fix is the folded slicer, and design review finding E1 asks for the deck's codes to be
the same at two largest steps.

Divider resistance read at its operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock deck took clk_div's output resistance from an AC analysis at the operating point. On
sample 1 at tt that point held ck0 at 1.04 V, between the rails, where the analysis read 1.9 kohm
and the sample failed. The deck now steps 20 uA into each phase in the transient, 1.3 ns after
its last edge, and fails a phase that is still moving before the step.

ZQ search on long backward Euler steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ZQ deck's SAR on long backward Euler steps stopped with a time step too small at
``xcal.down`` on sample 3 at ff_cold, so that sample gave no codes. The deck is back on
Gray-order DC sweeps, which give the same codes on the other samples at 26 to 40 CPU-s against
11 to 18.

Flat trim table fails training at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's trim table added code 0's four binary weights to each thermometer segment's base. On
the folded-summing slicer at ss_hot those weights sum to 40.6 mV for trim_n, where the measured
segments span only 24.5 to 35.1 mV, so the table stepped back at the carries and the non-falling
fit flattened codes 29 to 34 at 6.63 mV. A slicer whose threshold sat there read half its
decisions high in the trim SAR's check four codes up, and end b flagged status 5. The model's
table now shares each segment's measured span among the binary bits in proportion to their
weights (``blocks.threshold_table``), which keeps it within 3.7 mV of every measured code at
ss_hot (8.9 mV before), and training on the model passes there. The trim rows still judge the
additive table of ``slicer.trim_table``, which is what the slicer's trim DAC gives.

Layout
------

Devices of equal parameters missing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's generator gives devices with identical parameters one shared definition and refuses a
second instance on the same spot, so devices went missing. Each device is now generated at its
own spot and then moved.

Generator guard rings and vias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a guard ring and gate contacts on one side, every FET failed pSD.i or pSD.j, and the
generator's vias on fingers under about 0.5 um failed M1.b, M2.b and V1.b. The cells use no guard
ring, a tap strip along each row, Metal1 only from the generator and vias of their own beside the
device. On rppd heads of 1 um or wider the stacks start at via2, because the head already carries
via1 and a small Metal2 pad.

A stale cell under a rebuild
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A script that loaded its cell read the .mag that the last build had saved and drew over it,
shorting ports. ``make layout`` now runs each script in an empty folder of its own.

ref_net against the channel of today
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

C_b was sized for a Z_in of 74 - j22 ohm at 625 MHz, but the channel model gives 80.4 - j18.6 ohm
with its pads, so |Z| missed by 12.1 % even on the schematic. C_b went to 0.67 of its area.
Extraction then put about 30 fF more on the ref node (bottom plates, tabs and resistor heads
through C_b, and the off legs' switch nodes through R_a). The bus was moved onto the MIM top
plates, the switches under R_a's foot, and the pad's balancing MIM was raised from 95 to 204 fF.

The drawn slice slows the pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn sst_slice raised C_pad from 592 to 1043 fF at tt. Most of its 650 fF of wiring sits on
the static force and enable nets, which never switch. The switching nets carry in (23 fF), out
(21 fF), each driver gate (11 to 14 fF) and the leg drains (2 to 12 fF). The slowest pad edge
went from 96 to 147 ps at ss_hot against 100 ps, and the predriver delay to 152 ps against
140 ps. Four floorplans gave 161, 144, 143 and 143 ps.

The cause was the slice's own predrivers. Their turn-on devices (1.2 um) drove the driver gates
over the drawn wiring in 184 ps (PMOS) and 238 ps (NMOS), 20 to 80 %, at ss_hot. We resized the
transmit chain against the extracted slice, trying each step at ss_hot in a design deck of the
edges bench with the extracted netlist's devices scaled:

- Turn-on twice and turn-off 1.5 times wider with predrv's stages 1.5 and 2 times wider gave 115
  ps. Turn-on three times wider gave 108 ps. Turn-off left as it was gave 113 ps, because the
  opposing leg then holds the pad at mid-swing.
- Even six times wider turn-on left the fall at 100 ps, because the P legs' drain nets empty
  into the pad through their rppd after the P leg turns off. Without their 31 fF of wiring a
  slice the fall took 87 ps against 103 ps, while the pad's 204 fF balancing MIM costs 8 ps. One track for
  each drain net in place of two saved nothing in the extraction.
- A stronger fall side (NMOS turn-on 7.5 and PMOS turn-off 3.45 times) met the edge at 98 ps,
  but the pad then rose 39 ps later than it fell. The rise side went to 4.5 times to bring the
  two within 3 ps, as the transmit path's rise-fall row needs.
- predrv went to 125/72 um out. With 80/40 um in it gave 148 ps, but in the ser4 bench at
  ff_cold the pad then rose 34 ps later than it fell, because so's slow edges cross the high
  threshold of a P-heavy input stage late on the rise. 60/40 um in brings that to 6.6 ps, for
  158 ps of predriver delay. A four-stage predrv with the old 17/10 um input stage gave 200 ps,
  and larger stages no longer help, because the input's own edge slows.

The drawn slice with these sizes (120 x 92 um) passes DRC and LVS. Design runs of the edges bench
on the extracted sst_slice and ref_net gave the slowest pad edge as 94.5 / 99.4 / 92.2 ps and the
edge at ref as 89.6 / 96.4 / 88.0 ps at tt / ss_hot / ff_cold, so both rows are met, at ss_hot
with under 1 ps to spare. The predriver delay is 158 ps at ss_hot and still misses. More margin
on the pad fall would need less wiring on the P legs' drain nets, which a compact slice could give.

The 60/40 um input stage then put 100 um of gate on so, which ser4 drives through two
transmission gates. At tt the ser4 bench read 191 ps from select edge to so, a runt of 80 mV on
so and 27 ps between the pad's rise and fall delays, so two rows that had been met failed. We
tried two fixes in design decks of the ser4 and edges benches on the extracted slice:

- An inverter in ser4 after the mux (20/10 um, with the retimed bits inverted to keep the
  polarity) in front of the 60/40 um stage. The mux then drove the inverter's 30 um of gate,
  which left 194 ps from select edge to so at tt, and the pad rose 16 ps earlier than it fell.
  Not kept.
- A four-stage predrv: 9/5, 30/18 and 100/60 um into the output stage. so carries 14 um of gate,
  and four inversions keep the polarity from so to pre. With the old 125/72 um output stage the
  slowest pad edge read 99.56 ps at ss_hot against 99.45 ps before, and a 7/4, 22/13 and
  60/40 um taper gave 99.54 ps, so the output stage went to 150/86 um, which gives 99.38 ps.

The taper was kept. Its extra stages cost predriver delay, because ser4 no longer carries the
load of the first stage. Select edge to pad went from 493 to 401 ps at tt. replica_skew moved by
about 0.1 ps with the shape of pre in every taper tried, to 0.76 ps at ss_hot and 1.18 ps at
ff_cold against 0.64 and 1.11 ps. A 150/72 um output stage, whose pre falls more slowly, brought
it back to 0.68 and 1.11 ps in design decks, but the slowest pad edge went to 92.38 ps at ff_cold
against 92.22 ps and the ref edge to 88.08 against 87.97 ps, so it was not kept.

Runs of the ser4 and edges benches by signoff sim, one corner a run, on the schematic ser4 and
predrv with the extracted sst_slice and ref_net, gave these figures with the taper:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - tx_rise_fall (ps)
     - 3.8
     - 5.6
     - 2.0
     - at most 8
   * - ser4_runt (mV)
     - 44.0
     - 39.6
     - 46.2
     - at most 60
   * - ser4_delay (ps)
     - 94.8
     - 133.5
     - 69.4
     - at most 80
   * - predrv_delay (ps)
     - 182.6
     - 241.2
     - 140.4
     - at most 140
   * - pad_edge_max (ps)
     - 94.39
     - 99.38
     - 92.22
     - at most 100
   * - pad_edge_min (ps)
     - 85.01
     - 90.48
     - 83.47
     - at least 55
   * - replica_edge (ps)
     - 89.50
     - 96.13
     - 87.91
     - 55 to 100
   * - replica_skew (ps)
     - 0.056
     - 0.761
     - 1.180
     - at most 1

The lane, blocks and crossed-corner runs were not repeated with the taper.

Run time
--------

A cache shared between benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The blocks and lane benches both characterise the blocks at their corner, so for a while the
second bench to start reused the first one's result through a locked cache entry keyed on every
input. Sign-off's benches must share no results, so the cache was removed, and each bench again
characterises its corner itself (about 15 CPU-minutes a corner each).

ZQ sweep on gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~

The 32-code ZQ sweep at the start of the caps, edges and ser4 decks fell back on gmin stepping at
four codes, because inner nodes of the off transistor stacks in the ZQ copies have no DC path.
With ``option rshunt=1e12`` the sweep needs half the Newton iterations, and no figure moves.

Solver and the divider's start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

KLU in the zq_table timing run moved zq_decision_ns at tt from 1.56 to 1.27 ns, because the run
gives clk_div no initial condition and the operating point then picks the word clock's phase.
That run keeps the default solver.

Driver deck on the extracted slices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once sst_slice was simulated from its layout, the blocks bench ran out of its 20 minutes in the
driver deck, whose one operating point of four drivers (32 extracted slices) took 572 CPU-s at tt
on the default solver, about 2.5 s an iteration. The driver, hybrid_dc, slice and caps decks now
use KLU. The driver deck takes 28 CPU-s in 221 iterations against 218, with the same figures (note CI
time).
