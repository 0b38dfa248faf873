v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Map l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {18u: P/N 1 puts the trip point low, so a starts to fall early on the rising in; 36u of input is what clk_div's 8u/3u ring driver carries at speed} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Man l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {18u: the falling a launches the rising out, which samples} 345 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mbp l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {150u: the rising edge samples, into 710 fF of eight wires' slicers, des4 pins and spine} 645 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mbn l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {40u: the falling edge only resets the slicers and ends the phase, after ck2 has risen} 945 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Ca model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {wire between the stages} 1245 -60 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
