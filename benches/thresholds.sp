yarrow-duplex slicer thresholds for the model's trim tables
* The blocks command writes thresholds.inc for each pair: the hybrid's resting levels and
* Thevenin resistances for the pair's own level, and each trial's codes as jobs of the search.

.include header.spice
.include cells.spice
.include $ROOT/benches/slicer_trial.inc
.include thresholds.inc

vdd vdd 0 {vdd}

* PHASES FROM THE DIVIDER
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcw wck 0 cparasitic C=10f
xd0 ck0 vdd 0 des4_clock
xd2 ck2 vdd 0 des4_clock

* TRIALS ON THE HYBRID'S RESTING LEVEL
vpad0 pad_s0 0 pulse({rest_ref} {rest_ref} 0 1p 1p 1n 100n)
vref0 ref_s0 0 {rest_ref}
vcn0 cn0 0 32
vcp0 cp0 0 32
xt0 ck0 pad_s0 ref_s0 cn0 cp0 q0 qb0 vdd 0 trial pad_ohm={pad_ohm} ref_ohm={ref_ohm}
xq0 q0 vdd 0 des4_input

vpad1 pad_s1 0 pulse({rest_ref} {rest_ref} 0 1p 1p 1n 100n)
vref1 ref_s1 0 {rest_ref}
vcn1 cn1 0 32
vcp1 cp1 0 32
xt1 ck1 pad_s1 ref_s1 cn1 cp1 q1 qb1 vdd 0 trial pad_ohm={pad_ohm} ref_ohm={ref_ohm}
xq1 q1 vdd 0 des4_input

vpad2 pad_s2 0 pulse({rest_ref} {rest_ref} 0 1p 1p 1n 100n)
vref2 ref_s2 0 {rest_ref}
vcn2 cn2 0 32
vcp2 cp2 0 32
xt2 ck2 pad_s2 ref_s2 cn2 cp2 q2 qb2 vdd 0 trial pad_ohm={pad_ohm} ref_ohm={ref_ohm}
xq2 q2 vdd 0 des4_input

vpad3 pad_s3 0 pulse({rest_ref} {rest_ref} 0 1p 1p 1n 100n)
vref3 ref_s3 0 {rest_ref}
vcn3 cn3 0 32
vcp3 cp3 0 32
xt3 ck3 pad_s3 ref_s3 cn3 cp3 q3 qb3 vdd 0 trial pad_ohm={pad_ohm} ref_ohm={ref_ohm}
xq3 q3 vdd 0 des4_input

.csparam supply={vdd}
.include $ROOT/benches/slicer_search.inc
.end
