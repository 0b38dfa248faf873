* RECEIVER
xrx pad ref zqt4 zqt3 zqt2 zqt1 zqt0 ck0r ck1r ck2r ck3r
+ tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00
+ tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10
+ tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20
+ tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30
+ iref q0 q1 q2 q3 rq0 rq1 rq2 rq3 vdd_rx 0 lane_rx

* core flops behind the deserialiser
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f

* reference current with a finite source impedance
iref vdd_b iref 50u
riref vdd_b iref 1meg
