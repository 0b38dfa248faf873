yarrow-duplex slicer alone: untrimmed offset at three common modes
* duplex.slicer reads slicer_sys.txt. Trial names, levels and codes must match its
* SYS_TRIALS table.

.include $ROOT/benches/slicer_trial.inc

.param tswitch=7.6n

vdd vdd 0 {vdd}

* CLOCKS
* The configuration holds the slicer alone, so each trial gets a phase of its own shaped
* like clk_div's: 77 ps from 10 to 90 %, 3.2 ns period, one UI apart.
vck0 ck0_s 0 pulse(0 {vdd} 0.3n 96p 96p 1.5n 3.2n)
vck1 ck1_s 0 pulse(0 {vdd} 1.1n 96p 96p 1.5n 3.2n)
vck2 ck2_s 0 pulse(0 {vdd} 1.9n 96p 96p 1.5n 3.2n)
rck0 ck0_s c00 50
rck1 ck1_s c01 50
rck2 ck2_s c02 50

* TRIALS
* Both trims at mid code, pad 4 mV below and then 4 mV above ref, at the two resting levels.
xs25 c00 vdd 0 trial cm=0.25 x1=-0.0040 x2=0.0040
xs95 c02 vdd 0 trial cm=0.95 x1=-0.0040 x2=0.0040

* MID-RAIL STAIRCASE
* At mid-rail both stages race, so the threshold is found from decisions alone: pad
* climbs from 6 mV below ref to 6 mV above in 1.5 mV steps, one step a decision, each
* step changing half a period before its clock edge.
vstair stair_s 0 pwl(0 0.594 2.7n 0.594 2.75n 0.5955 5.9n 0.5955 5.95n 0.597 9.1n 0.597 9.15n 0.5985
+ 12.3n 0.5985 12.35n 0.6 15.5n 0.6 15.55n 0.6015 18.7n 0.6015 18.75n 0.603 21.9n 0.603 21.95n 0.6045
+ 25.1n 0.6045 25.15n 0.606)
rstair stair_s pad60 31
cstair pad60 0 150f
vref60 ref60_s 0 0.6
rref60 ref60_s ref60 123
cref60 ref60 0 40f
iref60 vdd iref60 12.5u
xs60 pad60 ref60 c01 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref60 q60 qb60 vdd 0 slicer
cq60 q60 0 5f
cqb60 qb60 0 5f

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* 10 ps largest step, where tran 5p alone would force a point every 5 ps
tran 5p 29.6n 0 10p
set vectors = "v(c00) v(c01) v(c02)"
set vectors = "$vectors v(xs25.pad) v(xs25.ref) v(xs25.q) v(xs25.xs.ina) v(xs25.xs.inb) v(xs25.xs.dpa) v(xs25.xs.dpb)"
set vectors = "$vectors v(pad60) v(ref60) v(q60)"
set vectors = "$vectors v(xs95.pad) v(xs95.ref) v(xs95.q) v(xs95.xs.ina) v(xs95.xs.inb) v(xs95.xs.dpa) v(xs95.xs.dpb)"
wrdata slicer_sys.txt $vectors
quit
.endc
.end
