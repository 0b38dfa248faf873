yarrow-duplex clk_div for the offset bench: each phase's edges and the divider's output resistance
* clk_div is loaded as in the lane (a slicer on each phase, des4 on ck0 and ck2, the word
* clock's wire), with the slicers on the hybrid's high level from offset_levels.inc.
* duplex.offset turns these figures into the slicer deck's clock sources.

.include offset_levels.inc

vdd vdd 0 {vdd}
vbench vdd_b 0 {vdd}

* DIVIDER
* 625 MHz into the divider with 50 ps edges through 50 ohm, as in the slicer bench
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 50
xdiv ckloc ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcwck wck 0 cparasitic C=10f

* TEST CURRENTS
* 20 uA into each phase 1.3 ns after its last edge, for the output resistance at its
* resting rail. ck1 and ck3 move on the input's falling edges, ck0 and ck2 on its rising
* edges, and both tests come after the last edge that the deck measures.
itest0 0 ck0 pwl(0 0 4.8n 0 4.802n 20u)
itest1 0 ck1 pwl(0 0 4n 0 4.002n 20u)
itest2 0 ck2 pwl(0 0 4.8n 0 4.802n 20u)
itest3 0 ck3 pwl(0 0 4n 0 4.002n 20u)

* SLICERS AND DESERIALISER
* Each slicer's clock pin is fed through a 0 V source, which gives the charge that the
* pin takes on an edge.
vpad pad_s 0 {pad_high}
vref ref_s 0 {ref_high}
rpad pad_s pad {pad_ohm_high}
rref ref_s ref {ref_ohm_high}
cpad pad 0 {pad_cap_high}
cref ref 0 {ref_cap_high}
vpin0 ck0 pin0 0
vpin1 ck1 pin1 0
vpin2 ck2 pin2 0
vpin3 ck3 pin3 0
xs0 pad ref pin0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q0 qb0 vdd 0 slicer
xs1 pad ref pin1 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q1 qb1 vdd 0 slicer
xs2 pad ref pin2 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q2 qb2 vdd 0 slicer
xs3 pad ref pin3 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q3 qb3 vdd 0 slicer
xdes q0 q1 q2 q3 ck0 ck2 rq0 rq1 rq2 rq3 vdd 0 des4
xcrq0 rq0 0 cparasitic C=5f
xcrq1 rq1 0 cparasitic C=5f
xcrq2 rq2 0 cparasitic C=5f
xcrq3 rq3 0 cparasitic C=5f
iref vdd_b iref 50u
riref vdd_b iref 1meg

.csparam supply={vdd} wire={10f*cap_cpara} test=20u

.control
option klu
* The fresh operating point ends in gmin stepping, so the first try is skipped.
option noopiter
let low = 0.2*supply
let high = 0.8*supply
let half = 0.5*supply
set failures = 0
echo "wire_cap = $&wire"

* Every phase rises and falls once between the second and the fifth input edge, where
* the divider runs as it does later.
tran 10p 4.9n 0 10p
let up = 0
let down = 0
let ups = 0
let downs = 0
foreach k 0 1 2 3

  * OUTPUT RESISTANCE
  * The slicer's decision draws on its clock while the phase rests at a rail, so the
  * resistance is read there, once the phase and its slicer have settled. The divider's
  * operating point can sit with a phase near mid-rail, so it is not read there.
  let test_at = 4.8e-9
  if $k eq 1 or $k eq 3
    let test_at = 4.0e-9
  end
  let still = -1
  let before = -1
  let after = -1
  let at = test_at - 50e-12
  meas tran still find v(ck$k) at=$&at
  let at = test_at - 10e-12
  meas tran before find v(ck$k) at=$&at
  let at = test_at + 90e-12
  meas tran after find v(ck$k) at=$&at
  let ohm = (after - before)/test
  let drift = abs(before - still)
  if still lt -0.5 or after lt -0.5 or drift gt 0.2e-3 or (before gt low and before lt high)
    let failures = $failures + 1
    set failures = "$&failures"
    echo "offset: phase $k is not at rest for the resistance test"
  else
    if before gt half
      let up = up + ohm
      let ups = ups + 1
    else
      let down = down + ohm
      let downs = downs + 1
    end
  end

  * EDGES
  let rise = -1
  let fall = -1
  let middle = -1
  meas tran rise trig v(ck$k) val=$&low td=0.85n rise=1 targ v(ck$k) val=$&high td=0.85n rise=1
  meas tran fall trig v(ck$k) val=$&high td=0.85n fall=1 targ v(ck$k) val=$&low td=0.85n fall=1
  meas tran middle when v(ck$k)=$&half td=0.85n rise=1
  let charge = 0
  if middle gt 0
    let start = middle - 0.3e-9
    let stop = middle + 0.3e-9
    meas tran charge integ i(vpin$k) from=$&start to=$&stop
  end
  if rise le 0 or fall le 0 or charge le 0
    let failures = $failures + 1
    set failures = "$&failures"
    echo "offset: phase $k has no whole edge"
  end
  let rise = rise*1e12
  let fall = fall*1e12
  let pin = charge/supply
  echo "edge_rise_ps = $&rise"
  echo "edge_fall_ps = $&fall"
  echo "pin_cap = $&pin"
end
if ups eq 0 or downs eq 0
  let failures = $failures + 1
  set failures = "$&failures"
  echo "offset: the divider rests with every phase at one rail"
else
  let up = up/ups
  let down = down/downs
  echo "clock_ohm_up = $&up"
  echo "clock_ohm_down = $&down"
end
if $failures ne 0
  echo "offset: $failures clock measures failed"
end
quit
.endc
.end
