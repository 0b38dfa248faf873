.subckt clk_div ck ck0 ck1 ck2 ck3 wck vdd vss
bckb ckb vss v = v(vdd,vss) - v(ck,vss)
bnb nb vss v = v(vdd,vss) - v(b,vss)
xa nb ck a vdd vss standin_dff
xb a ckb b vdd vss standin_dff
b0 ck0 vss v = v(a,vss)
b1 ck1 vss v = v(b,vss)
b2 ck2 vss v = v(vdd,vss) - v(a,vss)
b3 ck3 vss v = v(vdd,vss) - v(b,vss)
bwb wb vss v = v(vdd,vss) - v(w1,vss)
xw0 wb a w0 vdd vss standin_dff
xw1 w0 a w1 vdd vss standin_dff
bw wck vss v = v(w1,vss)
.ends
