v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MZ0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=zqp0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=zqpb0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min: static code} 45 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MZ0b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 lab=zqpb0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 lab=zqp0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l8 lab=vss}
T {min: static code} 45 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MZ1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l10 lab=zqp1}
C {devices/lab_pin.sym} 20 310 0 0 {name=l11 lab=zqpb1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l12 lab=vdd}
T {min: static code} 45 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MZ1b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=zqpb1}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 lab=zqp1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 lab=vss}
T {min: static code} 45 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MZ2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 560 0 0 {name=l18 lab=zqp2}
C {devices/lab_pin.sym} 20 590 0 0 {name=l19 lab=zqpb2}
C {devices/lab_pin.sym} 20 560 0 0 {name=l20 lab=vdd}
T {min: static code} 45 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MZ2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l21 lab=zqpb2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l22 lab=zqp2}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l24 lab=vss}
T {min: static code} 45 655 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MZ3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 840 0 0 {name=l26 lab=zqp3}
C {devices/lab_pin.sym} 20 870 0 0 {name=l27 lab=zqpb3}
C {devices/lab_pin.sym} 20 840 0 0 {name=l28 lab=vdd}
T {min: static code} 45 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MZ3b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l29 lab=zqpb3}
C {devices/lab_pin.sym} -20 980 0 0 {name=l30 lab=zqp3}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 980 0 0 {name=l32 lab=vss}
T {min: static code} 45 935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MZ4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l34 lab=zqp4}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l35 lab=zqpb4}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l36 lab=vdd}
T {min: static code} 45 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MZ4b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l37 lab=zqpb4}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l38 lab=zqp4}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l40 lab=vss}
T {min: static code} 45 1215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MAa l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l42 lab=c}
C {devices/lab_pin.sym} 440 30 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} 440 0 0 0 {name=l44 lab=vdd}
T {w 100u: fan-out 2.3 onto D and the segments} 465 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=MAb l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 0 {name=l45 lab=a}
C {devices/lab_pin.sym} 400 140 0 0 {name=l46 lab=c}
C {devices/lab_pin.sym} 440 170 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 140 0 0 {name=l48 lab=vss}
T {w 60u: P/N as D} 465 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=MDa l=0.13u w=150u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 400 280 0 0 {name=l50 lab=a}
C {devices/lab_pin.sym} 440 310 0 0 {name=l51 lab=pre}
C {devices/lab_pin.sym} 440 280 0 0 {name=l52 lab=vdd}
T {w 150u: carries pre with the code at 0 for ten drawn slices, and holds the slowest pad edge at ss_hot (125u gave 0.2 ps more)} 465 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=MDb l=0.13u w=86u ng=43 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 0 {name=l53 lab=pre}
C {devices/lab_pin.sym} 400 420 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 440 450 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 440 420 0 0 {name=l56 lab=vss}
T {w 86u: carries pre with the code at 0 for ten drawn slices, and holds the slowest pad edge at ss_hot (72u gave 0.2 ps more)} 465 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP0a l=0.13u w=5.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l58 lab=zqpb0}
C {devices/lab_pin.sym} 860 30 0 0 {name=l59 lab=pp0}
C {devices/lab_pin.sym} 860 0 0 0 {name=l60 lab=vdd}
T {w 5.4u: static enable, twice the data device} 885 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 140 0 0 {name=MP0b l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 110 0 0 {name=l61 lab=pp0}
C {devices/lab_pin.sym} 820 140 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 860 170 0 0 {name=l63 lab=pre}
C {devices/lab_pin.sym} 860 140 0 0 {name=l64 lab=vdd}
T {w 2.7u: 1 code step of pull-up} 885 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 280 0 0 {name=MN0a l=0.13u w=1.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l65 lab=pre}
C {devices/lab_pin.sym} 820 280 0 0 {name=l66 lab=a}
C {devices/lab_pin.sym} 860 310 0 0 {name=l67 lab=nn0}
C {devices/lab_pin.sym} 860 280 0 0 {name=l68 lab=vss}
T {w 1.44u: 1 code step of pull-down} 885 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=MN0b l=0.13u w=2.88u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 390 0 0 {name=l69 lab=nn0}
C {devices/lab_pin.sym} 820 420 0 0 {name=l70 lab=zqn0}
C {devices/lab_pin.sym} 860 450 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 860 420 0 0 {name=l72 lab=vss}
T {w 2.88u: static enable, twice the data device} 885 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 560 0 0 {name=MP1a l=0.13u w=10.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 530 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 820 560 0 0 {name=l74 lab=zqpb1}
C {devices/lab_pin.sym} 860 590 0 0 {name=l75 lab=pp1}
C {devices/lab_pin.sym} 860 560 0 0 {name=l76 lab=vdd}
T {w 10.8u: static enable, twice the data device} 885 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=MP1b l=0.13u w=5.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 0 {name=l77 lab=pp1}
C {devices/lab_pin.sym} 820 700 0 0 {name=l78 lab=a}
C {devices/lab_pin.sym} 860 730 0 0 {name=l79 lab=pre}
C {devices/lab_pin.sym} 860 700 0 0 {name=l80 lab=vdd}
T {w 5.4u: 2 code steps of pull-up} 885 655 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=MN1a l=0.13u w=2.88u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 810 0 0 {name=l81 lab=pre}
C {devices/lab_pin.sym} 820 840 0 0 {name=l82 lab=a}
C {devices/lab_pin.sym} 860 870 0 0 {name=l83 lab=nn1}
C {devices/lab_pin.sym} 860 840 0 0 {name=l84 lab=vss}
T {w 2.88u: 2 code steps of pull-down} 885 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 980 0 0 {name=MN1b l=0.13u w=5.76u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 0 {name=l85 lab=nn1}
C {devices/lab_pin.sym} 820 980 0 0 {name=l86 lab=zqn1}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 860 980 0 0 {name=l88 lab=vss}
T {w 5.76u: static enable, twice the data device} 885 935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1120 0 0 {name=MP2a l=0.13u w=21.6u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l90 lab=zqpb2}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l91 lab=pp2}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l92 lab=vdd}
T {w 21.6u: static enable, twice the data device} 885 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1260 0 0 {name=MP2b l=0.13u w=10.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l93 lab=pp2}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l94 lab=a}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l95 lab=pre}
C {devices/lab_pin.sym} 860 1260 0 0 {name=l96 lab=vdd}
T {w 10.8u: 4 code steps of pull-up} 885 1215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MN2a l=0.13u w=5.76u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l97 lab=pre}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l98 lab=a}
C {devices/lab_pin.sym} 860 1430 0 0 {name=l99 lab=nn2}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l100 lab=vss}
T {w 5.76u: 4 code steps of pull-down} 885 1355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=MN2b l=0.13u w=11.52u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 0 0 {name=l101 lab=nn2}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l102 lab=zqn2}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 860 1540 0 0 {name=l104 lab=vss}
T {w 11.52u: static enable, twice the data device} 885 1495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1680 0 0 {name=MP3a l=0.13u w=43.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1650 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l106 lab=zqpb3}
C {devices/lab_pin.sym} 860 1710 0 0 {name=l107 lab=pp3}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l108 lab=vdd}
T {w 43.2u: static enable, twice the data device} 885 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MP3b l=0.13u w=21.6u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l109 lab=pp3}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l110 lab=a}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l111 lab=pre}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l112 lab=vdd}
T {w 21.6u: 8 code steps of pull-up} 885 1775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1960 0 0 {name=MN3a l=0.13u w=11.52u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1930 0 0 {name=l113 lab=pre}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l114 lab=a}
C {devices/lab_pin.sym} 860 1990 0 0 {name=l115 lab=nn3}
C {devices/lab_pin.sym} 860 1960 0 0 {name=l116 lab=vss}
T {w 11.52u: 8 code steps of pull-down} 885 1915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MN3b l=0.13u w=23.04u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2070 0 0 {name=l117 lab=nn3}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l118 lab=zqn3}
C {devices/lab_pin.sym} 860 2130 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l120 lab=vss}
T {w 23.04u: static enable, twice the data device} 885 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2240 0 0 {name=MP4a l=0.13u w=86.4u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2210 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l122 lab=zqpb4}
C {devices/lab_pin.sym} 860 2270 0 0 {name=l123 lab=pp4}
C {devices/lab_pin.sym} 860 2240 0 0 {name=l124 lab=vdd}
T {w 86.4u: static enable, twice the data device} 885 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2380 0 0 {name=MP4b l=0.13u w=43.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2350 0 0 {name=l125 lab=pp4}
C {devices/lab_pin.sym} 820 2380 0 0 {name=l126 lab=a}
C {devices/lab_pin.sym} 860 2410 0 0 {name=l127 lab=pre}
C {devices/lab_pin.sym} 860 2380 0 0 {name=l128 lab=vdd}
T {w 43.2u: 16 code steps of pull-up} 885 2335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2520 0 0 {name=MN4a l=0.13u w=23.04u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2490 0 0 {name=l129 lab=pre}
C {devices/lab_pin.sym} 820 2520 0 0 {name=l130 lab=a}
C {devices/lab_pin.sym} 860 2550 0 0 {name=l131 lab=nn4}
C {devices/lab_pin.sym} 860 2520 0 0 {name=l132 lab=vss}
T {w 23.04u: 16 code steps of pull-down} 885 2475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN4b l=0.13u w=46.08u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l133 lab=nn4}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l134 lab=zqn4}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l136 lab=vss}
T {w 46.08u: static enable, twice the data device} 1305 -45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 140 0 0 {name=CW1 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 1260 110 0 0 {name=l137 lab=a}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l138 lab=vss}
T {a runs along the D fingers} 1305 95 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 280 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l139 lab=pre}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l140 lab=vss}
T {pre stub inside the cell} 1305 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=MBa l=0.13u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 400 560 0 0 {name=l142 lab=in}
C {devices/lab_pin.sym} 440 590 0 0 {name=l143 lab=b}
C {devices/lab_pin.sym} 440 560 0 0 {name=l144 lab=vdd}
T {w 9u: 14 um of gate on so, which ser4 drives through two TGs} 465 515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=MBb l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 670 0 0 {name=l145 lab=b}
C {devices/lab_pin.sym} 400 700 0 0 {name=l146 lab=in}
C {devices/lab_pin.sym} 440 730 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 440 700 0 0 {name=l148 lab=vss}
T {w 5u: 14 um of gate on so, which ser4 drives through two TGs} 465 655 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=MCa l=0.13u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 810 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 400 840 0 0 {name=l150 lab=b}
C {devices/lab_pin.sym} 440 870 0 0 {name=l151 lab=c}
C {devices/lab_pin.sym} 440 840 0 0 {name=l152 lab=vdd}
T {w 30u: fan-out 3.4} 465 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 980 0 0 {name=MCb l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 0 {name=l153 lab=c}
C {devices/lab_pin.sym} 400 980 0 0 {name=l154 lab=b}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 440 980 0 0 {name=l156 lab=vss}
T {w 18u: fan-out 3.4} 465 935 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 420 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l157 lab=b}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l158 lab=vss}
T {b runs along the C fingers} 1305 375 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 560 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l159 lab=c}
C {devices/lab_pin.sym} 1260 590 0 0 {name=l160 lab=vss}
T {c runs along the A fingers} 1305 515 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -580 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=zqp4}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=zqp3}
C {devices/ipin.sym} -400 -520 0 0 {name=p4 lab=zqp2}
C {devices/ipin.sym} -400 -500 0 0 {name=p5 lab=zqp1}
C {devices/ipin.sym} -400 -480 0 0 {name=p6 lab=zqp0}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=zqn4}
C {devices/ipin.sym} -400 -440 0 0 {name=p8 lab=zqn3}
C {devices/ipin.sym} -400 -420 0 0 {name=p9 lab=zqn2}
C {devices/ipin.sym} -400 -400 0 0 {name=p10 lab=zqn1}
C {devices/ipin.sym} -400 -380 0 0 {name=p11 lab=zqn0}
C {devices/opin.sym} -400 -360 0 0 {name=p12 lab=pre}
C {devices/iopin.sym} -400 -340 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p14 lab=vss}
