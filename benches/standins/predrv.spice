.subckt predrv in zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pre vdd vss
b1 m vss v = v(vdd,vss) * (v(in,vss) > 0.5*v(vdd,vss) ? 1 : 0)
r1 m pre 100
c1 pre vss 300f
.ends
