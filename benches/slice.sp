Slice resistance across ZQ codes at 0.2, 0.227, 0.455 and 0.5 V across the conducting side

vdd vdd 0 {vdd}

* CODE SWEEP
vcode code 0 0
bc0 c0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bc1 c1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bc2 c2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bc3 c3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bc4 c4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))

* PULL-UP, OUT HELD 0.2 V AND 0.5 V BELOW VDD
xu2 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 u2 vdd 0 sst_slice
vu2 u2 0 {vdd-0.2}
xu5 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 u5 vdd 0 sst_slice
vu5 u5 0 {vdd-0.5}

* PULL-UP AT THE MODEL'S OPERATING POINTS
* 0.227 V across with the far end quiet and 0.455 V in data mode.
xul 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 ul vdd 0 sst_slice
vul ul 0 {vdd-0.227}
xuh 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 uh vdd 0 sst_slice
vuh uh 0 {vdd-0.455}

* PULL-DOWN, OUT HELD 0.2 V AND 0.5 V ABOVE VSS
xd2 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 d2 vdd 0 sst_slice
vd2 d2 0 0.2
xd5 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 d5 vdd 0 sst_slice
vd5 d5 0 0.5

* ZQ SEARCH AGAINST THE PRECISION RESISTOR
* Copies that see only the 400 ohm resistor, as calibration sets them: the pull-up over it to
* ground, the pull-down under it from vdd.
xzup 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 zup vdd 0 sst_slice
rzup zup 0 400
xzdn 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 zdn vdd 0 sst_slice
rzdn zdn vdd 400

* PULL-DOWN AT THE MODEL'S OPERATING POINTS
xdl 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 dl vdd 0 sst_slice
vdl dl 0 0.227
xdh 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 dh vdd 0 sst_slice
vdh dh 0 0.455

.control
option klu
dc vcode 0 31 1
let supply = v(vdd)[0]
let r_up2 = 0.2/abs(i(vu2))
let r_up5 = 0.5/abs(i(vu5))
let r_dn2 = 0.2/abs(i(vd2))
let r_dn5 = 0.5/abs(i(vd5))
let r_up = (r_up2 + r_up5)/2
let r_dn = (r_dn2 + r_dn5)/2

* CODE NEAREST 400 OHM
let up = 0
let dn = 0
let k = 1
while k < 32
  if abs(r_up[k] - 400) < abs(r_up[up] - 400)
    let up = k
  end
  if abs(r_dn[k] - 400) < abs(r_dn[dn] - 400)
    let dn = k
  end
  let k = k + 1
end

* ZQ CODES
* The code whose divider sits nearest half the supply, on each side.
let zq_up = 0
let zq_dn = 0
let k = 1
while k < 32
  if abs(v(zup)[k] - supply/2) < abs(v(zup)[zq_up] - supply/2)
    let zq_up = k
  end
  if abs(v(zdn)[k] - supply/2) < abs(v(zdn)[zq_dn] - supply/2)
    let zq_dn = k
  end
  let k = k + 1
end

* FLATNESS AT THE NEAREST AND THE MID CODE
let flat_up = abs(r_up2/r_up5 - 1)*100
let flat_dn = abs(r_dn2/r_dn5 - 1)*100
let flat = max(max(flat_up[up], flat_dn[dn]), max(flat_up[16], flat_dn[16]))

* POLY SHARE
* Taken on the always-on finger with 0.5 V across, where the FET takes its largest share.
let share_up = (v(xu5.dpb) - v(u5))/(supply - v(u5))*100
let share_dn = (v(d5) - v(xd5.dnb))/v(d5)*100
let share = min(share_up[up], share_dn[dn])

* CODE RANGE
* The weaker side at code 0 and the stronger side at code 31 bound the range.
let low = min(r_up[0], r_dn[0])
let high = max(r_up[31], r_dn[31])

* A code at an end stop means the range missed 400 ohm.
if up > 0 & up < 31 & dn > 0 & dn < 31
  let slice_up_ohm = r_up[up]
  let slice_dn_ohm = r_dn[dn]
  echo "slice_up_code = $&up"
  echo "slice_dn_code = $&dn"
  echo "slice_up_ohm = $&slice_up_ohm"
  echo "slice_dn_ohm = $&slice_dn_ohm"
  echo "slice_flat_pct = $&flat"
  echo "slice_rppd_pct = $&share"
else
  echo "slice: the code nearest 400 ohm sits at an end stop"
end
if zq_up > 0 & zq_up < 31 & zq_dn > 0 & zq_dn < 31
  let zq_up_ohm = r_up[zq_up]
  let zq_dn_ohm = r_dn[zq_dn]
  echo "slice_zq_up_code = $&zq_up"
  echo "slice_zq_dn_code = $&zq_dn"
  echo "slice_ohm = $&zq_up_ohm"
  echo "slice_ohm = $&zq_dn_ohm"
else
  echo "slice: the ZQ code against the precision resistor sits at an end stop"
end
echo "zq_low_ohm = $&low"
echo "zq_high_ohm = $&high"

* TABLES FOR THE MODEL
let up_low = 0.227/abs(i(vul))
let up_high = 0.455/abs(i(vuh))
let down_low = 0.227/abs(i(vdl))
let down_high = 0.455/abs(i(vdh))
let k = 0
while k < 32
  let a = up_low[k]
  let b = up_high[k]
  let c = down_low[k]
  let d = down_high[k]
  if k < 10
    set tag = "0$&k"
  else
    set tag = "$&k"
  end
  echo "slice_up_low_ohm_c$tag = $&a"
  echo "slice_up_high_ohm_c$tag = $&b"
  echo "slice_dn_low_ohm_c$tag = $&c"
  echo "slice_dn_high_ohm_c$tag = $&d"
  let k = k + 1
end
quit
.endc
.end
