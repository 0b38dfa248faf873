Measurement failures
====================

Paired wrdata header read as single scale
-----------------------------------------

A file written with ``wr_vecnames`` in the paired layout (``time v(a) time v(b)``)
was accepted when read as single scale, with a vector named ``time``. Its four
columns matched the single-scale count of one scale and three vectors. We now
reject a single-scale header whose scale name appears again among the vectors.

Echo reference case off by a small fraction
-------------------------------------------

The test that shows a per-level mean halving the edge echo put 48 mV on rising
edges and -48 mV on falling edges. The mean-subtracting figure came out at
24.4 mV instead of 24 mV, because PRBS7 holds 64 ones and 63 zeros and the
falling-edge mean is 32/63 of the residue. We put the residue on rising edges
only, where exactly half of the ones follow a zero.

Edge rule of the echo test not exercised
----------------------------------------

The first test of the own-edge rule still passed with the rule removed,
because the chosen edge was a falling one where the static level of the own
bit already left the larger residue. The test now covers a rising and a
falling edge, each placed so that only the edge rule gives 40 mV.
