yarrow-duplex clock path: main path and copy at codes 12 to 19, either side of bank 4's switch
.include $ROOT/spice/channel.spice
.include $ROOT/spice/clk_path.spice
.include $ROOT/benches/link_clock_load.inc

* SUPPLY
vdd vdd 0 {vdd}

* FAR CLOCK
* As in clkpath.sp: the far driver rests at vdd/2, then sends 1010 at 1.25 Gb/s through 50 ohm.
vfar far_s 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.525n {vdd} 1.3n {vdd} 1.35n 0 2.1n 0 2.15n {vdd} 2.9n {vdd}) r=1.3n
rfar far_s far 50
xwire far pad wire

* DELAY CODE
* Code 11 for the first 12 ns, then codes 12 to 19, one every 9.6 ns, with the hold, window
* and 50 ps edges of the whole sweep in clkpath.sp, so each code meets the same change.
vcode5 code5_s 0 0
vcode4 code4_s 0 pwl(0 0 50.375n 0 50.425n {vdd})
vcode3 code3_s 0 pwl(0 {vdd} 50.375n {vdd} 50.425n 0)
vcode2 code2_s 0 pwl(0 0 11.975n 0 12.025n {vdd} 50.375n {vdd} 50.425n 0)
vcode1 code1_s 0 pwl(0 {vdd} 11.975n {vdd} 12.025n 0 31.175n 0 31.225n {vdd} 50.375n {vdd} 50.425n 0
+ 69.575n 0 69.625n {vdd})
vcode0 code0_s 0 pwl(0 {vdd} 11.975n {vdd} 12.025n 0 21.575n 0 21.625n {vdd} 31.175n {vdd} 31.225n 0
+ 40.775n 0 40.825n {vdd} 50.375n {vdd} 50.425n 0 59.975n 0 60.025n {vdd} 69.575n {vdd} 69.625n 0
+ 79.175n 0 79.225n {vdd})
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
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option trtol=25
save pad ck0 ck1 ck2 ck3 wck edge_q vdd xpath.ck xpath.ck_edge xpath.edge_ref
tran 5p 92.4n 0 10p
wrdata clkcopy.txt v(pad) v(ck0) v(ck1) v(ck2) v(ck3) v(wck) v(xpath.ck) v(xpath.ck_edge) v(edge_q) v(xpath.edge_ref) v(vdd)
shell PYTHONPATH=$ROOT python3 -m duplex.clocks sweep clkcopy.txt --hold 12n --window 9.6n --first 12 --count 8
.endc
.end
