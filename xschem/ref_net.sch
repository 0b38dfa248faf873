v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=zqt0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=zqtb0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min: static code} 45 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MI0b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 lab=zqtb0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 lab=zqt0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l8 lab=vss}
T {min: static code} 45 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MI1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l10 lab=zqt1}
C {devices/lab_pin.sym} 20 310 0 0 {name=l11 lab=zqtb1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l12 lab=vdd}
T {min: static code} 45 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MI1b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=zqtb1}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 lab=zqt1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 lab=vss}
T {min: static code} 45 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MI2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 560 0 0 {name=l18 lab=zqt2}
C {devices/lab_pin.sym} 20 590 0 0 {name=l19 lab=zqtb2}
C {devices/lab_pin.sym} 20 560 0 0 {name=l20 lab=vdd}
T {min: static code} 45 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l21 lab=zqtb2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l22 lab=zqt2}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l24 lab=vss}
T {min: static code} 45 655 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MI3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 840 0 0 {name=l26 lab=zqt3}
C {devices/lab_pin.sym} 20 870 0 0 {name=l27 lab=zqtb3}
C {devices/lab_pin.sym} 20 840 0 0 {name=l28 lab=vdd}
T {min: static code} 45 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MI3b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l29 lab=zqtb3}
C {devices/lab_pin.sym} -20 980 0 0 {name=l30 lab=zqt3}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 980 0 0 {name=l32 lab=vss}
T {min: static code} 45 935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MI4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l34 lab=zqt4}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l35 lab=zqtb4}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l36 lab=vdd}
T {min: static code} 45 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MI4b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l37 lab=zqtb4}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l38 lab=zqt4}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l40 lab=vss}
T {min: static code} 45 1215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MSpb l=0.13u w=30.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 440 30 0 0 {name=l43 lab=spb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l44 lab=vdd}
T {w 30.4u: switch under 15 pct of R_a} 465 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=RApb w=2e-6 l=3.289e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 110 0 0 {name=l45 lab=spb}
C {devices/lab_pin.sym} 420 170 0 0 {name=l46 lab=mpb}
T {461 ohm: 2 R_a share of 32 units} 465 95 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 280 0 0 {name=RBpb w=2e-6 l=2.467e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l47 lab=mpb}
C {devices/lab_pin.sym} 420 310 0 0 {name=l48 lab=ref}
T {355 ohm: 2 R_b share of 32 units} 465 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 420 0 0 {name=CBpb model=cap_cmim w=14.36e-6 l=14.36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l49 lab=ref}
C {devices/lab_pin.sym} 420 450 0 0 {name=l50 lab=mpb}
T {311.6 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 465 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=MSp0 l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 670 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 400 700 0 0 {name=l54 lab=zqtb0}
C {devices/lab_pin.sym} 440 730 0 0 {name=l55 lab=sp0}
C {devices/lab_pin.sym} 440 700 0 0 {name=l56 lab=vdd}
T {w 0.95u: switch under 15 pct of R_a} 465 655 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 840 0 0 {name=RAp0 w=0.5e-6 l=28.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 810 0 0 {name=l57 lab=sp0}
C {devices/lab_pin.sym} 420 870 0 0 {name=l58 lab=mp0}
T {14760 ohm: 2 R_a share of 1 unit} 465 795 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 980 0 0 {name=RBp0 w=0.5e-6 l=21.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 950 0 0 {name=l59 lab=mp0}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l60 lab=ref}
T {11352 ohm: 2 R_b share of 1 unit} 465 935 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1120 0 0 {name=CBp0 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l61 lab=ref}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l62 lab=mp0}
T {9.7 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 465 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1260 0 0 {name=MSp1 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l64 lab=zqtb1}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l65 lab=sp1}
C {devices/lab_pin.sym} 440 1260 0 0 {name=l66 lab=vdd}
T {w 1.9u: switch under 15 pct of R_a} 465 1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1400 0 0 {name=RAp1 w=0.5e-6 l=14.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l67 lab=sp1}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l68 lab=mp1}
T {7380 ohm: 2 R_a share of 2 units} 465 1355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1540 0 0 {name=RBp1 w=0.5e-6 l=10.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l69 lab=mp1}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l70 lab=ref}
T {5676 ohm: 2 R_b share of 2 units} 465 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1680 0 0 {name=CBp1 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l71 lab=ref}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l72 lab=mp1}
T {19.5 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 465 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1960 0 0 {name=MSp2 l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1930 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 400 1960 0 0 {name=l76 lab=zqtb2}
C {devices/lab_pin.sym} 440 1990 0 0 {name=l77 lab=sp2}
C {devices/lab_pin.sym} 440 1960 0 0 {name=l78 lab=vdd}
T {w 3.8u: switch under 15 pct of R_a} 465 1915 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 2100 0 0 {name=RAp2 w=0.5e-6 l=6.909e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l79 lab=sp2}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l80 lab=mp2}
T {3690 ohm: 2 R_a share of 4 units} 465 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 2240 0 0 {name=RBp2 w=0.5e-6 l=5.251e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l81 lab=mp2}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l82 lab=ref}
T {2838 ohm: 2 R_b share of 4 units} 465 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 2380 0 0 {name=CBp2 model=cap_cmim w=5.04e-6 l=5.04e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2350 0 0 {name=l83 lab=ref}
C {devices/lab_pin.sym} 420 2410 0 0 {name=l84 lab=mp2}
T {38.9 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 465 2335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MSp3 l=0.13u w=7.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l88 lab=zqtb3}
C {devices/lab_pin.sym} 860 30 0 0 {name=l89 lab=sp3}
C {devices/lab_pin.sym} 860 0 0 0 {name=l90 lab=vdd}
T {w 7.6u: switch under 15 pct of R_a} 885 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 140 0 0 {name=RAp3 w=1e-6 l=6.868e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 110 0 0 {name=l91 lab=sp3}
C {devices/lab_pin.sym} 840 170 0 0 {name=l92 lab=mp3}
T {1845 ohm: 2 R_a share of 8 units} 885 95 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 280 0 0 {name=RBp3 w=1e-6 l=5.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 250 0 0 {name=l93 lab=mp3}
C {devices/lab_pin.sym} 840 310 0 0 {name=l94 lab=ref}
T {1419 ohm: 2 R_b share of 8 units} 885 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=CBp3 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 390 0 0 {name=l95 lab=ref}
C {devices/lab_pin.sym} 840 450 0 0 {name=l96 lab=mp3}
T {77.9 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 885 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=MSp4 l=0.13u w=15.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 820 700 0 0 {name=l100 lab=zqtb4}
C {devices/lab_pin.sym} 860 730 0 0 {name=l101 lab=sp4}
C {devices/lab_pin.sym} 860 700 0 0 {name=l102 lab=vdd}
T {w 15.2u: switch under 15 pct of R_a} 885 655 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 840 0 0 {name=RAp4 w=1e-6 l=3.299e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 810 0 0 {name=l103 lab=sp4}
C {devices/lab_pin.sym} 840 870 0 0 {name=l104 lab=mp4}
T {922 ohm: 2 R_a share of 16 units} 885 795 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 980 0 0 {name=RBp4 w=1e-6 l=2.474e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 950 0 0 {name=l105 lab=mp4}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l106 lab=ref}
T {710 ohm: 2 R_b share of 16 units} 885 935 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1120 0 0 {name=CBp4 model=cap_cmim w=10.14e-6 l=10.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1090 0 0 {name=l107 lab=ref}
C {devices/lab_pin.sym} 840 1150 0 0 {name=l108 lab=mp4}
T {155.8 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 885 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MSnb l=0.13u w=11.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l111 lab=snb}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 860 1430 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l114 lab=vss}
T {w 11.2u: switch under 15 pct of R_a} 885 1355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1540 0 0 {name=RAnb w=2e-6 l=3.289e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l115 lab=snb}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l116 lab=mnb}
T {461 ohm: 2 R_a share of 32 units} 885 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1680 0 0 {name=RBnb w=2e-6 l=2.467e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1650 0 0 {name=l117 lab=mnb}
C {devices/lab_pin.sym} 840 1710 0 0 {name=l118 lab=ref}
T {355 ohm: 2 R_b share of 32 units} 885 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1820 0 0 {name=CBnb model=cap_cmim w=14.36e-6 l=14.36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l119 lab=ref}
C {devices/lab_pin.sym} 840 1850 0 0 {name=l120 lab=mnb}
T {311.6 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 885 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MSn0 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2070 0 0 {name=l123 lab=sn0}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l124 lab=zqt0}
C {devices/lab_pin.sym} 860 2130 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l126 lab=vss}
T {w 0.35u: switch under 15 pct of R_a} 885 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 2240 0 0 {name=RAn0 w=0.5e-6 l=28.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2210 0 0 {name=l127 lab=sn0}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l128 lab=mn0}
T {14760 ohm: 2 R_a share of 1 unit} 885 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 2380 0 0 {name=RBn0 w=0.5e-6 l=21.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2350 0 0 {name=l129 lab=mn0}
C {devices/lab_pin.sym} 840 2410 0 0 {name=l130 lab=ref}
T {11352 ohm: 2 R_b share of 1 unit} 885 2335 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2520 0 0 {name=CBn0 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2490 0 0 {name=l131 lab=ref}
C {devices/lab_pin.sym} 840 2550 0 0 {name=l132 lab=mn0}
T {9.7 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 885 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MSn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l133 lab=sn1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l134 lab=zqt1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l136 lab=vss}
T {w 0.7u: switch under 15 pct of R_a} 1305 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 140 0 0 {name=RAn1 w=0.5e-6 l=14.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 110 0 0 {name=l137 lab=sn1}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l138 lab=mn1}
T {7380 ohm: 2 R_a share of 2 units} 1305 95 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 280 0 0 {name=RBn1 w=0.5e-6 l=10.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l139 lab=mn1}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l140 lab=ref}
T {5676 ohm: 2 R_b share of 2 units} 1305 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 420 0 0 {name=CBn1 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l141 lab=ref}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l142 lab=mn1}
T {19.5 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 1305 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 700 0 0 {name=MSn2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 670 0 0 {name=l145 lab=sn2}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l146 lab=zqt2}
C {devices/lab_pin.sym} 1280 730 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l148 lab=vss}
T {w 1.4u: switch under 15 pct of R_a} 1305 655 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 840 0 0 {name=RAn2 w=0.5e-6 l=6.909e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l149 lab=sn2}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l150 lab=mn2}
T {3690 ohm: 2 R_a share of 4 units} 1305 795 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 980 0 0 {name=RBn2 w=0.5e-6 l=5.251e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 950 0 0 {name=l151 lab=mn2}
C {devices/lab_pin.sym} 1260 1010 0 0 {name=l152 lab=ref}
T {2838 ohm: 2 R_b share of 4 units} 1305 935 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1120 0 0 {name=CBn2 model=cap_cmim w=5.04e-6 l=5.04e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1090 0 0 {name=l153 lab=ref}
C {devices/lab_pin.sym} 1260 1150 0 0 {name=l154 lab=mn2}
T {38.9 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 1305 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=MSn3 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1370 0 0 {name=l157 lab=sn3}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l158 lab=zqt3}
C {devices/lab_pin.sym} 1280 1430 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l160 lab=vss}
T {w 2.8u: switch under 15 pct of R_a} 1305 1355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1540 0 0 {name=RAn3 w=1e-6 l=6.868e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 1510 0 0 {name=l161 lab=sn3}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l162 lab=mn3}
T {1845 ohm: 2 R_a share of 8 units} 1305 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1680 0 0 {name=RBn3 w=1e-6 l=5.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 1650 0 0 {name=l163 lab=mn3}
C {devices/lab_pin.sym} 1260 1710 0 0 {name=l164 lab=ref}
T {1419 ohm: 2 R_b share of 8 units} 1305 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1820 0 0 {name=CBn3 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1790 0 0 {name=l165 lab=ref}
C {devices/lab_pin.sym} 1260 1850 0 0 {name=l166 lab=mn3}
T {77.9 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 1305 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2100 0 0 {name=MSn4 l=0.13u w=5.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l169 lab=sn4}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l170 lab=zqt4}
C {devices/lab_pin.sym} 1280 2130 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l172 lab=vss}
T {w 5.6u: switch under 15 pct of R_a} 1305 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 2240 0 0 {name=RAn4 w=1e-6 l=3.299e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 2210 0 0 {name=l173 lab=sn4}
C {devices/lab_pin.sym} 1260 2270 0 0 {name=l174 lab=mn4}
T {922 ohm: 2 R_a share of 16 units} 1305 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 2380 0 0 {name=RBn4 w=1e-6 l=2.474e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 2350 0 0 {name=l175 lab=mn4}
C {devices/lab_pin.sym} 1260 2410 0 0 {name=l176 lab=ref}
T {710 ohm: 2 R_b share of 16 units} 1305 2335 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2520 0 0 {name=CBn4 model=cap_cmim w=10.14e-6 l=10.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2490 0 0 {name=l177 lab=ref}
C {devices/lab_pin.sym} 1260 2550 0 0 {name=l178 lab=mn4}
T {155.8 fF: C_b share for tau near 110 ps, bottom plate on the R_a side} 1305 2475 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -460 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -440 0 0 {name=p2 lab=zqt4}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=zqt3}
C {devices/ipin.sym} -400 -400 0 0 {name=p4 lab=zqt2}
C {devices/ipin.sym} -400 -380 0 0 {name=p5 lab=zqt1}
C {devices/ipin.sym} -400 -360 0 0 {name=p6 lab=zqt0}
C {devices/iopin.sym} -400 -340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
