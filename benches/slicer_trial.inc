* TRIAL SLICER
* One slicer behind the hybrid's Thevenin resistances at its resting level: 31 ohm and
* 150 fF at pad, 123 ohm and 40 fF at ref (the hybrid_dc and caps figures at tt). The
* bench drives pad_s and ref_s. The trims are set from the codes cn and cp for the whole
* run, and q and qb carry 5 fF each for des4's input and its wire.
.subckt trial ck pad_s ref_s q qb vdd vss cn=32 cp=32
rpad pad_s pad 31
cpad pad vss 150f
rref ref_s ref 123
cref ref vss 40f

vn5 n5 vss {vdd*(floor(cn/32) - 2*floor(cn/64))}
vn4 n4 vss {vdd*(floor(cn/16) - 2*floor(cn/32))}
vn3 n3 vss {vdd*(floor(cn/8) - 2*floor(cn/16))}
vn2 n2 vss {vdd*(floor(cn/4) - 2*floor(cn/8))}
vn1 n1 vss {vdd*(floor(cn/2) - 2*floor(cn/4))}
vn0 n0 vss {vdd*(cn - 2*floor(cn/2))}
vp5 p5 vss {vdd*(floor(cp/32) - 2*floor(cp/64))}
vp4 p4 vss {vdd*(floor(cp/16) - 2*floor(cp/32))}
vp3 p3 vss {vdd*(floor(cp/8) - 2*floor(cp/16))}
vp2 p2 vss {vdd*(floor(cp/4) - 2*floor(cp/8))}
vp1 p1 vss {vdd*(floor(cp/2) - 2*floor(cp/4))}
vp0 p0 vss {vdd*(cp - 2*floor(cp/2))}

* this slicer's share of the lane's 50 uA reference
iref vdd iref 12.5u
xs pad ref ck n5 n4 n3 n2 n1 n0 p5 p4 p3 p2 p1 p0 iref q qb vdd vss slicer
cq q vss 5f
cqb qb vss 5f
.ends
