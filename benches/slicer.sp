yarrow-duplex slicer: decision time, input capacitance, trim reach and step, offsets, kickback
* duplex.slicer reads slicer.txt and turns the trials below into figures. Trial names,
* levels and codes must match its TRIALS table.

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/lane_rx.spice
.include $ROOT/benches/slicer_trial.inc

.param tswitch=7.6n

vdd vdd 0 {vdd}
vmain vmain 0 0
vmid mid 0 {vdd/2}

* PHASES FROM THE DIVIDER
* Every group of four slicers has a clk_div of its own, so each phase carries one slicer
* as in the lane.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc0 loc_s ckl0 50
rloc1 loc_s ckl1 50
rloc7 loc_s ckl7 50
rloc8 loc_s ckl8 50
xdiv0 ckl0 c00 c01 c02 c03 w0 vmain 0 clk_div
xdiv1 ckl1 c10 c11 c12 c13 w1 vmain 0 clk_div
xdiv7 ckl7 c70 c71 c72 c73 w7 vmain 0 clk_div
xdiv8 ckl8 c80 c81 c82 c83 w8 vmain 0 clk_div
cw0 w0 0 10f
cw1 w1 0 10f
cw7 w7 0 10f
cw8 w8 0 10f

* UNTRIMMED OFFSET AT BOTH RESTING LEVELS
* Both trims at mid code, pad 6 mV either side of the threshold found at tt. Trials at
* other codes are left out: away from mid code the trim DAC needs tens of ns of clocking
* to settle from the operating point, longer than this run.
xn32 c00 vmain 0 trial cm=0.95 x1=-0.0078 x2=0.0042
xp32 c01 vmain 0 trial cm=0.25 x1=-0.0095 x2=0.0025 cp=32

* DECISIONS ON 10 MV
* Each sign follows the other, so q changes at the second decision.
xdh0 c02 vmain 0 trial cm=0.95 x1=0.010 x2=-0.010
xdh1 c03 vmain 0 trial cm=0.95 x1=-0.010 x2=0.010
xdm0 c10 vmain 0 trial cm=0.6 x1=0.010 x2=-0.010
xdm1 c11 vmain 0 trial cm=0.6 x1=-0.010 x2=0.010
xdl0 c12 vmain 0 trial cm=0.25 x1=0.010 x2=-0.010
xdl1 c13 vmain 0 trial cm=0.25 x1=-0.010 x2=0.010

* INPUT CAPACITANCE
* One slicer with its pad input driven, one with its ref input driven, clocks from a
* static level that the control section sets to reset and to evaluation. They sit on
* vdd, so they are measured while the rest of the bench is still unpowered.
vcclk cclk 0 0
vccm ccm 0 0.6
vcinp cinp 0 dc 0.6 ac 1
vcinn cinn 0 dc 0.6 ac 1
icref1 vdd cref1 12.5u
icref2 vdd cref2 12.5u
xcp cinp ccm cclk vdd 0 0 0 0 0 vdd 0 0 0 0 0 cref1 cq1 cqb1 vdd 0 slicer
xcn ccm cinn cclk vdd 0 0 0 0 0 vdd 0 0 0 0 0 cref2 cq2 cqb2 vdd 0 slicer

* ZQ CODES FOR THE HYBRIDS
* A plain ZQ search against the precision resistor, on copies that see only it. The
* hybrids sit on vmain, held at 0 V during the sweep to keep it short.
vcode code 0 0
bc0 c0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bc1 c1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bc2 c2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bc3 c3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bc4 c4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
xzup 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 zup vdd 0 sst_slice
rzup zup 0 400
xzdn 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 zdn vdd 0 sst_slice
rzdn zdn vdd 400
xznet zref c4 c3 c2 c1 c0 vdd 0 ref_net
rznet zref 0 {0.82*400}

