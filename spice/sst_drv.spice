.subckt sst_drv in quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss

* SLICES FORCED UP WHEN QUIET
x0 in quiet vss zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x1 in quiet vss zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x2 in quiet vss zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x3 in quiet vss zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice

* SLICES FORCED DOWN WHEN QUIET
x4 in vss quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x5 in vss quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x6 in vss quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice
x7 in vss quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss sst_slice

* WIRE LOADS
* out counts the strap over the slices and the route to the four slicers.
xcin in vss cparasitic C=12f
xcout out vss cparasitic C=13f

* PAD BALANCE
* The ref node holds more than a quarter of the pad's capacitance, mostly the extracted
* C_b bottom plates that C_b couples onto ref at the edge, and the ref bus. We add the
* difference here, 4 fF for each fF of excess, rather than trim ref. 204 fF keeps
* 4 C_ref = C_pad within 5 % at ff_cold, where ref is heaviest, and the replica skew at
* ss_hot under 1 ps.
xcbal out vss cap_cmim w=11.61e-6 l=11.61e-6 m=1
.ends
