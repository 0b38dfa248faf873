yarrow-duplex ZQ codes of one mismatch sample for the offset bench
* The logic's SAR on the zq_cal levels against the precision resistor, as zq_table
* arranges them. The comparator's own offset is held by the zq bench and left out here.

.include $ROOT/spice/zq_cal.spice

vdd vdd 0 {vdd}
iref vdd bias 50u

* CODE BUSES
* Each sweep runs through the codes in Gray order, so one bit changes from point to
* point and every point starts close to its neighbour's solution. The sources hold the
* sweep point, and point 31 is code 16.
vpc pcode 0 31
vnc ncode 0 31
vtc tcode 0 31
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
vsel1 sel1 0 0
vsel0 sel0 0 0
ven en 0 {vdd}
vclk clk 0 0
xcal zq bias clk en sel1 sel0 p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 t4 t3 t2 t1 t0 strong vdd 0 zq_cal
rzq zq 0 400

.csparam supply={vdd}

.control
option klu
* 1 Tohm from every node to ground gives the off stacks a DC path, as in the caps bench.
option rshunt=1e12
let half = supply/2
set supply = "$&supply"
set half = "$&half"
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

* ZQ SAR
* The logic's search on the leg levels: start at 16, drop a trial bit where the leg is
* stronger than its target, five steps. A leg is strong when it pulls zq above half the
* supply (pull-up, network) or holds the divider below it (pull-down).
alter vsel1 dc = 0
alter vsel0 dc = 0
foreach leg 0 1 2
  if $leg eq 0
    set name = zqp
    dc vpc 0 31 1
    let strong = v(zq) gt $half
  end
  if $leg eq 1
    set name = zqn
    alter vpc dc = $point_p
    alter vsel0 dc = $supply
    dc vnc 0 31 1
    let strong = v(xcal.mid) lt $half
  end
  if $leg eq 2
    set name = zqt
    alter vsel1 dc = $supply
    alter vsel0 dc = 0
    dc vtc 0 31 1
    let strong = v(zq) gt $half
  end
  if length(strong) ne 32
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let decision = vector(32)*0
  let i = 0
  while i lt 32
    let value = code[i]
    let decision[value] = strong[i]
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
