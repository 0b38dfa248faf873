yarrow-duplex slicer: trim thresholds and decision time
* duplex.slicer reads slicer.txt. Trial numbers, codes and common modes must match its
* TRIALS table.

.include $ROOT/benches/slicer_trial.inc

vdd vdd 0 {vdd}

* PHASES FROM THE DIVIDER
* Each trial slicer takes one phase, as in the lane. ck23 drives nothing.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc0 loc_s ckl0 50
rloc1 loc_s ckl1 50
rloc2 loc_s ckl2 50
rloc3 loc_s ckl3 50
rloc4 loc_s ckl4 50
rloc5 loc_s ckl5 50
xdiv0 ckl0 ck0 ck1 ck2 ck3 w0 vdd 0 clk_div
xdiv1 ckl1 ck4 ck5 ck6 ck7 w1 vdd 0 clk_div
xdiv2 ckl2 ck8 ck9 ck10 ck11 w2 vdd 0 clk_div
xdiv3 ckl3 ck12 ck13 ck14 ck15 w3 vdd 0 clk_div
xdiv4 ckl4 ck16 ck17 ck18 ck19 w4 vdd 0 clk_div
xdiv5 ckl5 ck20 ck21 ck22 ck23 w5 vdd 0 clk_div
cw0 w0 0 10f
cw1 w1 0 10f
cw2 w2 0 10f
cw3 w3 0 10f
cw4 w4 0 10f
cw5 w5 0 10f

* NMOS TRIM AT THE HIGH RESTING LEVEL
* Codes 0, 2^k, 31, 33 and 63, with the PMOS trim at mid code.
vpad0 pad0 0 0.95
vpad1 pad1 0 0.95
vpad2 pad2 0 0.95
vpad3 pad3 0 0.95
vpad4 pad4 0 0.95
vpad5 pad5 0 0.95
vpad6 pad6 0 0.95
vpad7 pad7 0 0.95
vpad8 pad8 0 0.95
vpad9 pad9 0 0.95
vref0 ref0 0 0.95
vref1 ref1 0 0.95
vref2 ref2 0 0.95
vref3 ref3 0 0.95
vref4 ref4 0 0.95
vref5 ref5 0 0.95
vref6 ref6 0 0.95
vref7 ref7 0 0.95
vref8 ref8 0 0.95
vref9 ref9 0 0.95
xt0 ck0 pad0 ref0 q0 qb0 vdd 0 trial cn=0
xt1 ck1 pad1 ref1 q1 qb1 vdd 0 trial cn=1
xt2 ck2 pad2 ref2 q2 qb2 vdd 0 trial cn=2
xt3 ck3 pad3 ref3 q3 qb3 vdd 0 trial cn=4
xt4 ck4 pad4 ref4 q4 qb4 vdd 0 trial cn=8
xt5 ck5 pad5 ref5 q5 qb5 vdd 0 trial cn=16
xt6 ck6 pad6 ref6 q6 qb6 vdd 0 trial cn=31
xt7 ck7 pad7 ref7 q7 qb7 vdd 0 trial cn=32
xt8 ck8 pad8 ref8 q8 qb8 vdd 0 trial cn=33
xt9 ck9 pad9 ref9 q9 qb9 vdd 0 trial cn=63

