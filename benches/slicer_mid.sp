yarrow-duplex slicer: untrimmed offsets, decision time and latch imbalance
* duplex.slicer reads slicer_mid.txt. Trial numbers and clocks must match its MID_TRIALS and
* IMBALANCE_TRIALS tables.

.include $ROOT/benches/slicer_trial.inc

vdd vdd 0 {vdd}

* PHASES FROM THE DIVIDER
* One trial slicer on each phase, and des4's loads in place of des4.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcw wck 0 cparasitic C=10f
xd0 ck0 vdd 0 des4_clock
xd2 ck2 vdd 0 des4_clock

* TRIALS AT MID CODE
* Trials 2 and 3 carry 0.5 fF more on one latch output each.
vpad0 pad_s0 0 pulse(0.95 0.95 0 1p 1p 1n 100n)
vref0 ref_s0 0 0.95
vcn0 cn0 0 32
vcp0 cp0 0 32
xt0 ck0 pad_s0 ref_s0 cn0 cp0 q0 qb0 vdd 0 trial
xq0 q0 vdd 0 des4_input

vpad1 pad_s1 0 pulse(0.25 0.25 0 1p 1p 1n 100n)
vref1 ref_s1 0 0.25
vcn1 cn1 0 32
vcp1 cp1 0 32
xt1 ck1 pad_s1 ref_s1 cn1 cp1 q1 qb1 vdd 0 trial
xq1 q1 vdd 0 des4_input

vpad2 pad_s2 0 pulse(0.25 0.25 0 1p 1p 1n 100n)
vref2 ref_s2 0 0.25
vcn2 cn2 0 32
vcp2 cp2 0 32
xt2 ck2 pad_s2 ref_s2 cn2 cp2 q2 qb2 vdd 0 trial
xq2 q2 vdd 0 des4_input
cimb2 xt2.xs.oa 0 0.5f

vpad3 pad_s3 0 pulse(0.25 0.25 0 1p 1p 1n 100n)
vref3 ref_s3 0 0.25
vcn3 cn3 0 32
vcp3 cp3 0 32
xt3 ck3 pad_s3 ref_s3 cn3 cp3 q3 qb3 vdd 0 trial
xq3 q3 vdd 0 des4_input
cimb3 xt3.xs.ob 0 0.5f

.csparam supply={vdd}

.control
* JOBS
* Trials 0 and 1 find their thresholds at 0.95 and 0.25 V, then decide 10 mV three times
* either way in turn, so that q toggles at least once each way, and trial 1 again at 0.6 V.
* Trials 2 and 3 decide 10 mV either way at the three levels.
compose phase values 0 1 2 3
compose hasref values 1 1 1 1
compose hascode values 1 1 1 1
compose jtrial values 0 0 1 1 1 2 2 2 3 3 3
compose jkind values 1 4 1 4 4 4 4 4 4 4 4
compose jmode values 0.95 0.95 0.25 0.25 0.6 0.25 0.6 0.95 0.25 0.6 0.95
compose jcn values 32 32 32 32 32 32 32 32 32 32 32
compose jcp values 32 32 32 32 32 32 32 32 32 32 32
compose jpair values 2 2 2 2 2 2 2 2 2 2 2
compose jcount values 0 3 0 3 3 2 2 2 2 2 2
compose jlevel values 0 0.01 0 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01
let limit = 80e-9
let largest = 20e-12
let lstep = 1e-3
let lres = 0.25e-3
let tstep = 8e-12
let tres = 0.5e-12
let tguess = 60e-12
let amplitude = 20e-3
let edge = 50e-12
let lsb = 2.4e-3
set output = slicer_mid.txt
.endc
.include $ROOT/benches/slicer_search.inc
.end
