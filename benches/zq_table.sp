yarrow-duplex zq_cal levels at every ZQ code for the pull-up, pull-down and replica network leg
.include $ROOT/spice/zq_cal.spice

* SUPPLY, BIAS AND PRECISION RESISTOR
vdd vdd 0 {vdd}
iref vdd bias 50u
.param rzq=400
.csparam rzq={rzq}

* CODE BUSES
* Each bus is decoded on the bench side from its own source, so one can be swept while
* another holds a code.
vpc pcode 0 0
vnc ncode 0 0
vtc tcode 0 0
bp0 p0 0 v = {vdd}*(floor(v(pcode)+0.5) - 2*floor(floor(v(pcode)+0.5)/2))
bp1 p1 0 v = {vdd}*(floor(floor(v(pcode)+0.5)/2) - 2*floor(floor(v(pcode)+0.5)/4))
bp2 p2 0 v = {vdd}*(floor(floor(v(pcode)+0.5)/4) - 2*floor(floor(v(pcode)+0.5)/8))
bp3 p3 0 v = {vdd}*(floor(floor(v(pcode)+0.5)/8) - 2*floor(floor(v(pcode)+0.5)/16))
bp4 p4 0 v = {vdd}*(floor(floor(v(pcode)+0.5)/16) - 2*floor(floor(v(pcode)+0.5)/32))
bn0 n0 0 v = {vdd}*(floor(v(ncode)+0.5) - 2*floor(floor(v(ncode)+0.5)/2))
bn1 n1 0 v = {vdd}*(floor(floor(v(ncode)+0.5)/2) - 2*floor(floor(v(ncode)+0.5)/4))
bn2 n2 0 v = {vdd}*(floor(floor(v(ncode)+0.5)/4) - 2*floor(floor(v(ncode)+0.5)/8))
bn3 n3 0 v = {vdd}*(floor(floor(v(ncode)+0.5)/8) - 2*floor(floor(v(ncode)+0.5)/16))
bn4 n4 0 v = {vdd}*(floor(floor(v(ncode)+0.5)/16) - 2*floor(floor(v(ncode)+0.5)/32))
bt0 t0 0 v = {vdd}*(floor(v(tcode)+0.5) - 2*floor(floor(v(tcode)+0.5)/2))
bt1 t1 0 v = {vdd}*(floor(floor(v(tcode)+0.5)/2) - 2*floor(floor(v(tcode)+0.5)/4))
bt2 t2 0 v = {vdd}*(floor(floor(v(tcode)+0.5)/4) - 2*floor(floor(v(tcode)+0.5)/8))
bt3 t3 0 v = {vdd}*(floor(floor(v(tcode)+0.5)/8) - 2*floor(floor(v(tcode)+0.5)/16))
bt4 t4 0 v = {vdd}*(floor(floor(v(tcode)+0.5)/16) - 2*floor(floor(v(tcode)+0.5)/32))

* WORD CLOCK
* clk_div from a 625 MHz source through 50 ohm, loaded like the core's clock pin. It
* clocks zq_cal only in the timing run and is held still before that.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 1e12
rrest ckloc 0 10k
xdiv ckloc ck0 ck1 ck2 ck3 wck vdd 0 clk_div
ccore wck 0 10f
rwck wck clk 1e12

* STEP CLOCK
* The trip search and the decisions either side of each switch code restart the transient
* every time, and clk_div needs up to 15 ns to start, so they take a pulse with the word
* clock's edge through 100 ohm.
vstep step_s 0 pulse(0 {vdd} 3n 120p 120p 6.28n 12.8n)
rstep step_s clk 100

* ZQ_CAL
* The sweeps read the DC levels at the comparator input with the clock low.
vsel1 sel1 0 0
vsel0 sel0 0 0
ven en 0 {vdd}
xcal zq bias clk en sel1 sel0 p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 t4 t3 t2 t1 t0 strong vdd 0 zq_cal
rzq zq 0 {rzq}
* The comparator's output latch is bistable at rest and its operating point can sit half
* way, so each transient starts it low.
.ic v(xcal.xcmp.qn)=0 v(xcal.xcmp.qbn)={vdd}

* TRIP POINT SOURCE
* With select 3 no leg drives zq, so a source through a second 400 ohm sets its level.
* It is left open for the sweeps. In the timing run it alternates 2 mV either side of
* twice the trip point, which puts zq 1 mV either side of it.
vdrive drive_dc 0 {vdd}
vtoggle drive drive_dc pulse(0 0 0.5n 50p 50p 12.75n 25.6n)
rdrive drive zq 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
op
let supply = v(vdd)
let half = supply/2
set supply = "$&supply"
set half = "$&half"
echo "zq half $half"

