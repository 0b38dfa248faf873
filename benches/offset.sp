yarrow-duplex slicer offset after trim: four slicers at their own pace on the hybrid's resting levels
* duplex.offset writes offset_levels.inc from the sample's hybrid deck (pad and ref with
* the own driver held high and low, each node's Thevenin resistance and capacitance) and
* offset_clock.inc from its clk_div deck (each phase's edges and the divider's output
* resistance, see offset_clock.sp).

.include offset_levels.inc
.include offset_clock.inc

vrx vdd_rx 0 {vdd}
vbench vdd_b 0 {vdd}

* CLOCK
* Each slicer has its own copy of the clk_div phase that clocks it in the lane, and all
* four switch at once. A trapezoid behind the divider's output resistance gives the
* phase's own 20 to 80 % rise and fall at the slicer's pin, and the wire that clk_div
* carries on each output is placed at the pin.
vck0 cks0 0 pulse(0 {vdd} {clock_delay} {ramp_rise0} {ramp_fall0} {clock_high0} {clock_period})
vck1 cks1 0 pulse(0 {vdd} {clock_delay} {ramp_rise1} {ramp_fall1} {clock_high1} {clock_period})
vck2 cks2 0 pulse(0 {vdd} {clock_delay} {ramp_rise2} {ramp_fall2} {clock_high2} {clock_period})
vck3 cks3 0 pulse(0 {vdd} {clock_delay} {ramp_rise3} {ramp_fall3} {clock_high3} {clock_period})
rck0 cks0 ck0 {clock_ohm}
rck1 cks1 ck1 {clock_ohm}
rck2 cks2 ck2 {clock_ohm}
rck3 cks3 ck3 {clock_ohm}
xcw0 ck0 0 cparasitic C=10f
xcw1 ck1 0 cparasitic C=10f
xcw2 ck2 0 cparasitic C=10f
xcw3 ck3 0 cparasitic C=10f

* HYBRID COPIES
vpad0 pad_s0 0 {pad_high}
vpad1 pad_s1 0 {pad_high}
vpad2 pad_s2 0 {pad_high}
vpad3 pad_s3 0 {pad_high}
vref0 ref_s0 0 {ref_high}
vref1 ref_s1 0 {ref_high}
vref2 ref_s2 0 {ref_high}
vref3 ref_s3 0 {ref_high}
rpad0 pad_s0 pad0 {pad_ohm_high}
rpad1 pad_s1 pad1 {pad_ohm_high}
rpad2 pad_s2 pad2 {pad_ohm_high}
rpad3 pad_s3 pad3 {pad_ohm_high}
rref0 ref_s0 ref0 {ref_ohm_high}
rref1 ref_s1 ref1 {ref_ohm_high}
rref2 ref_s2 ref2 {ref_ohm_high}
rref3 ref_s3 ref3 {ref_ohm_high}
cpad0 pad0 0 {pad_cap_high}
cpad1 pad1 0 {pad_cap_high}
cpad2 pad2 0 {pad_cap_high}
cpad3 pad3 0 {pad_cap_high}
cref0 ref0 0 {ref_cap_high}
cref1 ref1 0 {ref_cap_high}
cref2 ref2 0 {ref_cap_high}
cref3 ref3 0 {ref_cap_high}

