* des4 setup and hold margins behind four slicers

* SUPPLY AND CLOCKS
* clk_div's phases from the local clock, as in the lane. ck0 first rises about 0.88 ns in,
* so the stream below, laid out for ck0 at 1 ns, is delayed by that much.
vdd vdd 0 {vdd}
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcw wck 0 cparasitic C=10f

* SLICER INPUTS
* One 1.25 Gb/s stream on inp, 250 mV and then 10 mV above or below inn at mid-rail,
* with its edges half a UI from the sampling instants. Slicer k takes every fourth bit,
* so the patterns by word are 1101001011, 0110010100, 1000110110 and 0011101001.
.param swing = 0.25
.param lo = {vdd/2 - swing} hi = {vdd/2 + swing}
vin stream 0 pwl(0 {hi} 1375p {hi} 1425p {lo} 2175p {lo} 2225p {hi} 2975p {hi} 3025p {lo} 3775p {lo} 3825p {hi}
+ 5375p {hi} 5425p {lo} 7775p {lo} 7825p {hi} 8575p {hi} 8625p {lo} 9375p {lo} 9425p {hi} 10975p {hi} 11025p {lo}
+ 12575p {lo} 12625p {hi} 13375p {hi} 13425p {lo} 14975p {lo} 15025p {hi} 16575p {hi} 16625p {lo} 17375p {lo}
+ 17425p {hi} 18975p {hi} 19025p {lo} 19775p {lo} 19825p {hi} 20575p {hi} 20625p {lo} 22175p {lo} 22225p {hi}
+ 22975p {hi} 23025p {lo} 23775p {lo} 23825p {hi} 25375p {hi} 25425p {lo} 26175p {lo} 26225p {hi} 26975p {hi}
+ 27025p {lo} 27775p {lo} 27825p {hi} 28575p {hi} 28625p {lo} 29375p {lo} 29425p {hi} 30175p {hi} 30225p {lo}
+ 31775p {lo} 31825p {hi}) td=880p
rin stream inp 50
vref ref 0 {vdd/2}
rref ref inn 50

* SLICERS
* Both trims at code 32 (100000). The 50 uA reference is shared by all four.
iref vdd iref 50u
riref vdd iref 1meg
xs0 inp inn ck0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q0 qb0 vdd 0 slicer
xs1 inp inn ck1 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q1 qb1 vdd 0 slicer
xs2 inp inn ck2 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q2 qb2 vdd 0 slicer
xs3 inp inn ck3 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q3 qb3 vdd 0 slicer

* DESERIALISER AND LOAD
* 5 fF on each output stands in for a core flop and its wire.
xdut q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd 0 des4
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f

.control
option klu

* FLOP INPUTS AND THEIR CLOCKS
* Word j is sampled from ck0's first rise + j x 3.2 ns on. For each flop input: the slicer
* it follows, the earliest it can change after the word starts and its capturing edge.
compose source values 0 1 0 1 2 3
compose change values 0 0.8e-9 1.6e-9 1.6e-9 1.6e-9 2.4e-9
compose capture values 1.6e-9 1.6e-9 3.2e-9 3.2e-9 3.2e-9 3.2e-9

* The 10 mV run's margins come from its slower decisions, which five words show.
foreach swing 0.25 0.01
alterparam swing = $swing
reset
option klu
let words = 10
if $swing = 0.01
  let words = 5
end
let finish = 4e-9 + 3.2e-9*words
* 10 ps largest step, where tran 5p alone would force a point every 5 ps
tran 5p $&finish 0 10p
let supply = v(vdd)[0]
let half = supply/2
let setup = 1
let hold = 1
let errors = 0
let failures = 0
let first = -1
meas tran first when v(ck0)=$&half rise=1 > /dev/null
if first lt 0 or first gt 3.2e-9
  let failures = failures + 1
end

let j = 1
while j lt words
  let start = first + 3.2e-9*j

  * margins at every flop input that changes with this word
  let m = 0
  foreach net q0_n q1_n held0 held1 q2_n q3_n
    set clock = ck0
    if m lt 2
      set clock = ck2
    end
    let instant = start + 0.8e-9*source[m]
    let instant_before = instant - 3.2e-9
    let now = -1
    meas tran now find v(stream) at=$&instant > /dev/null
    let before = -1
    meas tran before find v(stream) at=$&instant_before > /dev/null
    if now lt 0 or before lt 0
      let failures = failures + 1
    end

    if (now gt half) ne (before gt half)
      let from_data = start + change[m] - 0.4e-9
      let from_next = start + capture[m] - 0.2e-9
      let from_last = from_next - 3.2e-9
      let arrival = -1
      meas tran arrival when v(xdut.$net)=$&half cross=1 from=$&from_data > /dev/null
      let next_edge = -1
      meas tran next_edge when v($clock)=$&half rise=1 from=$&from_next > /dev/null
      let last_edge = -1
      meas tran last_edge when v($clock)=$&half rise=1 from=$&from_last > /dev/null
      if arrival lt 0 or next_edge lt 0 or last_edge lt 0
        let failures = failures + 1
      end
      if next_edge - arrival lt setup
        let setup = next_edge - arrival
      end
      if arrival - last_edge lt hold
        let hold = arrival - last_edge
      end
    end
    let m = m + 1
  end

  * word out on rq after the next ck0
  let probe = start + 3.2e-9 + 1.6e-9
  foreach k 0 1 2 3
    let instant = start + 0.8e-9*$k
    let applied = -1
    meas tran applied find v(stream) at=$&instant > /dev/null
    let received = -1
    meas tran received find v(rq$k) at=$&probe > /dev/null
    if applied lt 0 or received lt -0.5
      let failures = failures + 1
    end
    if applied gt half and received lt 0.9*supply
      let errors = errors + 1
    end
    if applied lt half and received gt 0.1*supply
      let errors = errors + 1
    end
  end
  let j = j + 1
end

* FIGURES
* The 10 mV run gives the setup margin of slow decisions, and its own flag.
set name = ""
if $swing = 0.01
  set name = "_10mv"
end
if failures eq 0
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  echo "des4_setup{$name}_ps = $&setup_ps"
  echo "des4_hold{$name}_ps = $&hold_ps"
  if errors eq 0
    echo "des4_ok{$name} = 1"
  else
    echo "des4_ok{$name} = 0"
  end
else
  echo "des4: $&failures measures failed"
  echo "des4_ok{$name} = 0"
end
end
.endc

.end