* TRIP POINT
* Bisection of zq over 32 mV around vdd/2 with select 3, read after the second clock edge.
alter vsel1 dc = $supply
alter vsel0 dc = $supply
alter rdrive = 400
let lo = half - 0.016
let hi = half + 0.016
set lo = "$&lo"
set hi = "$&hi"
let k = 0
set k = "$&k"
destroy all
repeat 9
  let mid = ($lo + $hi)/2
  let drive = 2*mid
  set mid = "$&mid"
  alter vdrive dc = $&drive
  tran 0.5n 21n
  let last = length(v(strong)) - 1
  let q = v(xcal.q)[last]
  let qb = v(xcal.qb)[last]
  let end = time[last]
  echo "zq step $k $mid $&q $&qb $&end"
  if q > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  let k = $k + 1
  set k = "$&k"
  destroy all
end
let trip = ($lo + $hi)/2
set trip = "$&trip"
alter rdrive = 1e12
alter vsel1 dc = 0
alter vsel0 dc = 0

* PULL-UP AGAINST THE RESISTOR
dc vpc 0 31 1
let rup = rzq*(v(vdd) - v(zq))/v(zq)
let best = 0
let k = 1
while k < 32
  if abs(rup[k] - rzq) < abs(rup[best] - rzq)
    let best = k
  end
  let k = k + 1
end
set best = "$&best"
let edge = 31
while edge > 0 & v(zq)[edge - 1] > $trip
  let edge = edge - 1
end
set up = "$&edge"
wrdata zq_up.txt v(zq)

* REPLICA NETWORK LEG AGAINST THE RESISTOR
alter vsel1 dc = $supply
dc vtc 0 31 1
let edge = 31
while edge > 0 & v(zq)[edge - 1] > $trip
  let edge = edge - 1
end
set term = "$&edge"
wrdata zq_term.txt v(zq)

* PULL-DOWN AGAINST THE PULL-UP NEAREST 400 OHM
alter vsel1 dc = 0
alter vsel0 dc = $supply
alter vpc dc = $best
dc vnc 0 31 1
let edge = 31
while edge > 0 & v(xcal.mid)[edge - 1] < $trip
  let edge = edge - 1
end
set down = "$&edge"
wrdata zq_down.txt v(xcal.mid)
echo "zq reference $best supply $supply"
destroy all

* DECISIONS ON TRANSISTORS
* zq_strong at each switch code against the trip point and one code below it.
alter vsel0 dc = 0
alter vpc dc = $up - 1
tran 0.5n 21n
let last = length(v(strong)) - 1
let out = v(strong)[last]
let q = v(xcal.q)[last]
let qb = v(xcal.qb)[last]
let end = time[last]
echo "zq decision up $up -1 $&out $&q $&qb $&end"
destroy all
alter vpc dc = $up
tran 0.5n 21n
let last = length(v(strong)) - 1
let out = v(strong)[last]
let q = v(xcal.q)[last]
let qb = v(xcal.qb)[last]
let end = time[last]
echo "zq decision up $up 0 $&out $&q $&qb $&end"
destroy all
alter vsel0 dc = $supply
alter vpc dc = $best
alter vnc dc = $down - 1
tran 0.5n 21n
let last = length(v(strong)) - 1
let out = v(strong)[last]
let q = v(xcal.q)[last]
let qb = v(xcal.qb)[last]
let end = time[last]
echo "zq decision down $down -1 $&out $&q $&qb $&end"
destroy all
alter vnc dc = $down
tran 0.5n 21n
let last = length(v(strong)) - 1
let out = v(strong)[last]
let q = v(xcal.q)[last]
let qb = v(xcal.qb)[last]
let end = time[last]
echo "zq decision down $down 0 $&out $&q $&qb $&end"
destroy all
alter vsel0 dc = 0
alter vsel1 dc = $supply
alter vtc dc = $term - 1
tran 0.5n 21n
let last = length(v(strong)) - 1
let out = v(strong)[last]
let q = v(xcal.q)[last]
let qb = v(xcal.qb)[last]
let end = time[last]
echo "zq decision term $term -1 $&out $&q $&qb $&end"
destroy all
alter vtc dc = $term
tran 0.5n 21n
let last = length(v(strong)) - 1
let out = v(strong)[last]
let q = v(xcal.q)[last]
let qb = v(xcal.qb)[last]
let end = time[last]
echo "zq decision term $term 0 $&out $&q $&qb $&end"
destroy all

* DECISION TIME
* Back to the default solver, because the operating point picks clk_div's phase here.
option sparse
* zq_strong from the word clock, select 3 and zq 1 mV either side of the trip point.
alter vsel0 dc = $supply
alter vsel1 dc = $supply
alter rdrive = 400
let drive = 2*$trip
alter vdrive dc = $&drive
alter @vtoggle[pulse] = [ -2m 2m 0.5n 50p 50p 12.75n 25.6n ]
alter rstep = 1e12
alter rloc = 50
alter rwck = 20
tran 100p 44n
wrdata zq_clock.txt v(wck) v(strong) v(xcal.qb)
quit
.endc
.end
