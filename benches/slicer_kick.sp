yarrow-duplex slicer in the lane's receive side: kickback
* duplex.slicer reads slicer_kick.txt. Clock names must match its KICK_CLOCKS table.

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/lane_rx.spice


vdd vdd 0 {vdd}
vmain vmain 0 0
vmid mid 0 {vdd/2}

* PHASES FROM THE DIVIDER
* Each hybrid's four slicers take the four phases of a clk_div of their own, as in the lane.
vloc loc_s 0 pulse(0 {vdd} 100p 50p 50p 750p 1.6n)
rloc7 loc_s ckl7 50
rloc8 loc_s ckl8 50
xdiv7 ckl7 c70 c71 c72 c73 w7 vmain 0 clk_div
xdiv8 ckl8 c80 c81 c82 c83 w8 vmain 0 clk_div
cw7 w7 0 10f
cw8 w8 0 10f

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

* KICKBACK
* 20 ps largest step. With 40 ps the kickback reads 0.1 mV high. Each slicer samples twice
* after the first nanosecond, eight instants a hybrid.
tran 5p 7.2n 0 20p
wrdata slicer_kick.txt v(padh) v(refh) v(padl) v(refl) v(c70) v(c71) v(c72) v(c73) v(c80) v(c81) v(c82) v(c83)
quit
.endc
.end
