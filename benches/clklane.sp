yarrow-duplex forwarded-clock lane: divider, 1010 serialiser, predriver and driver into the clock wire
* The lane command runs this short deck for the clock lane's energy, which
* eight data wires share.

.include levels.spice
.include $ROOT/spice/channel.spice
.include clklane_codes.inc

vck vdd_ck 0 {vdd}
vcl vdd_cl 0 {vdd}
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 50
xdiv ckloc ck0 ck1 ck2 ck3 wck vdd_ck 0 clk_div
cwck wck 0 10f
vquiet quiet 0 0
xlane ck0 ck1 ck2 ck3 quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 ckout vdd_cl 0 clk_lane_tx
* far end of the clock wire is the far die's unterminated receiver pad
xwire ckout ckfar wire

.control
set num_threads=1
option klu
save ckout ckfar i(vcl)
tran 2p 16n 0 10p
meas tran clklane_avg_i avg i(vcl) from=6.4n to=16n
meas tran ckfar_high max v(ckfar) from=6.4n to=16n
meas tran ckfar_low min v(ckfar) from=6.4n to=16n
quit
.endc
.end
