* Stand-ins for clk_div, slicer and des4 in benches/offset_clock.sp and benches/offset.sp.
* The divider's phases are trapezoids of known ramps behind known resistors: ck0 and ck1
* rest high (150 ohm), ck2 and ck3 low (250 ohm). Each rises and falls once between
* 0.85 and 3.7 ns. The slicer samples pad minus ref on its clock's rising edge against a
* threshold that is linear in each trim code: off_n + lsb (trim_n - 32) + cross lsb (trim_p - 32)
* when the common mode is high, off_p + lsb (trim_p - 32) when it is low, and the mean of both
* pairs' own terms plus off_m at mid-rail. From glitch_at up, trim_n's threshold drops by
* glitch, which makes the DAC go backwards there. While the clock is high, the latch
* outputs oa and ob follow the held decision behind 10 kohm and 10 fF, and they rest low
* while it is low. The clock pin is 1 fF.
.param cap_cpara=1

.subckt cparasitic plus minus c=0
c1 plus minus {c*cap_cpara}
.ends

.subckt clk_div ck ck0 ck1 ck2 ck3 wck vdd vss
v0 s0 vss pulse({vdd} 0 1.2n 90p 75p 1.5n 6n)
v1 s1 vss pulse({vdd} 0 1.0n 100p 80p 1.6n 6n)
v2 s2 vss pulse(0 {vdd} 1.5n 70p 95p 1.4n 6n)
v3 s3 vss pulse(0 {vdd} 1.1n 65p 85p 1.7n 6n)
r0 s0 ck0 150
r1 s1 ck1 150
r2 s2 ck2 250
r3 s3 ck3 250
c0 ck0 vss 10f
c1 ck1 vss 10f
c2 ck2 vss 10f
c3 ck3 vss 10f
v4 wck vss 0
.ends

.subckt slicer inp inn clk trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_p5 trim_p4 trim_p3 trim_p2
+ trim_p1 trim_p0 iref q qb vdd vss off_n=0 off_p=0 off_m=0 lsb=4m cross=0.25 glitch=0 glitch_at=99
bcn cn vss v = (32*v(trim_n5) + 16*v(trim_n4) + 8*v(trim_n3) + 4*v(trim_n2) + 2*v(trim_n1) + v(trim_n0))/v(vdd,vss)
bcp cp vss v = (32*v(trim_p5) + 16*v(trim_p4) + 8*v(trim_p3) + 4*v(trim_p2) + 2*v(trim_p1) + v(trim_p0))/v(vdd,vss)
bth_n thn vss v = {off_n} + {lsb}*(floor(v(cn) + 0.5) - 32) - {glitch}*(v(cn) > {glitch_at} - 0.5)
bth_p thp vss v = {off_p} + {lsb}*(floor(v(cp) + 0.5) - 32)
bcm cm vss v = (v(inp,vss) + v(inn,vss))/2/v(vdd,vss)
bth th vss v = (v(cm) > 0.65)*(v(thn) + {cross}*(v(thp) - {off_p})) + (v(cm) < 0.35)*v(thp)
+ + (v(cm) >= 0.35)*(v(cm) <= 0.65)*((v(thn) + v(thp))/2 + {off_m})
bd d vss v = v(vdd,vss)*(v(inp,inn) > v(th))
cpin clk vss 1f
bdelay clkc vss v = v(clk,vss)
rdelay clkc clkd 100k
cdelay clkd vss 1f
bhold vss hold i = 10m*(v(d,vss) - v(hold,vss))*(v(clk,vss) > 0.5*v(vdd,vss))*(v(clkd,vss) < 0.5*v(vdd,vss))
chold hold vss 10f
rhold hold vss 1g
boa oai vss v = v(hold,vss)*(v(clk,vss) > 0.5*v(vdd,vss))
bob obi vss v = (v(vdd,vss) - v(hold,vss))*(v(clk,vss) > 0.5*v(vdd,vss))
roa oai oa 10k
coa oa vss 10f
rob obi ob 10k
cob ob vss 10f
bq q vss v = v(hold,vss)
bqb qb vss v = v(vdd,vss) - v(hold,vss)
riref iref vss 10k
.ends

.subckt des4 q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd vss
c0 q0 vss 5f
c1 q1 vss 5f
c2 q2 vss 5f
c3 q3 vss 5f
r0 rq0 vss 1meg
r1 rq1 vss 1meg
r2 rq2 vss 1meg
r3 rq3 vss 1meg
.ends
