yarrow-duplex lane phase run, clock side: sampling instants against the far clock grid
* The forwarded clock has exactly the edges of the long run. The four slicers
* and des4 load the phases, with pad 100 mV above ref so every decision
* resolves at once.

.include header.spice
.include cells.spice
.include levels.spice
.include channel.spice
.include stimulus.inc

* SUPPLIES
vrx vdd_rx 0 {vdd}
vck vdd_ck 0 {vdd}
vbench vdd_b 0 {vdd}

.include $ROOT/benches/lane_receive.inc
.include $ROOT/benches/link_clock_load.inc
.include $ROOT/benches/lane_clock.inc

* PAD AND REF AT REST
* Driver side 50 ohm, replica side two 400 ohm slices against the network.
vpad pad_s 0 {vdd/2 + 0.1}
rpad pad_s pad 50
vref ref_s 0 {vdd/2}
rref ref_s ref 200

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
save ck0r ck1r ck2r ck3r ckpad
tran {tstep} {tstop} 0 {tmax}
wrdata lane.txt v(ck0r) v(ck1r) v(ck2r) v(ck3r) v(ckpad)
quit
.endc
.end
