.subckt clk_rx pad ck vdd vss
b1 m vss v = v(vdd,vss) * (v(pad,vss) > 0.5*v(vdd,vss) ? 1 : 0)
r1 m ck 100
c1 ck vss 200f
.ends
