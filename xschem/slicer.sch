v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mck1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mck2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mtn l=0.13u w=2.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=sn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=dna}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=sna}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=dnb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=snb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rn1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 lab=sna}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 lab=sn}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rn2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 lab=snb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mrn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 lab=dna}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mrn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 lab=dnb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mia1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 lab=dna}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 lab=ina}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mia2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 lab=ina}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=dna}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mib1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l42 lab=dnb}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l43 lab=inb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mib2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 lab=inb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l46 lab=dnb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mtp l=0.13u w=4.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l51 lab=sp}
C {devices/lab_pin.sym} 220 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mp1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l53 lab=spa}
C {devices/lab_pin.sym} 380 300 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 420 330 0 0 {name=l55 lab=dpa}
C {devices/lab_pin.sym} 420 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mp2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=spb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l59 lab=dpb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rp1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l61 lab=sp}
C {devices/lab_pin.sym} 800 330 0 0 {name=l62 lab=spa}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rp2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l63 lab=sp}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l64 lab=spb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mrp1 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l65 lab=dpa}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l66 lab=clkb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mrp2 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l69 lab=dpb}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l70 lab=clkb}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mt2 l=0.13u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l73 lab=t2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Ml1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l77 lab=oa}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l78 lab=ob}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l79 lab=t2}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Ml2 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l81 lab=ob}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l82 lab=oa}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l83 lab=t2}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=Ml3 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l86 lab=ob}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l87 lab=oa}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Ml4 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l90 lab=oa}
C {devices/lab_pin.sym} 20 630 0 0 {name=l91 lab=ob}
C {devices/lab_pin.sym} 20 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mh1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l93 lab=ha}
C {devices/lab_pin.sym} 180 600 0 0 {name=l94 lab=ina}
C {devices/lab_pin.sym} 220 630 0 0 {name=l95 lab=oa}
C {devices/lab_pin.sym} 220 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mh2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l98 lab=dpb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l99 lab=ha}
C {devices/lab_pin.sym} 420 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mh3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l101 lab=hb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l102 lab=inb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l103 lab=ob}
C {devices/lab_pin.sym} 620 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mh4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l106 lab=dpa}
C {devices/lab_pin.sym} 820 630 0 0 {name=l107 lab=hb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mo1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l110 lab=oa}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l111 lab=oai}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mo2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l113 lab=oai}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l114 lab=oa}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mo3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l118 lab=ob}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l119 lab=obi}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mo4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l121 lab=obi}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l122 lab=ob}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l126 lab=oai}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l127 lab=q}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l129 lab=q}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l130 lab=obi}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l134 lab=obi}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l135 lab=qb}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Ms4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l137 lab=qb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l138 lab=oai}
C {devices/lab_pin.sym} 20 930 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Mk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l142 lab=qb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l143 lab=q}
C {devices/lab_pin.sym} 220 900 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Mk2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l145 lab=q}
C {devices/lab_pin.sym} 380 900 0 0 {name=l146 lab=qb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mk3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 620 930 0 0 {name=l151 lab=qb}
C {devices/lab_pin.sym} 620 900 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mk4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l153 lab=qb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l154 lab=q}
C {devices/lab_pin.sym} 820 930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Mdn l=1u w=0.15u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l157 lab=iref}
C {devices/lab_pin.sym} 980 900 0 0 {name=l158 lab=iref}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mni0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l162 lab=trim_n0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l163 lab=nbar0}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mnj0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l165 lab=nbar0}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l166 lab=trim_n0}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Mni1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l170 lab=trim_n1}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l171 lab=nbar1}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=Mnj1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l173 lab=nbar1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l174 lab=trim_n1}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=Mni2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l178 lab=trim_n2}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l179 lab=nbar2}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=Mnj2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l181 lab=nbar2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l182 lab=trim_n2}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mni3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l186 lab=trim_n3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l187 lab=nbar3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mnj3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l189 lab=nbar3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l190 lab=trim_n3}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mni4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l194 lab=trim_n4}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l195 lab=nbar4}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mnj4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l197 lab=nbar4}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l198 lab=trim_n4}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mni5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l202 lab=trim_n5}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l203 lab=nbar5}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mnj5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l205 lab=nbar5}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l206 lab=trim_n5}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mnua0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l209 lab=sna}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l210 lab=iref}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l211 lab=xna0}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=Mnsa0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l213 lab=xna0}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l214 lab=nbar0}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=Mnub0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l217 lab=snb}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l218 lab=iref}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l219 lab=xnb0}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=Mnsb0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l221 lab=xnb0}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l222 lab=trim_n0}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Mnua1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l225 lab=sna}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l226 lab=iref}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l227 lab=xna1}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=Mnsa1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l229 lab=xna1}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l230 lab=nbar1}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mnub1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l233 lab=snb}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l234 lab=iref}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l235 lab=xnb1}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=Mnsb1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l237 lab=xnb1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l238 lab=trim_n1}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mnua2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l241 lab=sna}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l242 lab=iref}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l243 lab=xna2}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Mnsa2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l245 lab=xna2}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l246 lab=nbar2}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mnub2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l249 lab=snb}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l250 lab=iref}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l251 lab=xnb2}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=Mnsb2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l253 lab=xnb2}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l254 lab=trim_n2}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mnua3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l257 lab=sna}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l258 lab=iref}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l259 lab=xna3}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=Mnsa3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l261 lab=xna3}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l262 lab=nbar3}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=Mnub3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l265 lab=snb}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l266 lab=iref}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l267 lab=xnb3}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=Mnsb3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l269 lab=xnb3}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l270 lab=trim_n3}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=Mnua4 l=1u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l273 lab=sna}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l274 lab=iref}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l275 lab=xna4}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=Mnsa4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l277 lab=xna4}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l278 lab=nbar4}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mnub4 l=1u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l281 lab=snb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l282 lab=iref}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l283 lab=xnb4}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=Mnsb4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l285 lab=xnb4}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l286 lab=trim_n4}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=Mnua5 l=1u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l289 lab=sna}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l290 lab=iref}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l291 lab=xna5}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Mnsa5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l293 lab=xna5}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l294 lab=nbar5}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Mnub5 l=1u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l297 lab=snb}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l298 lab=iref}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l299 lab=xnb5}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=Mnsb5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l301 lab=xnb5}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l302 lab=trim_n5}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Mnuf l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l305 lab=sna}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l306 lab=iref}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l307 lab=xnf}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=Mnsf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l309 lab=xnf}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mnud l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l313 lab=snb}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l314 lab=iref}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l315 lab=xnd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=Mnsd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l317 lab=xnd}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mbn l=1u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l321 lab=vbp}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l322 lab=iref}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1800 0 0 {name=Mbp l=1u w=0.3u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l326 lab=vbp}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l327 lab=vbp}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mpi0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l330 lab=trim_p0}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l331 lab=pbar0}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=Mpj0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l333 lab=pbar0}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l334 lab=trim_p0}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=Mpi1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l338 lab=trim_p1}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l339 lab=pbar1}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=Mpj1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l341 lab=pbar1}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l342 lab=trim_p1}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Mpi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l346 lab=trim_p2}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l347 lab=pbar2}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=Mpj2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l349 lab=pbar2}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l350 lab=trim_p2}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=Mpi3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l354 lab=trim_p3}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l355 lab=pbar3}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=Mpj3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l357 lab=pbar3}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l358 lab=trim_p3}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=Mpi4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l362 lab=trim_p4}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l363 lab=pbar4}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=Mpj4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l365 lab=pbar4}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l366 lab=trim_p4}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=Mpi5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l370 lab=trim_p5}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l371 lab=pbar5}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2100 0 0 {name=Mpj5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2070 0 0 {name=l373 lab=pbar5}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l374 lab=trim_p5}
C {devices/lab_pin.sym} 2220 2130 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mpua0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l377 lab=xpa0}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l378 lab=vbp}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l379 lab=spa}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=Mpsa0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l382 lab=pbar0}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l383 lab=xpa0}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=Mpub0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l385 lab=xpb0}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l386 lab=vbp}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l387 lab=spb}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=Mpsb0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l390 lab=trim_p0}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l391 lab=xpb0}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Mpua1 l=1u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l393 lab=xpa1}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l394 lab=vbp}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l395 lab=spa}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=Mpsa1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l397 lab=vdd}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l398 lab=pbar1}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l399 lab=xpa1}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Mpub1 l=1u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l401 lab=xpb1}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l402 lab=vbp}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l403 lab=spb}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=Mpsb1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l405 lab=vdd}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l406 lab=trim_p1}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l407 lab=xpb1}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=Mpua2 l=1u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l409 lab=xpa2}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l410 lab=vbp}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l411 lab=spa}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=Mpsa2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l413 lab=vdd}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l414 lab=pbar2}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l415 lab=xpa2}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=Mpub2 l=1u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l417 lab=xpb2}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l418 lab=vbp}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l419 lab=spb}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2400 0 0 {name=Mpsb2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l422 lab=trim_p2}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l423 lab=xpb2}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=Mpua3 l=1u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l425 lab=xpa3}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l426 lab=vbp}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l427 lab=spa}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=Mpsa3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l429 lab=vdd}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l430 lab=pbar3}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l431 lab=xpa3}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=Mpub3 l=1u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l433 lab=xpb3}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l434 lab=vbp}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l435 lab=spb}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=Mpsb3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l437 lab=vdd}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l438 lab=trim_p3}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l439 lab=xpb3}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=Mpua4 l=1u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l441 lab=xpa4}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l442 lab=vbp}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l443 lab=spa}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2700 0 0 {name=Mpsa4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l445 lab=vdd}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l446 lab=pbar4}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l447 lab=xpa4}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=Mpub4 l=1u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l449 lab=xpb4}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l450 lab=vbp}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l451 lab=spb}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2700 0 0 {name=Mpsb4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l454 lab=trim_p4}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l455 lab=xpb4}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l456 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=Mpua5 l=1u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l457 lab=xpa5}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l458 lab=vbp}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l459 lab=spa}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2700 0 0 {name=Mpsa5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2670 0 0 {name=l461 lab=vdd}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l462 lab=pbar5}
C {devices/lab_pin.sym} 1820 2730 0 0 {name=l463 lab=xpa5}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l464 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=Mpub5 l=1u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l465 lab=xpb5}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l466 lab=vbp}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l467 lab=spb}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2700 0 0 {name=Mpsb5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2670 0 0 {name=l469 lab=vdd}
C {devices/lab_pin.sym} 2180 2700 0 0 {name=l470 lab=trim_p5}
C {devices/lab_pin.sym} 2220 2730 0 0 {name=l471 lab=xpb5}
C {devices/lab_pin.sym} 2220 2700 0 0 {name=l472 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mpuf l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l473 lab=xpf}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l474 lab=vbp}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l475 lab=spb}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l476 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=Mpsf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l477 lab=vdd}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l478 lab=vss}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l479 lab=xpf}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l480 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=Mpud l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l481 lab=xpd}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l482 lab=vbp}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l483 lab=spa}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=Mpsd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l485 lab=vdd}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l486 lab=vdd}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l487 lab=xpd}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l488 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l489 lab=inp}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l490 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 3000 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2970 0 0 {name=l491 lab=inn}
C {devices/lab_pin.sym} 1000 3030 0 0 {name=l492 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l493 lab=clk}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l494 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3000 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2970 0 0 {name=l495 lab=clkb}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l496 lab=vss}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=trim_n5}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=trim_n4}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=trim_n3}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=trim_n2}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=trim_n1}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=trim_n0}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=trim_p5}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=trim_p4}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=trim_p3}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=trim_p2}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=trim_p1}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=trim_p0}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=iref}
C {devices/opin.sym} -400 -80 0 0 {name=p17 lab=q}
C {devices/opin.sym} -400 -60 0 0 {name=p18 lab=qb}
C {devices/iopin.sym} -400 -40 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p20 lab=vss}
