yarrow-duplex slicer: sampling instants against the edge slicer's
* duplex.slicer reads slicer.txt. Trial numbers and clocks must match its SLICER_TRIALS table.

.include $ROOT/benches/slicer_trial.inc

vdd vdd 0 {vdd}

* PHASES FROM THE DIVIDER
* Both data trials and the edge trial share ck1, and every other phase carries a slicer's
* clock input. des4's loads stand in for des4.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcw wck 0 cparasitic C=10f
xl0 ck0 vdd 0 slicer_clock
xl2 ck2 vdd 0 slicer_clock
xl3 ck3 vdd 0 slicer_clock
xd0 ck0 vdd 0 des4_clock
xd2 ck2 vdd 0 des4_clock

* DATA SLICERS AT BOTH RESTING LEVELS
vpad0 pad_s0 0 pulse(0.25 0.25 0 1p 1p 1n 100n)
vref0 ref_s0 0 0.25
vcn0 cn0 0 32
vcp0 cp0 0 32
xt0 ck1 pad_s0 ref_s0 cn0 cp0 q0 qb0 vdd 0 trial
xq0 q0 vdd 0 des4_input

vpad1 pad_s1 0 pulse(0.95 0.95 0 1p 1p 1n 100n)
vref1 ref_s1 0 0.95
vcn1 cn1 0 32
vcp1 cp1 0 32
xt1 ck1 pad_s1 ref_s1 cn1 cp1 q1 qb1 vdd 0 trial
xq1 q1 vdd 0 des4_input

* EDGE SLICER
* edge_q drives a core flop and its wire in the lane.
vpad2 pad_s2 0 pulse(0.6 0.6 0 1p 1p 1n 100n)
xt2 ck1 pad_s2 ref_s2 q2 qb2 vdd 0 edge_trial
xc2 q2 0 cparasitic C=5f

.csparam supply={vdd}

.control
* JOBS
* Each trial finds its threshold, then the instant of a rising and of a falling step
* centred on it. The sampling instant is the time after the clock edge at which a step of
* 40 mV with 50 ps edges, crossing the slicer's own threshold then, flips the decision.
compose phase values 1 1 1
compose hasref values 1 1 0
compose hascode values 1 1 0
compose jtrial values 0 0 0 1 1 1 2 2 2
compose jkind values 1 2 3 1 2 3 1 2 3
compose jmode values 0.25 0.25 0.25 0.95 0.95 0.95 0.6 0.6 0.6
compose jcn values 32 32 32 32 32 32 32 32 32
compose jcp values 32 32 32 32 32 32 32 32 32
compose jpair values 2 2 2 2 2 2 2 2 2
compose jcount values 0 0 0 0 0 0 0 0 0
compose jlevel values 0 0 0 0 0 0 0 0 0
let jmode[6] = supply/2
let jmode[7] = supply/2
let jmode[8] = supply/2
let limit = 120e-9
let largest = 20e-12
let lstep = 1e-3
let lres = 0.25e-3
let tstep = 8e-12
let tres = 0.5e-12
let tguess = 60e-12
let amplitude = 20e-3
let edge = 50e-12
let lsb = 2.4e-3
set output = slicer.txt
.endc
.include $ROOT/benches/slicer_search.inc
.end