vzqp4 zqp4 0 0
vzqp3 zqp3 0 0
vzqp2 zqp2 0 0
vzqp1 zqp1 0 0
vzqp0 zqp0 0 0
vzqn4 zqn4 0 0
vzqn3 zqn3 0 0
vzqn2 zqn2 0 0
vzqn1 zqn1 0 0
vzqn0 zqn0 0 0
vzqt4 zqt4 0 0
vzqt3 zqt3 0 0
vzqt2 zqt2 0 0
vzqt1 zqt1 0 0
vzqt0 zqt0 0 0

* KICKBACK INTO THE HYBRID
* The lane's receive side on each own level: driver and channel at pad, replica and
* ref_net at ref, far end and neighbours quiet through 50 ohm, four slicers at mid code.
vtrim_hi thi 0 0
vtrim_lo tlo 0 0
vown_hi own_hi 0 0
vown_lo own_lo 0 0
xdrvh own_hi 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 padh vmain 0 sst_drv
xreph own_hi 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 refh vmain 0 replica_seg
xrxh padh refh zqt4 zqt3 zqt2 zqt1 zqt0 c70 c71 c72 c73
+ thi 0 0 0 0 0 thi 0 0 0 0 0 thi 0 0 0 0 0 thi 0 0 0 0 0
+ thi 0 0 0 0 0 thi 0 0 0 0 0 thi 0 0 0 0 0 thi 0 0 0 0 0
+ irefh qh0 qh1 qh2 qh3 rqh0 rqh1 rqh2 rqh3 vmain 0 lane_rx
irefh vmain irefh 50u
xchh nh1 padh nh2 fh1 fh0 fh2 channel
rnh1 nh1 mid 50
rnh2 nh2 mid 50
rfh1 fh1 mid 50
rfh0 fh0 mid 50
rfh2 fh2 mid 50

xdrvl own_lo 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 padl vmain 0 sst_drv
xrepl own_lo 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 refl vmain 0 replica_seg
xrxl padl refl zqt4 zqt3 zqt2 zqt1 zqt0 c80 c81 c82 c83
+ tlo 0 0 0 0 0 tlo 0 0 0 0 0 tlo 0 0 0 0 0 tlo 0 0 0 0 0
+ tlo 0 0 0 0 0 tlo 0 0 0 0 0 tlo 0 0 0 0 0 tlo 0 0 0 0 0
+ irefl ql0 ql1 ql2 ql3 rql0 rql1 rql2 rql3 vmain 0 lane_rx
irefl vmain irefl 50u
xchl nl1 padl nl2 fl1 fl0 fl2 channel
rnl1 nl1 mid 50
rnl2 nl2 mid 50
rfl1 fl1 mid 50
rfl0 fl0 mid 50
rfl2 fl2 mid 50

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* 1 Tohm from every node to ground gives the off stacks of the ZQ copies a DC path, so no
* code of the sweep falls back on gmin stepping.
option rshunt=1e12

* ZQ SEARCH
dc vcode 0 31 1
let supply = v(vdd)[0]
let error_p = abs(v(zup) - supply/2)
let error_n = abs(v(zdn) - supply/2)
let error_t = abs(v(zref) - supply/4)
let best_p = 0
let best_n = 0
let best_t = 0
let k = 1
while k < 32
  if error_p[k] < error_p[best_p]
    let best_p = k
  end
  if error_n[k] < error_n[best_n]
    let best_n = k
  end
  if error_t[k] < error_t[best_t]
    let best_t = k
  end
  let k = k + 1
end
set rail = "$&supply"
set code_p = "$&best_p"
set code_n = "$&best_n"
set code_t = "$&best_t"

* INPUT CAPACITANCE AT 1 GHZ
* Largest over reset and evaluation and over the three common modes, each input alone.
* Every ac run makes a new plot, so the running figures are kept in variables.
set worst_p = 0
set worst_n = 0
set failures = 0
foreach state 0 1
  let level = $state*$rail
  alter vcclk dc = $&level
  foreach mode 0.25 0.6 0.95
    alter vccm dc = $mode
    alter vcinp dc = $mode
    alter vcinn dc = $mode
    ac lin 1 1e9 1e9
    let cp = imag(-i(vcinp))/(2*pi*1e9)
    let cn = imag(-i(vcinn))/(2*pi*1e9)
    if cp le 0 or cn le 0
      let count = $failures + 1
      set failures = "$&count"
    end
    if cp gt $worst_p
      set worst_p = "$&cp"
    end
    if cn gt $worst_n
      set worst_n = "$&cn"
    end
  end
