yarrow-duplex ZQ comparator: input offset, decision time at the word clock and a missing bias

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd bias 50u

* WORD CLOCK
* clk_div from a 625 MHz source through 50 ohm, loaded like the core's clock pin.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc loc_s ckloc 50
rrest ckloc 0 10k
xdiv ckloc ck0 ck1 ck2 ck3 wck vdd 0 clk_div
ccore wck 0 10f
rwck wck clk 20

* OFFSET SEARCH CLOCK
* Each search step restarts the transient, and clk_div takes up to 15 ns to start, so the
* steps use a pulse with the word clock's edge through 100 ohm. Only one clock is
* connected at a time.
vstep step_s 0 pulse(0 {vdd} 3n 120p 120p 6.28n 12.8n)
rstep step_s clk 1e9

* COMPARATOR
* The input comes through 200 ohm and 0.3 pF, the zq node near balance (400 ohm each way).
* During the timing run it alternates 1 mV either side of the trip point found first.
ven en 0 {vdd}
vtrip trip 0 {vdd/2}
vtoggle in_s trip pulse(-1m 1m 0.5n 50p 50p 12.75n 25.6n)
rin in_s in 200
cin in 0 0.3p
xcmp in clk en bias q qb vdd 0 zq_cmp

* MISSING BIAS
* The same cell with nothing on iref, enabled at 1 ns and driven 100 mV either way.
vlate late 0 pwl(0 0 1n 0 1.1n {vdd})
vswing swing_s 0 pulse({vdd/2 - 0.1} {vdd/2 + 0.1} 0.5n 50p 50p 12.75n 25.6n)
rswing swing_s swing 200
xnobias swing wck late nobias stuck stuckb vdd 0 zq_cmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let half = v(vdd)/2
set half = "$&half"
let lo = half - 0.016
let hi = half + 0.016
set lo = "$&lo"
set hi = "$&hi"
echo "zq half $half"
destroy all

* OFFSET SEARCH
* Bisection over 32 mV around vdd/2, nine steps, each read after the second clock edge.
alter rloc = 1e9
alter rwck = 1e9
alter rstep = 100
alter @vtoggle[pulse] = [ 0 0 0.5n 50p 50p 12.75n 25.6n ]
let k = 0
set k = "$&k"
repeat 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vtrip dc = $mid
  tran 0.5n 21n
  let last = length(v(q)) - 1
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  let tend = time[last]
  echo "zq step $k $mid $&qend $&qbend $&tend"
  if qend > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  let k = $k + 1
  set k = "$&k"
  destroy all
end

* DECISION TIME AND MISSING BIAS
let trip = ($lo + $hi)/2
alter vtrip dc = $&trip
alter rloc = 50
alter @vstep[pulse] = [ 0 0 3n 120p 120p 6.28n 12.8n ]
alter rstep = 1e9
alter rwck = 20
alter @vtoggle[pulse] = [ -1m 1m 0.5n 50p 50p 12.75n 25.6n ]
tran 100p 44n
wrdata zq_clock.txt v(clk) v(in) v(q) v(qb) v(stuck) v(stuckb) v(late)
quit
.endc
.end
