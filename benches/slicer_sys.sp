yarrow-duplex slicer alone: untrimmed offset at three common modes
* duplex.slicer reads slicer_sys.txt. Trial names, levels and codes must match its
* SYS_TRIALS table.

.include $ROOT/benches/slicer_trial.inc

.param tswitch=6n

vdd vdd 0 {vdd}

* PHASES FROM THE DIVIDER
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl c00 c01 c02 c03 w vdd 0 clk_div
cw w 0 10f
cspare c03 0 10f

* TRIALS
* Both trims at mid code, pad 4 mV below and then 4 mV above ref.
xs25 c00 vdd 0 trial cm=0.25 x1=-0.0040 x2=0.0040
xs60 c01 vdd 0 trial cm=0.6 x1=-0.0040 x2=0.0040
xs95 c02 vdd 0 trial cm=0.95 x1=-0.0040 x2=0.0040

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* 10 ps largest step, where tran 5p alone would force a point every 5 ps
tran 5p 11.2n 0 10p
set vectors = "v(c00) v(c01) v(c02) v(c03)"
set vectors = "$vectors v(xs25.pad) v(xs25.ref) v(xs25.q) v(xs25.xs.ina) v(xs25.xs.inb) v(xs25.xs.dpa) v(xs25.xs.dpb)"
set vectors = "$vectors v(xs60.pad) v(xs60.ref) v(xs60.q) v(xs60.xs.ina) v(xs60.xs.inb) v(xs60.xs.dpa) v(xs60.xs.dpb)"
set vectors = "$vectors v(xs95.pad) v(xs95.ref) v(xs95.q) v(xs95.xs.ina) v(xs95.xs.inb) v(xs95.xs.dpa) v(xs95.xs.dpb)"
wrdata slicer_sys.txt $vectors
quit
.endc
.end
