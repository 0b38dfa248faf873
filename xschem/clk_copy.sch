v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mip l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6u: the extra inversion that lets ck0's rise launch a rise into the line; its delay is paid back by the unloaded output stage} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Min l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {6u, P/N 1: ck0's sampling rise pulls a down fast, so the copy gains what the skewed phase driver gains on its sampling edge} 345 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3p l=0.13u w=4.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=line_in}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {0.88 of M3p in clk_rx: the main M3p is slowed by the slow edge at x, so the smaller copy gives the line the same range at the three corners} 645 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3n l=0.13u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=line_in}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {0.88 of M3n in clk_rx} 945 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=line_in}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {wire to the line, as in clk_rx} 1245 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mcip l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=line_out}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=ck_b}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {as Mcip of clk_div: the same load on the line} 1545 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mcin l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l23 lab=ck_b}
C {devices/lab_pin.sym} -20 250 0 0 {name=l24 lab=line_out}
C {devices/lab_pin.sym} 20 280 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
T {as Mcin of clk_div} 45 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=Mcpp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 250 0 0 {name=l28 lab=ck_b}
C {devices/lab_pin.sym} 320 280 0 0 {name=l29 lab=cp}
C {devices/lab_pin.sym} 320 250 0 0 {name=l30 lab=vdd}
T {as Mcpp of clk_div} 345 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mcpn l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=cp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=ck_b}
C {devices/lab_pin.sym} 620 280 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 250 0 0 {name=l34 lab=vss}
T {as Mcpn of clk_div} 645 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Mcgn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l35 lab=ck_pass}
C {devices/lab_pin.sym} 880 250 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l37 lab=line_out}
C {devices/lab_pin.sym} 920 250 0 0 {name=l38 lab=vss}
T {as Mcgn of clk_div} 945 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mcgp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l39 lab=line_out}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l41 lab=ck_pass}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l42 lab=vdd}
T {as Mcgp of clk_div} 1245 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mcnp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l44 lab=ck_pass}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l45 lab=cn}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l46 lab=vdd}
T {as Mcnp of clk_div} 1545 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mcnn l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l47 lab=cn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l48 lab=ck_pass}
C {devices/lab_pin.sym} 20 530 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l50 lab=vss}
T {as Mcnn of clk_div} 45 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Ccp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l51 lab=cp}
C {devices/lab_pin.sym} 300 530 0 0 {name=l52 lab=vss}
T {as Ccp of clk_div} 345 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Ccn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l53 lab=cn}
C {devices/lab_pin.sym} 600 530 0 0 {name=l54 lab=vss}
T {as Ccn of clk_div} 645 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mtbn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l55 lab=r}
C {devices/lab_pin.sym} 880 500 0 0 {name=l56 lab=cp}
C {devices/lab_pin.sym} 920 530 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 500 0 0 {name=l58 lab=vss}
T {as Mtu0n of clk_div: r falls through it when cp rises, as u0 does before ck0 rises} 945 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=Mtbp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l60 lab=cn}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l61 lab=r}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l62 lab=vdd}
T {as Mtu0p of clk_div} 1245 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Mtan l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l63 lab=r}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l64 lab=cn}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l66 lab=vss}
T {as Mtu1n of clk_div: r rises through it when cn rises, so r follows every edge} 1545 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=Mtap l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l68 lab=cp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l69 lab=r}
C {devices/lab_pin.sym} 20 750 0 0 {name=l70 lab=vdd}
T {as Mtu1p of clk_div} 45 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mdcn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 750 0 0 {name=l72 lab=cp}
C {devices/lab_pin.sym} 320 780 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 320 750 0 0 {name=l74 lab=vss}
T {gate load of the divider's other pass gate on cp} 345 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Mdcp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 580 750 0 0 {name=l76 lab=cn}
C {devices/lab_pin.sym} 620 780 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l78 lab=vdd}
T {gate load of the divider's other pass gate on cn} 645 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=Mddn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 880 750 0 0 {name=l80 lab=cn}
C {devices/lab_pin.sym} 920 780 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 920 750 0 0 {name=l82 lab=vss}
T {gate load of the divider's other pass gate on cn} 945 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Mddp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l84 lab=cp}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l86 lab=vdd}
T {gate load of the divider's other pass gate on cp} 1245 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=Mkp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l88 lab=r}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l89 lab=rb}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l90 lab=vdd}
T {as the divider's keeper inverters on its latch nodes} 1545 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mkn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l91 lab=rb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l92 lab=r}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l94 lab=vss}
T {as the divider's keepers} 45 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mjp l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l96 lab=rb}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l97 lab=r}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l98 lab=vdd}
T {as the divider's keepers} 345 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mjn l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l99 lab=r}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l100 lab=rb}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l102 lab=vss}
T {as the divider's keepers} 645 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mleak l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l103 lab=r}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l106 lab=vss}
T {as Maleak of clk_div} 945 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mdp l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l108 lab=r}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l109 lab=p}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l110 lab=vdd}
T {as Md0p of clk_div} 1245 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Mdn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l111 lab=p}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l112 lab=r}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l114 lab=vss}
T {as Md0n of clk_div} 1545 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=Cw model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l115 lab=p}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l116 lab=vss}
T {as Cw0 of clk_div} 45 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=Mgn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l118 lab=p}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l120 lab=vss}
T {gate load of the word-clock gates on ck0 of clk_div} 345 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=Mgp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l122 lab=p}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l124 lab=vdd}
T {as Mgn} 645 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=Map l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l126 lab=p}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l127 lab=a2}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l128 lab=vdd}
T {as Map of clk_buf} 945 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=Man l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l129 lab=a2}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l130 lab=p}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l132 lab=vss}
T {as Man of clk_buf} 1245 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=Mbp l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l134 lab=a2}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l135 lab=out}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l136 lab=vdd}
T {as Mbp of clk_buf, but unloaded: its gain on the link's load pays back the extra inversion at the input} 1545 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mbn l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l137 lab=out}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l138 lab=a2}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l140 lab=vss}
T {as Mbn of clk_buf} 45 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=Ca model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l141 lab=a2}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l142 lab=vss}
T {as Ca of clk_buf} 345 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=Cout model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l143 lab=out}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l144 lab=vss}
T {route to the edge slicer} 645 1440 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=line_out}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=line_in}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
