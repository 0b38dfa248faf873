.subckt lane_rx pad ref zqt4 zqt3 zqt2 zqt1 zqt0 ck0 ck1 ck2 ck3
+ tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00
+ tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10
+ tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20
+ tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30
+ iref q0 q1 q2 q3 rq0 rq1 rq2 rq3 vdd vss
* the replica segment that drives ref sits in lane_tx
xnet ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd vss ref_net
xs0 pad ref ck0 tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00 iref q0 qb0 vdd vss slicer
xs1 pad ref ck1 tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10 iref q1 qb1 vdd vss slicer
xs2 pad ref ck2 tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20 iref q2 qb2 vdd vss slicer
xs3 pad ref ck3 tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30 iref q3 qb3 vdd vss slicer
xdes q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd vss des4
.ends
