ser4 in the transmit path clocked by clk_div, select edge to so and to the pad

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice
.include $ROOT/spice/channel.spice

* SUPPLIES
* The transmit path sits on vmain, held at 0 V during the ZQ sweep to keep it short.
vdd vdd 0 {vdd}
vmain vmain 0 0
vmid mid 0 {vdd/2}

* LOCAL CLOCK AND DIVIDER
* 625 MHz with 50 ps edges through 50 ohm, as in the lane. The initial condition picks
* the divider phase in which ck0 rises about 0.3 ns after each even clock edge, so
* every data word is held from 1.2 ns before its retiming edge to 2 ns after it.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 50
xdiv ckloc ck0 ck1 ck2 ck3 wck vmain 0 clk_div
cwck wck 0 10f
.ic v(xdiv.u0)={vdd} v(xdiv.u2)=0 v(xdiv.u1)={vdd} v(xdiv.u3)=0

* DATA WORDS
* Two quiet words, then 1110 1011 1001 0110 1101 0101 0100 0010, which put 00, 01, 10
* and 11 on every window boundary, then one quiet word. Word j is applied at
* 0.7 ns + j x 3.2 ns through the source resistance of a core flop.
vd0 d0_s 0 pwl(0 0 7075p 0 7125p {vdd} 16675p {vdd} 16725p 0 19875p 0 19925p {vdd} 23075p {vdd} 23125p 0)
vd1 d1_s 0 pwl(0 0 7075p 0 7125p {vdd} 10275p {vdd} 10325p 0 16675p 0 16725p {vdd} 29475p {vdd} 29525p 0)
vd2 d2_s 0 pwl(0 {vdd} 13475p {vdd} 13525p 0 16675p 0 16725p {vdd} 19875p {vdd} 19925p 0 29475p 0 29525p {vdd})
vd3 d3_s 0 pwl(0 0 10275p 0 10325p {vdd} 16675p {vdd} 16725p 0 19875p 0 19925p {vdd} 26275p {vdd} 26325p 0)
rd0 d0_s d0 500
rd1 d1_s d1 500
rd2 d2_s d2 500
rd3 d3_s d3 500

* ZQ CODES
* A plain ZQ search against the precision resistor, on copies that see only it.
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

* TRANSMIT PATH
xdut d0 d1 d2 d3 ck0 ck1 ck2 ck3 so vmain 0 ser4
xpre so zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pre vmain 0 predrv
xdrv pre 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad vmain 0 sst_drv
xrep pre 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 ref vmain 0 replica_seg
xnet ref zqt4 zqt3 zqt2 zqt1 zqt0 vmain 0 ref_net

* SLICER INPUTS
* Four slicers on pad and ref, clocks held low, trims at mid code.
iref vmain iref 50u
xs0 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q0 qb0 vmain 0 slicer
xs1 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q1 qb1 vmain 0 slicer
xs2 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q2 qb2 vmain 0 slicer
xs3 pad ref 0 vmain 0 0 0 0 0 vmain 0 0 0 0 0 iref q3 qb3 vmain 0 slicer

* CHANNEL, FAR END AND NEIGHBOURS QUIET
xch n1 pad n2 f1 f0 f2 channel
rn1 n1 mid 50
rn2 n2 mid 50
rf1 f1 mid 50
rf0 f0 mid 50
rf2 f2 mid 50

.control
* wrdata times to 12 digits, because two points a femtosecond apart print alike with fewer
option numdgt=12
set wr_singlescale
set wr_vecnames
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
set rail = "$&supply"

* APPLY CODES AND POWER UP
alter vmain dc = $rail
let k = 0
while k < 5
  set bit = "$&k"
  let level = (floor(best_p/2^k) - 2*floor(best_p/2^(k+1)))*supply
  alter vzqp$bit dc = $&level
  let level = (floor(best_n/2^k) - 2*floor(best_n/2^(k+1)))*supply
  alter vzqn$bit dc = $&level
  let level = (floor(best_t/2^k) - 2*floor(best_t/2^(k+1)))*supply
  alter vzqt$bit dc = $&level
  let k = k + 1
end

* WAVEFORMS FOR THE POST SCRIPT
save v(vmain) v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(so) v(pre) v(pad)
* 12 ps largest step. With 14 ps the runt on so reads 1.2 mV low.
tran 2p 37n 0 12p
wrdata ser4.txt v(vmain) v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(so) v(pre) v(pad)
quit
.endc
.end
