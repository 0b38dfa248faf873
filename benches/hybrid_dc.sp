yarrow-duplex hybrid at rest: pad and ref with the own driver held high and low, far end quiet
* The lane command reads the two operating points for its trim search.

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
op
let pad_high = v(pad)
let ref_high = v(ref)
echo "pad_high = $&pad_high"
echo "ref_high = $&ref_high"
alter vown dc = 0
op
let pad_low = v(pad)
let ref_low = v(ref)
echo "pad_low = $&pad_low"
echo "ref_low = $&ref_low"
quit
.endc
.end
