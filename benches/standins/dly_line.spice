* The stand-in ignores the code and delays by a fixed 150 ps.
.subckt dly_line in code5 code4 code3 code2 code1 code0 out vdd vss
e1 m vss in vss 1
t1 m vss d vss z0=50 td=150p
rt d vss 50
b1 o vss v = v(vdd,vss) * (v(d,vss) > 0.5*v(vdd,vss) ? 1 : 0)
r1 o out 100
c1 out vss 200f
.ends
