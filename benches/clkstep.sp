yarrow-duplex clock path: delay code stepped across the 31/32 and 47/48 carries at sixteen clock phases
.include $ROOT/spice/channel.spice
.include $ROOT/spice/clk_path.spice
.include $ROOT/benches/link_clock_load.inc

* SUPPLY
vdd vdd 0 {vdd}

* FAR CLOCK
* One far driver feeds two clock wires, one for each carry under test.
vfar far_s 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.525n {vdd} 1.3n {vdd} 1.35n 0 2.1n 0 2.15n {vdd} 2.9n {vdd}) r=1.3n
rfara far_s fara 50
rfarb far_s farb 50
xwirea fara pada wire
xwireb farb padb wire

* DELAY CODES
* The code toggles every 9.8 ns from 12 ns on, 16 steps in all. Each step lands 0.2 ns
* later in the ck0 cycle than the one before, so the rising and the falling steps each
* meet eight phases 0.4 ns apart.
.param first=12n dwell=9.8n
vlow low_s 0 pulse({vdd} 0 {first - 25p} 50p 50p {dwell - 50p} {2 * dwell})
vhigh high_s 0 pulse(0 {vdd} {first - 25p} 50p 50p {dwell - 50p} {2 * dwell})
vone one_s 0 {vdd}
rlow low_s low 1k
rhigh high_s high 1k
rone one_s one 1k

* 31 (011111) against 32 (100000)
xpatha pada high low low low low low ck0a ck1a ck2a ck3a wcka edge_qa vdd 0 clk_path
* 47 (101111) against 48 (110000)
xpathb padb one high low low low low ck0b ck1b ck2b ck3b wckb edge_qb vdd 0 clk_path

* LOADS
* the clock pins of the link's eight receive wires on the phases, core flops on wck and edge_q
xloada ck0a ck1a ck2a ck3a 0 link_clock_load wires=8
cwa wcka 0 10f
cea edge_qa 0 5f
xloadb ck0b ck1b ck2b ck3b 0 link_clock_load wires=8
cwb wckb 0 10f
ceb edge_qb 0 5f

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
* trtol 25 with a 20 ps largest step takes 40 % fewer points and moves every figure by under 1 ps at tt
option trtol=25
save ck0a wcka ck0b wckb vdd xpatha.xline.gate5 xpatha.xline.gate4 xpatha.xline.gate0 xpatha.xcopyline.gate5
tran 10p 172n 0 20p
wrdata clkstep.txt v(ck0a) v(wcka) v(ck0b) v(wckb) v(vdd) v(xpatha.xline.gate5) v(xpatha.xline.gate4)
+ v(xpatha.xline.gate0) v(xpatha.xcopyline.gate5)
shell PYTHONPATH=$ROOT python3 -m duplex.clocks step clkstep.txt --start 8n --steps 12n:9.8n:16 --clock ck0a --word wcka --tag c31
+ --gate xpatha.xline.gate5 --gate xpatha.xline.gate4 --gate xpatha.xline.gate0 --gate xpatha.xcopyline.gate5
shell PYTHONPATH=$ROOT python3 -m duplex.clocks step clkstep.txt --start 8n --steps 12n:9.8n:16 --clock ck0b --word wckb --tag c47
.endc
.end