* PMOS TRIM AT THE LOW RESTING LEVEL
vpad10 pad10 0 0.25
vpad11 pad11 0 0.25
vpad12 pad12 0 0.25
vpad13 pad13 0 0.25
vpad14 pad14 0 0.25
vpad15 pad15 0 0.25
vpad16 pad16 0 0.25
vpad17 pad17 0 0.25
vpad18 pad18 0 0.25
vpad19 pad19 0 0.25
vref10 ref10 0 0.25
vref11 ref11 0 0.25
vref12 ref12 0 0.25
vref13 ref13 0 0.25
vref14 ref14 0 0.25
vref15 ref15 0 0.25
vref16 ref16 0 0.25
vref17 ref17 0 0.25
vref18 ref18 0 0.25
vref19 ref19 0 0.25
xt10 ck10 pad10 ref10 q10 qb10 vdd 0 trial cp=0
xt11 ck11 pad11 ref11 q11 qb11 vdd 0 trial cp=1
xt12 ck12 pad12 ref12 q12 qb12 vdd 0 trial cp=2
xt13 ck13 pad13 ref13 q13 qb13 vdd 0 trial cp=4
xt14 ck14 pad14 ref14 q14 qb14 vdd 0 trial cp=8
xt15 ck15 pad15 ref15 q15 qb15 vdd 0 trial cp=16
xt16 ck16 pad16 ref16 q16 qb16 vdd 0 trial cp=31
xt17 ck17 pad17 ref17 q17 qb17 vdd 0 trial cp=32
xt18 ck18 pad18 ref18 q18 qb18 vdd 0 trial cp=33
xt19 ck19 pad19 ref19 q19 qb19 vdd 0 trial cp=63

* DECISIONS ON 10 MV
* Both trims at mid code, pad 10 mV above ref and then of the other sign at every step.
vpad20 pad20 0 0.96
vpad21 pad21 0 0.61
vpad22 pad22 0 0.26
vref20 ref20 0 0.95
vref21 ref21 0 0.6
vref22 ref22 0 0.25
xt20 ck20 pad20 ref20 q20 qb20 vdd 0 trial
xt21 ck21 pad21 ref21 q21 qb21 vdd 0 trial
xt22 ck22 pad22 ref22 q22 qb22 vdd 0 trial

* BIAS STARTS
* Set by the control section from a first short run, see below.
.param bias0=0.7 bias1=0.7 bias2=0.7 bias3=0.7 bias4=0.7 bias5=0.7 bias6=0.7 bias7=0.7
+ bias8=0.7 bias9=0.7 bias10=0.7 bias11=0.7 bias12=0.7 bias13=0.7 bias14=0.7 bias15=0.7
+ bias16=0.7 bias17=0.7 bias18=0.7 bias19=0.7 bias20=0.7 bias21=0.7 bias22=0.7
.param iref0=0.35 iref1=0.35 iref2=0.35 iref3=0.35 iref4=0.35 iref5=0.35 iref6=0.35 iref7=0.35
+ iref8=0.35 iref9=0.35 iref10=0.35 iref11=0.35 iref12=0.35 iref13=0.35 iref14=0.35 iref15=0.35
+ iref16=0.35 iref17=0.35 iref18=0.35 iref19=0.35 iref20=0.35 iref21=0.35 iref22=0.35
.ic v(xt0.xs.vbp)={bias0} v(xt1.xs.vbp)={bias1} v(xt2.xs.vbp)={bias2} v(xt3.xs.vbp)={bias3}
+ v(xt4.xs.vbp)={bias4} v(xt5.xs.vbp)={bias5} v(xt6.xs.vbp)={bias6} v(xt7.xs.vbp)={bias7}
+ v(xt8.xs.vbp)={bias8} v(xt9.xs.vbp)={bias9} v(xt10.xs.vbp)={bias10} v(xt11.xs.vbp)={bias11}
+ v(xt12.xs.vbp)={bias12} v(xt13.xs.vbp)={bias13} v(xt14.xs.vbp)={bias14} v(xt15.xs.vbp)={bias15}
+ v(xt16.xs.vbp)={bias16} v(xt17.xs.vbp)={bias17} v(xt18.xs.vbp)={bias18} v(xt19.xs.vbp)={bias19}
+ v(xt20.xs.vbp)={bias20} v(xt21.xs.vbp)={bias21} v(xt22.xs.vbp)={bias22}
.ic v(xt0.iref)={iref0} v(xt1.iref)={iref1} v(xt2.iref)={iref2} v(xt3.iref)={iref3}
+ v(xt4.iref)={iref4} v(xt5.iref)={iref5} v(xt6.iref)={iref6} v(xt7.iref)={iref7}
+ v(xt8.iref)={iref8} v(xt9.iref)={iref9} v(xt10.iref)={iref10} v(xt11.iref)={iref11}
+ v(xt12.iref)={iref12} v(xt13.iref)={iref13} v(xt14.iref)={iref14} v(xt15.iref)={iref15}
+ v(xt16.iref)={iref16} v(xt17.iref)={iref17} v(xt18.iref)={iref18} v(xt19.iref)={iref19}
+ v(xt20.iref)={iref20} v(xt21.iref)={iref21} v(xt22.iref)={iref22}