* TRIM CODES
* phy_ctrl's code for one slicer and pair, decoded on the bench side and driven through 1 kohm
.subckt trim_bus code b5 b4 b3 b2 b1 b0
bs0 s0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bs1 s1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bs2 s2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bs3 s3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bs4 s4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bs5 s5 0 v = {vdd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
r0 s0 b0 1k
r1 s1 b1 1k
r2 s2 b2 1k
r3 s3 b3 1k
r4 s4 b4 1k
r5 s5 b5 1k
.ends

vcn0 cn0 0 32
vcn1 cn1 0 32
vcn2 cn2 0 32
vcn3 cn3 0 32
vcp0 cp0 0 32
vcp1 cp1 0 32
vcp2 cp2 0 32
vcp3 cp3 0 32
xbn0 cn0 tn05 tn04 tn03 tn02 tn01 tn00 trim_bus
xbn1 cn1 tn15 tn14 tn13 tn12 tn11 tn10 trim_bus
xbn2 cn2 tn25 tn24 tn23 tn22 tn21 tn20 trim_bus
xbn3 cn3 tn35 tn34 tn33 tn32 tn31 tn30 trim_bus
xbp0 cp0 tp05 tp04 tp03 tp02 tp01 tp00 trim_bus
xbp1 cp1 tp15 tp14 tp13 tp12 tp11 tp10 trim_bus
xbp2 cp2 tp25 tp24 tp23 tp22 tp21 tp20 trim_bus
xbp3 cp3 tp35 tp34 tp33 tp32 tp31 tp30 trim_bus

* SLICERS
xs0 pad0 ref0 ck0 tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00 iref q0 qb0 vdd_rx 0 slicer
xs1 pad1 ref1 ck1 tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10 iref q1 qb1 vdd_rx 0 slicer
xs2 pad2 ref2 ck2 tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20 iref q2 qb2 vdd_rx 0 slicer
xs3 pad3 ref3 ck3 tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30 iref q3 qb3 vdd_rx 0 slicer

* des4's input and wire on each output
xcq0 q0 0 cparasitic C=5f
xcq1 q1 0 cparasitic C=5f
xcq2 q2 0 cparasitic C=5f
xcq3 q3 0 cparasitic C=5f
xcqb0 qb0 0 cparasitic C=5f
xcqb1 qb1 0 cparasitic C=5f
xcqb2 qb2 0 cparasitic C=5f
xcqb3 qb3 0 cparasitic C=5f

* the lane's reference current, shared by the four slicers
iref vdd_b iref 50u
riref vdd_b iref 1meg

.csparam supply={vdd}
.csparam period={clock_period} delay={clock_delay} read={clock_read} largest={largest_step}
.csparam rise_target0={edge_rise0} rise_target1={edge_rise1} rise_target2={edge_rise2} rise_target3={edge_rise3}
.csparam fall_target0={edge_fall0} fall_target1={edge_fall1} fall_target2={edge_fall2} fall_target3={edge_fall3}
.csparam pad_high={pad_high} ref_high={ref_high} pad_low={pad_low} ref_low={ref_low}
.csparam pad_ohm_high={pad_ohm_high} ref_ohm_high={ref_ohm_high} pad_cap_high={pad_cap_high} ref_cap_high={ref_cap_high}
.csparam pad_ohm_low={pad_ohm_low} ref_ohm_low={ref_ohm_low} pad_cap_low={pad_cap_low} ref_cap_low={ref_cap_low}
.csparam pad_ohm_mid={(pad_ohm_high + pad_ohm_low)/2} ref_ohm_mid={(ref_ohm_high + ref_ohm_low)/2}
.csparam pad_cap_mid={(pad_cap_high + pad_cap_low)/2} ref_cap_mid={(ref_cap_high + ref_cap_low)/2}

.control
option klu

* SCHEDULE
* One decision a clock period on all four slicers at once. Each is read at "read" after
* the source's rising edge, and the next input and codes are applied then.
*   0 to 5    trim_n SAR from 32, own driver high, trim_p at 32
*   6 to 11   trim_p SAR from 32, own driver low, trim_n at its code
*   12 to 16  bisection at the high level with both trims, 0.75 mV
*   17, 18    trim_n one code up at the upper bound, one down at the lower bound
*   19 to 23  bisection at the low level with both trims, 0.75 mV
*   24, 25    trim_p one code up and one down
*   26 to 29  bisection at mid-rail with both trims, 1.5 mV
let steps = 30
let window = 12e-3
let half = supply/2
let low_rail = 0.2*supply
let high_rail = 0.8*supply
let tstop = delay + (steps - 1)*period + read + 0.1e-9

let code_n = vector(4)*0 + 32
let code_p = vector(4)*0 + 32
let final_n = vector(4)*0 + 32
let final_p = vector(4)*0 + 32
let prefix = vector(4)*0
let trial = vector(4)*0 + 32
let low = vector(4)*0 - window
let high = vector(4)*0 + window
let offset = vector(4)*0
let residue = vector(12)*0
let monotonic = vector(8)*0 + 1
let base_pad = pad_high
let base_ref = ref_high
let failures = 0
let slowest = 0

let j = 0
while j lt steps
  let at = delay + j*period + read
  delete all
  stop when time > $&at
  if j eq 0
    tran $&largest $&tstop 0 $&largest
  else
    resume
  end
  let last = length(time) - 1
  * The stop time goes through a six-digit string, so the pause may land up to 0.1 ps
  * short of the time asked for.
  let reached = time[last]
  if reached lt at - 1e-12
    let failures = failures + 1
    echo "offset: the transient stopped at $&reached short of $&at"
  end

  * CLOCK EDGES AT THE PINS
  if j eq 1
    foreach k 0 1 2 3
      let edge = -1
      meas tran edge trig v(ck$k) val=$&low_rail rise=1 targ v(ck$k) val=$&high_rail rise=1
      let edge = edge*1e12
      echo "clock_rise_ps = $&edge"
      let edge = -1
      meas tran edge trig v(ck$k) val=$&high_rail fall=1 targ v(ck$k) val=$&low_rail fall=1
      let edge = edge*1e12
      echo "clock_fall_ps = $&edge"
    end
  end

  * DECISIONS
  * The read comes before the clock falls, while the latch outputs oa and ob still hold
  * the decision. A latch that had not resolved by the falling edge would leave q at the
  * last decision, which q alone cannot show.
  let decided = vector(4)*0
  let start = delay + j*period
  foreach k 0 1 2 3
    let qend = v(q$k)[last]
    let qbend = v(qb$k)[last]
    let oaend = v(xs{$k}.oa)[last]
    let obend = v(xs{$k}.ob)[last]
    let winner = -1
    if qend gt high_rail and qbend lt low_rail and oaend gt high_rail and obend lt low_rail
      let decided[$k] = 1
      let winner = 1
    end
    if qend lt low_rail and qbend gt high_rail and oaend lt low_rail and obend gt high_rail
      let winner = 0
    end
    if winner lt 0
      let failures = failures + 1
      echo "offset: slicer $k left q $&qend qb $&qbend oa $&oaend ob $&obend at step $&j"
    else
      let edge_at = -1
      let latch_at = -1
      meas tran edge_at when v(ck$k)=$&half rise=1 td=$&start
      if winner eq 1
        meas tran latch_at when v(xs{$k}.oa)=$&half rise=1 td=$&edge_at
      else
        meas tran latch_at when v(xs{$k}.ob)=$&half rise=1 td=$&edge_at
      end
      if edge_at le start or latch_at le edge_at
        let failures = failures + 1
        echo "offset: slicer $k has no clock edge or latch output to time at step $&j"
      else
        if latch_at - edge_at gt slowest
          let slowest = latch_at - edge_at
        end
      end
    end
  end

  * TRIM SAR
  * A trial bit is kept on a high decision, as in the logic.
  if j le 11
    let index = j
    if j ge 6
      let index = j - 6
    end
    foreach k 0 1 2 3
      if decided[$k] eq 1
        let prefix[$k] = trial[$k]
      end
      if index lt 5
        let trial[$k] = prefix[$k] + 2^(4 - index)
      else
        let trial[$k] = prefix[$k]
      end
    end
    if j le 5
      let code_n = trial
      let final_n = trial
    else
      let code_p = trial
      let final_p = trial
    end
    if j eq 5
      let prefix = vector(4)*0
      let trial = vector(4)*0 + 32
      let code_p = trial
    end
  end

  * INPUT BISECTION
  if (j ge 12 and j le 16) or (j ge 19 and j le 23) or j ge 26
    foreach k 0 1 2 3
      if decided[$k] eq 1
        let high[$k] = offset[$k]
      else
        let low[$k] = offset[$k]
      end
      let offset[$k] = (low[$k] + high[$k])/2
    end
  end

  * RESIDUES AND ONE CODE EITHER SIDE
  * A bound that the bisection never moved leaves the threshold outside the window,
  * where a code either side proves nothing, so that flag is cleared.
  if j eq 16 or j eq 23 or j eq 29
    let column = 0
    if j eq 23
      let column = 1
    end
    if j eq 29
      let column = 2
    end
    foreach k 0 1 2 3
      let residue[3*$k + column] = offset[$k]
      if j lt 29 and (low[$k] le -window or high[$k] ge window)
        let monotonic[2*$k + column] = 0
      end
    end
    let offset = high
    if j eq 16
      let code_n = final_n + 1
    end
    if j eq 23
      let code_p = final_p + 1
    end
  end
  if j eq 17 or j eq 24
    let slot = 0
    if j eq 24
      let slot = 1
    end
    foreach k 0 1 2 3
      if decided[$k] eq 1
        let monotonic[2*$k + slot] = 0
      end
    end
    let offset = low
    if j eq 17
      let code_n = final_n - 1
    else
      let code_p = final_p - 1
    end
  end
  if j eq 18 or j eq 25
    let slot = 0
    if j eq 25
      let slot = 1
    end
    foreach k 0 1 2 3
      if decided[$k] eq 0
        let monotonic[2*$k + slot] = 0
      end
    end
    let code_n = final_n
    let code_p = final_p
    let low = vector(4)*0 - window
    let high = vector(4)*0 + window
    let offset = vector(4)*0
  end

  * OWN DRIVER LEVELS
  if j eq 5 or j eq 11 or j eq 18 or j eq 25
    let base_pad = pad_low
    let base_ref = ref_low
    let ohm_pad = pad_ohm_low
    let ohm_ref = ref_ohm_low
    let cap_pad = pad_cap_low
    let cap_ref = ref_cap_low
    if j eq 11
      let base_pad = pad_high
      let base_ref = ref_high
      let ohm_pad = pad_ohm_high
      let ohm_ref = ref_ohm_high
      let cap_pad = pad_cap_high
      let cap_ref = ref_cap_high
      let low = vector(4)*0 - window
      let high = vector(4)*0 + window
      let offset = vector(4)*0
    end
    if j eq 25
      let base_pad = half
      let base_ref = half
      let ohm_pad = pad_ohm_mid
      let ohm_ref = ref_ohm_mid
      let cap_pad = pad_cap_mid
      let cap_ref = ref_cap_mid
    end
    foreach k 0 1 2 3
      alter rpad$k = $&ohm_pad
      alter rref$k = $&ohm_ref
      alter cpad$k = $&cap_pad
      alter cref$k = $&cap_ref
    end
  end

  * NEXT STIMULUS
  * A code beyond an end stop has no unit to switch, so its flag is cleared and the
  * code held.
  foreach k 0 1 2 3
    if code_n[$k] lt 0 or code_n[$k] gt 63
      let monotonic[2*$k] = 0
      let code_n[$k] = (code_n[$k] gt 63)*63
    end
    if code_p[$k] lt 0 or code_p[$k] gt 63
      let monotonic[2*$k + 1] = 0
      let code_p[$k] = (code_p[$k] gt 63)*63
    end
    let level = base_pad + offset[$k]/2
    alter vpad$k dc = $&level
    let level = base_ref - offset[$k]/2
    alter vref$k dc = $&level
    let level = code_n[$k]
    alter vcn$k dc = $&level
    let level = code_p[$k]
    alter vcp$k dc = $&level
    let trace = decided[$k]
    let trace_n = code_n[$k]
    let trace_p = code_p[$k]
    let trace_mv = offset[$k]*1e3
    echo "trim step $&j slicer $k decided $&trace codes $&trace_n $&trace_p input $&trace_mv mV"
  end
  let j = j + 1
end

* FIGURES
if failures eq 0
  let value = slowest*1e12
  echo "decision_ps = $&value"
  foreach k 0 1 2 3
    foreach column 0 1 2
      let value = abs(residue[3*$k + $column])*1e3
      echo "offset_mv = $&value"
    end
  end
  foreach k 0 1 2 3
    let value = monotonic[2*$k]
    echo "trim_monotonic = $&value"
    let value = monotonic[2*$k + 1]
    echo "trim_monotonic = $&value"
  end
  foreach k 0 1 2 3
    let value = final_n[$k]
    echo "trim_n_code = $&value"
    let value = final_p[$k]
    echo "trim_p_code = $&value"
  end
else
  echo "offset: $&failures decisions or pauses failed"
end
quit
.endc
.end
