yarrow-duplex clock pins: charge of one rising clock edge at the slicer's and des4's clock pins

* SUPPLY AND CLOCK
* clk_div from a 50 ohm source with 50 ps edges at 625 MHz, as the clock decks drive the pad.
vdd vdd 0 {vdd}
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckl 50
xdiv ckl ck0 ck1 ck2 ck3 wck vdd 0 clk_div
xcw wck 0 cparasitic C=10f

* PIN LEADS
* A 0 V source in each clock lead. Its current over one rising edge is the pin's charge.
vpin_slicer ck0 ck0_slicer 0
vpin_des0 ck0 ck0_des 0
vpin_des2 ck2 ck2_des 0

* SLICER
* Both trims at code 32 (100000), its share of the lane's reference current, and inputs
* 10 mV apart about mid-rail through 50 ohm, so it decides the same way every cycle.
iref vdd iref 12.5u
vinp inp_s 0 {vdd/2 + 5m}
rinp inp_s inp 50
vinn inn_s 0 {vdd/2 - 5m}
rinn inn_s inn 50
xs inp inn ck0_slicer vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref q qb vdd 0 slicer

* DESERIALISER
* Fed by the slicer's two outputs; 5 fF on each output stands in for a core flop and its wire.
xdes q qb q qb ck0_des ck2_des rq0 rq1 rq2 rq3 vdd 0 des4
crq0 rq0 0 5f
crq1 rq1 0 5f
crq2 rq2 0 5f
crq3 rq3 0 5f

.control
set num_threads=1
* clk_div takes up to 15 ns to start, so edges after 20 ns are read
tran 2p 26n 0 10p
let supply = v(vdd)[0]
let half = supply/2
let failures = 0

* CHARGE OF ONE RISING EDGE
* The window runs from 0.4 ns before the phase's 50 % crossing to 1.2 ns after it. It holds
* the rise and the slicer's decision, which draws pin current through the clocked devices'
* overlap for about a nanosecond, and it ends ahead of the fall. It also keeps clear of the
* neighbouring phases' rises 0.8 ns either side, which bump every phase of clk_div.
let latest = 24.5n
foreach pin slicer des0 des2
  set clock = ck0
  set name = slicer_clk_pin_ff
  strcmp other $pin des0
  if $other eq 0
    set name = des4_ck0_pin_ff
  end
  strcmp other $pin des2
  if $other eq 0
    set clock = ck2
    set name = des4_ck2_pin_ff
  end
  let edge = -1
  meas tran edge when v($clock)=$&half rise=last to=$&latest > /dev/null
  let ahead = edge - 0.4n
  let before = -1
  meas tran before when v($clock)=$&half rise=last to=$&ahead > /dev/null
  let period = edge - before
  if edge lt 20n or abs(period - 3.2n) gt 0.1n
    echo "clkpins: no steady $clock edge for $pin"
    let failures = failures + 1
  else
    let start = edge - 0.4n
    let stop = edge + 1.2n
    let charge = -1
    meas tran charge integ i(vpin_$pin) from=$&start to=$&stop > /dev/null
    if charge le 0
      echo "clkpins: no charge measured at $pin"
      let failures = failures + 1
    else
      let capacitance = charge/supply*1e15
      echo "$name = $&capacitance"
    end
  end
end
if failures gt 0
  echo "error: clkpins: $&failures measures failed"
end
.endc

.end
