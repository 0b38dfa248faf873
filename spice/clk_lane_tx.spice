.subckt clk_lane_tx ck0 ck1 ck2 ck3 quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad vdd vss
* 1010 on the data phases keeps the clock edge-aligned with the data wires
xser vdd vss vdd vss ck0 ck1 ck2 ck3 so vdd vss ser4
xpre so zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pre vdd vss predrv
xdrv pre quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad vdd vss sst_drv
.ends
