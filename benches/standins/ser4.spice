.subckt ser4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 so vdd vss
xl0 d0 ck2 r0 vdd vss standin_latch
xl1 d1 ck2 r1 vdd vss standin_latch
xl2 d2 ck2 a2 vdd vss standin_latch
xl3 d3 ck2 a3 vdd vss standin_latch
xm2 a2 ck0 r2 vdd vss standin_latch
xm3 a3 ck0 r3 vdd vss standin_latch
bmux m vss v = v(vdd,vss) * (((v(ck0)>0.6 && v(ck3)>0.6 && v(r0)>0.6) || (v(ck1)>0.6 && v(ck0)>0.6 && v(r1)>0.6) || (v(ck2)>0.6 && v(ck1)>0.6 && v(r2)>0.6) || (v(ck3)>0.6 && v(ck2)>0.6 && v(r3)>0.6)) ? 1 : 0)
ro m so 100
co so vss 200f
.ends
