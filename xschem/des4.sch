v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=q0}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=q1}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=q2}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=q3}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=ck0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=ck2}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=rq0}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=rq1}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=rq2}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=rq3}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
T {INPUT INVERTERS} -540 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -480 30 0 1 {name=l2 lab=q0_n}
C {devices/lab_pin.sym} -520 0 0 0 {name=l3 lab=q0}
C {devices/lab_pin.sym} -480 0 0 1 {name=l4 lab=vdd}
T {0.5u: under 1 fF on the SR latch} -540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 130 0 1 {name=l5 lab=q0_n}
C {devices/lab_pin.sym} -480 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -520 160 0 0 {name=l7 lab=q0}
C {devices/lab_pin.sym} -480 160 0 1 {name=l8 lab=vss}
T {0.3u: under 1 fF on the SR latch} -540 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 320 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 290 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -480 350 0 1 {name=l10 lab=q1_n}
C {devices/lab_pin.sym} -520 320 0 0 {name=l11 lab=q1}
C {devices/lab_pin.sym} -480 320 0 1 {name=l12 lab=vdd}
T {0.5u: under 1 fF on the SR latch} -540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 480 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 450 0 1 {name=l13 lab=q1_n}
C {devices/lab_pin.sym} -480 510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -520 480 0 0 {name=l15 lab=q1}
C {devices/lab_pin.sym} -480 480 0 1 {name=l16 lab=vss}
T {0.3u: under 1 fF on the SR latch} -540 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 640 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 610 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -480 670 0 1 {name=l18 lab=q2_n}
C {devices/lab_pin.sym} -520 640 0 0 {name=l19 lab=q2}
C {devices/lab_pin.sym} -480 640 0 1 {name=l20 lab=vdd}
T {0.5u: under 1 fF on the SR latch} -540 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 800 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 770 0 1 {name=l21 lab=q2_n}
C {devices/lab_pin.sym} -480 830 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -520 800 0 0 {name=l23 lab=q2}
C {devices/lab_pin.sym} -480 800 0 1 {name=l24 lab=vss}
T {0.3u: under 1 fF on the SR latch} -540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 960 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 930 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -480 990 0 1 {name=l26 lab=q3_n}
C {devices/lab_pin.sym} -520 960 0 0 {name=l27 lab=q3}
C {devices/lab_pin.sym} -480 960 0 1 {name=l28 lab=vdd}
T {0.5u: under 1 fF on the SR latch} -540 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1120 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 1090 0 1 {name=l29 lab=q3_n}
C {devices/lab_pin.sym} -480 1150 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} -520 1120 0 0 {name=l31 lab=q3}
C {devices/lab_pin.sym} -480 1120 0 1 {name=l32 lab=vss}
T {0.3u: under 1 fF on the SR latch} -540 1160 0 0 0.15 0.15 {}
T {q0 AND q1 ONTO ck2} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=a0_m1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l34 lab=q0_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l35 lab=ck0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {TG 0.5u: D is quiet at the edge} -40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l37 lab=q0_n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l38 lab=a0_m1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l39 lab=ck2}
C {devices/lab_pin.sym} 20 160 0 1 {name=l40 lab=vdd}
T {TG 0.5u: D is quiet at the edge} -40 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l42 lab=a0_m2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l43 lab=a0_m1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l44 lab=vdd}
T {0.8u: mobility ratio} -40 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l45 lab=a0_m2}
C {devices/lab_pin.sym} 20 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l47 lab=a0_m1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l48 lab=vss}
T {0.5u: one TG load} -40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l50 lab=a0_mkp}
C {devices/lab_pin.sym} -20 640 0 0 {name=l51 lab=a0_m2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=vdd}
T {keeper 0.3u: TG wins} -40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l53 lab=a0_mkp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l54 lab=a0_m1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l55 lab=ck0}
C {devices/lab_pin.sym} 20 800 0 1 {name=l56 lab=vdd}
T {keeper 0.3u: TG wins} -40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l57 lab=a0_m1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l58 lab=a0_mkn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l59 lab=ck2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l60 lab=vss}
T {keeper 0.3u: TG wins} -40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l61 lab=a0_mkn}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l63 lab=a0_m2}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l64 lab=vss}
T {keeper 0.3u: TG wins} -40 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l65 lab=a0_s1}
C {devices/lab_pin.sym} 280 30 0 1 {name=l66 lab=a0_m2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l67 lab=ck2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l68 lab=vss}
T {TG 0.5u: slave follows master} 220 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 1 {name=l69 lab=a0_m2}
C {devices/lab_pin.sym} 280 190 0 1 {name=l70 lab=a0_s1}
C {devices/lab_pin.sym} 240 160 0 0 {name=l71 lab=ck0}
C {devices/lab_pin.sym} 280 160 0 1 {name=l72 lab=vdd}
T {TG 0.5u: slave follows master} 220 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 280 350 0 1 {name=l74 lab=held0}
C {devices/lab_pin.sym} 240 320 0 0 {name=l75 lab=a0_s1}
C {devices/lab_pin.sym} 280 320 0 1 {name=l76 lab=vdd}
T {0.8u: mobility ratio} 220 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l77 lab=held0}
C {devices/lab_pin.sym} 280 510 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 240 480 0 0 {name=l79 lab=a0_s1}
C {devices/lab_pin.sym} 280 480 0 1 {name=l80 lab=vss}
T {0.5u: keeper and one TG} 220 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 280 670 0 1 {name=l82 lab=a0_skp}
C {devices/lab_pin.sym} 240 640 0 0 {name=l83 lab=held0}
C {devices/lab_pin.sym} 280 640 0 1 {name=l84 lab=vdd}
T {keeper 0.3u: TG wins} 220 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l85 lab=a0_skp}
C {devices/lab_pin.sym} 280 830 0 1 {name=l86 lab=a0_s1}
C {devices/lab_pin.sym} 240 800 0 0 {name=l87 lab=ck2}
C {devices/lab_pin.sym} 280 800 0 1 {name=l88 lab=vdd}
T {keeper 0.3u: TG wins} 220 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l89 lab=a0_s1}
C {devices/lab_pin.sym} 280 990 0 1 {name=l90 lab=a0_skn}
C {devices/lab_pin.sym} 240 960 0 0 {name=l91 lab=ck0}
C {devices/lab_pin.sym} 280 960 0 1 {name=l92 lab=vss}
T {keeper 0.3u: TG wins} 220 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1120 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1090 0 1 {name=l93 lab=a0_skn}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l95 lab=held0}
C {devices/lab_pin.sym} 280 1120 0 1 {name=l96 lab=vss}
T {keeper 0.3u: TG wins} 220 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l97 lab=a1_m1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l98 lab=q1_n}
C {devices/lab_pin.sym} 500 0 0 0 {name=l99 lab=ck0}
C {devices/lab_pin.sym} 540 0 0 1 {name=l100 lab=vss}
T {TG 0.5u: D is quiet at the edge} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l101 lab=q1_n}
C {devices/lab_pin.sym} 540 190 0 1 {name=l102 lab=a1_m1}
C {devices/lab_pin.sym} 500 160 0 0 {name=l103 lab=ck2}
C {devices/lab_pin.sym} 540 160 0 1 {name=l104 lab=vdd}
T {TG 0.5u: D is quiet at the edge} 480 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 540 350 0 1 {name=l106 lab=a1_m2}
C {devices/lab_pin.sym} 500 320 0 0 {name=l107 lab=a1_m1}
C {devices/lab_pin.sym} 540 320 0 1 {name=l108 lab=vdd}
T {0.8u: mobility ratio} 480 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l109 lab=a1_m2}
C {devices/lab_pin.sym} 540 510 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 500 480 0 0 {name=l111 lab=a1_m1}
C {devices/lab_pin.sym} 540 480 0 1 {name=l112 lab=vss}
T {0.5u: one TG load} 480 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 540 670 0 1 {name=l114 lab=a1_mkp}
C {devices/lab_pin.sym} 500 640 0 0 {name=l115 lab=a1_m2}
C {devices/lab_pin.sym} 540 640 0 1 {name=l116 lab=vdd}
T {keeper 0.3u: TG wins} 480 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l117 lab=a1_mkp}
C {devices/lab_pin.sym} 540 830 0 1 {name=l118 lab=a1_m1}
C {devices/lab_pin.sym} 500 800 0 0 {name=l119 lab=ck0}
C {devices/lab_pin.sym} 540 800 0 1 {name=l120 lab=vdd}
T {keeper 0.3u: TG wins} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l121 lab=a1_m1}
C {devices/lab_pin.sym} 540 990 0 1 {name=l122 lab=a1_mkn}
C {devices/lab_pin.sym} 500 960 0 0 {name=l123 lab=ck2}
C {devices/lab_pin.sym} 540 960 0 1 {name=l124 lab=vss}
T {keeper 0.3u: TG wins} 480 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l125 lab=a1_mkn}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l127 lab=a1_m2}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l128 lab=vss}
T {keeper 0.3u: TG wins} 480 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l129 lab=a1_s1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l130 lab=a1_m2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l131 lab=ck2}
C {devices/lab_pin.sym} 800 0 0 1 {name=l132 lab=vss}
T {TG 0.5u: slave follows master} 740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 1 {name=l133 lab=a1_m2}
C {devices/lab_pin.sym} 800 190 0 1 {name=l134 lab=a1_s1}
C {devices/lab_pin.sym} 760 160 0 0 {name=l135 lab=ck0}
C {devices/lab_pin.sym} 800 160 0 1 {name=l136 lab=vdd}
T {TG 0.5u: slave follows master} 740 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 1 {name=l138 lab=held1}
C {devices/lab_pin.sym} 760 320 0 0 {name=l139 lab=a1_s1}
C {devices/lab_pin.sym} 800 320 0 1 {name=l140 lab=vdd}
T {0.8u: mobility ratio} 740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l141 lab=held1}
C {devices/lab_pin.sym} 800 510 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 760 480 0 0 {name=l143 lab=a1_s1}
C {devices/lab_pin.sym} 800 480 0 1 {name=l144 lab=vss}
T {0.5u: keeper and one TG} 740 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 800 670 0 1 {name=l146 lab=a1_skp}
C {devices/lab_pin.sym} 760 640 0 0 {name=l147 lab=held1}
C {devices/lab_pin.sym} 800 640 0 1 {name=l148 lab=vdd}
T {keeper 0.3u: TG wins} 740 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l149 lab=a1_skp}
C {devices/lab_pin.sym} 800 830 0 1 {name=l150 lab=a1_s1}
C {devices/lab_pin.sym} 760 800 0 0 {name=l151 lab=ck2}
C {devices/lab_pin.sym} 800 800 0 1 {name=l152 lab=vdd}
T {keeper 0.3u: TG wins} 740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l153 lab=a1_s1}
C {devices/lab_pin.sym} 800 990 0 1 {name=l154 lab=a1_skn}
C {devices/lab_pin.sym} 760 960 0 0 {name=l155 lab=ck0}
C {devices/lab_pin.sym} 800 960 0 1 {name=l156 lab=vss}
T {keeper 0.3u: TG wins} 740 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l157 lab=a1_skn}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 760 1120 0 0 {name=l159 lab=held1}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l160 lab=vss}
T {keeper 0.3u: TG wins} 740 1160 0 0 0.15 0.15 {}
T {THEN ONTO ck0} 1160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l161 lab=b0_m1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l162 lab=held0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l163 lab=ck2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l164 lab=vss}
T {TG 0.5u: D is quiet at the edge} 1160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l165 lab=held0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l166 lab=b0_m1}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l167 lab=ck0}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l168 lab=vdd}
T {TG 0.5u: D is quiet at the edge} 1160 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M43 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l170 lab=b0_m2}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l171 lab=b0_m1}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l172 lab=vdd}
T {0.8u: mobility ratio} 1160 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l173 lab=b0_m2}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l175 lab=b0_m1}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l176 lab=vss}
T {0.5u: one TG load} 1160 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l178 lab=b0_mkp}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l179 lab=b0_m2}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l180 lab=vdd}
T {keeper 0.3u: TG wins} 1160 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l181 lab=b0_mkp}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l182 lab=b0_m1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l183 lab=ck2}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l184 lab=vdd}
T {keeper 0.3u: TG wins} 1160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l185 lab=b0_m1}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l186 lab=b0_mkn}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l187 lab=ck0}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l188 lab=vss}
T {keeper 0.3u: TG wins} 1160 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l189 lab=b0_mkn}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l191 lab=b0_m2}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l192 lab=vss}
T {keeper 0.3u: TG wins} 1160 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l193 lab=b0_s1}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l194 lab=b0_m2}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l195 lab=ck0}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l196 lab=vss}
T {TG 0.5u: slave follows master} 1420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l197 lab=b0_m2}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l198 lab=b0_s1}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l199 lab=ck2}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l200 lab=vdd}
T {TG 0.5u: slave follows master} 1420 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=M51 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l202 lab=b0_s2}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l203 lab=b0_s1}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l204 lab=vdd}
T {0.8u: mobility ratio} 1420 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 480 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l205 lab=b0_s2}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l207 lab=b0_s1}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l208 lab=vss}
T {0.5u: keeper and one TG} 1420 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 640 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l210 lab=b0_skp}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l211 lab=b0_s2}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l212 lab=vdd}
T {keeper 0.3u: TG wins} 1420 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l213 lab=b0_skp}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l214 lab=b0_s1}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l215 lab=ck0}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l216 lab=vdd}
T {keeper 0.3u: TG wins} 1420 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 960 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 930 0 1 {name=l217 lab=b0_s1}
C {devices/lab_pin.sym} 1480 990 0 1 {name=l218 lab=b0_skn}
C {devices/lab_pin.sym} 1440 960 0 0 {name=l219 lab=ck2}
C {devices/lab_pin.sym} 1480 960 0 1 {name=l220 lab=vss}
T {keeper 0.3u: TG wins} 1420 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1120 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1090 0 1 {name=l221 lab=b0_skn}
C {devices/lab_pin.sym} 1480 1150 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l223 lab=b0_s2}
C {devices/lab_pin.sym} 1480 1120 0 1 {name=l224 lab=vss}
T {keeper 0.3u: TG wins} 1420 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1280 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1480 1310 0 1 {name=l226 lab=rq0}
C {devices/lab_pin.sym} 1440 1280 0 0 {name=l227 lab=b0_s2}
C {devices/lab_pin.sym} 1480 1280 0 1 {name=l228 lab=vdd}
T {2u: core flop input and wire} 1420 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1440 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1410 0 1 {name=l229 lab=rq0}
C {devices/lab_pin.sym} 1480 1470 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1440 1440 0 0 {name=l231 lab=b0_s2}
C {devices/lab_pin.sym} 1480 1440 0 1 {name=l232 lab=vss}
T {1u: core flop input and wire} 1420 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 0 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l233 lab=b1_m1}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l234 lab=held1}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l235 lab=ck2}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l236 lab=vss}
T {TG 0.5u: D is quiet at the edge} 1680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 160 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 130 0 1 {name=l237 lab=held1}
C {devices/lab_pin.sym} 1740 190 0 1 {name=l238 lab=b1_m1}
C {devices/lab_pin.sym} 1700 160 0 0 {name=l239 lab=ck0}
C {devices/lab_pin.sym} 1740 160 0 1 {name=l240 lab=vdd}
T {TG 0.5u: D is quiet at the edge} 1680 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 320 0 0 {name=M61 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 290 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1740 350 0 1 {name=l242 lab=b1_m2}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l243 lab=b1_m1}
C {devices/lab_pin.sym} 1740 320 0 1 {name=l244 lab=vdd}
T {0.8u: mobility ratio} 1680 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 480 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l245 lab=b1_m2}
C {devices/lab_pin.sym} 1740 510 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l247 lab=b1_m1}
C {devices/lab_pin.sym} 1740 480 0 1 {name=l248 lab=vss}
T {0.5u: one TG load} 1680 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 640 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 610 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1740 670 0 1 {name=l250 lab=b1_mkp}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l251 lab=b1_m2}
C {devices/lab_pin.sym} 1740 640 0 1 {name=l252 lab=vdd}
T {keeper 0.3u: TG wins} 1680 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 800 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 770 0 1 {name=l253 lab=b1_mkp}
C {devices/lab_pin.sym} 1740 830 0 1 {name=l254 lab=b1_m1}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l255 lab=ck2}
C {devices/lab_pin.sym} 1740 800 0 1 {name=l256 lab=vdd}
T {keeper 0.3u: TG wins} 1680 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 960 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 930 0 1 {name=l257 lab=b1_m1}
C {devices/lab_pin.sym} 1740 990 0 1 {name=l258 lab=b1_mkn}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l259 lab=ck0}
C {devices/lab_pin.sym} 1740 960 0 1 {name=l260 lab=vss}
T {keeper 0.3u: TG wins} 1680 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1120 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 1090 0 1 {name=l261 lab=b1_mkn}
C {devices/lab_pin.sym} 1740 1150 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1700 1120 0 0 {name=l263 lab=b1_m2}
C {devices/lab_pin.sym} 1740 1120 0 1 {name=l264 lab=vss}
T {keeper 0.3u: TG wins} 1680 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l265 lab=b1_s1}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l266 lab=b1_m2}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l267 lab=ck0}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l268 lab=vss}
T {TG 0.5u: slave follows master} 1940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 160 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l269 lab=b1_m2}
C {devices/lab_pin.sym} 2000 190 0 1 {name=l270 lab=b1_s1}
C {devices/lab_pin.sym} 1960 160 0 0 {name=l271 lab=ck2}
C {devices/lab_pin.sym} 2000 160 0 1 {name=l272 lab=vdd}
T {TG 0.5u: slave follows master} 1940 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 320 0 0 {name=M69 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 2000 350 0 1 {name=l274 lab=b1_s2}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l275 lab=b1_s1}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l276 lab=vdd}
T {0.8u: mobility ratio} 1940 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 480 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 450 0 1 {name=l277 lab=b1_s2}
C {devices/lab_pin.sym} 2000 510 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1960 480 0 0 {name=l279 lab=b1_s1}
C {devices/lab_pin.sym} 2000 480 0 1 {name=l280 lab=vss}
T {0.5u: keeper and one TG} 1940 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 640 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 610 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l282 lab=b1_skp}
C {devices/lab_pin.sym} 1960 640 0 0 {name=l283 lab=b1_s2}
C {devices/lab_pin.sym} 2000 640 0 1 {name=l284 lab=vdd}
T {keeper 0.3u: TG wins} 1940 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 800 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l285 lab=b1_skp}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l286 lab=b1_s1}
C {devices/lab_pin.sym} 1960 800 0 0 {name=l287 lab=ck0}
C {devices/lab_pin.sym} 2000 800 0 1 {name=l288 lab=vdd}
T {keeper 0.3u: TG wins} 1940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 960 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l289 lab=b1_s1}
C {devices/lab_pin.sym} 2000 990 0 1 {name=l290 lab=b1_skn}
C {devices/lab_pin.sym} 1960 960 0 0 {name=l291 lab=ck2}
C {devices/lab_pin.sym} 2000 960 0 1 {name=l292 lab=vss}
T {keeper 0.3u: TG wins} 1940 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1120 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1090 0 1 {name=l293 lab=b1_skn}
C {devices/lab_pin.sym} 2000 1150 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 1960 1120 0 0 {name=l295 lab=b1_s2}
C {devices/lab_pin.sym} 2000 1120 0 1 {name=l296 lab=vss}
T {keeper 0.3u: TG wins} 1940 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1280 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1250 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 2000 1310 0 1 {name=l298 lab=rq1}
C {devices/lab_pin.sym} 1960 1280 0 0 {name=l299 lab=b1_s2}
C {devices/lab_pin.sym} 2000 1280 0 1 {name=l300 lab=vdd}
T {2u: core flop input and wire} 1940 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1440 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1410 0 1 {name=l301 lab=rq1}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 1960 1440 0 0 {name=l303 lab=b1_s2}
C {devices/lab_pin.sym} 2000 1440 0 1 {name=l304 lab=vss}
T {1u: core flop input and wire} 1940 1480 0 0 0.15 0.15 {}
T {q2 AND q3 ONTO ck0} 1160 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l305 lab=b2_m1}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l306 lab=q2_n}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l307 lab=ck2}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l308 lab=vss}
T {TG 0.5u: D is quiet at the edge} 1160 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2160 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l309 lab=q2_n}
C {devices/lab_pin.sym} 1220 2190 0 1 {name=l310 lab=b2_m1}
C {devices/lab_pin.sym} 1180 2160 0 0 {name=l311 lab=ck0}
C {devices/lab_pin.sym} 1220 2160 0 1 {name=l312 lab=vdd}
T {TG 0.5u: D is quiet at the edge} 1160 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2320 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2290 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1220 2350 0 1 {name=l314 lab=b2_m2}
C {devices/lab_pin.sym} 1180 2320 0 0 {name=l315 lab=b2_m1}
C {devices/lab_pin.sym} 1220 2320 0 1 {name=l316 lab=vdd}
T {0.8u: mobility ratio} 1160 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2480 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2450 0 1 {name=l317 lab=b2_m2}
C {devices/lab_pin.sym} 1220 2510 0 1 {name=l318 lab=vss}
C {devices/lab_pin.sym} 1180 2480 0 0 {name=l319 lab=b2_m1}
C {devices/lab_pin.sym} 1220 2480 0 1 {name=l320 lab=vss}
T {0.5u: one TG load} 1160 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2640 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2610 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l322 lab=b2_mkp}
C {devices/lab_pin.sym} 1180 2640 0 0 {name=l323 lab=b2_m2}
C {devices/lab_pin.sym} 1220 2640 0 1 {name=l324 lab=vdd}
T {keeper 0.3u: TG wins} 1160 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l325 lab=b2_mkp}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l326 lab=b2_m1}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l327 lab=ck2}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l328 lab=vdd}
T {keeper 0.3u: TG wins} 1160 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2960 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l329 lab=b2_m1}
C {devices/lab_pin.sym} 1220 2990 0 1 {name=l330 lab=b2_mkn}
C {devices/lab_pin.sym} 1180 2960 0 0 {name=l331 lab=ck0}
C {devices/lab_pin.sym} 1220 2960 0 1 {name=l332 lab=vss}
T {keeper 0.3u: TG wins} 1160 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3090 0 1 {name=l333 lab=b2_mkn}
C {devices/lab_pin.sym} 1220 3150 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 1180 3120 0 0 {name=l335 lab=b2_m2}
C {devices/lab_pin.sym} 1220 3120 0 1 {name=l336 lab=vss}
T {keeper 0.3u: TG wins} 1160 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2000 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1970 0 1 {name=l337 lab=b2_s1}
C {devices/lab_pin.sym} 1480 2030 0 1 {name=l338 lab=b2_m2}
C {devices/lab_pin.sym} 1440 2000 0 0 {name=l339 lab=ck0}
C {devices/lab_pin.sym} 1480 2000 0 1 {name=l340 lab=vss}
T {TG 0.5u: slave follows master} 1420 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2160 0 0 {name=M86 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2130 0 1 {name=l341 lab=b2_m2}
C {devices/lab_pin.sym} 1480 2190 0 1 {name=l342 lab=b2_s1}
C {devices/lab_pin.sym} 1440 2160 0 0 {name=l343 lab=ck2}
C {devices/lab_pin.sym} 1480 2160 0 1 {name=l344 lab=vdd}
T {TG 0.5u: slave follows master} 1420 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2320 0 0 {name=M87 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2290 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 1480 2350 0 1 {name=l346 lab=b2_s2}
C {devices/lab_pin.sym} 1440 2320 0 0 {name=l347 lab=b2_s1}
C {devices/lab_pin.sym} 1480 2320 0 1 {name=l348 lab=vdd}
T {0.8u: mobility ratio} 1420 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2480 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2450 0 1 {name=l349 lab=b2_s2}
C {devices/lab_pin.sym} 1480 2510 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 1440 2480 0 0 {name=l351 lab=b2_s1}
C {devices/lab_pin.sym} 1480 2480 0 1 {name=l352 lab=vss}
T {0.5u: keeper and one TG} 1420 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2640 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2610 0 1 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 1480 2670 0 1 {name=l354 lab=b2_skp}
C {devices/lab_pin.sym} 1440 2640 0 0 {name=l355 lab=b2_s2}
C {devices/lab_pin.sym} 1480 2640 0 1 {name=l356 lab=vdd}
T {keeper 0.3u: TG wins} 1420 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2800 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2770 0 1 {name=l357 lab=b2_skp}
C {devices/lab_pin.sym} 1480 2830 0 1 {name=l358 lab=b2_s1}
C {devices/lab_pin.sym} 1440 2800 0 0 {name=l359 lab=ck0}
C {devices/lab_pin.sym} 1480 2800 0 1 {name=l360 lab=vdd}
T {keeper 0.3u: TG wins} 1420 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2960 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2930 0 1 {name=l361 lab=b2_s1}
C {devices/lab_pin.sym} 1480 2990 0 1 {name=l362 lab=b2_skn}
C {devices/lab_pin.sym} 1440 2960 0 0 {name=l363 lab=ck2}
C {devices/lab_pin.sym} 1480 2960 0 1 {name=l364 lab=vss}
T {keeper 0.3u: TG wins} 1420 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3120 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 3090 0 1 {name=l365 lab=b2_skn}
C {devices/lab_pin.sym} 1480 3150 0 1 {name=l366 lab=vss}
C {devices/lab_pin.sym} 1440 3120 0 0 {name=l367 lab=b2_s2}
C {devices/lab_pin.sym} 1480 3120 0 1 {name=l368 lab=vss}
T {keeper 0.3u: TG wins} 1420 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3280 0 0 {name=M93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 3250 0 1 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 1480 3310 0 1 {name=l370 lab=rq2}
C {devices/lab_pin.sym} 1440 3280 0 0 {name=l371 lab=b2_s2}
C {devices/lab_pin.sym} 1480 3280 0 1 {name=l372 lab=vdd}
T {2u: core flop input and wire} 1420 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3440 0 0 {name=M94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 3410 0 1 {name=l373 lab=rq2}
C {devices/lab_pin.sym} 1480 3470 0 1 {name=l374 lab=vss}
C {devices/lab_pin.sym} 1440 3440 0 0 {name=l375 lab=b2_s2}
C {devices/lab_pin.sym} 1480 3440 0 1 {name=l376 lab=vss}
T {1u: core flop input and wire} 1420 3480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2000 0 0 {name=M95 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 1970 0 1 {name=l377 lab=b3_m1}
C {devices/lab_pin.sym} 1740 2030 0 1 {name=l378 lab=q3_n}
C {devices/lab_pin.sym} 1700 2000 0 0 {name=l379 lab=ck2}
C {devices/lab_pin.sym} 1740 2000 0 1 {name=l380 lab=vss}
T {TG 0.5u: D is quiet at the edge} 1680 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2160 0 0 {name=M96 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 2130 0 1 {name=l381 lab=q3_n}
C {devices/lab_pin.sym} 1740 2190 0 1 {name=l382 lab=b3_m1}
C {devices/lab_pin.sym} 1700 2160 0 0 {name=l383 lab=ck0}
C {devices/lab_pin.sym} 1740 2160 0 1 {name=l384 lab=vdd}
T {TG 0.5u: D is quiet at the edge} 1680 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2320 0 0 {name=M97 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 2290 0 1 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 1740 2350 0 1 {name=l386 lab=b3_m2}
C {devices/lab_pin.sym} 1700 2320 0 0 {name=l387 lab=b3_m1}
C {devices/lab_pin.sym} 1740 2320 0 1 {name=l388 lab=vdd}
T {0.8u: mobility ratio} 1680 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2480 0 0 {name=M98 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 2450 0 1 {name=l389 lab=b3_m2}
C {devices/lab_pin.sym} 1740 2510 0 1 {name=l390 lab=vss}
C {devices/lab_pin.sym} 1700 2480 0 0 {name=l391 lab=b3_m1}
C {devices/lab_pin.sym} 1740 2480 0 1 {name=l392 lab=vss}
T {0.5u: one TG load} 1680 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2640 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 2610 0 1 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 1740 2670 0 1 {name=l394 lab=b3_mkp}
C {devices/lab_pin.sym} 1700 2640 0 0 {name=l395 lab=b3_m2}
C {devices/lab_pin.sym} 1740 2640 0 1 {name=l396 lab=vdd}
T {keeper 0.3u: TG wins} 1680 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2800 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 2770 0 1 {name=l397 lab=b3_mkp}
C {devices/lab_pin.sym} 1740 2830 0 1 {name=l398 lab=b3_m1}
C {devices/lab_pin.sym} 1700 2800 0 0 {name=l399 lab=ck2}
C {devices/lab_pin.sym} 1740 2800 0 1 {name=l400 lab=vdd}
T {keeper 0.3u: TG wins} 1680 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2960 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 2930 0 1 {name=l401 lab=b3_m1}
C {devices/lab_pin.sym} 1740 2990 0 1 {name=l402 lab=b3_mkn}
C {devices/lab_pin.sym} 1700 2960 0 0 {name=l403 lab=ck0}
C {devices/lab_pin.sym} 1740 2960 0 1 {name=l404 lab=vss}
T {keeper 0.3u: TG wins} 1680 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 3120 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 3090 0 1 {name=l405 lab=b3_mkn}
C {devices/lab_pin.sym} 1740 3150 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 1700 3120 0 0 {name=l407 lab=b3_m2}
C {devices/lab_pin.sym} 1740 3120 0 1 {name=l408 lab=vss}
T {keeper 0.3u: TG wins} 1680 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2000 0 0 {name=M103 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l409 lab=b3_s1}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l410 lab=b3_m2}
C {devices/lab_pin.sym} 1960 2000 0 0 {name=l411 lab=ck0}
C {devices/lab_pin.sym} 2000 2000 0 1 {name=l412 lab=vss}
T {TG 0.5u: slave follows master} 1940 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2160 0 0 {name=M104 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=l413 lab=b3_m2}
C {devices/lab_pin.sym} 2000 2190 0 1 {name=l414 lab=b3_s1}
C {devices/lab_pin.sym} 1960 2160 0 0 {name=l415 lab=ck2}
C {devices/lab_pin.sym} 2000 2160 0 1 {name=l416 lab=vdd}
T {TG 0.5u: slave follows master} 1940 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2320 0 0 {name=M105 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 2290 0 1 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 2000 2350 0 1 {name=l418 lab=b3_s2}
C {devices/lab_pin.sym} 1960 2320 0 0 {name=l419 lab=b3_s1}
C {devices/lab_pin.sym} 2000 2320 0 1 {name=l420 lab=vdd}
T {0.8u: mobility ratio} 1940 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2480 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 2450 0 1 {name=l421 lab=b3_s2}
C {devices/lab_pin.sym} 2000 2510 0 1 {name=l422 lab=vss}
C {devices/lab_pin.sym} 1960 2480 0 0 {name=l423 lab=b3_s1}
C {devices/lab_pin.sym} 2000 2480 0 1 {name=l424 lab=vss}
T {0.5u: keeper and one TG} 1940 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2640 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 2610 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 2000 2670 0 1 {name=l426 lab=b3_skp}
C {devices/lab_pin.sym} 1960 2640 0 0 {name=l427 lab=b3_s2}
C {devices/lab_pin.sym} 2000 2640 0 1 {name=l428 lab=vdd}
T {keeper 0.3u: TG wins} 1940 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2800 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 2770 0 1 {name=l429 lab=b3_skp}
C {devices/lab_pin.sym} 2000 2830 0 1 {name=l430 lab=b3_s1}
C {devices/lab_pin.sym} 1960 2800 0 0 {name=l431 lab=ck0}
C {devices/lab_pin.sym} 2000 2800 0 1 {name=l432 lab=vdd}
T {keeper 0.3u: TG wins} 1940 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2960 0 0 {name=M109 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 2930 0 1 {name=l433 lab=b3_s1}
C {devices/lab_pin.sym} 2000 2990 0 1 {name=l434 lab=b3_skn}
C {devices/lab_pin.sym} 1960 2960 0 0 {name=l435 lab=ck2}
C {devices/lab_pin.sym} 2000 2960 0 1 {name=l436 lab=vss}
T {keeper 0.3u: TG wins} 1940 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 3120 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 3090 0 1 {name=l437 lab=b3_skn}
C {devices/lab_pin.sym} 2000 3150 0 1 {name=l438 lab=vss}
C {devices/lab_pin.sym} 1960 3120 0 0 {name=l439 lab=b3_s2}
C {devices/lab_pin.sym} 2000 3120 0 1 {name=l440 lab=vss}
T {keeper 0.3u: TG wins} 1940 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 3280 0 0 {name=M111 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 3250 0 1 {name=l441 lab=vdd}
C {devices/lab_pin.sym} 2000 3310 0 1 {name=l442 lab=rq3}
C {devices/lab_pin.sym} 1960 3280 0 0 {name=l443 lab=b3_s2}
C {devices/lab_pin.sym} 2000 3280 0 1 {name=l444 lab=vdd}
T {2u: core flop input and wire} 1940 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 3440 0 0 {name=M112 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 3410 0 1 {name=l445 lab=rq3}
C {devices/lab_pin.sym} 2000 3470 0 1 {name=l446 lab=vss}
C {devices/lab_pin.sym} 1960 3440 0 0 {name=l447 lab=b3_s2}
C {devices/lab_pin.sym} 2000 3440 0 1 {name=l448 lab=vss}
T {1u: core flop input and wire} 1940 3480 0 0 0.15 0.15 {}
T {WIRE LOADS} 2560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l449 lab=q0}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l450 lab=vss}
T {wire from the slicer} 2560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l451 lab=rq0}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l452 lab=vss}
T {wire to the core} 2760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l453 lab=q1}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l454 lab=vss}
T {wire from the slicer} 2560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l455 lab=rq1}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l456 lab=vss}
T {wire to the core} 2760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l457 lab=q2}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l458 lab=vss}
T {wire from the slicer} 2560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l459 lab=rq2}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l460 lab=vss}
T {wire to the core} 2760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l461 lab=q3}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l462 lab=vss}
T {wire from the slicer} 2560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l463 lab=rq3}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l464 lab=vss}
T {wire to the core} 2760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l465 lab=ck0}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l466 lab=vss}
T {clock wire along the flops} 2960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=C10 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l467 lab=ck2}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l468 lab=vss}
T {clock wire along the flops} 2960 240 0 0 0.15 0.15 {}
