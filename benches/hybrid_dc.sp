yarrow-duplex hybrid at rest: pad and ref with the own driver held high and low, far end quiet
* The blocks and lane commands read both operating points, and the source impedance
* of pad and of ref at each, for the slicer benches that stand in for the hybrid.

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/replica_seg.spice
.include $ROOT/spice/channel.spice
.include hybrid_codes.inc

vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}

* OWN DRIVER, STATIC
* The predriver is left out because nothing moves; pre is held at a rail.
vown own 0 {vdd}
rown own pre 100
vquiet quiet 0 0
xdrv pre quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 pad vdd_tx 0 sst_drv
xrep pre quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 ref vdd_tx 0 replica_seg
xnet ref zqt4 zqt3 zqt2 zqt1 zqt0 vdd_rx 0 ref_net

* TEST CURRENTS
* Zero at the operating point; tf reads the Thevenin resistance through them.
ipad 0 pad 0
iref 0 ref 0

* QUIET CHANNEL
vmid mid 0 {vdd/2}
xch nbr1 pad nbr2 fnbr1 fpad fnbr2 channel
rn1 mid nbr1 50
rn2 mid nbr2 50
rfn1 mid fnbr1 50
rfn2 mid fnbr2 50
rfar mid fpad 50

.control
set num_threads=1
option klu

* OWN DRIVER HIGH
op
let pad_level = v(pad)
let ref_level = v(ref)
echo "pad_high = $&pad_level"
echo "ref_high = $&ref_level"
tf v(pad) ipad
let pad_ohm = output_impedance_at_v(pad)
echo "pad_ohm_high = $&pad_ohm"
tf v(ref) iref
let ref_ohm = output_impedance_at_v(ref)
echo "ref_ohm_high = $&ref_ohm"

* OWN DRIVER LOW
alter vown dc = 0
op
let pad_level = v(pad)
let ref_level = v(ref)
echo "pad_low = $&pad_level"
echo "ref_low = $&ref_level"
tf v(pad) ipad
let pad_ohm = output_impedance_at_v(pad)
echo "pad_ohm_low = $&pad_ohm"
tf v(ref) iref
let ref_ohm = output_impedance_at_v(ref)
echo "ref_ohm_low = $&ref_ohm"
quit
.endc
.end
