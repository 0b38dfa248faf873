yarrow-duplex ZQ codes of one mismatch sample for the offset bench
* The logic's SAR on the zq_cal levels against the precision resistor, as zq_table
* arranges them. The comparator's own offset is held by the zq bench and left out here.

.include $ROOT/spice/zq_cal.spice

vdd vdd 0 {vdd}
iref vdd bias 50u

* CODE BUSES
* Each sweep runs through the codes in Gray order, so one bit changes from point to
* point and every point starts close to its neighbour's solution. The first sweep takes
* the pull-up's 32 points and then the network's, the second the pull-down's with the
* pull-up held at its result. Point 31 is code 16.
vsweep sweep 0 0
vmode mode 0 0
vhold hold 0 31
bpc pcode 0 v = v(mode) > 0.5 ? v(hold) : min(v(sweep), 31)
bnc ncode 0 v = v(mode) > 0.5 ? v(sweep) : 31
btc tcode 0 v = v(mode) > 0.5 ? 31 : max(v(sweep) - 32, 0)
bp0 p0 0 v = {vdd}*abs((floor(v(pcode)+0.5) - 2*floor(floor(v(pcode)+0.5)/2)) - (floor(floor(v(pcode)+0.5)/2) - 2*floor(floor(v(pcode)+0.5)/4)))
bp1 p1 0 v = {vdd}*abs((floor(floor(v(pcode)+0.5)/2) - 2*floor(floor(v(pcode)+0.5)/4)) - (floor(floor(v(pcode)+0.5)/4) - 2*floor(floor(v(pcode)+0.5)/8)))
bp2 p2 0 v = {vdd}*abs((floor(floor(v(pcode)+0.5)/4) - 2*floor(floor(v(pcode)+0.5)/8)) - (floor(floor(v(pcode)+0.5)/8) - 2*floor(floor(v(pcode)+0.5)/16)))
bp3 p3 0 v = {vdd}*abs((floor(floor(v(pcode)+0.5)/8) - 2*floor(floor(v(pcode)+0.5)/16)) - (floor(floor(v(pcode)+0.5)/16) - 2*floor(floor(v(pcode)+0.5)/32)))
bp4 p4 0 v = {vdd}*(floor(floor(v(pcode)+0.5)/16) - 2*floor(floor(v(pcode)+0.5)/32))
bn0 n0 0 v = {vdd}*abs((floor(v(ncode)+0.5) - 2*floor(floor(v(ncode)+0.5)/2)) - (floor(floor(v(ncode)+0.5)/2) - 2*floor(floor(v(ncode)+0.5)/4)))
bn1 n1 0 v = {vdd}*abs((floor(floor(v(ncode)+0.5)/2) - 2*floor(floor(v(ncode)+0.5)/4)) - (floor(floor(v(ncode)+0.5)/4) - 2*floor(floor(v(ncode)+0.5)/8)))
bn2 n2 0 v = {vdd}*abs((floor(floor(v(ncode)+0.5)/4) - 2*floor(floor(v(ncode)+0.5)/8)) - (floor(floor(v(ncode)+0.5)/8) - 2*floor(floor(v(ncode)+0.5)/16)))
bn3 n3 0 v = {vdd}*abs((floor(floor(v(ncode)+0.5)/8) - 2*floor(floor(v(ncode)+0.5)/16)) - (floor(floor(v(ncode)+0.5)/16) - 2*floor(floor(v(ncode)+0.5)/32)))
bn4 n4 0 v = {vdd}*(floor(floor(v(ncode)+0.5)/16) - 2*floor(floor(v(ncode)+0.5)/32))
bt0 t0 0 v = {vdd}*abs((floor(v(tcode)+0.5) - 2*floor(floor(v(tcode)+0.5)/2)) - (floor(floor(v(tcode)+0.5)/2) - 2*floor(floor(v(tcode)+0.5)/4)))
bt1 t1 0 v = {vdd}*abs((floor(floor(v(tcode)+0.5)/2) - 2*floor(floor(v(tcode)+0.5)/4)) - (floor(floor(v(tcode)+0.5)/4) - 2*floor(floor(v(tcode)+0.5)/8)))
bt2 t2 0 v = {vdd}*abs((floor(floor(v(tcode)+0.5)/4) - 2*floor(floor(v(tcode)+0.5)/8)) - (floor(floor(v(tcode)+0.5)/8) - 2*floor(floor(v(tcode)+0.5)/16)))
bt3 t3 0 v = {vdd}*abs((floor(floor(v(tcode)+0.5)/8) - 2*floor(floor(v(tcode)+0.5)/16)) - (floor(floor(v(tcode)+0.5)/16) - 2*floor(floor(v(tcode)+0.5)/32)))
bt4 t4 0 v = {vdd}*(floor(floor(v(tcode)+0.5)/16) - 2*floor(floor(v(tcode)+0.5)/32))

