* Stand-ins for the cells and kit devices of the slicer search decks.
* The divider gives four fixed phases one UI apart. The slicer decides pad minus ref against
* a threshold of off_n + lsb_n (code_n - 32) when the common mode is high and off_p + lsb_p
* (code_p - 32) when it is low, and off_m in between. It tracks that decision from its clock's
* rising edge until a copy of the clock delayed through r_delay and 1 fF crosses mid-rail, and
* holds it, and q and qb follow the held decision through 100 kohm and 1 fF. From code
* unit_at up the n trim's threshold moves by unit_error. oa and ob are loads only. The edge
* slicer is the same with its own delay and offset.
.subckt clk_div ck ck0 ck1 ck2 ck3 wck vdd vss
v0 ck0 vss pulse(0 {vdd} 1.3n 40p 40p 1.56n 3.2n)
v1 ck1 vss pulse(0 {vdd} 2.1n 40p 40p 1.56n 3.2n)
v2 ck2 vss pulse(0 {vdd} 0.5n 40p 40p 1.56n 3.2n)
v3 ck3 vss pulse(0 {vdd} 2.9n 40p 40p 1.56n 3.2n)
v4 wck vss 0
rck ck vss 1meg
.ends

.subckt slicer inp inn clk trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_p5 trim_p4 trim_p3 trim_p2
+ trim_p1 trim_p0 iref q qb vdd vss off_n=0 off_p=0 off_m=0 lsb_n=2m lsb_p=2m r_delay=40k unit_at=99 unit_error=0
bcn cn vss v = (32*v(trim_n5) + 16*v(trim_n4) + 8*v(trim_n3) + 4*v(trim_n2) + 2*v(trim_n1) + v(trim_n0))/v(vdd,vss)
bcp cp vss v = (32*v(trim_p5) + 16*v(trim_p4) + 8*v(trim_p3) + 4*v(trim_p2) + 2*v(trim_p1) + v(trim_p0))/v(vdd,vss)
bth_n thn vss v = {off_n} + {lsb_n}*(floor(v(cn) + 0.5) - 32) + {unit_error}*(v(cn) > {unit_at} - 0.5)
bth_p thp vss v = {off_p} + {lsb_p}*(floor(v(cp) + 0.5) - 32)
bcm cm vss v = (v(inp,vss) + v(inn,vss))/2/v(vdd,vss)
bth th vss v = (v(cm) > 0.65)*v(thn) + (v(cm) < 0.35)*v(thp) + (v(cm) >= 0.35)*(v(cm) <= 0.65)*{off_m}
bd d vss v = v(vdd,vss)*(v(inp,inn) > v(th))
rdelay clk clkd {r_delay}
cdelay clkd vss 1f
bhold vss hold i = 10m*(v(d,vss) - v(hold,vss))*(v(clk,vss) > 0.5*v(vdd,vss))*(v(clkd,vss) < 0.5*v(vdd,vss))
chold hold vss 10f
rhold hold vss 1g
bq qi vss v = v(hold,vss)
bqb qbi vss v = v(vdd,vss) - v(hold,vss)
rq qi q 100k
rqb qbi qb 100k
cq q vss 1f
cqb qb vss 1f
roa oa vss 1meg
rob ob vss 1meg
riref iref vss 10k
.ends

.subckt edge_slicer inp inn clk q qb vdd vss off=0 r_delay=40k
bd d vss v = v(vdd,vss)*(v(inp,inn) > {off})
rdelay clk clkd {r_delay}
cdelay clkd vss 1f
bhold vss hold i = 10m*(v(d,vss) - v(hold,vss))*(v(clk,vss) > 0.5*v(vdd,vss))*(v(clkd,vss) < 0.5*v(vdd,vss))
chold hold vss 10f
rhold hold vss 1g
bq qi vss v = v(hold,vss)
bqb qbi vss v = v(vdd,vss) - v(hold,vss)
rq qi q 100k
rqb qbi qb 100k
cq q vss 1f
cqb qb vss 1f
riref iref vss 10k
.ends

.subckt edge_ref ref vdd vss
rt vdd ref 10k
rb ref vss 10k
cb ref vss 1p
.ends

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
cg g s 1f
.ends

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
cg g s 1f
.ends

.subckt cparasitic a b c=1f
c1 a b {c}
.ends
