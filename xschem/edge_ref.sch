v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rt w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
T {5.2 kohm: 2.6 kohm at ref, 115 uA shared by eight wires} 45 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rb w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
T {the same as Rt, so ref sits at VDD/2 at every corner} 345 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Ct model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vdd}
T {486 fF: half the decoupling to vdd, so supply noise moves ref by half} 645 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cb model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
T {486 fF: a kickback of 2 fC moves ref about 2 mV} 945 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cw model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=ref}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
T {route to the edge slicer} 1245 -60 0 0 0.15 0.15 {}
C {devices/opin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vss}