* ZQ_CAL AGAINST THE PRECISION RESISTOR
* Only the legs' DC levels are read, so the comparator is biased but never clocked.
bsel1 sel1 0 v = v(mode) > 0.5 ? 0 : {vdd}*(v(sweep) > 31.5)
bsel0 sel0 0 v = {vdd}*(v(mode) > 0.5)
ven en 0 {vdd}
vclk clk 0 0
xcal zq bias clk en sel1 sel0 p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 t4 t3 t2 t1 t0 strong vdd 0 zq_cal
rzq zq 0 400

.csparam supply={vdd}

.control
option klu
* 1 Gohm from every node to ground gives the off stacks a DC path. 1 Tohm, as in the caps
* bench, costs about a tenth more iterations and moves the levels by under 11 uV, against
* 1.85 mV a code.
option rshunt=1e9
let half = supply/2
set failures = 0

* GRAY ORDER
* code[i] is the code at sweep point i, point[c] the sweep point of code c.
let code = vector(32)*0
let point = vector(32)*0
let i = 0
while i lt 32
  let value = 0
  let k = 0
  while k lt 5
    let upper = floor(i/2^(k + 1)) - 2*floor(i/2^(k + 2))
    let value = value + 2^k*abs(floor(i/2^k) - 2*floor(i/2^(k + 1)) - upper)
    let k = k + 1
  end
  let code[i] = value
  let point[value] = i
  let i = i + 1
end

* SWEEPS AND ZQ SAR
* A leg is strong when it pulls zq above half the supply (pull-up, network) or holds
* the divider below it (pull-down). The logic's search on those levels starts at 16 and
* drops a trial bit where the leg is stronger than its target, five steps.
let decision = vector(32)*0
dc vsweep 0 63 1
foreach leg 0 2 1
  if $leg eq 1
    alter vmode dc = 1
    alter vhold dc = $point_p
    dc vsweep 0 31 1
  end
  set name = zqp
  let base = 0
  let strong = v(zq) gt half
  if $leg eq 1
    set name = zqn
    let strong = v(xcal.mid) lt half
  end
  if $leg eq 2
    set name = zqt
    let base = 32
  end
  if length(strong) ne 32 + 32*($leg ne 1)
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let i = 0
  while i lt 32
    let value = code[i]
    let decision[value] = strong[base + i]
    let i = i + 1
  end
  let result = 16
  let step = 0
  while step lt 5
    let bit = 2^(4 - step)
    if decision[result] eq 1
      let result = result - bit
    end
    if step lt 4
      let result = result + bit/2
    end
    let step = step + 1
  end
  echo "$name = $&result"
  if $leg eq 0
    let value = point[result]
    set point_p = "$&value"
  end
  if result eq 0 or result eq 31
    let failures = $failures + 1
    set failures = "$&failures"
    echo "offset: $name ends at its end stop"
  end
end
if $failures ne 0
  echo "offset: $failures ZQ searches failed"
end
quit
.endc
.end
