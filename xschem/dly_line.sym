v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=in dir=in}
L 4 -80 -140 -60 -140 {}
T {in} -55 -145 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=code5 dir=in}
L 4 -80 -100 -60 -100 {}
T {code5} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=code4 dir=in}
L 4 -80 -60 -60 -60 {}
T {code4} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code3 dir=in}
L 4 -80 -20 -60 -20 {}
T {code3} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=code2 dir=in}
L 4 -80 20 -60 20 {}
T {code2} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=code1 dir=in}
L 4 -80 60 -60 60 {}
T {code1} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=code0 dir=in}
L 4 -80 100 -60 100 {}
T {code0} -55 95 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
L 4 60 -20 80 -20 {}
T {out} 55 -25 0 1 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vdd dir=inout}
L 4 -80 140 -60 140 {}
T {vdd} -55 135 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 15 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -205 0 0 0.2 0.2 {}
