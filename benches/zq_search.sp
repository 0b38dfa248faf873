ZQ search of slice pull-up, slice pull-down and ref_net against the precision resistor

* SUPPLY AND PRECISION RESISTOR
.param rzq=400
vdd vdd 0 {vdd}

* CODE SWEEP
* vcode steps 0 to 31 in one dc sweep, and each bit is decoded on the bench side.
vcode code 0 0
bc0 c0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bc1 c1 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bc2 c2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bc3 c3 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bc4 c4 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))

* PULL-UP AGAINST THE RESISTOR TO VSS
xup 0 vdd 0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 up vdd 0 sst_slice
rup up 0 {rzq}

* PULL-DOWN AGAINST THE RESISTOR TO VDD
xdn 0 0 vdd c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 dn vdd 0 sst_slice
rdn dn vdd {rzq}

* TERMINATION AGAINST THE RESISTOR SCALED TO 4 X 82 OHM
* ref_net has no port on a single leg, so its DC Thevenin resistance (R_a + R_b) is
* compared instead. Against 0.82 x rzq to vss its source at vdd/2 gives vdd/4 when matched.
xnet ref c4 c3 c2 c1 c0 vdd 0 ref_net
rnet ref 0 {0.82*rzq}

.control
dc vcode 0 31 1
let supply = v(vdd)[0]
let error_p = abs(v(up) - supply/2)
let error_n = abs(v(dn) - supply/2)
let error_t = abs(v(ref) - supply/4)

* NEAREST CODE
* The first code with the least error wins, as a comparator at the target would choose.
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

* SANITY
* A divider that never crosses its target means an open or shorted leg, not a code.
let cross_p = (vecmax(v(up)) - supply/2)*(vecmin(v(up)) - supply/2)
let cross_n = (vecmax(v(dn)) - supply/2)*(vecmin(v(dn)) - supply/2)
let cross_t = (vecmax(v(ref)) - supply/4)*(vecmin(v(ref)) - supply/4)
if cross_p < 0 & cross_n < 0 & cross_t < 0
  echo "zqp_code = $&best_p"
  echo "zqn_code = $&best_n"
  echo "zqt_code = $&best_t"
else
  echo "zq search: a divider never reached its target"
end
quit
.endc
.end
