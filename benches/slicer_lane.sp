yarrow-duplex slicers on the lane's receive clock, pad and ref at the lane's four levels
* duplex.slicer_lane writes the corner's header, cells and stimulus into the run folder and
* runs this deck twice: once with pad and ref at rest for the sampling instants, then with
* the far and own bits placed on them.

.include header.spice
.include cells.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/clk_path.spice
.include stimulus.inc

* SUPPLIES
vrx vdd_rx 0 {vdd}
vck vdd_ck 0 {vdd}
vbench vdd_b 0 {vdd}

.include $ROOT/benches/link_clock_load.inc
.include $ROOT/benches/lane_clock.inc

* HYBRID AS A SOURCE
* Thevenin resistances of the hybrid at tt (hybrid_dc), the pad's own 150 fF with ESD and ref's
* 40 fF. The four slicers add their inputs to both nodes as in lane_rx.
rpad pad_s pad 31
cpad pad 0 150f
rref ref_s ref 123
cref ref 0 40f

* RECEIVE SIDE
* lane_rx without ref_net, whose share of ref is in the source above
xs0 pad ref ck0r tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00 iref q0 qb0 vdd_rx 0 slicer
xs1 pad ref ck1r tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10 iref q1 qb1 vdd_rx 0 slicer
xs2 pad ref ck2r tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20 iref q2 qb2 vdd_rx 0 slicer
xs3 pad ref ck3r tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30 iref q3 qb3 vdd_rx 0 slicer
xdes q0 q1 q2 q3 ck0r ck2r rq0 rq1 rq2 rq3 vdd_rx 0 des4
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f
iref vdd_b iref 50u
riref vdd_b iref 1meg

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
option trtol=15
save pad ref ck0r ck1r ck2r ck3r q0 q1 q2 q3
tran {tstep} {tstop} 0 {tmax}
wrdata slicer_lane.txt v(pad) v(ref) v(ck0r) v(ck1r) v(ck2r) v(ck3r) v(q0) v(q1) v(q2) v(q3)
quit
.endc
.end
