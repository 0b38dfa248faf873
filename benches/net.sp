Replica network impedance against a quarter of the channel's input impedance

.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}

* NETWORK
vzqt4 zqt4 0 0
vzqt3 zqt3 0 0
vzqt2 zqt2 0 0
vzqt1 zqt1 0 0
vzqt0 zqt0 0 0
vnet net 0 dc {vdd/2} ac 1
xnet net zqt4 zqt3 zqt2 zqt1 zqt0 vdd 0 ref_net

* CHANNEL
* Far end and both neighbours in 50 ohm to AC ground.
vin near 0 dc 0 ac 1
xch n1 near n2 f1 f0 f2 channel
rn1 n1 0 50
rn2 n2 0 50
rf1 f1 0 50
rf0 f0 0 50
rf2 f2 0 50

.control
op
let supply = v(vdd)
set rail = "$&supply"

* CHANNEL INPUT IMPEDANCE
* The channel model as it stands, its pad capacitance at both ends included.
ac lin 1 1 1
let value = real(1/(-i(vin)))
set zin_dc = "$&value"
let value = 4*value
set target = "$&value"
ac lin 1 625e6 625e6
let value = mag(1/(-i(vin)))
set zin_ac = "$&value"

* ZQT CODE NEAREST 4 Z_in(0)
* Searched with ref at mid-rail, where the legs carry no DC current.
set best = -1
set best_miss = 1e12
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2 3 4
    let level = (floor($code/2^$k) - 2*floor($code/2^($k+1)))*$rail
    alter vzqt$k dc = $&level
  end
  ac lin 1 1 1
  let miss = abs(real(1/(-i(vnet))) - $target)
  if miss < $best_miss
    set best_miss = "$&miss"
    set best = $code
  end
end
foreach k 0 1 2 3 4
  let level = (floor($best/2^$k) - 2*floor($best/2^($k+1)))*$rail
  alter vzqt$k dc = $&level
end

* ERROR AT BOTH OWN LEVELS
* ref sits near VDD (1 +- 82/132)/2 with the own driver high or low.
set worst_dc = 0
set worst_ac = 0
foreach state 1 -1
  let level = $rail*(1 + $state*82/132)/2
  alter vnet dc = $&level
  ac lin 1 1 1
  let quarter = mag(1/(-i(vnet)))/4
  if $state = 1
    echo "z_net_dc_high_ohm = $&quarter"
  else
    echo "z_net_dc_low_ohm = $&quarter"
  end
  let error = abs(quarter/$zin_dc - 1)*100
  if error > $worst_dc
    set worst_dc = "$&error"
  end
  ac lin 1 625e6 625e6
  let quarter = mag(1/(-i(vnet)))/4
  if $state = 1
    echo "z_net_625_high_ohm = $&quarter"
  else
    echo "z_net_625_low_ohm = $&quarter"
  end
  let error = abs(quarter/$zin_ac - 1)*100
  if error > $worst_ac
    set worst_ac = "$&error"
  end
end

echo "zqt_code = $best"
echo "z_in_dc_ohm = $zin_dc"
echo "z_in_625_ohm = $zin_ac"
echo "z_error_dc_pct = $worst_dc"
echo "z_error_625_pct = $worst_ac"
let worst = $worst_dc
if $worst_ac > $worst_dc
  let worst = $worst_ac
end
echo "z_error_pct = $&worst"
quit
.endc
.end
