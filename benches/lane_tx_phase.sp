yarrow-duplex lane phase run, transmit side: own pad edges, their 20-80 % time and the flight
* Far end and neighbours rest at mid-rail. The slicers load pad and ref as in
* the lane, clocked by a divider of their own so the transmit phases carry
* only their own load.

.include header.spice
.include cells.spice
.include levels.spice
.include channel.spice
.include stimulus.inc

* SUPPLIES
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vck vdd_ck 0 {vdd}
vbench vdd_b 0 {vdd}

.include $ROOT/benches/lane_transmit.inc
.include $ROOT/benches/lane_receive.inc
.include $ROOT/benches/lane_far.inc

* SLICER CLOCKS
rlocr loc_s cklocr 50
xdivrx cklocr ck0r ck1r ck2r ck3r wckr vdd_ck 0 clk_div
cwckr wckr 0 10f

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
save pad ref fpad frep ck0t ck1t ck2t ck3t
tran {tstep} {tstop} 0 {tmax}
wrdata lane.txt v(pad) v(ref) v(fpad) v(frep) v(ck0t) v(ck1t) v(ck2t) v(ck3t)
quit
.endc
.end
