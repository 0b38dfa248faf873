yarrow-duplex slicer offset after trim: four slicers on the hybrid's resting levels, one decision a step
* duplex.offset writes offset_levels.inc from the hybrid's operating points of the same
* sample (offset_hybrid.sp): pad and ref levels with the own driver held high and low,
* and the Thevenin resistance and capacitance of each node. Each slicer sits on its own
* copy of those sources, so every slicer can take its own step at once.

.include offset_levels.inc

vrx vdd_rx 0 {vdd}
vbench vdd_b 0 {vdd}

* PHASES FROM THE DIVIDER
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 50
xdiv ckloc ck0 ck1 ck2 ck3 wck vdd_rx 0 clk_div
cwck wck 0 10f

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
* One code source a slicer and pair, decoded on the bench side and driven through 1 kohm.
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

* SLICERS AND THEIR DESERIALISER
xs0 pad0 ref0 ck0 tn05 tn04 tn03 tn02 tn01 tn00 tp05 tp04 tp03 tp02 tp01 tp00 iref q0 qb0 vdd_rx 0 slicer
xs1 pad1 ref1 ck1 tn15 tn14 tn13 tn12 tn11 tn10 tp15 tp14 tp13 tp12 tp11 tp10 iref q1 qb1 vdd_rx 0 slicer
xs2 pad2 ref2 ck2 tn25 tn24 tn23 tn22 tn21 tn20 tp25 tp24 tp23 tp22 tp21 tp20 iref q2 qb2 vdd_rx 0 slicer
xs3 pad3 ref3 ck3 tn35 tn34 tn33 tn32 tn31 tn30 tp35 tp34 tp33 tp32 tp31 tp30 iref q3 qb3 vdd_rx 0 slicer
xdes q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd_rx 0 des4
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f

iref vdd_b iref 50u
riref vdd_b iref 1meg

.csparam supply={vdd}
.csparam pad_high={pad_high} ref_high={ref_high} pad_low={pad_low} ref_low={ref_low}
.csparam pad_ohm_mid={(pad_ohm_high + pad_ohm_low)/2} ref_ohm_mid={(ref_ohm_high + ref_ohm_low)/2}
.csparam pad_cap_mid={(pad_cap_high + pad_cap_low)/2} ref_cap_mid={(ref_cap_high + ref_cap_low)/2}
.csparam pad_ohm_low={pad_ohm_low} ref_ohm_low={ref_ohm_low}
.csparam pad_cap_low={pad_cap_low} ref_cap_low={ref_cap_low}

.control
option klu

* SCHEDULE
* Every slicer takes the same 31 steps, one decision a word on its own phase. Its
* decision is read 1.3 ns after its clock edge, and its next stimulus applied then,
* 1.9 ns ahead of its next edge.
*   0        warm-up, not read
*   1 to 6   trim_n SAR from 32, own driver high
*   7 to 11  bisection on the input at the final trim_n, 0.75 mV
*   12, 13   trim_n plus and minus one at the bisection's upper and lower bound
*   14 to 19 trim_p SAR from 32, own driver low, trim_n held
*   20 to 26 the same for trim_p
*   27 to 30 bisection at mid-rail with both trims applied, 1.5 mV
let word = 3.2e-9
let read = 1.3e-9
let steps = 31
let window = 12e-3
let half = supply/2
let tstop = word*(steps + 1) + read + 0.2e-9

let code_n = vector(4)*0 + 32
let code_p = vector(4)*0 + 32
let final_n = vector(4)*0 + 32
let final_p = vector(4)*0 + 32
let prefix = vector(4)*0
let trial = vector(4)*0 + 32
let low = vector(4)*0 - window
let high = vector(4)*0 + window
let offset = vector(4)*0
let residue_n = vector(4)*0
let residue_p = vector(4)*0
let residue_mid = vector(4)*0
let bound_n = vector(8)*0
let bound_p = vector(8)*0
let monotonic = vector(8)*0 + 1
let base_pad = vector(4)*0 + pad_high
let base_ref = vector(4)*0 + ref_high
let failures = 0

* FIRST EDGES
stop when time > 3.4e-9
tran 50p $&tstop 0 50p
let first = vector(4)*0
foreach k 0 1 2 3
  let edge = -1
  meas tran edge when v(ck$k)=$&half rise=1
  if edge le 0 or edge ge 3.4e-9
    let failures = failures + 1
    let edge = 3.4e-9
  end
  let first[$k] = edge
end

* ORDER OF THE PHASES
let order = vector(4)
let taken = vector(4)*0
let m = 0
while m lt 4
  let best = -1
  foreach k 0 1 2 3
    if taken[$k] eq 0
      if best lt 0
        let best = $k
      else
        if first[$k] lt first[best]
          let best = $k
        end
      end
    end
  end
  let order[m] = best
  let taken[best] = 1
  let m = m + 1
end

