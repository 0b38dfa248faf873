yarrow-duplex lane: one data wire both ways at once through the channel
* The lane command writes the corner's header, cells and stimulus into the run
* folder and runs this deck there, for the transmit phase, once with the far end
* quiet (echo) and once with PRBS7 from both ends and all four neighbours.

.include header.spice
.include cells.spice
.include levels.spice
.include channel.spice
.include stimulus.inc

* SUPPLIES
* Separate supplies split the energy between the wire and the shared clocking.
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vck vdd_ck 0 {vdd}
vbench vdd_b 0 {vdd}

.include $ROOT/benches/lane_transmit.inc
.include $ROOT/benches/lane_receive.inc
.include $ROOT/benches/lane_far.inc
.include $ROOT/benches/link_clock_load.inc
.include $ROOT/benches/lane_clock.inc
* This die's own forwarded-clock lane runs in its own short deck (clklane.sp),
* which gives its energy, so its 1300 devices stay out of the long run.

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
* trtol 15 takes a fifth off the run, where 25 moved the latency by 1.5 ps
option trtol=15
save pad ref fpad frep ck0t ck1t ck2t ck3t ck0r ck1r ck2r ck3r q0 q1 q2 q3 rq0 rq1 rq2 rq3 i(vtx) i(vrx) i(vck)
tran {tstep} {tstop} 0 {tmax}
wrdata lane.txt v(pad) v(ref) v(fpad) v(frep) v(ck0t) v(ck1t) v(ck2t) v(ck3t) v(ck0r) v(ck1r) v(ck2r) v(ck3r) v(q0) v(q1) v(q2) v(q3) v(rq0) v(rq1) v(rq2) v(rq3) i(vtx) i(vrx) i(vck)
quit
.endc
.end
