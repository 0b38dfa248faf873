yarrow-duplex trim search: four slicers at the hybrid's resting levels, one decision a SAR step
* The lane command writes trim_step.inc with the codes under test and the pad
* and ref levels that the hybrid gave with the own driver held high and then
* low and the far end quiet. Window one (own high) trains trim_n, window two
* (own low) trains trim_p.

.include trim_step.inc

vrx vdd_rx 0 {vdd}
vbench vdd_b 0 {vdd}

* QUARTER-RATE CLOCKS
vc0 c0_s 0 pulse(0 {vdd} 200p 40p 40p 1560p 3.2n)
vc1 c1_s 0 pulse(0 {vdd} 1000p 40p 40p 1560p 3.2n)
vc2 c2_s 0 pulse({vdd} 0 200p 40p 40p 1560p 3.2n)
vc3 c3_s 0 pulse({vdd} 0 1000p 40p 40p 1560p 3.2n)
rc0 c0_s ck0 50
rc1 c1_s ck1 50
rc2 c2_s ck2 50
rc3 c3_s ck3 50

* PAD AND REF AT REST
* Source impedances of the driver side (50 ohm) and of the replica side
* (200 ohm against the network) keep the kickback as in the lane.
vpad pad_s 0 pwl(0 {pad_high} 4.6n {pad_high} 4.7n {pad_low})
vref ref_s 0 pwl(0 {ref_high} 4.6n {ref_high} 4.7n {ref_low})
rpad pad_s pad 50
rref ref_s ref 120
cpad pad 0 150f
cref ref 0 40f

xs0 pad ref ck0 tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00 iref q0 qb0 vdd_rx 0 slicer
xs1 pad ref ck1 tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10 iref q1 qb1 vdd_rx 0 slicer
xs2 pad ref ck2 tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20 iref q2 qb2 vdd_rx 0 slicer
xs3 pad ref ck3 tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30 iref q3 qb3 vdd_rx 0 slicer
iref vdd_b iref 50u
riref vdd_b iref 1meg

.control
set num_threads=1
save q0 q1 q2 q3
tran 5p 8.9n 0 20p
let k = 0
repeat 4
  meas tran qhigh_$&k find v(q$&k) at=4.59n
  meas tran qlow_$&k find v(q$&k) at=8.89n
  let k = k + 1
end
quit
.endc
.end
