v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2u: about 40 ps at tt, this inversion stands for the divider's gate stage, which the copy leaves out} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Min l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {P/N 2: rise and fall alike} 345 -60 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=cb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {as Mcip of clk_div: the same load on the line} 1545 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mcin l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l23 lab=cb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l24 lab=line_out}
C {devices/lab_pin.sym} 20 280 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
T {as Mcin of clk_div} 45 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mcgn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l27 lab=line_out}
C {devices/lab_pin.sym} 280 250 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 320 280 0 0 {name=l29 lab=cpass}
C {devices/lab_pin.sym} 320 250 0 0 {name=l30 lab=vss}
T {as Mcgn of clk_div} 345 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=Mcgp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=cpass}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 620 280 0 0 {name=l33 lab=line_out}
C {devices/lab_pin.sym} 620 250 0 0 {name=l34 lab=vdd}
T {as Mcgp of clk_div} 645 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Mcnp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 880 250 0 0 {name=l36 lab=cpass}
C {devices/lab_pin.sym} 920 280 0 0 {name=l37 lab=cn}
C {devices/lab_pin.sym} 920 250 0 0 {name=l38 lab=vdd}
T {as Mcnp of clk_div} 945 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Mcnn l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l39 lab=cn}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l40 lab=cpass}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l42 lab=vss}
T {as Mcnn of clk_div} 1245 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 250 0 0 {name=Ccn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l43 lab=cn}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l44 lab=vss}
T {as Ccn of clk_div} 1545 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mdp l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=cb}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 lab=vdd}
T {3u: with Cw, the copy's fixed delay} 45 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mdn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=cb}
C {devices/lab_pin.sym} 320 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l52 lab=vss}
T {P/N 2: rise and fall alike} 345 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Cw model=cparasitic C=18f spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 600 530 0 0 {name=l54 lab=vss}
T {route to the edge slicer, 8 fF of it to centre the copy against the main path over the corners} 645 440 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=line_out}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=line_in}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
