* Stand-in for sst_slice in benches/slice.sp. Each side is a current source with the conductance
* g0 + gs x code and the voltage coefficient b0 + b1 x code, in series with its poly resistor.
* The pull-up conducts while fd is low and the pull-down while fu is low.
.subckt sst_slice in fu fd zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss
bpcode pcode vss v = (16*v(zqp4) + 8*v(zqp3) + 4*v(zqp2) + 2*v(zqp1) + v(zqp0))/v(vdd,vss)
bncode ncode vss v = (16*v(zqn4) + 8*v(zqn3) + 4*v(zqn2) + 2*v(zqn1) + v(zqn0))/v(vdd,vss)
bup vdd dpb i = (v(fd,vss) < 0.5*v(vdd,vss)) * v(vdd,out)*({up_g0} + {up_gs}*v(pcode))
+ / (1 + ({up_b0} + {up_b1}*v(pcode))*v(vdd,out))
rpoly_up dpb out {up_rp}
rpoly_dn out dnb {dn_rp}
bdn dnb vss i = (v(fu,vss) < 0.5*v(vdd,vss)) * v(out,vss)*({dn_g0} + {dn_gs}*v(ncode))
+ / (1 + ({dn_b0} + {dn_b1}*v(ncode))*v(out,vss))
.ends
