.subckt zq_cal zq iref clk en sel1 sel0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ zqt4 zqt3 zqt2 zqt1 zqt0 strong vdd vss

* SELECT
* up (sel 0), down (sel 1) and term (sel 2). Select 3 enables no leg and reads weak.
* Minimum gates throughout, because every input is static during a decision.
xi1a sel0b sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xi1b sel0b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xi2a sel1b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xi2b sel1b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xu1 u1 sel1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xu2 up sel0 u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xu3 up sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xu4 up sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xd1 d1 sel1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xd2 down sel0b d1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xd3 down sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xd4 down sel0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xt1 t1 sel1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xt2 term sel0 t1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xt3 term sel1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xt4 term sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xi3a upb up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xi3b upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xi4a downb down vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xi4b downb down vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xi5a termb term vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xi5b termb term vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* PULL-UP AGAINST THE PRECISION RESISTOR
* A slice with fu and fd both high has both sides off, so only the selected leg drives.
xsp vss vdd upb zqp4 zqp3 zqp2 zqp1 zqp0 vss vss vss vss vss zq vdd vss sst_slice

* PULL-DOWN AGAINST A PULL-UP AT ZQP
* One slice can't conduct up and down at once, so a second slice holds the pull-up
* at zqp on its own node while the precision resistor stays on zq.
xsr vss vdd downb zqp4 zqp3 zqp2 zqp1 zqp0 vss vss vss vss vss mid vdd vss sst_slice
xsn vss downb vdd vss vss vss vss vss zqn4 zqn3 zqn2 zqn1 zqn0 mid vdd vss sst_slice

* REPLICA NETWORK LEG
* The pull-up half of ref_net with every width times 1.64, so it meets 400 ohm where
* the whole network meets 4 Z_in(0) = 328 ohm (each half 656 ohm). Its base leg is
* switched by term and C_b is left out, because only DC is compared.

* code gates
xl0a g0 zqt0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl0b g0 term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl0c g0 zqt0 l0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl0d l0 term vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl1a g1 zqt1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl1b g1 term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl1c g1 zqt1 l1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl1d l1 term vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl2a g2 zqt2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl2b g2 term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl2c g2 zqt2 l2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl2d l2 term vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl3a g3 zqt3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl3b g3 term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl3c g3 zqt3 l3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl3d l3 term vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl4a g4 zqt4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl4b g4 term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xl4c g4 zqt4 l4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl4d l4 term vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* switches, R_a and R_b
xswb sb termb vdd vdd sg13_lv_pmos w=49.86u l=0.13u ng=26 m=1
xrab sb mb vss rppd w=3.28e-6 l=3.289e-6 m=1 b=0
xrbb mb zq vss rppd w=3.28e-6 l=2.467e-6 m=1 b=0
xsw0 s0 g0 vdd vdd sg13_lv_pmos w=1.558u l=0.13u ng=1 m=1
xra0 s0 m0 vss rppd w=0.82e-6 l=28.45e-6 m=1 b=0
xrb0 m0 zq vss rppd w=0.82e-6 l=21.82e-6 m=1 b=0
xsw1 s1 g1 vdd vdd sg13_lv_pmos w=3.116u l=0.13u ng=2 m=1
xra1 s1 m1 vss rppd w=0.82e-6 l=14.09e-6 m=1 b=0
xrb1 m1 zq vss rppd w=0.82e-6 l=10.77e-6 m=1 b=0
xsw2 s2 g2 vdd vdd sg13_lv_pmos w=6.232u l=0.13u ng=4 m=1
xra2 s2 m2 vss rppd w=0.82e-6 l=6.909e-6 m=1 b=0
xrb2 m2 zq vss rppd w=0.82e-6 l=5.251e-6 m=1 b=0
xsw3 s3 g3 vdd vdd sg13_lv_pmos w=12.464u l=0.13u ng=7 m=1
xra3 s3 m3 vss rppd w=1.64e-6 l=6.868e-6 m=1 b=0
xrb3 m3 zq vss rppd w=1.64e-6 l=5.22e-6 m=1 b=0
xsw4 s4 g4 vdd vdd sg13_lv_pmos w=24.928u l=0.13u ng=13 m=1
xra4 s4 m4 vss rppd w=1.64e-6 l=3.299e-6 m=1 b=0
xrb4 m4 zq vss rppd w=1.64e-6 l=2.474e-6 m=1 b=0

* COMPARATOR
* The mux is wide because the preamp pair puts about 0.5 pF on cin. At 300 ohm it
* settles a change of select to 1 mV within half a word clock.
xm1a zq down cin vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xm1b zq downb cin vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xm2a mid downb cin vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xm2b mid down cin vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xcmp cin clk en iref q qb vdd vss zq_cmp

* OUTPUT
* The pull-down leg sits below its node, so strong is qb while down is selected.
* q or qb, then a buffer to the route
xo1a q down o vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xo1b q downb o vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xo2a qb downb o vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xo2b qb down o vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xo3a ob o vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xo3b ob o vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xo4a strong ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xo4b strong ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* WIRE LOADS
* zq pad route and the divider node
xcz zq vss cparasitic C=20f
xcm mid vss cparasitic C=5f
.ends
