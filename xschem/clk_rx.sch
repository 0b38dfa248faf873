v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=x}
T {100 fF: ten times the load at x} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=bias}
T {2.7 kohm: 280 ps with C1, x crosses at the start of the pad edge} 345 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=bias}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {600 fF: bias holds against the current through R1} 645 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M1 l=0.13u w=2.375u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l8 lab=bias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l9 lab=bias}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=vdd}
T {one finger of M3p: x rests at the trip point of M3} 945 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=bias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=bias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {one finger of M3n} 1245 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3p l=0.13u w=4.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=x}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l17 lab=ck}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l18 lab=vdd}
T {P/N 1.9: equal delay on both edges of the AC-coupled input} 1545 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3n l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l19 lab=ck}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 lab=x}
C {devices/lab_pin.sym} 20 280 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l22 lab=vss}
T {2.5u: drives stage 1 and the input bank of dly_line} 45 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=ck}
C {devices/lab_pin.sym} 300 280 0 0 {name=l24 lab=vss}
T {wire to dly_line} 345 190 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=pad}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=ck}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
