* Stand-ins for the cells of benches/des4.sp. The divider's ck0 first rises at 1.88 ns, the
* slicers load nothing, and the des4's flop inputs and outputs are sources whose PWL points
* the test fills in for @NET@.
.subckt clk_div ck ck0 ck1 ck2 ck3 wck vdd vss
v0 ck0 vss pulse(0 {vdd} 1.86n 40p 40p 1.56n 3.2n)
v1 ck1 vss pulse(0 {vdd} 2.66n 40p 40p 1.56n 3.2n)
v2 ck2 vss pulse({vdd} 0 1.86n 40p 40p 1.56n 3.2n)
v3 ck3 vss pulse({vdd} 0 2.66n 40p 40p 1.56n 3.2n)
v4 wck vss 0
rck ck vss 1meg
.ends

.subckt cparasitic a b c=1f
c1 a b {c}
.ends

.subckt slicer inp inn clk tn5 tn4 tn3 tn2 tn1 tn0 tp5 tp4 tp3 tp2 tp1 tp0 iref q qb vdd vss
riref iref vss 10k
rq q vss 1meg
rqb qb vss 1meg
.ends

.subckt des4 q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd vss
vq0n q0_n vss pwl(@q0_n@)
vq1n q1_n vss pwl(@q1_n@)
vheld0 held0 vss pwl(@held0@)
vheld1 held1 vss pwl(@held1@)
vq2n q2_n vss pwl(@q2_n@)
vq3n q3_n vss pwl(@q3_n@)
vrq0 rq0 vss pwl(@rq0@)
vrq1 rq1 vss pwl(@rq1@)
vrq2 rq2 vss pwl(@rq2@)
vrq3 rq3 vss pwl(@rq3@)
.ends
