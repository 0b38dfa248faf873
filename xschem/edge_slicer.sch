v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mck1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 4u ng 2: clkb drives the PMOS tail and resets} 30 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mck2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 2u: clkb pull-down, half the PMOS width} 230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mtn l=0.13u w=2.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail on clk, carries both NMOS pair legs} 430 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=sn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 2u ng 2: gm of the NMOS pair against input capacitance} 630 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=dna}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=sna}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 2u ng 2: gm of the NMOS pair against input capacitance} 830 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=dnb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=snb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rn1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd in the pair's source: degeneration of the input pair} 1030 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 lab=sna}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 lab=sn}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rn2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd in the pair's source: degeneration of the input pair} 1230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 lab=snb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mrn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 0.3u: reset of the NMOS stage drains, small load} 1430 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 lab=dna}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mrn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 0.3u: reset of the NMOS stage drains, small load} 1630 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 lab=dnb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mia1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter on a first-stage drain, ratio sets its trip point} 1830 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 lab=dna}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 lab=ina}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mia2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter on a first-stage drain, ratio sets its trip point} 2030 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 lab=ina}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=dna}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mib1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter on a first-stage drain, ratio sets its trip point} 2230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l42 lab=dnb}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l43 lab=inb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mib2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter on a first-stage drain, ratio sets its trip point} 30 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 lab=inb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l46 lab=dnb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mtp l=0.13u w=4.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 4.2u ng 3: PMOS tail on clkb, low drop at low common mode} 230 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l51 lab=sp}
C {devices/lab_pin.sym} 220 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mp1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 2.5u ng 2: PMOS pair decides near the low own level} 430 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l53 lab=spa}
C {devices/lab_pin.sym} 380 300 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 420 330 0 0 {name=l55 lab=dpa}
C {devices/lab_pin.sym} 420 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mp2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 2.5u ng 2: PMOS pair decides near the low own level} 630 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=spb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l59 lab=dpb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rp1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd in the pair's source: degeneration of the input pair} 830 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l61 lab=sp}
C {devices/lab_pin.sym} 800 330 0 0 {name=l62 lab=spa}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rp2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd in the pair's source: degeneration of the input pair} 1030 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l63 lab=sp}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l64 lab=spb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mrp1 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 0.21u: reset of the PMOS stage drains, small load} 1230 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l65 lab=dpa}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l66 lab=clkb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mrp2 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 0.21u: reset of the PMOS stage drains, small load} 1430 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l69 lab=dpb}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l70 lab=clkb}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mt2 l=0.13u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second-stage tail on clk} 1630 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l73 lab=t2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Ml1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 2.8u ng 2: NMOS latch pair sets the regeneration speed} 1830 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l77 lab=oa}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l78 lab=ob}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l79 lab=t2}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Ml2 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 2.8u ng 2: NMOS latch pair sets the regeneration speed} 2030 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l81 lab=ob}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l82 lab=oa}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l83 lab=t2}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=Ml3 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 0.21u: weak PMOS latch pair, the hold devices pull up} 2230 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l86 lab=ob}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l87 lab=oa}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Ml4 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 0.21u: weak PMOS latch pair, the hold devices pull up} 30 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l90 lab=oa}
C {devices/lab_pin.sym} 20 630 0 0 {name=l91 lab=ob}
C {devices/lab_pin.sym} 20 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mh1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 1.4u: series hold devices, one released by each first stage} 230 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l93 lab=ha}
C {devices/lab_pin.sym} 180 600 0 0 {name=l94 lab=ina}
C {devices/lab_pin.sym} 220 630 0 0 {name=l95 lab=oa}
C {devices/lab_pin.sym} 220 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mh2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 1.4u: series hold devices, one released by each first stage} 430 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l98 lab=dpb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l99 lab=ha}
C {devices/lab_pin.sym} 420 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mh3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 1.4u: series hold devices, one released by each first stage} 630 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l101 lab=hb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l102 lab=inb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l103 lab=ob}
C {devices/lab_pin.sym} 620 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mh4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {w 1.4u: series hold devices, one released by each first stage} 830 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l106 lab=dpa}
C {devices/lab_pin.sym} 820 630 0 0 {name=l107 lab=hb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mo1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter, isolates the latch from the SR latch} 1030 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l110 lab=oa}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l111 lab=oai}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mo2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter, isolates the latch from the SR latch} 1230 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l113 lab=oai}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l114 lab=oa}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mo3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter, isolates the latch from the SR latch} 1430 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l118 lab=ob}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l119 lab=obi}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mo4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter, isolates the latch from the SR latch} 1630 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l121 lab=obi}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l122 lab=ob}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch set and reset drive} 1830 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l126 lab=oai}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l127 lab=q}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch set and reset drive} 2030 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l129 lab=q}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l130 lab=obi}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch set and reset drive} 2230 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l134 lab=obi}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l135 lab=qb}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Ms4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch set and reset drive} 30 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l137 lab=qb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l138 lab=oai}
C {devices/lab_pin.sym} 20 930 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Mk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SR latch keeper} 230 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l142 lab=qb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l143 lab=q}
C {devices/lab_pin.sym} 220 900 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Mk2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch keeper} 430 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l145 lab=q}
C {devices/lab_pin.sym} 380 900 0 0 {name=l146 lab=qb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mk3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SR latch keeper} 630 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 620 930 0 0 {name=l151 lab=qb}
C {devices/lab_pin.sym} 620 900 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mk4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch keeper} 830 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l153 lab=qb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l154 lab=q}
C {devices/lab_pin.sym} 820 930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
T {estimated input route} 830 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l165 lab=inp}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 3000 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
T {estimated input route} 1030 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 2970 0 0 {name=l167 lab=inn}
C {devices/lab_pin.sym} 1000 3030 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
T {estimated clock route} 1230 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l169 lab=clk}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3000 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
T {estimated clock route} 1430 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 2970 0 0 {name=l171 lab=clkb}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 3000 0 0 {name=Csa model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
T {4.6 fF: holds the NMOS source after a low pad, so a rising pad is read at the clock's crossing} 1630 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 2970 0 0 {name=l157 lab=sna}
C {devices/lab_pin.sym} 1600 3030 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 3000 0 0 {name=Csb model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
T {4.6 fF: holds the NMOS source after a low pad, so a rising pad is read at the clock's crossing} 1830 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 2970 0 0 {name=l159 lab=snb}
C {devices/lab_pin.sym} 1800 3030 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 3000 0 0 {name=Cpa model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {18.4 fF: holds the PMOS source after a high pad, so a falling pad is read at the clock's crossing} 2030 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 2970 0 0 {name=l161 lab=spa}
C {devices/lab_pin.sym} 2000 3030 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 3000 0 0 {name=Cpb model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {18.4 fF: holds the PMOS source after a high pad, so a falling pad is read at the clock's crossing} 2230 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 2970 0 0 {name=l163 lab=spb}
C {devices/lab_pin.sym} 2200 3030 0 0 {name=l164 lab=vss}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