.csparam supply={vdd}

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
set failures = 0
set trials = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 )

* BIAS STARTS
* The trim DAC's mirror nodes take a kick of up to 70 mV when clocking starts from the
* operating point, and vbp then settles with 40 to 80 ns (iref with about 5 ns). A first
* run of three clock cycles from the operating point reads each slicer's kick as the mean
* over its second cycle, and the measuring run starts those two nodes off by the kick the
* other way, so that their cycle means start near the operating point. At tt a start
* 1 mV higher raised vbp's mean by 1.2 mV.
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
* Every trim trial bisects pad minus ref over +-192 mV in ten decisions, one decision a word on its own
* phase from its third clock edge on. A decision is read 1.3 ns after its edge and the
* next level applied then, 1.9 ns ahead of the next edge. A decision within a fraction of
* a millivolt of the threshold can still be unresolved then at ss_hot, so the side that
* q and qb lean to is taken. Later in the word the output keeper holds q and qb, and a
* marginal decision reads no better there.
stop when time > 7.2e-9
tran 5p 41n 0 10p
let word = 3.2e-9
let read = 1.3e-9
let steps = 10
let window = 0.192
let half = supply/2
let failures = $failures
let mode = vector(23)*0 + 0.95
let k = 10
while k lt 20
  let mode[k] = 0.25
  let k = k + 1
end
let mode[21] = 0.6
let mode[22] = 0.25
let first = vector(23)*0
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
let order = vector(23)
let taken = vector(23)*0
let m = 0
while m lt 23
  let best = -1
  let n = 0
  while n lt 23
    if taken[n] eq 0
      if best lt 0
        let best = n
      else
        if first[n] lt first[best]
          let best = n
        end
      end
    end
    let n = n + 1
  end
  let order[m] = best
  let taken[best] = 1
  let m = m + 1
end

let low = vector(23)*0 - window
let high = vector(23)*0 + window
let offset = vector(23)*0
let j = 0
while j lt steps
  let m = 0
  while m lt 23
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
    let decided = 0
    if qend gt qbend
      let decided = 1
    end
    if $k lt 20
      if decided eq 1
        let high[$k] = offset[$k]
      else
        let low[$k] = offset[$k]
      end
      let offset[$k] = (low[$k] + high[$k])/2
    else
      let offset[$k] = 0.010 - 0.020*(j + 1 - 2*floor((j + 1)/2))
    end
    let level = mode[$k] + offset[$k]
    alter vpad$k dc = $&level
    let m = m + 1
  end
  let j = j + 1
end

* END OF THE LAST DECISION
* The run stops once the last trial's last decision has had the post-processor's 1.5 ns
* to resolve.
let k = order[22]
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
set bias = ".xs.vbp)"
set mirror = ".iref)"
set ina = ".xs.ina)"
set inb = ".xs.inb)"
set dpa = ".xs.dpa)"
set dpb = ".xs.dpb)"
foreach k $trials
  set vectors = "$vectors v(ck$k) v(q$k) v(qb$k) v(xt$k$pad v(xt$k$ref v(xt$k$bias v(xt$k$mirror"
  set vectors = "$vectors v(xt$k$ina v(xt$k$inb v(xt$k$dpa v(xt$k$dpb"
end
* A run with a failure writes no data, so the post-processor fails it.
if failures eq 0
  wrdata slicer.txt $vectors
else
  echo "slicer: $&failures failures in the run"
end
quit
.endc
.end
