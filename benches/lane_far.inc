* CHANNEL
* Lines 1 and 2 are the neighbours, each driven from both ends.
xch nbr1 pad nbr2 fnbr1 fpad fnbr2 channel
rn1 n1_s nbr1 50
rn2 n2_s nbr2 50
rfn1 fn1_s fnbr1 50
rfn2 fn2_s fnbr2 50

* FAR DIE
* A Thevenin 50 ohm source, with an ideal hybrid and sampler that check this
* die's data at the far pad.
rfar far_s fpad 50
efrep frep_s 0 far_s 0 1
rfrep frep_s frep 200
rfa1 vdd_b fm {2*far_ra}
rfa2 fm 0 {2*far_ra}
rfb fm frep {far_rb}
cfb fm frep {far_cb}
cfsh frep 0 {far_csh}
