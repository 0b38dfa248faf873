yarrow-duplex clock path: forwarded clock into clk_path, main path, copy and edge votes at every delay code
.include $ROOT/spice/channel.spice
.include $ROOT/spice/clk_path.spice
.include $ROOT/benches/link_clock_load.inc

* SUPPLY
vdd vdd 0 {vdd}

* FAR CLOCK
* The far driver rests at its quiet level (vdd/2) and then sends 1010 at 1.25 Gb/s
* through 50 ohm with 50 ps edges, so the AC-coupled receiver starts centred.
vfar far_s 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.525n {vdd} 1.3n {vdd} 1.35n 0 2.1n 0 2.15n {vdd} 2.9n {vdd}) r=1.3n
rfar far_s far 50
xwire far pad wire

* DELAY CODE
* Code 0 for the first 12 ns, then codes 0 to 63, one every 9.6 ns (three ck0 cycles),
* which leaves the slew-limited bank switches more than 4.8 ns to settle before the
* ck0 edge that is read. With a shorter window some codes would be read 4.2 ns after
* their change, where the delay at tt is still up to 0.6 ps short.
* first is 0 or 32. From 32 the code rests at 31 through the hold and then counts up
* from 32, so code 32 meets the same carry and window as in the whole sweep.
.param hold=12n window=9.6n first=0 held={first / 32}
vcode5 code5_s 0 pulse(0 {vdd} {hold + (32 - first) * window - 25p} 50p 50p {32 * window - 50p} {64 * window})
vcode4 code4_s 0 pulse({held * vdd} {(1 - held) * vdd} {hold + (1 - held) * 16 * window - 25p} 50p 50p {16 * window - 50p} {32 * window})
vcode3 code3_s 0 pulse({held * vdd} {(1 - held) * vdd} {hold + (1 - held) * 8 * window - 25p} 50p 50p {8 * window - 50p} {16 * window})
vcode2 code2_s 0 pulse({held * vdd} {(1 - held) * vdd} {hold + (1 - held) * 4 * window - 25p} 50p 50p {4 * window - 50p} {8 * window})
vcode1 code1_s 0 pulse({held * vdd} {(1 - held) * vdd} {hold + (1 - held) * 2 * window - 25p} 50p 50p {2 * window - 50p} {4 * window})
vcode0 code0_s 0 pulse({held * vdd} {(1 - held) * vdd} {hold + (1 - held) * window - 25p} 50p 50p {window - 50p} {2 * window})
rcode5 code5_s code5 1k
rcode4 code4_s code4 1k
rcode3 code3_s code3 1k
rcode2 code2_s code2 1k
rcode1 code1_s code1 1k
rcode0 code0_s code0 1k

* PATH AND ITS LOADS
xpath pad code5 code4 code3 code2 code1 code0 ck0 ck1 ck2 ck3 wck edge_q vdd 0 clk_path
* the clock pins of the link's eight receive wires on the phases, core flops on wck and edge_q
xload ck0 ck1 ck2 ck3 0 link_clock_load wires=8
ccore wck 0 10f
cvote edge_q 0 5f

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
* trtol 25 halves the points below tmax and moves every figure by less than 0.5 ps at tt
option trtol=25
save pad ck0 ck1 ck2 ck3 wck edge_q vdd xpath.ck xpath.ck_edge xpath.edge_ref
tran 5p 630n 0 10p
wrdata clkpath.txt v(pad) v(ck0) v(ck1) v(ck2) v(ck3) v(wck) v(xpath.ck) v(xpath.ck_edge) v(edge_q) v(xpath.edge_ref) v(vdd)
shell PYTHONPATH=$ROOT python3 -m duplex.clocks sweep clkpath.txt --hold 12n --window 9.6n
.endc
.end
