* Linear stand-ins for the hybrid deck: each node is a level behind a resistor, with a capacitor.
* The driver's level follows its input, so the own driver's two states give two levels.
.subckt sst_drv in quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss r=40 c=800f low=0.25 high=0.95
bsrc src vss v = {low} + ({high} - {low})*v(in,vss)/v(vdd,vss)
rout src out {r}
cout out vss {c}
.ends

.subckt replica_seg in quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss r=150 c=100f low=0.24 high=0.96
bsrc src vss v = {low} + ({high} - {low})*v(in,vss)/v(vdd,vss)
rout src out {r}
cout out vss {c}
.ends

.subckt ref_net ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd vss
cnet ref vss 50f
.ends

* The channel's near pad sees its far end's 50 ohm through a line; here a plain 1 kohm.
.subckt channel a1 a0 a2 b1 b0 b2
rthrough a0 b0 950
.ends
