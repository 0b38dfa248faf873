* Stand-ins for the cells of benches/clkpins.sp. The divider's phases are ideal 40 ps edges
* one UI apart, and every clock pin is a capacitor that the test fills in for @PIN@ (fF).
.subckt clk_div ck ck0 ck1 ck2 ck3 wck vdd vss
v0 ck0 vss pulse(0 {vdd} 0.9n 40p 40p 1.56n 3.2n)
v1 ck1 vss pulse(0 {vdd} 1.7n 40p 40p 1.56n 3.2n)
v2 ck2 vss @CK2_SOURCE@
v3 ck3 vss pulse(0 {vdd} 3.3n 40p 40p 1.56n 3.2n)
v4 wck vss 0
rck ck vss 1meg
.ends

.subckt cparasitic a b c=1f
c1 a b {c}
.ends

.subckt slicer inp inn clk tn5 tn4 tn3 tn2 tn1 tn0 tp5 tp4 tp3 tp2 tp1 tp0 iref q qb vdd vss
cclk clk vss @SLICER@f
riref iref vss 10k
rq q vss 1meg
rqb qb vss 1meg
.ends

.subckt des4 q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd vss
cck0 ck0 vss @CK0@f
cck2 ck2 vss @CK2@f
rrq0 rq0 vss 1meg
rrq1 rq1 vss 1meg
rrq2 rq2 vss 1meg
rrq3 rq3 vss 1meg
.ends
