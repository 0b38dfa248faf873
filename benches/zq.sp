yarrow-duplex ZQ comparator: input offset over mismatch

* SUPPLY AND BIAS
* The bias line carries 1 pF of route and decoupling and 1 Mohm of leakage, 0.4 uA. An
* ideal source alone on the diode node stalled the time step in a few mismatch samples.
vdd vdd 0 {vdd}
iref vdd bias 50u
cbias bias 0 1p
rbias bias 0 1meg

* WORD CLOCK
* Each search step restarts the transient, and clk_div needs up to 15 ns to start, so this
* deck clocks the comparator from a pulse with the word clock's edge (90 to 145 ps, 20 to
* 80 %) through 100 ohm. The decision time is taken on clk_div in zq_table.sp.
vclk clk_s 0 pulse(0 {vdd} 3n 120p 120p 6.28n 12.8n)
rclk clk_s clk 100

* COMPARATOR
* The input comes through 200 ohm and 0.3 pF, the zq node near balance (400 ohm each way).
ven en 0 {vdd}
vin in_s 0 {vdd/2}
rin in_s in 200
cin in 0 0.3p
xcmp in clk en bias q qb vdd 0 zq_cmp
* The output latch is bistable with both inputs at rest and its operating point can sit
* half way, so each transient starts it low.
.ic v(xcmp.qn)=0 v(xcmp.qbn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Gear integration, because the trapezoidal rule stalls on the latch's edge in a few
* mismatch samples.
option method=gear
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
let k = 0
set k = "$&k"
repeat 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vin dc = $mid
  * 40 ps largest step, because the default let the bias node stall two of 90 samples
  tran 0.5n 21n 0 40p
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
quit
.endc
.end
