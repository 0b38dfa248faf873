.subckt ref_net ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd vss
rup vdd m 384
rdn m vss 384
rb m ref 136
cb m ref 1.25p
csh ref vss 50f
.ends
