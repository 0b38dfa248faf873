* Stand-ins for the cells of benches/des4.sp. The slicers load nothing, and the des4's flop
* inputs and outputs are sources whose PWL points the test fills in for @NET@.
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
