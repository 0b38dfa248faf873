Channel
=======

Skin-effect branches fitted to a complex target
-----------------------------------------------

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
-----------------------------------------

With a coupling of 2.5 % on both the K elements and Cm / C, NEXT at 625 MHz
was -39.4 dB, far below the -30 dB target. The 25 mm line is only 70 degrees
long on the round trip at 625 MHz, and its loss halves the backward wave from
the far end. We fit the coupling to the target instead, which gives k = 0.074
for both inductive and capacitive coupling (a backward coefficient
(k_L + k_C) / 4 of 3.7 %).
