* ser4 select edge to so and word order

* SUPPLY AND CLOCKS
* Quarter phases one UI apart with 40 ps edges. ck2 and ck3 start high as the
* complements of ck0 and ck1.
vdd vdd 0 {vdd}
vck0 ck0_src 0 pulse(0 {vdd} 980p 40p 40p 1560p 3200p)
vck1 ck1_src 0 pulse(0 {vdd} 1780p 40p 40p 1560p 3200p)
vck2 ck2_src 0 pulse({vdd} 0 980p 40p 40p 1560p 3200p)
vck3 ck3_src 0 pulse({vdd} 0 1780p 40p 40p 1560p 3200p)
rck0 ck0_src ck0 50
rck1 ck1_src ck1 50
rck2 ck2_src ck2 50
rck3 ck3_src ck3 50

* DATA WORDS
* Eight words d0..d3 (1110 1011 1001 0110 1101 0101 0100 0010), launched 400 ps
* after ck0 rises, put 00, 01, 10 and 11 on every window boundary.
vd0 d0_src 0 pwl(0 0 1375p 0 1425p {vdd} 10975p {vdd} 11025p 0 14175p 0 14225p {vdd} 17375p {vdd} 17425p 0)
vd1 d1_src 0 pwl(0 0 1375p 0 1425p {vdd} 4575p {vdd} 4625p 0 10975p 0 11025p {vdd} 23775p {vdd} 23825p 0)
vd2 d2_src 0 pwl(0 {vdd} 7775p {vdd} 7825p 0 10975p 0 11025p {vdd} 14175p {vdd} 14225p 0 23775p 0 23825p {vdd})
vd3 d3_src 0 pwl(0 0 4575p 0 4625p {vdd} 10975p {vdd} 11025p 0 14175p 0 14225p {vdd} 20575p {vdd} 20625p 0)
rd0 d0_src d0 500
rd1 d1_src d1 500
rd2 d2_src d2 500
rd3 d3_src d3 500

* SERIALISER AND PREDRIVER
* The predriver runs at mid ZQ code (10000). 300 fF on pre stands for the gates
* of ten slices, about 30 fF each.
xdut d0 d1 d2 d3 ck0 ck1 ck2 ck3 so vdd 0 ser4
xpre so vdd 0 0 0 0 vdd 0 0 0 0 pre vdd 0 predrv
cpre pre 0 300f

.control
tran 5p 30n

* BIT LOOP
* Word j is launched at 1.4 ns + j x 3.2 ns. Its d_k leaves on so in the window
* that opens with ck_k at 4.2 ns + j x 3.2 ns + k x 0.8 ns.
let supply = v(vdd)[0]
let half = supply/2
let worst_delay = 0
let worst_runt = 0
let worst_margin = 1
let errors = 0
let failures = 0
let previous = -1

let i = 0
while i lt 32
  let word = floor(i/4)
  let k = i - 4*word
  set phase = "$&k"
  let window = 4.2e-9 + 3.2e-9*word + 0.8e-9*k
  let launch = 3.0e-9 + 3.2e-9*word
  let middle = window + 0.4e-9
  let guard_start = window - 0.2e-9
  let guard_end = window + 0.3e-9

  * bit sent against bit applied
  let applied = -1
  meas tran applied find v(d$phase) at=$&launch > /dev/null
  let sent = -1
  meas tran sent find v(so) at=$&middle > /dev/null
  if applied lt -0.5 or sent lt -0.5
    let failures = failures + 1
  end
  let expected = applied gt half
  if expected eq 1 and sent lt 0.9*supply
    let errors = errors + 1
  end
  if expected eq 0 and sent gt 0.1*supply
    let errors = errors + 1
  end

  * retimed bit against its own window
  * r_k may change only between the close of its window in the last word and
  * the opening in this one.
  if word ge 1
    let launch_before = launch - 3.2e-9
    let applied_before = -1
    meas tran applied_before find v(d$phase) at=$&launch_before > /dev/null
    if applied_before lt -0.5
      let failures = failures + 1
    end
    if (applied gt half) ne (applied_before gt half)
      let last_close = window - 2.4e-9
      let retimed = -1
      meas tran retimed when v(xdut.r$phase)=$&half cross=1 from=$&last_close > /dev/null
      if retimed lt 0
        let failures = failures + 1
      end
      if window - retimed lt worst_margin
        let worst_margin = window - retimed
      end
      if retimed - last_close lt worst_margin
        let worst_margin = retimed - last_close
      end
    end
  end

  * select edge to so
  if previous ge 0 and expected ne previous
    let edge = -1
    meas tran edge when v(ck$phase)=$&half rise=1 from=$&guard_start > /dev/null
    let crossing = -1
    meas tran crossing when v(so)=$&half cross=1 from=$&guard_start > /dev/null
    if edge lt 0 or crossing lt 0
      let failures = failures + 1
    end
    let delay = crossing - edge
    if delay lt 0 or delay gt 0.4e-9
      let errors = errors + 1
    end
    if delay gt worst_delay
      let worst_delay = delay
    end
  end

  * runt between equal bits
  if previous ge 0 and expected eq previous
    let low = -1
    meas tran low min v(so) from=$&guard_start to=$&guard_end > /dev/null
    let high = -1
    meas tran high max v(so) from=$&guard_start to=$&guard_end > /dev/null
    if low lt -0.5 or high lt -0.5
      let failures = failures + 1
    end
    let runt = supply - low
    if expected eq 0
      let runt = high
    end
    if runt gt worst_runt
      let worst_runt = runt
    end
  end

  let previous = expected
  let i = i + 1
end

* FIGURES
if worst_runt gt 0.1*supply
  let errors = errors + 1
end
if failures eq 0
  let delay_ps = worst_delay*1e12
  let runt_mv = worst_runt*1e3
  let margin_ps = worst_margin*1e12
  echo "ser4_delay_ps = $&delay_ps"
  echo "ser4_runt_mv = $&runt_mv"
  echo "ser4_margin_ps = $&margin_ps"
  if errors eq 0
    echo "ser4_ok = 1"
  else
    echo "ser4_ok = 0"
  end
else
  echo "ser4: $&failures measures failed"
  echo "ser4_ok = 0"
end
.endc

.end