let j = 1
while j lt steps
  let m = 0
  while m lt 4
    let k = order[m]
    set k = "$&k"
    let at = first[$k] + j*word + read
    delete all
    stop when time > $&at
    resume
    let last = length(time) - 1
    * The stop time goes through a six-digit string, so the pause may land up to 0.1 ps
    * short of the time asked for.
    let reached = time[last]
    if reached lt at - 1e-12
      let failures = failures + 1
      echo "offset: the transient stopped at $&reached short of $&at"
    end
    let qend = v(q$k)[last]
    let qbend = v(qb$k)[last]
    let decided = 0
    if qend gt 0.8*supply and qbend lt 0.2*supply
      let decided = 1
    else
      if j gt 0 and (qend gt 0.2*supply or qbend lt 0.8*supply)
        let failures = failures + 1
        echo "offset: slicer $k left q $&qend qb $&qbend at step $&j"
      end
    end

    * TRIM SAR
    * A kept trial bit follows a high decision, as in the logic.
    if (j ge 1 and j le 6) or (j ge 14 and j le 19)
      let index = j - 1
      if j ge 14
        let index = j - 14
      end
      if decided eq 1
        let prefix[$k] = trial[$k]
      end
      if index lt 5
        let trial[$k] = prefix[$k] + 2^(4 - index)
      else
        let trial[$k] = prefix[$k]
        let low[$k] = -window
        let high[$k] = window
        let offset[$k] = 0
      end
      if j le 6
        let code_n[$k] = trial[$k]
        let final_n[$k] = trial[$k]
      else
        let code_p[$k] = trial[$k]
        let final_p[$k] = trial[$k]
      end
    end

    * INPUT BISECTION
    if (j ge 7 and j le 11) or (j ge 20 and j le 24) or j ge 27
      if decided eq 1
        let high[$k] = offset[$k]
      else
        let low[$k] = offset[$k]
      end
      let offset[$k] = (low[$k] + high[$k])/2
    end

    * ONE CODE EITHER SIDE
    * Up one code the threshold must lie above the bisection's upper bound, down one
    * code below its lower bound.
    if j eq 11 or j eq 24
      if j eq 11
        let residue_n[$k] = offset[$k]
        let code_n[$k] = final_n[$k] + 1
      else
        let residue_p[$k] = offset[$k]
        let code_p[$k] = final_p[$k] + 1
      end
      let offset[$k] = high[$k]
    end
    if j eq 12 or j eq 25
      let slot = 2*$k
      if j eq 25
        let slot = slot + 1
      end
      if decided eq 1
        let monotonic[slot] = 0
      end
      if j eq 12
        let code_n[$k] = final_n[$k] - 1
      else
        let code_p[$k] = final_p[$k] - 1
      end
      let offset[$k] = low[$k]
    end
    if j eq 13 or j eq 26
      let slot = 2*$k
      if j eq 26
        let slot = slot + 1
      end
      if decided eq 0
        let monotonic[slot] = 0
      end
      let low[$k] = -window
      let high[$k] = window
      let offset[$k] = 0
      if j eq 13
        let code_n[$k] = final_n[$k]
        let prefix[$k] = 0
        let trial[$k] = 32
        let base_pad[$k] = pad_low
        let base_ref[$k] = ref_low
        alter rpad$k = $&pad_ohm_low
        alter rref$k = $&ref_ohm_low
        alter cpad$k = $&pad_cap_low
        alter cref$k = $&ref_cap_low
      else
        let code_p[$k] = final_p[$k]
        let base_pad[$k] = half
        let base_ref[$k] = half
        alter rpad$k = $&pad_ohm_mid
        alter rref$k = $&ref_ohm_mid
        alter cpad$k = $&pad_cap_mid
        alter cref$k = $&ref_cap_mid
      end
    end
    if j eq 30
      let residue_mid[$k] = offset[$k]
    end

    * APPLY THE NEXT STEP
    * The end codes have no neighbour outside the DAC, so a search that ends there
    * fails its monotonic check.
    if code_n[$k] lt 0 or code_n[$k] gt 63
      let monotonic[2*$k] = 0
      let code_n[$k] = (code_n[$k] gt 63)*63
    end
    if code_p[$k] lt 0 or code_p[$k] gt 63
      let monotonic[2*$k + 1] = 0
      let code_p[$k] = (code_p[$k] gt 63)*63
    end
    let level = base_pad[$k] + offset[$k]/2
    alter vpad$k dc = $&level
    let level = base_ref[$k] - offset[$k]/2
    alter vref$k dc = $&level
    let level = code_n[$k]
    alter vcn$k dc = $&level
    let level = code_p[$k]
    alter vcp$k dc = $&level

    let trace_n = code_n[$k]
    let trace_p = code_p[$k]
    let trace_mv = offset[$k]*1e3
    echo "trim step $&j slicer $k decided $&decided codes $&trace_n $&trace_p input $&trace_mv mV"
    let m = m + 1
  end
  let j = j + 1
end

* FIGURES
if failures eq 0
  foreach k 0 1 2 3
    let value = abs(residue_n[$k])*1e3
    echo "offset_mv = $&value"
    let value = abs(residue_p[$k])*1e3
    echo "offset_mv = $&value"
    let value = abs(residue_mid[$k])*1e3
    echo "offset_mv = $&value"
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
  echo "offset: $&failures decisions or measures failed"
end
quit
.endc
.end
