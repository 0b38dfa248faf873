yarrow-duplex pulse response: one source sends a one-UI pulse through the lane, pad and ref recorded
* The blocks command writes stimulus.inc for each run and fills in its times. The own
* bit runs against a steady run with the same clocks. The other sources pulse one after
* the other from rest, each long after the last has died away.

.include header.spice
.include cells.spice
.include levels.spice
.include channel.spice
.include stimulus.inc

* SUPPLIES
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vck vdd_ck 0 {vdd}
vbench vdd_b 0 {vdd}

* TRANSMIT PHASES
* The local clock stops after the own bit has gone out, so the tail of every run
* takes long time steps.
rloc loc_s ckloc 50
xdivtx ckloc ck0t ck1t ck2t ck3t wckt vdd_ck 0 clk_div
cwckt wckt 0 10f

* THIS DIE'S DATA WIRE
xtx d0 d1 d2 d3 ck0t ck1t ck2t ck3t quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ pad ref vdd_tx 0 lane_tx
xrx pad ref zqt4 zqt3 zqt2 zqt1 zqt0 ck0r ck1r ck2r ck3r
+ tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00
+ tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10
+ tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20
+ tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30
+ iref q0 q1 q2 q3 rq0 rq1 rq2 rq3 vdd_rx 0 lane_rx
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f

* SLICERS IN RESET
* Receive clocks are held low, so the slicers load pad and ref without kickback and
* the response stays the linear one that the model adds up.
rck0r ck0r 0 50
rck1r ck1r 0 50
rck2r ck2r 0 50
rck3r ck3r 0 50

iref vdd_b iref 50u
riref vdd_b iref 1meg

* CHANNEL AND NEIGHBOURS
xch nbr1 pad nbr2 fnbr1 fpad fnbr2 channel
rn1 n1_s nbr1 50
rn2 n2_s nbr2 50
rfn1 fn1_s fnbr1 50
rfn2 fn2_s fnbr2 50

* FAR DIE
rfar far_s fpad 50

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
* Spice3 gmin stepping fails on the latches and source stepping then finds the
* operating point in about 300 iterations, against about 1800 of dynamic gmin stepping.
option gminsteps=10
* 1 Tohm from every node, because an off slice leaves nodes between its stacked devices floating
option rshunt=1e12
save pad ref ck0t ck1t ck2t ck3t
tran {tstep} {tstop} 0 {tmax}
wrdata pulse.txt v(pad) v(ref) v(ck0t) v(ck1t) v(ck2t) v(ck3t)
quit
.endc
.end
