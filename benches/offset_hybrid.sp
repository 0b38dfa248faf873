yarrow-duplex hybrid at rest for the offset bench: pad and ref with the own driver held high and low
* duplex.offset writes offset_codes.inc with the ZQ codes that offset_zq.sp found on the
* same sample, so the levels carry the mismatch of the driver, the replica and the network.

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice
.include $ROOT/spice/channel.spice
.include offset_codes.inc

vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}

* ZQ CODES
vhpc hpcode 0 {zqp_code}
vhnc hncode 0 {zqn_code}
vhtc htcode 0 {zqt_code}
bhp0 hp0 0 v = {vdd}*(floor(v(hpcode)+0.5) - 2*floor(floor(v(hpcode)+0.5)/2))
bhp1 hp1 0 v = {vdd}*(floor(floor(v(hpcode)+0.5)/2) - 2*floor(floor(v(hpcode)+0.5)/4))
bhp2 hp2 0 v = {vdd}*(floor(floor(v(hpcode)+0.5)/4) - 2*floor(floor(v(hpcode)+0.5)/8))
bhp3 hp3 0 v = {vdd}*(floor(floor(v(hpcode)+0.5)/8) - 2*floor(floor(v(hpcode)+0.5)/16))
bhp4 hp4 0 v = {vdd}*(floor(floor(v(hpcode)+0.5)/16) - 2*floor(floor(v(hpcode)+0.5)/32))
bhn0 hn0 0 v = {vdd}*(floor(v(hncode)+0.5) - 2*floor(floor(v(hncode)+0.5)/2))
bhn1 hn1 0 v = {vdd}*(floor(floor(v(hncode)+0.5)/2) - 2*floor(floor(v(hncode)+0.5)/4))
bhn2 hn2 0 v = {vdd}*(floor(floor(v(hncode)+0.5)/4) - 2*floor(floor(v(hncode)+0.5)/8))
bhn3 hn3 0 v = {vdd}*(floor(floor(v(hncode)+0.5)/8) - 2*floor(floor(v(hncode)+0.5)/16))
bhn4 hn4 0 v = {vdd}*(floor(floor(v(hncode)+0.5)/16) - 2*floor(floor(v(hncode)+0.5)/32))
bht0 ht0 0 v = {vdd}*(floor(v(htcode)+0.5) - 2*floor(floor(v(htcode)+0.5)/2))
bht1 ht1 0 v = {vdd}*(floor(floor(v(htcode)+0.5)/2) - 2*floor(floor(v(htcode)+0.5)/4))
bht2 ht2 0 v = {vdd}*(floor(floor(v(htcode)+0.5)/4) - 2*floor(floor(v(htcode)+0.5)/8))
bht3 ht3 0 v = {vdd}*(floor(floor(v(htcode)+0.5)/8) - 2*floor(floor(v(htcode)+0.5)/16))
bht4 ht4 0 v = {vdd}*(floor(floor(v(htcode)+0.5)/16) - 2*floor(floor(v(htcode)+0.5)/32))

* OWN DRIVER, STATIC
* The predriver is left out because nothing moves. pre is held at a rail, and the
* sweep takes it from high to low in four steps.
vown own_s 0 {vdd}
bown own own_s v = -{vdd}*min(max((v(step) - 8)/4, 0), 1)
rown own pre 100
vquiet quiet 0 0
xdrv pre quiet hp4 hp3 hp2 hp1 hp0 hn4 hn3 hn2 hn1 hn0 pad vdd_tx 0 sst_drv
xrep pre quiet hp4 hp3 hp2 hp1 hp0 hn4 hn3 hn2 hn1 hn0 ref vdd_tx 0 replica_seg
xnet ref ht4 ht3 ht2 ht1 ht0 vdd_rx 0 ref_net

* TEST CURRENTS
* Points 0 to 8 of the sweep hold the own driver high, 12 to 20 low, and each state steps
* pad's current inside ref's from -1 to 1 mA.
vstep step 0 0
ipad 0 pad dc 0 ac 1
itest 0 ref dc 0 ac 1
bipad 0 pad i = v(step) < 8.5 ? 1m*(floor(v(step) + 0.5) - 3*floor((v(step) + 0.5)/3) - 1) :
+ (v(step) > 11.5 ? 1m*(floor(v(step) + 0.5) - 3*floor((v(step) + 0.5)/3) - 1) : 0)
bitest 0 ref i = v(step) < 8.5 ? 1m*(floor((v(step) + 0.5)/3) - 1) :
+ (v(step) > 11.5 ? 1m*(floor((v(step) + 0.5)/3) - 5) : 0)

* QUIET CHANNEL
* The far die and both neighbours rest at mid-rail through 50 ohm.
vmid mid_s 0 {vdd/2}
xch nbr1 pad nbr2 fnbr1 fpad fnbr2 channel
rn1 mid_s nbr1 50
rn2 mid_s nbr2 50
rfn1 mid_s fnbr1 50
rfn2 mid_s fnbr2 50
rfar mid_s fpad 50

.control
option klu
option rshunt=1e12

* BOTH OWN LEVELS
* Levels and Thevenin resistances from one sweep of test current into each node, and
* capacitance from the admittance at 5 GHz at each resting level, where the channel
* looks like its line impedance and the network's C_b shorts R_b. Both nodes are driven
* at once in .ac, because pad and ref meet only through the predriver net, which a
* source holds.
* Every fresh operating point here ends in gmin stepping, so the first try is skipped.
option noopiter
set failures = 0
dc vstep 0 20 1
if length(v(pad)) ne 21
  let failures = $failures + 1
  set failures = "$&failures"
else
  foreach state 1 0
    set own = high
    let first = 0
    if $state eq 0
      set own = low
      let first = 12
    end
    let level = v(pad)[first + 4]
    echo "pad_$own = $&level"
    let level = v(ref)[first + 4]
    echo "ref_$own = $&level"
    let ohm = (v(pad)[first + 5] - v(pad)[first + 3])/2e-3
    echo "pad_ohm_$own = $&ohm"
    let ohm = (v(ref)[first + 7] - v(ref)[first + 1])/2e-3
    echo "ref_ohm_$own = $&ohm"
  end
end
* After the sweep its source is back at point 0, which puts -1 mA into both nodes, so
* each state's resting point is set again for its .ac.
foreach state 1 0
  set own = high
  alter vstep dc = 4
  if $state eq 0
    set own = low
    alter vstep dc = 16
  end
  ac lin 1 5e9 5e9
  let cap = imag(1/v(pad))/(2*pi*5e9)
  echo "pad_cap_$own = $&cap"
  let cap = imag(1/v(ref))/(2*pi*5e9)
  echo "ref_cap_$own = $&cap"
end
if $failures ne 0
  echo "offset: the hybrid's sweep came back short"
end
quit
.endc
.end
