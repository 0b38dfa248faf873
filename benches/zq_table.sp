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

* ZQ_CAL
* Enabled with its clock held low. Only the DC levels at the comparator input are read here.
vsel1 sel1 0 0
vsel0 sel0 0 0
ven en 0 {vdd}
vclk clk 0 0
xcal zq bias clk en sel1 sel0 p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 t4 t3 t2 t1 t0 strong vdd 0 zq_cal
rzq zq 0 {rzq}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* PULL-UP AGAINST THE RESISTOR
dc vpc 0 31 1
let supply = v(vdd)[0]
set supply = "$&supply"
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
wrdata zq_up.txt v(zq)

* REPLICA NETWORK LEG AGAINST THE RESISTOR
alter vsel1 dc = $supply
dc vtc 0 31 1
wrdata zq_term.txt v(zq)

* PULL-DOWN AGAINST THE PULL-UP NEAREST 400 OHM
alter vsel1 dc = 0
alter vsel0 dc = $supply
alter vpc dc = $best
dc vnc 0 31 1
wrdata zq_down.txt v(xcal.mid)
echo "zq reference $best supply $supply"
quit
.endc
.end