end
if $failures = 0
  let value = $worst_p*1e15
  echo "input_cap_inp_ff = $&value"
  let value = $worst_n*1e15
  echo "input_cap_inn_ff = $&value"
else
  echo "slicer: $failures input capacitance readings not positive"
end
alter vcclk dc = 0

* CODES, OWN LEVELS AND MID-CODE TRIMS
alter vmain dc = $rail
alter vown_hi dc = $rail
alter vtrim_hi dc = $rail
alter vtrim_lo dc = $rail
let k = 0
while k < 5
  set bit = "$&k"
  let level = (floor($code_p/2^k) - 2*floor($code_p/2^(k+1)))*$rail
  alter vzqp$bit dc = $&level
  let level = (floor($code_n/2^k) - 2*floor($code_n/2^(k+1)))*$rail
  alter vzqn$bit dc = $&level
  let level = (floor($code_t/2^k) - 2*floor($code_t/2^(k+1)))*$rail
  alter vzqt$bit dc = $&level
  let k = k + 1
end
echo "slicer: ZQ codes $code_p / $code_n / $code_t"

* TRIALS AND KICKBACK
* 10 ps largest step, where tran 5p alone would force a point every 5 ps
tran 5p 12.8n 0 10p
* every trial's input, both stages' release nodes and output, then the clocks and the two hybrids
set vectors = "v(padh) v(refh) v(padl) v(refl)"
set vectors = "$vectors v(c00) v(c01) v(c02) v(c03) v(c10) v(c11) v(c12) v(c13) v(c70) v(c71) v(c72) v(c73) v(c80) v(c81) v(c82) v(c83)"
set vectors = "$vectors v(xn32.pad) v(xn32.ref) v(xn32.q) v(xn32.xs.ina) v(xn32.xs.inb) v(xn32.xs.dpa) v(xn32.xs.dpb)"
set vectors = "$vectors v(xp32.pad) v(xp32.ref) v(xp32.q) v(xp32.xs.ina) v(xp32.xs.inb) v(xp32.xs.dpa) v(xp32.xs.dpb)"
set vectors = "$vectors v(xdh0.pad) v(xdh0.ref) v(xdh0.q) v(xdh0.xs.ina) v(xdh0.xs.inb) v(xdh0.xs.dpa) v(xdh0.xs.dpb)"
set vectors = "$vectors v(xdh1.pad) v(xdh1.ref) v(xdh1.q) v(xdh1.xs.ina) v(xdh1.xs.inb) v(xdh1.xs.dpa) v(xdh1.xs.dpb)"
set vectors = "$vectors v(xdm0.pad) v(xdm0.ref) v(xdm0.q) v(xdm0.xs.ina) v(xdm0.xs.inb) v(xdm0.xs.dpa) v(xdm0.xs.dpb)"
set vectors = "$vectors v(xdm1.pad) v(xdm1.ref) v(xdm1.q) v(xdm1.xs.ina) v(xdm1.xs.inb) v(xdm1.xs.dpa) v(xdm1.xs.dpb)"
set vectors = "$vectors v(xdl0.pad) v(xdl0.ref) v(xdl0.q) v(xdl0.xs.ina) v(xdl0.xs.inb) v(xdl0.xs.dpa) v(xdl0.xs.dpb)"
set vectors = "$vectors v(xdl1.pad) v(xdl1.ref) v(xdl1.q) v(xdl1.xs.ina) v(xdl1.xs.inb) v(xdl1.xs.dpa) v(xdl1.xs.dpb)"
wrdata slicer.txt $vectors
quit
.endc
.end
