yarrow-duplex trim search: hybrid and four slicers, far end and neighbours quiet, own driver static
* One SAR step a run. The own driver is held high for the first window
* (NMOS pairs decide, trim_n) and low for the second (PMOS pairs decide, trim_p).
* The lane command writes trim_step.inc with the codes under test.

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice
.include $ROOT/spice/lane_tx.spice
.include $ROOT/spice/lane_rx.spice
.include $ROOT/spice/channel.spice
.include trim_step.inc

* SUPPLIES
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vbench vdd_b 0 {vdd}

* QUARTER-RATE CLOCKS
* Bench clocks stand in for both dividers here because nothing moves but
* the own level, so the sampling phase does not matter.
vc0 c0_s 0 pulse(0 {vdd} 200p 40p 40p 1560p 3.2n)
vc1 c1_s 0 pulse(0 {vdd} 1000p 40p 40p 1560p 3.2n)
vc2 c2_s 0 pulse({vdd} 0 200p 40p 40p 1560p 3.2n)
vc3 c3_s 0 pulse({vdd} 0 1000p 40p 40p 1560p 3.2n)
rc0 c0_s ck0 50
rc1 c1_s ck1 50
rc2 c2_s ck2 50
rc3 c3_s ck3 50

* OWN DRIVER HELD HIGH, THEN LOW
vown own_s 0 pwl(0 {vdd} 6.4n {vdd} 6.45n 0)
rd0 own_s d0 100
rd1 own_s d1 100
rd2 own_s d2 100
rd3 own_s d3 100
vquiet quiet 0 0

xtx d0 d1 d2 d3 ck0 ck1 ck2 ck3 quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ pad ref vdd_tx 0 lane_tx
xrx pad ref zqt4 zqt3 zqt2 zqt1 zqt0 ck0 ck1 ck2 ck3
+ tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00
+ tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10
+ tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20
+ tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30
+ iref q0 q1 q2 q3 rq0 rq1 rq2 rq3 vdd_rx 0 lane_rx
iref vdd_b iref 50u
riref vdd_b iref 1meg

* QUIET CHANNEL
* Far end and both neighbours are matched sources at mid-rail.
xch nbr1 pad nbr2 fnbr1 fpad fnbr2 channel
vmid mid 0 {vdd/2}
rn1 mid nbr1 50
rn2 mid nbr2 50
rfn1 mid fnbr1 50
rfn2 mid fnbr2 50
rfar mid fpad 50

.control
set num_threads=1
save q0 q1 q2 q3 pad ref
tran 5p 19.2n 0 20p
let kmax = 3
let k = 0
repeat 4
  meas tran qhigh_$&k find v(q$&k) at=6.3n
  meas tran qlow_$&k find v(q$&k) at=19.1n
  let k = k + 1
end
meas tran diff_high find v(pad,ref) at=6.3n
meas tran diff_low find v(pad,ref) at=19.1n
quit
.endc
.end
