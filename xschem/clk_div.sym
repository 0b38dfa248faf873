v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ck dir=in}
L 4 -80 -20 -60 -20 {}
T {ck} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=ck0 dir=out}
L 4 60 -100 80 -100 {}
T {ck0} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=ck1 dir=out}
L 4 60 -60 80 -60 {}
T {ck1} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ck2 dir=out}
L 4 60 -20 80 -20 {}
T {ck2} 55 -25 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ck3 dir=out}
L 4 60 20 80 20 {}
T {ck3} 55 15 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=wck dir=out}
L 4 60 60 80 60 {}
T {wck} 55 55 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 15 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 60 100 80 100 {}
T {vss} 55 95 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -165 0 0 0.2 0.2 {}
