.subckt replica_seg in quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss

* ONE SLICE FORCED UP AND ONE DOWN WHEN QUIET
x0 in quiet vss zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x1 in vss quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice

* WIRE LOADS
* A quarter of the driver's straps. out also carries the ref route from ref_net to the
* four slicers (3 fF), which lies outside every drawn cell.
xcin in vss cparasitic C=3f
xcout out vss cparasitic C=5f
.ends
