.subckt lane_tx d0 d1 d2 d3 ck0 ck1 ck2 ck3 quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad rep vdd vss
xser d0 d1 d2 d3 ck0 ck1 ck2 ck3 so vdd vss ser4
xpre so zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pre vdd vss predrv
* one pre net feeds driver and replica, so pad and ref edges match
xdrv pre quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad vdd vss sst_drv
xrep pre quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 rep vdd vss replica_seg
.ends
