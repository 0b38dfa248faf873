yarrow-duplex slicer thresholds: four slicers against offsets on the hybrid's resting level, one decision a word each
* The blocks command writes thresholds.inc for each step of its search: the resting
* pad and ref levels with their Thevenin resistances, each slicer's offset and trim
* codes word by word, and the run's length. Each slicer sits on its own copy of the
* hybrid's sources, so one slicer's offset can change while another decides.
* state.inc sets every node to where a long clocked run left it, because the p trim
* DAC's bias takes some 50 ns of clocking to settle from its DC operating point.

.include header.spice
.include cells.spice
.include thresholds.inc
.include state.inc

vrx vdd_rx 0 {vdd}
vbench vdd_b 0 {vdd}

* PHASES FROM THE DIVIDER
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 50
xdiv ckloc ck0 ck1 ck2 ck3 wck vdd_rx 0 clk_div
cwck wck 0 10f

* HYBRID COPIES
* pad and ref carry a quarter-to-one capacitance ratio, as the caps bench holds them.
rpad0 pad_s0 pad0 {pad_ohm}
rpad1 pad_s1 pad1 {pad_ohm}
rpad2 pad_s2 pad2 {pad_ohm}
rpad3 pad_s3 pad3 {pad_ohm}
rref0 ref_s0 ref0 {ref_ohm}
rref1 ref_s1 ref1 {ref_ohm}
rref2 ref_s2 ref2 {ref_ohm}
rref3 ref_s3 ref3 {ref_ohm}
cpad0 pad0 0 150f
cpad1 pad1 0 150f
cpad2 pad2 0 150f
cpad3 pad3 0 150f
cref0 ref0 0 40f
cref1 ref1 0 40f
cref2 ref2 0 40f
cref3 ref3 0 40f

* SLICERS AND THEIR DESERIALISER
xs0 pad0 ref0 ck0 tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00 iref q0 qb0 vdd_rx 0 slicer
xs1 pad1 ref1 ck1 tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10 iref q1 qb1 vdd_rx 0 slicer
xs2 pad2 ref2 ck2 tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20 iref q2 qb2 vdd_rx 0 slicer
xs3 pad3 ref3 ck3 tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30 iref q3 qb3 vdd_rx 0 slicer
xdes q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd_rx 0 des4
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f

iref vdd_b iref 50u
riref vdd_b iref 1meg

.csparam keep_state={keep_state}

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
tran 5p {tstop} {tstart} 20p
wrdata thresholds.txt v(ck0) v(ck1) v(ck2) v(ck3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
if keep_state = 1
  set filetype=ascii
  write state.raw
end
quit
.endc
.end
