yarrow-duplex lane: one data wire both ways at once through the channel
* The lane command fills in the corner's header, cells and stimulus and runs this deck
* from its own folder. Ideal sources stand only at the IP's ports.

.include header.spice
.include cells.spice
.include levels.spice
.include channel.spice
.include stimulus.inc

* SUPPLIES
* Three supplies so energy can be split between the wire and the shared clocking.
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vck vdd_ck 0 {vdd}
vbench vdd_b 0 {vdd}

* LOCAL CLOCK AND TRANSMIT PHASES
rloc loc_s ckloc 50
xdivtx ckloc ck0t ck1t ck2t ck3t wckt vdd_ck 0 clk_div

* THIS DIE'S DATA WIRE
xtx d0 d1 d2 d3 ck0t ck1t ck2t ck3t quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ pad ref vdd_tx 0 lane_tx
xrx pad ref zqt4 zqt3 zqt2 zqt1 zqt0 ck0r ck1r ck2r ck3r
+ tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00
+ tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10
+ tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20
+ tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30
+ iref q0 q1 q2 q3 rq0 rq1 rq2 rq3 vdd_rx 0 lane_rx

* core flops behind the deserialiser and the word clocks
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f
cwckt wckt 0 10f
cwckr wckr 0 10f

* reference current from the bench, with a finite source impedance
iref vdd_b iref 50u
riref vdd_b iref 1meg

* CHANNEL
* Lines 1 and 2 are the neighbours, both driven from both ends.
xch nbr1 pad nbr2 fnbr1 fpad fnbr2 channel
rn1 n1_s nbr1 50
rn2 n2_s nbr2 50
rfn1 fn1_s fnbr1 50
rfn2 fn2_s fnbr2 50

* FAR DIE
* Thevenin 50 ohm with this corner's pad edge, and an ideal hybrid and
* sampler that check this die's data at the far pad.
rfar far_s fpad 50
efrep frep_s 0 far_s 0 1
rfrep frep_s frep 200
rfa1 vdd_b fm {2*far_ra}
rfa2 fm 0 {2*far_ra}
rfb fm frep {far_rb}
cfb fm frep {far_cb}
cfsh frep 0 {far_csh}

* FORWARDED CLOCKS
rfclk fclk_s fclk 50
xwin ckpad fclk wire
xclkpath ckpad code5 code4 code3 code2 code1 code0 ck0r ck1r ck2r ck3r wckr vdd_ck 0 clk_path
* This die's own forwarded-clock lane runs in its own short deck (clklane.sp),
* which gives its energy, so its 1300 devices stay out of the long run.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
save pad ref fpad frep far_s ck0t ck1t ck2t ck3t ck0r ck1r ck2r ck3r q0 q1 q2 q3 rq0 rq1 rq2 rq3 ckpad i(vtx) i(vrx) i(vck)
tran {tstep} {tstop} 0 {tmax}
wrdata lane.txt v(pad) v(ref) v(fpad) v(frep) v(far_s) v(ck0t) v(ck1t) v(ck2t) v(ck3t) v(ck0r) v(ck1r) v(ck2r) v(ck3r) v(q0) v(q1) v(q2) v(q3) v(rq0) v(rq1) v(rq2) v(rq3) v(ckpad) i(vtx) i(vrx) i(vck)
quit
.endc
.end
