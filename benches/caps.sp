Pad and ref node capacitance with the own driver high and low

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice

vdd vdd 0 {vdd}
vmain vmain 0 0

* ZQ CODES
* A plain ZQ search against the precision resistor, on copies that see only it. The
* cells under test sit on vmain, which is held at 0 V during the sweep to keep it short.
vcode code 0 0
bc0 c0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bc1 c1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bc2 c2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bc3 c3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bc4 c4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
xzup 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 zup vdd 0 sst_slice
rzup zup 0 400
xzdn 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 zdn vdd 0 sst_slice
rzdn zdn vdd 400
xznet zref c4 c3 c2 c1 c0 vdd 0 ref_net
rznet zref 0 {0.82*400}

vzqp4 zqp4 0 0
vzqp3 zqp3 0 0
vzqp2 zqp2 0 0
vzqp1 zqp1 0 0
vzqp0 zqp0 0 0
vzqn4 zqn4 0 0
vzqn3 zqn3 0 0
vzqn2 zqn2 0 0
vzqn1 zqn1 0 0
vzqn0 zqn0 0 0
vzqt4 zqt4 0 0
vzqt3 zqt3 0 0
vzqt2 zqt2 0 0
vzqt1 zqt1 0 0
vzqt0 zqt0 0 0

* PAD NODE
* Driver and slicer inputs. The channel's own 150 fF end capacitance is added in the sums.
vown own 0 0
vpad pad 0 dc 0 ac 1
xdrv own 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad vmain 0 sst_drv

* REF NODE WITHOUT THE NETWORK
* Pad and ref move together at an own edge, so both are driven in phase and the
* slicers' pad-to-ref coupling drops out as it does in the lane.
vref ref 0 dc 0 ac 1
xrep own 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 ref vmain 0 replica_seg
iref vmain iref 50u
xs0 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q0 qb0 vmain 0 slicer
xs1 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q1 qb1 vmain 0 slicer
xs2 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q2 qb2 vmain 0 slicer
xs3 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q3 qb3 vmain 0 slicer

* NETWORK ALONE
vnet net 0 dc 0 ac 1
xnet net zqt4 zqt3 zqt2 zqt1 zqt0 vmain 0 ref_net

.control
option klu
* 1 Tohm from every node to ground gives the off stacks of the ZQ copies a DC path, so no
* code of the sweep falls back on gmin stepping. It halves the sweep's iterations.
option rshunt=1e12

dc vcode 0 31 1
let supply = v(vdd)[0]
let error_p = abs(v(zup) - supply/2)
let error_n = abs(v(zdn) - supply/2)
let error_t = abs(v(zref) - supply/4)
let best_p = 0
let best_n = 0
let best_t = 0
let k = 1
while k < 32
  if error_p[k] < error_p[best_p]
    let best_p = k
  end
  if error_n[k] < error_n[best_n]
    let best_n = k
  end
  if error_t[k] < error_t[best_t]
    let best_t = k
  end
  let k = k + 1
end
let level = supply*(1+82/132)/2
set level_high = "$&level"
let level = supply*(1-82/132)/2
set level_low = "$&level"
set rail = "$&supply"

* APPLY CODES
alter vmain dc = $rail
let k = 0
while k < 5
  let bit_p = floor(best_p/2^k) - 2*floor(best_p/2^(k+1))
  let bit_n = floor(best_n/2^k) - 2*floor(best_n/2^(k+1))
  let bit_t = floor(best_t/2^k) - 2*floor(best_t/2^(k+1))
  set kk = "$&k"
  let level = bit_p*$rail
  alter vzqp$kk dc = $&level
  let level = bit_n*$rail
  alter vzqn$kk dc = $&level
  let level = bit_t*$rail
  alter vzqt$kk dc = $&level
  let k = k + 1
end

* BOTH OWN LEVELS
set cpad_sum = 0
set cref_sum = 0
set ra_sum = 0
set rb_sum = 0
set tau_sum = 0
set worst = 0
set fit_ok = 1
foreach state 1 0
  if $state = 1
    alter vown dc = $rail
    alter vpad dc = $level_high
    alter vref dc = $level_high
    alter vnet dc = $level_high
  else
    alter vown dc = 0
    alter vpad dc = $level_low
    alter vref dc = $level_low
    alter vnet dc = $level_low
  end

  * NETWORK DC RESISTANCE
  ac lin 1 1e6 1e6
  let rdc = 1/real(-i(vnet))
  set rdc = "$&rdc"

  ac lin 3 1e9 3e9
  let w1 = 2*pi*real(frequency[0])
  let w2 = 2*pi*real(frequency[2])
  let cpad = imag(-i(vpad)[0])/w1 + 150e-15
  let crep = imag(-i(vref)[0])/w1
  let a1 = real(-i(vnet)[0])
  let b1 = imag(-i(vnet)[0])
  let a2 = real(-i(vnet)[2])
  let b2 = imag(-i(vnet)[2])

  * NETWORK FIT
  * Y = jwC + 1/(R_a + R_b/(1 + jw tau)) with R_a + R_b from DC. For each trial C the
  * 1 GHz point fixes R_a and tau, and the 3 GHz point scores the trial.
  let trial = (vector(3000) + 0.5)*0.1e-15
  let d1 = b1 - w1*trial
  let x = a1/(a1*a1 + d1*d1)
  let y = -d1/(a1*a1 + d1*d1)
  let ra = x + y*y/(x - $rdc)
  let tau = (x - $rdc)/(y*w1)
  let rb = $rdc - ra
  let g = 1 + (w2*tau)*(w2*tau)
  let p = ra + rb/g
  let q = -rb*w2*tau/g
  let miss = (p/(p*p + q*q) - a2)^2 + (-q/(p*p + q*q) + w2*trial - b2)^2
  let index = vector(3000)
  let lowest = vecmin(miss)
  let best = floor(mean(index*(miss le lowest))*3000 + 0.5)
  if best = 0 | best = 2999 | tau[best] <= 0 | ra[best] <= 0 | rb[best] <= 0
    set fit_ok = 0
  end
  let cref = crep + trial[best]
  let error = abs(4*cref/cpad - 1)*100
  let sum = $cpad_sum + cpad
  set cpad_sum = "$&sum"
  let sum = $cref_sum + cref
  set cref_sum = "$&sum"
  if error > $worst
    set worst = "$&error"
  end
  let sum = $ra_sum + ra[best]
  set ra_sum = "$&sum"
  let sum = $rb_sum + rb[best]
  set rb_sum = "$&sum"
  let sum = $tau_sum + tau[best]
  set tau_sum = "$&sum"
end

if $fit_ok
  let value = $cpad_sum/2*1e15
  echo "cpad_ff = $&value"
  let value = $cref_sum/2*1e15
  echo "cref_ff = $&value"
  echo "cref_error_pct = $worst"

  * NETWORK AT CHANNEL SCALE
  let value = $ra_sum/8
  echo "net_ra_ohm = $&value"
  let value = $rb_sum/8
  echo "net_rb_ohm = $&value"
  let value = $tau_sum/2*1e12
  echo "net_tau_ps = $&value"
else
  echo "caps: the network fit found no C_ref inside its search range"
end
quit
.endc
.end
