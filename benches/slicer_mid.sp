yarrow-duplex slicer: untrimmed offsets at mid code on both resting levels
* duplex.slicer reads slicer_mid.txt. Trial numbers and common modes must match its
* MID_TRIALS table. The trials are the slicer deck's n32 and p32 on the same phases.

.include $ROOT/benches/slicer_trial.inc

vdd vdd 0 {vdd}

* PHASES FROM THE DIVIDER
* Trial 0 takes phase 3 and trial 1 phase 1, as n32 and p32 in the slicer deck. Phases 0
* and 2 drive nothing.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc0 loc_s ckl0 50
xdiv0 ckl0 ph0 ck1 ph2 ck0 w0 vdd 0 clk_div
cw0 w0 0 10f

* MID CODE AT BOTH RESTING LEVELS
vpad0 pad0 0 0.95
vref0 ref0 0 0.95
vpad1 pad1 0 0.25
vref1 ref1 0 0.25
xt0 ck0 pad0 ref0 q0 qb0 vdd 0 trial
xt1 ck1 pad1 ref1 q1 qb1 vdd 0 trial

* BIAS STARTS
.param bias0=0.7 bias1=0.7 iref0=0.35 iref1=0.35
.ic v(xt0.xs.vbp)={bias0} v(xt1.xs.vbp)={bias1} v(xt0.iref)={iref0} v(xt1.iref)={iref1}

.csparam supply={vdd}

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
set failures = 0
set trials = ( 0 1 )

* BIAS STARTS
* As in the slicer deck: a three-cycle run from the operating point reads each trial's
* kick on vbp and iref, and the measuring run starts them off by the kick the other way.
op
foreach k $trials
  let level = v(xt{$k}.xs.vbp)
  alterparam bias$k = $&level
  let level = v(xt{$k}.iref)
  alterparam iref$k = $&level
end
reset
option klu
* 20 ps largest step in this run alone, which moves the cycle means by less than 0.1 mV
tran 5p 10n 0 20p
let half = supply/2
foreach k $trials
  let first = -1
  let second = -1
  meas tran first when v(ck$k)=$&half rise=2
  meas tran second when v(ck$k)=$&half rise=3
  if first le 0 or second le first
    let count = $failures + 1
    set failures = "$&count"
    echo "slicer: trial $k was not clocked twice in the bias run"
  else
    let level = -1
    meas tran level avg v(xt{$k}.xs.vbp) from=$&first to=$&second
    let rest = v(xt{$k}.xs.vbp)[0]
    let start = rest + (rest - level)/1.2
    alterparam bias$k = $&start
    let level = -1
    meas tran level avg v(xt{$k}.iref) from=$&first to=$&second
    let rest = v(xt{$k}.iref)[0]
    let start = rest + (rest - level)
    alterparam iref$k = $&start
  end
end
reset
option klu

* THRESHOLD SEARCH
* The slicer deck's bisection: +-192 mV in ten decisions, one a word from the third
* clock edge on, each read 1.3 ns after its edge as the side that q and qb lean to.
stop when time > 7.2e-9
tran 5p 41n 0 10p
let word = 3.2e-9
let read = 1.3e-9
let steps = 10
let window = 0.192
let half = supply/2
let tstop = 41e-9
let failures = $failures
let mode = vector(2)*0 + 0.95
let mode[1] = 0.25
let first = vector(2)*0
foreach k $trials
  let edge = -1
  meas tran edge when v(ck$k)=$&half rise=2
  if edge le 0 or edge ge 7.2e-9
    let failures = failures + 1
    echo "slicer: trial $k has no second clock edge before 7.2 ns"
    let edge = 4e-9
  end
  let first[$k] = edge + word
end

* ORDER OF THE READINGS
let order = vector(2)
if first[1] lt first[0]
  let order[0] = 1
  let order[1] = 0
end

let low = vector(2)*0 - window
let high = vector(2)*0 + window
let offset = vector(2)*0
let j = 0
while j lt steps
  let m = 0
  while m lt 2
    let k = order[m]
    set k = "$&k"
    let at = first[$k] + j*word + read
    let last = length(time) - 1
    if time[last] lt at
      delete all
      stop when time > $&at
      resume
      let last = length(time) - 1
      * the stop time goes through a six-digit string
      if time[last] lt at - 1e-12
        let failures = failures + 1
        let reached = time[last]
        echo "slicer: the transient stopped at $&reached short of $&at"
      end
    end
    let qend = v(q$k)[last]
    let qbend = v(qb$k)[last]
    if qend gt qbend
      let high[$k] = offset[$k]
    else
      let low[$k] = offset[$k]
    end
    let offset[$k] = (low[$k] + high[$k])/2
    let level = mode[$k] + offset[$k]
    alter vpad$k dc = $&level
    let m = m + 1
  end
  let j = j + 1
end

* END OF THE LAST DECISION
* The run stops once the later trial's last decision has had the post-processor's 1.5 ns
* to resolve, and the rest of the 41 ns is not run.
let k = order[1]
let at = first[k] + (steps - 1)*word + 1.5e-9
delete all
stop when time > $&at
resume
let last = length(time) - 1
if time[last] lt at - 1e-12
  let failures = failures + 1
  echo "slicer: the transient stopped short of the last decision's end"
end

set vectors = ""
set pad = ".pad)"
set ref = ".ref)"
set ina = ".xs.ina)"
set inb = ".xs.inb)"
set dpa = ".xs.dpa)"
set dpb = ".xs.dpb)"
foreach k $trials
  set vectors = "$vectors v(ck$k) v(q$k) v(qb$k) v(xt$k$pad v(xt$k$ref"
  set vectors = "$vectors v(xt$k$ina v(xt$k$inb v(xt$k$dpa v(xt$k$dpb"
end
* A run with a failure writes no data, so the post-processor fails it.
if failures eq 0
  wrdata slicer_mid.txt $vectors
else
  echo "slicer: $&failures failures in the run"
end
quit
.endc
.end
