yarrow-duplex ZQ codes of one mismatch sample for the offset bench
* The logic's SAR on the zq_cal levels against the precision resistor, as zq_table
* arranges them. The comparator's own offset is held by the zq bench and left out here.

.include $ROOT/spice/zq_cal.spice

vdd vdd 0 {vdd}
iref vdd bias 50u

* CODE BUSES
* Each leg not under search rests at mid-code.
vpc pcode 0 16
vnc ncode 0 16
vtc tcode 0 16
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
* 1 Gohm from every node to ground gives the off stacks a DC path. 1 Tohm, as in the caps
* bench, costs about a tenth more iterations and moves the levels by under 11 uV, against
* 1.85 mV a code.
option rshunt=1e9

* DC BY LONG TIME STEPS
* Each leg's search is a transient with backward Euler steps of up to 1,000 s and its
* truncation error ignored, paused once a decision. At that step a capacitor adds under
* 1e-14 S, so every point is a DC solution, and Newton starts it from the last code's
* solution. A fresh operating point for each code would take about 150 iterations of gmin
* stepping, and one for each leg is cheaper than a change of select at that step.
option method=gear maxord=1 trtol=1e9 itl4=100
* Every fresh operating point of zq_cal ends in gmin stepping, so the first try is skipped.
option noopiter
save zq xcal.mid
let span = 1e3
let half = supply/2
let failures = 0

* Vectors made before the first analysis sit in the constants plot, where the paused
* transient's plot still sees them.
let result = 16
let step = 0
let bit = 16
let level = 0
let strong = 0
let zqp = 16
let zqn = 16
let zqt = 16
let at = 0
let last = 0
let before = 0
let change = 0
let margin = 0

* ZQ SAR
* A leg is strong when it pulls zq above half the supply (pull-up, network) or holds the
* divider below it (pull-down). The search starts at 16 and drops a trial bit where the
* leg is stronger than its target, five steps. Every pause must hold at least two points
* and end on two levels within 10 uV, which shows that the code's solution was reached.
foreach leg 0 2 1
  set name = zqp
  if $leg eq 1
    set name = zqn
  end
  if $leg eq 2
    set name = zqt
    alter vpc dc = 16
    alter vsel1 dc = $&supply
  end
  if $leg eq 1
    alter vpc dc = $&zqp
    alter vtc dc = 16
    alter vsel1 dc = 0
    alter vsel0 dc = $&supply
  end
  let result = 16
  let step = 0
  while step lt 5
    if $leg eq 0
      alter vpc dc = $&result
    end
    if $leg eq 1
      alter vnc dc = $&result
    end
    if $leg eq 2
      alter vtc dc = $&result
    end
    let at = 2*(step + 1)*span
    delete all
    stop when time > $&at
    if step eq 0
      let last = 0
      tran $&span 12e3 0 $&span
    else
      resume
    end
    let before = last
    let last = length(time) - 1
    let level = v(zq)[last]
    let change = level - v(zq)[last - 1]
    if $leg eq 1
      let level = v(xcal.mid)[last]
      let change = level - v(xcal.mid)[last - 1]
    end
    let strong = level gt half
    if $leg eq 1
      let strong = level lt half
    end
    if last - before lt 2 or abs(change) gt 10e-6
      let failures = failures + 1
      echo "offset: $name did not settle at code $&result"
    end
    let margin = (level - half)*1e3
    echo "zq step $name $&step code $&result margin_mv $&margin strong $&strong"
    let bit = 2^(4 - step)
    if strong eq 1
      let result = result - bit
    end
    if step lt 4
      let result = result + bit/2
    end
    let step = step + 1
  end
  echo "$name = $&result"
  let $name = result
  if result eq 0 or result eq 31
    let failures = failures + 1
    echo "offset: $name ends at its end stop"
  end
end
if failures ne 0
  echo "offset: $&failures ZQ searches failed"
end
quit
.endc
.end
