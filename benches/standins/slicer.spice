.subckt slicer inp inn clk trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 iref q qb vdd vss
bc c vss v = v(vdd,vss) * (v(inp,vss) > v(inn,vss) ? 1 : 0)
xf c clk q vdd vss standin_dff
bqb qb vss v = v(vdd,vss) - v(q,vss)
ri iref vss 10k
cin1 inp vss 6f
cin2 inn vss 6f
.ends
