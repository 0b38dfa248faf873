.subckt sst_slice in fu fd zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss
bd m vss v = v(vdd,vss) * ((v(fu,vss) > 0.6 || (v(in,vss) > 0.5*v(vdd,vss) && v(fd,vss) < 0.6)) ? 1 : 0)
rs m s 10
cs s vss 1p
bo o vss v = v(s,vss)
ro o out 400
co out vss 5f
.ends
