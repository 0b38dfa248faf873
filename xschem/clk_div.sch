v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mcip l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ck_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first inversion of cp, light load on the line} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mcin l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ck_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {P/N 1.6: equal rise and fall} 345 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mcpp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ck_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=cp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {drives four pass-gate gates and the wire} 645 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mcpn l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=cp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ck_b}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {P/N 1.6: equal rise and fall} 945 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mcgn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ck}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=ck_pass}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {0.5u: set against the ci inverter so both latches capture alike, phase error under 4 ps} 1245 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mcgp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ck_pass}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=ck}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {same width as its NMOS} 1545 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mcnp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=ck_pass}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=cn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {same as the cp inverter} 45 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mcnn l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=cn}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=ck_pass}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=vss}
T {P/N 1.6: equal rise and fall} 345 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=Ccp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l33 lab=cp}
C {devices/lab_pin.sym} 600 280 0 0 {name=l34 lab=vss}
T {wire to both latches} 645 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=Ccn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=l35 lab=cn}
C {devices/lab_pin.sym} 900 280 0 0 {name=l36 lab=vss}
T {wire to both latches} 945 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Mtu0n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l37 lab=ck1}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l38 lab=cp}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l39 lab=u0}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l40 lab=vss}
T {1.5u: charges the 20 fF driver gate against the keeper} 1245 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mtu0p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l41 lab=u0}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l42 lab=cn}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l43 lab=ck1}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l44 lab=vdd}
T {same width as its NMOS} 1545 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mtu2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 lab=ck3}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=cp}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=u2}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 lab=vss}
T {1.5u: charges the 20 fF driver gate against the keeper} 45 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mtu2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l49 lab=u2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=cn}
C {devices/lab_pin.sym} 320 530 0 0 {name=l51 lab=ck3}
C {devices/lab_pin.sym} 320 500 0 0 {name=l52 lab=vdd}
T {same width as its NMOS} 345 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Makp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l54 lab=u0}
C {devices/lab_pin.sym} 620 530 0 0 {name=l55 lab=u2}
C {devices/lab_pin.sym} 620 500 0 0 {name=l56 lab=vdd}
T {0.2/0.3u, l 0.2u: holds the ring between edges} 645 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Makn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l57 lab=u2}
C {devices/lab_pin.sym} 880 500 0 0 {name=l58 lab=u0}
C {devices/lab_pin.sym} 920 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 920 500 0 0 {name=l60 lab=vss}
T {weak: the pass gate overpowers it} 945 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=Majp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=u2}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 lab=u0}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 lab=vdd}
T {same as the other keeper inverter} 1245 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Majn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l65 lab=u0}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=u2}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l68 lab=vss}
T {weak} 1545 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Maleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l69 lab=u0}
C {devices/lab_pin.sym} -20 750 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l72 lab=vss}
T {0.15/4u, a few uA: leaves the latch resolved at the .op and at power-up} 45 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mtu1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l73 lab=ck2}
C {devices/lab_pin.sym} 280 750 0 0 {name=l74 lab=cn}
C {devices/lab_pin.sym} 320 780 0 0 {name=l75 lab=u1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l76 lab=vss}
T {1.5u: charges the 20 fF driver gate against the keeper} 345 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Mtu1p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l77 lab=u1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l78 lab=cp}
C {devices/lab_pin.sym} 620 780 0 0 {name=l79 lab=ck2}
C {devices/lab_pin.sym} 620 750 0 0 {name=l80 lab=vdd}
T {same width as its NMOS} 645 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=Mtu3n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l81 lab=ck0}
C {devices/lab_pin.sym} 880 750 0 0 {name=l82 lab=cn}
C {devices/lab_pin.sym} 920 780 0 0 {name=l83 lab=u3}
C {devices/lab_pin.sym} 920 750 0 0 {name=l84 lab=vss}
T {1.5u: charges the 20 fF driver gate against the keeper} 945 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Mtu3p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=u3}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=cp}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l87 lab=ck0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=vdd}
T {same width as its NMOS} 1245 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=Mbkp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l90 lab=u1}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l91 lab=u3}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l92 lab=vdd}
T {0.2/0.3u, l 0.2u: holds the ring between edges} 1545 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mbkn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l93 lab=u3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l94 lab=u1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l96 lab=vss}
T {weak: the pass gate overpowers it} 45 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mbjp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l98 lab=u3}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l99 lab=u1}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l100 lab=vdd}
T {same as the other keeper inverter} 345 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mbjn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l101 lab=u1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l102 lab=u3}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l104 lab=vss}
T {weak} 645 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mbleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l105 lab=u1}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l108 lab=vss}
T {0.15/4u, a few uA: leaves the latch resolved at the .op and at power-up} 945 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Md0p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l110 lab=u0}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l111 lab=ck0}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l112 lab=vdd}
T {8u pull-up: the rising edge samples; drives clk_buf in the receiver and ser4 in the transmitter} 1245 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Md0n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l113 lab=ck0}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l114 lab=u0}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l116 lab=vss}
T {3u: the falling edge only ends the phase} 1545 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=Cw0 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l117 lab=ck0}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l118 lab=vss}
T {clock wire to clk_buf or ser4} 45 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=Md1p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l120 lab=u1}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l121 lab=ck1}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l122 lab=vdd}
T {8u pull-up, as Md0p} 345 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=Md1n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l123 lab=ck1}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l124 lab=u1}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l126 lab=vss}
T {3u: the falling edge only ends the phase} 645 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1250 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l127 lab=ck1}
C {devices/lab_pin.sym} 900 1280 0 0 {name=l128 lab=vss}
T {clock wire to clk_buf or ser4} 945 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=Md2p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l130 lab=u2}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l131 lab=ck2}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l132 lab=vdd}
T {8u pull-up, as Md0p} 1245 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=Md2n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l133 lab=ck2}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l134 lab=u2}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l136 lab=vss}
T {3u: the falling edge only ends the phase} 1545 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l137 lab=ck2}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l138 lab=vss}
T {clock wire to clk_buf or ser4} 45 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Md3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l140 lab=u3}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l141 lab=ck3}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l142 lab=vdd}
T {8u pull-up, as Md0p} 345 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Md3n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l143 lab=ck3}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l144 lab=u3}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l146 lab=vss}
T {3u: the falling edge only ends the phase} 645 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l147 lab=ck3}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l148 lab=vss}
T {clock wire to clk_buf or ser4} 945 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mwaman l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l149 lab=word1_b}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l150 lab=ck2}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l151 lab=wam_n}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l152 lab=vss}
T {small: 1.6 ns to settle} 1245 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=Mwamap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l153 lab=wam_n}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l154 lab=ck0}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l155 lab=word1_b}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l156 lab=vdd}
T {same width as its NMOS} 1545 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=Mwambn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l157 lab=word1}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l158 lab=ck2}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l159 lab=wam_nb}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l160 lab=vss}
T {small, as its pair} 45 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=Mwambp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l161 lab=wam_nb}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l162 lab=ck0}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l163 lab=word1}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l164 lab=vdd}
T {same width as its NMOS} 345 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1750 0 0 {name=Mwamkp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l166 lab=wam_n}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l167 lab=wam_nb}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l168 lab=vdd}
T {same holding as the ring} 645 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=Mwamkn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l169 lab=wam_nb}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l170 lab=wam_n}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l172 lab=vss}
T {weak: the pass gate overpowers it} 945 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=Mwamjp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l174 lab=wam_nb}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l175 lab=wam_n}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l176 lab=vdd}
T {same as the other keeper inverter} 1245 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=Mwamjn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l177 lab=wam_n}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l178 lab=wam_nb}
C {devices/lab_pin.sym} 1520 1780 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1520 1750 0 0 {name=l180 lab=vss}
T {weak} 1545 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Mwamleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l181 lab=wam_n}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l184 lab=vss}
T {0.15/4u, a few uA: leaves the latch resolved at the .op and at power-up} 45 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=Mwamop l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l186 lab=wam_nb}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l187 lab=wam_q}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l188 lab=vdd}
T {buffers the latch node} 345 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=Mwamon l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l189 lab=wam_q}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l190 lab=wam_nb}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l192 lab=vss}
T {P/N 1.6: equal rise and fall} 645 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=Mwamrp l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l194 lab=wam_n}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l195 lab=wam_qb}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l196 lab=vdd}
T {buffers the other latch node} 945 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=Mwamrn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l197 lab=wam_qb}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l198 lab=wam_n}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l200 lab=vss}
T {P/N 1.6: equal rise and fall} 1245 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=Mwasan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l201 lab=wam_q}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l202 lab=ck0}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l203 lab=was_n}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l204 lab=vss}
T {small: 1.6 ns to settle} 1545 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=Mwasap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l205 lab=was_n}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l206 lab=ck2}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l207 lab=wam_q}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l208 lab=vdd}
T {same width as its NMOS} 45 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2250 0 0 {name=Mwasbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l209 lab=wam_qb}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l210 lab=ck0}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l211 lab=was_nb}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l212 lab=vss}
T {small, as its pair} 345 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=Mwasbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l213 lab=was_nb}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l214 lab=ck2}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l215 lab=wam_qb}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l216 lab=vdd}
T {same width as its NMOS} 645 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2250 0 0 {name=Mwaskp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 880 2250 0 0 {name=l218 lab=was_n}
C {devices/lab_pin.sym} 920 2280 0 0 {name=l219 lab=was_nb}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l220 lab=vdd}
T {same holding as the ring} 945 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=Mwaskn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l221 lab=was_nb}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l222 lab=was_n}
C {devices/lab_pin.sym} 1220 2280 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1220 2250 0 0 {name=l224 lab=vss}
T {weak: the pass gate overpowers it} 1245 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2250 0 0 {name=Mwasjp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l226 lab=was_nb}
C {devices/lab_pin.sym} 1520 2280 0 0 {name=l227 lab=was_n}
C {devices/lab_pin.sym} 1520 2250 0 0 {name=l228 lab=vdd}
T {same as the other keeper inverter} 1545 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=Mwasjn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l229 lab=was_n}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l230 lab=was_nb}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l232 lab=vss}
T {weak} 45 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=Mwasleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l233 lab=was_n}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l236 lab=vss}
T {0.15/4u, a few uA: leaves the latch resolved at the .op and at power-up} 345 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=Mwasop l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l238 lab=was_nb}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l239 lab=word0}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l240 lab=vdd}
T {buffers the latch node} 645 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=Mwason l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l241 lab=word0}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l242 lab=was_nb}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l244 lab=vss}
T {P/N 1.6: equal rise and fall} 945 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=Mwasrp l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l246 lab=was_n}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l247 lab=word0_b}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l248 lab=vdd}
T {buffers the other latch node} 1245 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=Mwasrn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2470 0 0 {name=l249 lab=word0_b}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l250 lab=was_n}
C {devices/lab_pin.sym} 1520 2530 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1520 2500 0 0 {name=l252 lab=vss}
T {P/N 1.6: equal rise and fall} 1545 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2750 0 0 {name=Mwbman l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l253 lab=word0}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l254 lab=ck2}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l255 lab=wbm_n}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l256 lab=vss}
T {small: 1.6 ns to settle} 45 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2750 0 0 {name=Mwbmap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2720 0 0 {name=l257 lab=wbm_n}
C {devices/lab_pin.sym} 280 2750 0 0 {name=l258 lab=ck0}
C {devices/lab_pin.sym} 320 2780 0 0 {name=l259 lab=word0}
C {devices/lab_pin.sym} 320 2750 0 0 {name=l260 lab=vdd}
T {same width as its NMOS} 345 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2750 0 0 {name=Mwbmbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2720 0 0 {name=l261 lab=word0_b}
C {devices/lab_pin.sym} 580 2750 0 0 {name=l262 lab=ck2}
C {devices/lab_pin.sym} 620 2780 0 0 {name=l263 lab=wbm_nb}
C {devices/lab_pin.sym} 620 2750 0 0 {name=l264 lab=vss}
T {small, as its pair} 645 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2750 0 0 {name=Mwbmbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2720 0 0 {name=l265 lab=wbm_nb}
C {devices/lab_pin.sym} 880 2750 0 0 {name=l266 lab=ck0}
C {devices/lab_pin.sym} 920 2780 0 0 {name=l267 lab=word0_b}
C {devices/lab_pin.sym} 920 2750 0 0 {name=l268 lab=vdd}
T {same width as its NMOS} 945 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2750 0 0 {name=Mwbmkp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2720 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=l270 lab=wbm_n}
C {devices/lab_pin.sym} 1220 2780 0 0 {name=l271 lab=wbm_nb}
C {devices/lab_pin.sym} 1220 2750 0 0 {name=l272 lab=vdd}
T {same holding as the ring} 1245 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2750 0 0 {name=Mwbmkn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2720 0 0 {name=l273 lab=wbm_nb}
C {devices/lab_pin.sym} 1480 2750 0 0 {name=l274 lab=wbm_n}
C {devices/lab_pin.sym} 1520 2780 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1520 2750 0 0 {name=l276 lab=vss}
T {weak: the pass gate overpowers it} 1545 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mwbmjp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l278 lab=wbm_nb}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l279 lab=wbm_n}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l280 lab=vdd}
T {same as the other keeper inverter} 45 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=Mwbmjn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l281 lab=wbm_n}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l282 lab=wbm_nb}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l284 lab=vss}
T {weak} 345 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=Mwbmleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l285 lab=wbm_n}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l288 lab=vss}
T {0.15/4u, a few uA: leaves the latch resolved at the .op and at power-up} 645 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=Mwbmop l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l290 lab=wbm_nb}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l291 lab=wbm_q}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l292 lab=vdd}
T {buffers the latch node} 945 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=Mwbmon l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l293 lab=wbm_q}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l294 lab=wbm_nb}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l296 lab=vss}
T {P/N 1.6: equal rise and fall} 1245 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=Mwbmrp l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l298 lab=wbm_n}
C {devices/lab_pin.sym} 1520 3030 0 0 {name=l299 lab=wbm_qb}
C {devices/lab_pin.sym} 1520 3000 0 0 {name=l300 lab=vdd}
T {buffers the other latch node} 1545 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=Mwbmrn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3220 0 0 {name=l301 lab=wbm_qb}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l302 lab=wbm_n}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l304 lab=vss}
T {P/N 1.6: equal rise and fall} 45 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3250 0 0 {name=Mwbsan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3220 0 0 {name=l305 lab=wbm_q}
C {devices/lab_pin.sym} 280 3250 0 0 {name=l306 lab=ck0}
C {devices/lab_pin.sym} 320 3280 0 0 {name=l307 lab=wbs_n}
C {devices/lab_pin.sym} 320 3250 0 0 {name=l308 lab=vss}
T {small: 1.6 ns to settle} 345 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3250 0 0 {name=Mwbsap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3220 0 0 {name=l309 lab=wbs_n}
C {devices/lab_pin.sym} 580 3250 0 0 {name=l310 lab=ck2}
C {devices/lab_pin.sym} 620 3280 0 0 {name=l311 lab=wbm_q}
C {devices/lab_pin.sym} 620 3250 0 0 {name=l312 lab=vdd}
T {same width as its NMOS} 645 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3250 0 0 {name=Mwbsbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3220 0 0 {name=l313 lab=wbm_qb}
C {devices/lab_pin.sym} 880 3250 0 0 {name=l314 lab=ck0}
C {devices/lab_pin.sym} 920 3280 0 0 {name=l315 lab=wbs_nb}
C {devices/lab_pin.sym} 920 3250 0 0 {name=l316 lab=vss}
T {small, as its pair} 945 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3250 0 0 {name=Mwbsbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3220 0 0 {name=l317 lab=wbs_nb}
C {devices/lab_pin.sym} 1180 3250 0 0 {name=l318 lab=ck2}
C {devices/lab_pin.sym} 1220 3280 0 0 {name=l319 lab=wbm_qb}
C {devices/lab_pin.sym} 1220 3250 0 0 {name=l320 lab=vdd}
T {same width as its NMOS} 1245 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3250 0 0 {name=Mwbskp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3220 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1480 3250 0 0 {name=l322 lab=wbs_n}
C {devices/lab_pin.sym} 1520 3280 0 0 {name=l323 lab=wbs_nb}
C {devices/lab_pin.sym} 1520 3250 0 0 {name=l324 lab=vdd}
T {same holding as the ring} 1545 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=Mwbskn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l325 lab=wbs_nb}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l326 lab=wbs_n}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l328 lab=vss}
T {weak: the pass gate overpowers it} 45 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3500 0 0 {name=Mwbsjp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3470 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l330 lab=wbs_nb}
C {devices/lab_pin.sym} 320 3530 0 0 {name=l331 lab=wbs_n}
C {devices/lab_pin.sym} 320 3500 0 0 {name=l332 lab=vdd}
T {same as the other keeper inverter} 345 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3500 0 0 {name=Mwbsjn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3470 0 0 {name=l333 lab=wbs_n}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l334 lab=wbs_nb}
C {devices/lab_pin.sym} 620 3530 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 620 3500 0 0 {name=l336 lab=vss}
T {weak} 645 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3500 0 0 {name=Mwbsleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3470 0 0 {name=l337 lab=wbs_n}
C {devices/lab_pin.sym} 880 3500 0 0 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 920 3530 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 920 3500 0 0 {name=l340 lab=vss}
T {0.15/4u, a few uA: leaves the latch resolved at the .op and at power-up} 945 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3500 0 0 {name=Mwbsop l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3470 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l342 lab=wbs_nb}
C {devices/lab_pin.sym} 1220 3530 0 0 {name=l343 lab=word1}
C {devices/lab_pin.sym} 1220 3500 0 0 {name=l344 lab=vdd}
T {buffers the latch node} 1245 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3500 0 0 {name=Mwbson l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3470 0 0 {name=l345 lab=word1}
C {devices/lab_pin.sym} 1480 3500 0 0 {name=l346 lab=wbs_nb}
C {devices/lab_pin.sym} 1520 3530 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1520 3500 0 0 {name=l348 lab=vss}
T {P/N 1.6: equal rise and fall} 1545 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3750 0 0 {name=Mwbsrp l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3720 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} -20 3750 0 0 {name=l350 lab=wbs_n}
C {devices/lab_pin.sym} 20 3780 0 0 {name=l351 lab=word1_b}
C {devices/lab_pin.sym} 20 3750 0 0 {name=l352 lab=vdd}
T {buffers the other latch node} 45 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3750 0 0 {name=Mwbsrn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3720 0 0 {name=l353 lab=word1_b}
C {devices/lab_pin.sym} 280 3750 0 0 {name=l354 lab=wbs_n}
C {devices/lab_pin.sym} 320 3780 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 320 3750 0 0 {name=l356 lab=vss}
T {P/N 1.6: equal rise and fall} 345 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3750 0 0 {name=Mdwp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3720 0 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 580 3750 0 0 {name=l358 lab=word0_b}
C {devices/lab_pin.sym} 620 3780 0 0 {name=l359 lab=wck}
C {devices/lab_pin.sym} 620 3750 0 0 {name=l360 lab=vdd}
T {drives the core clock pin} 645 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3750 0 0 {name=Mdwn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3720 0 0 {name=l361 lab=wck}
C {devices/lab_pin.sym} 880 3750 0 0 {name=l362 lab=word0_b}
C {devices/lab_pin.sym} 920 3780 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 920 3750 0 0 {name=l364 lab=vss}
T {P/N 1.6: equal rise and fall} 945 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3750 0 0 {name=Cww model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3720 0 0 {name=l365 lab=wck}
C {devices/lab_pin.sym} 1200 3780 0 0 {name=l366 lab=vss}
T {wire to the core} 1245 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3750 0 0 {name=Mdum1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3720 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 1480 3750 0 0 {name=l368 lab=ck1}
C {devices/lab_pin.sym} 1520 3780 0 0 {name=l369 lab=vss}
C {devices/lab_pin.sym} 1520 3750 0 0 {name=l370 lab=vss}
T {gate load: the word-clock gates on ck0 and ck2, and des4's clock pins where des4 is clocked straight from the divider} 1545 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=Mdum1p l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l371 lab=vdd}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l372 lab=ck1}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l373 lab=vdd}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l374 lab=vdd}
T {PMOS half of the same gate load} 45 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4000 0 0 {name=Mdum3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3970 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 280 4000 0 0 {name=l376 lab=ck3}
C {devices/lab_pin.sym} 320 4030 0 0 {name=l377 lab=vss}
C {devices/lab_pin.sym} 320 4000 0 0 {name=l378 lab=vss}
T {gate load: des4 clock pins (10 fF) and the word-clock gates on ck0 and ck2} 345 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=Mdum3p l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3970 0 0 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l380 lab=ck3}
C {devices/lab_pin.sym} 620 4030 0 0 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 620 4000 0 0 {name=l382 lab=vdd}
T {PMOS half of the same gate load} 645 3940 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ck}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=ck0}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=ck1}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=ck2}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=ck3}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=wck}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
