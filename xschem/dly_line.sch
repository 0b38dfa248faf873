v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2.0u: P/N 1.53, so the slow rise of stage 1 at ss offsets the slow rises of clk_rx and the output at long codes} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1n l=0.13u w=1.31u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=stage1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {1.31u: weaker than the output stage, so bank b makes up the range that the stronger output gives away at ss_hot} 345 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2p l=0.13u w=4.14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=stage1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {4.14u, P/N 1.6: 1.15 times stronger, because a slow ck edge at long codes turns into duty and phase error in the divider} 645 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2n l=0.13u w=2.59u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {2.59u: scaled with M2p, bank c keeps its 1.5 times size} 945 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Ca1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=in_1}
T {3.37 fF: a third of bit 1, times 1.4 for the clk_rx drive, times 0.85 to match twice bit 0} 1245 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Ma1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=in_1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=gate1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {minimum width, on the bottom plate so an open bit leaves only its junction} 1545 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=Ca2 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 0 280 0 0 {name=l24 lab=in_2}
T {7.93 fF: a third of bit 2, times 1.4 for the clk_rx drive} 45 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Ma2 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l25 lab=in_2}
C {devices/lab_pin.sym} 280 250 0 0 {name=l26 lab=gate2}
C {devices/lab_pin.sym} 320 280 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l28 lab=vss}
T {0.32u: 0.04u a fF, the same RC for every bit} 345 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=Ca3 model=cap_cmim w=3.25e-6 l=3.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l29 lab=in}
C {devices/lab_pin.sym} 600 280 0 0 {name=l30 lab=in_3}
T {15.87 fF: a third of bit 3, times 1.4 for the clk_rx drive} 645 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Ma3 l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l31 lab=in_3}
C {devices/lab_pin.sym} 880 250 0 0 {name=l32 lab=gate3}
C {devices/lab_pin.sym} 920 280 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 250 0 0 {name=l34 lab=vss}
T {0.63u: 0.04u a fF, the same RC for every bit} 945 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=Ca4 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l35 lab=in}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l36 lab=in_4}
T {31.73 fF: a third of bit 4, times 1.4 for the clk_rx drive} 1245 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Ma4 l=0.13u w=1.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l37 lab=in_4}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l38 lab=gate4}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l40 lab=vss}
T {1.27u: 0.04u a fF, the same RC for every bit} 1545 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=Ca5 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l41 lab=in}
C {devices/lab_pin.sym} 0 530 0 0 {name=l42 lab=in_5}
T {63.47 fF: a third of bit 5, times 1.4 for the clk_rx drive} 45 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Ma5 l=0.13u w=2.54u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l43 lab=in_5}
C {devices/lab_pin.sym} 280 500 0 0 {name=l44 lab=gate5}
C {devices/lab_pin.sym} 320 530 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l46 lab=vss}
T {2.54u: 0.04u a fF, the same RC for every bit} 345 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Cwa model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l47 lab=in}
C {devices/lab_pin.sym} 600 530 0 0 {name=l48 lab=vss}
T {bank wiring} 645 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=Cb0 model=cap_cmim w=1.68e-6 l=1.68e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l49 lab=stage1}
C {devices/lab_pin.sym} 900 530 0 0 {name=l50 lab=stage1_0}
T {4.25 fF: all of bit 0 sits here, a third would be under the MIM minimum} 945 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mb0 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l51 lab=stage1_0}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l52 lab=gate0}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l54 lab=vss}
T {0.17u: 0.04u a fF, the same RC for every bit} 1245 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=Cb1 model=cap_cmim w=1.27e-6 l=1.27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l55 lab=stage1}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l56 lab=stage1_1}
T {2.41 fF: a third of bit 1, times 0.85 to match twice bit 0} 1545 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mb1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l57 lab=stage1_1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l58 lab=gate1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l60 lab=vss}
T {minimum width} 45 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=Cb2 model=cap_cmim w=1.94e-6 l=1.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 0 {name=l61 lab=stage1}
C {devices/lab_pin.sym} 300 780 0 0 {name=l62 lab=stage1_2}
T {5.67 fF: a third of bit 2} 345 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=Mb2 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l63 lab=stage1_2}
C {devices/lab_pin.sym} 580 750 0 0 {name=l64 lab=gate2}
C {devices/lab_pin.sym} 620 780 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 750 0 0 {name=l66 lab=vss}
T {0.23u: 0.04u a fF, the same RC for every bit} 645 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=Cb3 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=l67 lab=stage1}
C {devices/lab_pin.sym} 900 780 0 0 {name=l68 lab=stage1_3}
T {11.33 fF: a third of bit 3} 945 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=Mb3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l69 lab=stage1_3}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l70 lab=gate3}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l72 lab=vss}
T {0.45u: 0.04u a fF, the same RC for every bit} 1245 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=Cb4 model=cap_cmim w=3.89e-6 l=3.89e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l73 lab=stage1}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l74 lab=stage1_4}
T {22.67 fF: a third of bit 4} 1545 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mb4 l=0.13u w=0.91u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l75 lab=stage1_4}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l76 lab=gate4}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l78 lab=vss}
T {0.91u: 0.04u a fF, the same RC for every bit} 45 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=Cb5 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l79 lab=stage1}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l80 lab=stage1_5}
T {45.33 fF: a third of bit 5} 345 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mb5 l=0.13u w=1.81u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l81 lab=stage1_5}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l82 lab=gate5}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l84 lab=vss}
T {1.81u: 0.04u a fF, the same RC for every bit} 645 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=Cwb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l85 lab=stage1}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l86 lab=vss}
T {bank wiring} 945 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=Cc1 model=cap_cmim w=1.56e-6 l=1.56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l87 lab=out}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l88 lab=out_1}
T {3.62 fF: 1.5 times a third of bit 1 for M2's 1.5 times drive, times 0.85 to match twice bit 0} 1245 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Mc1 l=0.13u w=0.225u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l89 lab=out_1}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l90 lab=gate1}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l92 lab=vss}
T {0.225u: 1.5 times minimum, as its MIM} 1545 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=Cc2 model=cap_cmim w=2.38e-6 l=2.38e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l94 lab=out_2}
T {8.50 fF: 1.5 times a third of bit 2, for M2's 1.5 times drive} 45 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=Mc2 l=0.13u w=0.345u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l95 lab=out_2}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l96 lab=gate2}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l98 lab=vss}
T {0.345u: 0.04u a fF of the other banks, times 1.5 with its MIM} 345 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1250 0 0 {name=Cc3 model=cap_cmim w=3.37e-6 l=3.37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l100 lab=out_3}
T {17.0 fF: 1.5 times a third of bit 3} 645 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=Mc3 l=0.13u w=0.675u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l101 lab=out_3}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l102 lab=gate3}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l104 lab=vss}
T {0.675u: as Mc2} 945 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1250 0 0 {name=Cc4 model=cap_cmim w=4.76e-6 l=4.76e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1220 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l106 lab=out_4}
T {34.0 fF: 1.5 times a third of bit 4} 1245 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=Mc4 l=0.13u w=1.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l107 lab=out_4}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l108 lab=gate4}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l110 lab=vss}
T {1.36u: as Mc2} 1545 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Cc5 model=cap_cmim w=6.74e-6 l=6.74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l111 lab=out}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l112 lab=out_5}
T {68.0 fF: 1.5 times a third of bit 5} 45 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=Mc5 l=0.13u w=2.71u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l113 lab=out_5}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l114 lab=gate5}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l116 lab=vss}
T {2.71u: as Mc2} 345 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=Cwc model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l118 lab=vss}
T {bank wiring} 645 1440 0 0 0.15 0.15 {}
T {SLEW-LIMITED BANK SWITCHES} 0 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=Cs5 model=cap_cmim w=4.83e-6 l=4.83e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l121 lab=gate5}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l122 lab=vss}
T {35 fF: with the 6.2 um of switch gate, 42 fF on every bit} 1245 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=Cs4 model=cap_cmim w=5.07e-6 l=5.07e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l125 lab=gate4}
C {devices/lab_pin.sym} 0 1780 0 0 {name=l126 lab=vss}
T {38.5 fF: with the 3.1 um of switch gate, 42 fF on every bit} 45 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1750 0 0 {name=Cs3 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1720 0 0 {name=l129 lab=gate3}
C {devices/lab_pin.sym} 600 1780 0 0 {name=l130 lab=vss}
T {40 fF: with the 1.5 um of switch gate, 42 fF on every bit} 645 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1750 0 0 {name=Cs2 model=cap_cmim w=5.23e-6 l=5.23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1720 0 0 {name=l133 lab=gate2}
C {devices/lab_pin.sym} 1200 1780 0 0 {name=l134 lab=vss}
T {41 fF: with the 0.8 um of switch gate, 42 fF on every bit} 1245 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=Cs1 model=cap_cmim w=5.26e-6 l=5.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l137 lab=gate1}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l138 lab=vss}
T {41.5 fF: with the 0.45 um of switch gate, 42 fF on every bit} 45 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=Cs0 model=cap_cmim w=5.29e-6 l=5.29e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l141 lab=gate0}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l142 lab=vss}
T {42 fF: with the 0.17 um of switch gate, 42 fF on every bit} 645 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=Mi5p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l144 lab=code5}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l145 lab=codeb5}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l146 lab=vdd}
T {light load on the logic's output} 945 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=Mi5n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l147 lab=codeb5}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l148 lab=code5}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l150 lab=vss}
T {minimum} 1245 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=Mu5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l151 lab=up5}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l152 lab=codeb5}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l153 lab=gate5}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l154 lab=vdd}
T {1u: under 2 kohm, so Ru sets the rise} 1545 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=Md5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l155 lab=gate5}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l156 lab=codeb5}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l157 lab=dn5}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l158 lab=vss}
T {0.5u: under 2 kohm, so Rd sets the fall} 45 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 2250 0 0 {name=Ru5 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2220 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 300 2280 0 0 {name=l160 lab=up5}
T {14 kohm: with 42 fF the switch gate rises in about 2 ns (10 to 90 %) at tt} 345 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2250 0 0 {name=Rd5 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2220 0 0 {name=l161 lab=dn5}
C {devices/lab_pin.sym} 600 2280 0 0 {name=l162 lab=vss}
T {22 kohm: the gate falls 1.5 times slower than it rises, so a carry's new bank takes hold as the old ones let go} 645 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2250 0 0 {name=Mi4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 880 2250 0 0 {name=l164 lab=code4}
C {devices/lab_pin.sym} 920 2280 0 0 {name=l165 lab=codeb4}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l166 lab=vdd}
T {as bit 5} 945 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=Mi4n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l167 lab=codeb4}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l168 lab=code4}
C {devices/lab_pin.sym} 1220 2280 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1220 2250 0 0 {name=l170 lab=vss}
T {as bit 5} 1245 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2250 0 0 {name=Mu4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l171 lab=up4}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l172 lab=codeb4}
C {devices/lab_pin.sym} 1520 2280 0 0 {name=l173 lab=gate4}
C {devices/lab_pin.sym} 1520 2250 0 0 {name=l174 lab=vdd}
T {as bit 5} 1545 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=Md4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l175 lab=gate4}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l176 lab=codeb4}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l177 lab=dn4}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l178 lab=vss}
T {as bit 5} 45 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 2500 0 0 {name=Ru4 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2470 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 300 2530 0 0 {name=l180 lab=up4}
T {14 kohm, as bit 5} 345 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=Rd4 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2470 0 0 {name=l181 lab=dn4}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l182 lab=vss}
T {22 kohm, as bit 5} 645 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=Mi3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l184 lab=code3}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l185 lab=codeb3}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l186 lab=vdd}
T {as bit 5} 945 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=Mi3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l187 lab=codeb3}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l188 lab=code3}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l190 lab=vss}
T {as bit 5} 1245 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2500 0 0 {name=Mu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2470 0 0 {name=l191 lab=up3}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l192 lab=codeb3}
C {devices/lab_pin.sym} 1520 2530 0 0 {name=l193 lab=gate3}
C {devices/lab_pin.sym} 1520 2500 0 0 {name=l194 lab=vdd}
T {as bit 5} 1545 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2750 0 0 {name=Md3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l195 lab=gate3}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l196 lab=codeb3}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l197 lab=dn3}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l198 lab=vss}
T {as bit 5} 45 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 2750 0 0 {name=Ru3 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2720 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 300 2780 0 0 {name=l200 lab=up3}
T {14 kohm, as bit 5} 345 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2750 0 0 {name=Rd3 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2720 0 0 {name=l201 lab=dn3}
C {devices/lab_pin.sym} 600 2780 0 0 {name=l202 lab=vss}
T {22 kohm, as bit 5} 645 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2750 0 0 {name=Mi2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2720 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 880 2750 0 0 {name=l204 lab=code2}
C {devices/lab_pin.sym} 920 2780 0 0 {name=l205 lab=codeb2}
C {devices/lab_pin.sym} 920 2750 0 0 {name=l206 lab=vdd}
T {as bit 5} 945 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2750 0 0 {name=Mi2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2720 0 0 {name=l207 lab=codeb2}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=l208 lab=code2}
C {devices/lab_pin.sym} 1220 2780 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1220 2750 0 0 {name=l210 lab=vss}
T {as bit 5} 1245 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2750 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2720 0 0 {name=l211 lab=up2}
C {devices/lab_pin.sym} 1480 2750 0 0 {name=l212 lab=codeb2}
C {devices/lab_pin.sym} 1520 2780 0 0 {name=l213 lab=gate2}
C {devices/lab_pin.sym} 1520 2750 0 0 {name=l214 lab=vdd}
T {as bit 5} 1545 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l215 lab=gate2}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l216 lab=codeb2}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l217 lab=dn2}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l218 lab=vss}
T {as bit 5} 45 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 3000 0 0 {name=Ru2 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l220 lab=up2}
T {14 kohm, as bit 5} 345 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 3000 0 0 {name=Rd2 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l221 lab=dn2}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l222 lab=vss}
T {22 kohm, as bit 5} 645 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=Mi1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l224 lab=code1}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l225 lab=codeb1}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l226 lab=vdd}
T {as bit 5} 945 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=Mi1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l227 lab=codeb1}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l228 lab=code1}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l230 lab=vss}
T {as bit 5} 1245 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 0 0 {name=l231 lab=up1}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l232 lab=codeb1}
C {devices/lab_pin.sym} 1520 3030 0 0 {name=l233 lab=gate1}
C {devices/lab_pin.sym} 1520 3000 0 0 {name=l234 lab=vdd}
T {as bit 5} 1545 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3220 0 0 {name=l235 lab=gate1}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l236 lab=codeb1}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l237 lab=dn1}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l238 lab=vss}
T {as bit 5} 45 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 3250 0 0 {name=Ru1 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 3220 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 300 3280 0 0 {name=l240 lab=up1}
T {14 kohm, as bit 5} 345 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 3250 0 0 {name=Rd1 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 3220 0 0 {name=l241 lab=dn1}
C {devices/lab_pin.sym} 600 3280 0 0 {name=l242 lab=vss}
T {22 kohm, as bit 5} 645 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3250 0 0 {name=Mi0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3220 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 880 3250 0 0 {name=l244 lab=code0}
C {devices/lab_pin.sym} 920 3280 0 0 {name=l245 lab=codeb0}
C {devices/lab_pin.sym} 920 3250 0 0 {name=l246 lab=vdd}
T {as bit 5} 945 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3250 0 0 {name=Mi0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3220 0 0 {name=l247 lab=codeb0}
C {devices/lab_pin.sym} 1180 3250 0 0 {name=l248 lab=code0}
C {devices/lab_pin.sym} 1220 3280 0 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1220 3250 0 0 {name=l250 lab=vss}
T {as bit 5} 1245 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3250 0 0 {name=Mu0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3220 0 0 {name=l251 lab=up0}
C {devices/lab_pin.sym} 1480 3250 0 0 {name=l252 lab=codeb0}
C {devices/lab_pin.sym} 1520 3280 0 0 {name=l253 lab=gate0}
C {devices/lab_pin.sym} 1520 3250 0 0 {name=l254 lab=vdd}
T {as bit 5} 1545 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=Md0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l255 lab=gate0}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l256 lab=codeb0}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l257 lab=dn0}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l258 lab=vss}
T {as bit 5} 45 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 3500 0 0 {name=Ru0 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 3470 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 300 3530 0 0 {name=l260 lab=up0}
T {14 kohm, as bit 5} 345 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 3500 0 0 {name=Rd0 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 3470 0 0 {name=l261 lab=dn0}
C {devices/lab_pin.sym} 600 3530 0 0 {name=l262 lab=vss}
T {22 kohm, as bit 5} 645 3440 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=code5}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=code4}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=code0}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
