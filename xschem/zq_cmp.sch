v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mg1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND of clk and en, drives one inverter} 30 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mg2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND of clk and en} 230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mg3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down, twice the width of one leg} 430 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=ng}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mg4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down} 630 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mg5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the tail switch and four precharge gates} 830 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=ck}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mg6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ck falls with the same delay as it rises} 1030 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ck}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=ckb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Me1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static enable, minimum inverter} 1230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=enb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Me2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static enable, minimum inverter} 1430 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mb0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes the 50 uA of iref, L 1u for mirror accuracy} 1630 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=iref}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the bias when enabled, no DC current} 1830 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=iref}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds both tails off when disabled} 2030 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {216 fF: holds nb against the latch tail's edges} 2230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mt l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preamp tail 1:1, 50 uA} 30 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l47 lab=tp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 lab=nb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Ml l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch tail 2:1, 100 uA, no iref means no decision} 230 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l51 lab=tl2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l52 lab=nb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Md1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {divider switch, about 30 ohm, 0.15 pct of a leg} 430 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l56 lab=enb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l57 lab=vt}
C {devices/lab_pin.sym} 420 300 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rd1 w=2e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm, 308 um2 so the ratio holds to 0.1 pct} 630 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 270 0 0 {name=l59 lab=vt}
C {devices/lab_pin.sym} 600 330 0 0 {name=l60 lab=ref}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rd2 w=2e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm, equal to Rd1: ref at vdd/2} 830 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l61 lab=ref}
C {devices/lab_pin.sym} 800 330 0 0 {name=l62 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=Md2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {divider switch, equal resistance to Md1 at tt} 1030 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l63 lab=vb}
C {devices/lab_pin.sym} 980 300 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cd model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {486 fF: ref holds against the preamp's kick, 5 ns with the divider} 1230 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l67 lab=ref}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M1 l=1.2u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {58 um2 for 0.7 mV sigma, moderate inversion for gain} 1430 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l69 lab=an}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l70 lab=in}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l71 lab=tp}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M2 l=1.2u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 1630 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l73 lab=ap}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l74 lab=ref}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l75 lab=tp}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm: gain 6 to 8, output near 0.7 V for the latch pair} 1830 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l78 lab=an}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R2 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 2030 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l80 lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=Mc l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch on ck, above the current-limited Ml} 2230 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l81 lab=tl}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l83 lab=tl2}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2: its offset divided by the preamp gain} 30 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l85 lab=xa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l86 lab=ap}
C {devices/lab_pin.sym} 20 630 0 0 {name=l87 lab=tl}
C {devices/lab_pin.sym} 20 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M3} 230 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l89 lab=xb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l90 lab=an}
C {devices/lab_pin.sym} 220 630 0 0 {name=l91 lab=tl}
C {devices/lab_pin.sym} 220 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled, 1 um2 for matching} 430 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l93 lab=la}
C {devices/lab_pin.sym} 380 600 0 0 {name=l94 lab=lb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l95 lab=xa}
C {devices/lab_pin.sym} 420 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 630 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l97 lab=lb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l98 lab=la}
C {devices/lab_pin.sym} 620 630 0 0 {name=l99 lab=xb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled, 1 um2 for matching} 830 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l102 lab=lb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l103 lab=la}
C {devices/lab_pin.sym} 820 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M7} 1030 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l106 lab=la}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l107 lab=lb}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of la within the low half of ck} 1230 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l111 lab=la}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of lb} 1430 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l115 lab=lb}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of xa clears the last decision} 1630 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=ck}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l119 lab=xa}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of xb} 1830 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l122 lab=ck}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l123 lab=xb}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Ms1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak: s rises only once la is well below the other side} 2030 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l126 lab=la}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l127 lab=s}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong: trip near 0.35 V, after the latch has split} 2230 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l129 lab=s}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l130 lab=la}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Ms1} 30 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l134 lab=lb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l135 lab=r}
C {devices/lab_pin.sym} 20 900 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=Mr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Ms2} 230 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l137 lab=r}
C {devices/lab_pin.sym} 180 900 0 0 {name=l138 lab=lb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mq1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR3 pull-up stack, four times the NMOS} 430 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l142 lab=r}
C {devices/lab_pin.sym} 420 930 0 0 {name=l143 lab=q1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mq2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR3 pull-up stack} 630 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l145 lab=q1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l146 lab=enb}
C {devices/lab_pin.sym} 620 930 0 0 {name=l147 lab=q2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Mq3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR3 pull-up stack} 830 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l149 lab=q2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l150 lab=qbn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l151 lab=qn}
C {devices/lab_pin.sym} 820 900 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Mq4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR3 pull-down} 1030 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l153 lab=qn}
C {devices/lab_pin.sym} 980 900 0 0 {name=l154 lab=r}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mq5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears qn while disabled} 1230 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l157 lab=qn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mq6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR3 pull-down} 1430 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l161 lab=qn}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l162 lab=qbn}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Mp1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR2 pull-up stack} 1630 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l166 lab=s}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l167 lab=p1}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=Mp2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR2 pull-up stack} 1830 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l169 lab=p1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l170 lab=qn}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l171 lab=qbn}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Mp3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR2 pull-down} 2030 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l173 lab=qbn}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l174 lab=s}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=Mp4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR2 pull-down} 2230 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l177 lab=qbn}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l178 lab=qn}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mo1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the output mux and route} 30 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l182 lab=qbn}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l183 lab=q}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mo2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the output mux and route} 230 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l185 lab=q}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l186 lab=qbn}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mo3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same load as q} 430 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l190 lab=qn}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l191 lab=qb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mo4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same load as q} 630 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l193 lab=qb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l194 lab=qn}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
T {ck route to the latch} 830 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l197 lab=ck}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=Cw2 model=cparasitic C=4f spiceprefix=X}
T {in route to the preamp} 1030 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l199 lab=in}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
T {output route} 1230 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l201 lab=q}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
T {output route} 1430 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l203 lab=qb}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l204 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
