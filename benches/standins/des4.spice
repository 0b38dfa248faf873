.subckt des4 q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd vss
xa0 q0 ck2 a0 vdd vss standin_dff
xa1 q1 ck2 a1 vdd vss standin_dff
xb0 a0 ck0 rq0 vdd vss standin_dff
xb1 a1 ck0 rq1 vdd vss standin_dff
xb2 q2 ck0 rq2 vdd vss standin_dff
xb3 q3 ck0 rq3 vdd vss standin_dff
.ends
