v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=d0 dir=in}
L 4 -80 -80 -60 -80 {}
T {d0} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=d1 dir=in}
L 4 -80 -60 -60 -60 {}
T {d1} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d2 dir=in}
L 4 -80 -40 -60 -40 {}
T {d2} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d3 dir=in}
L 4 -80 -20 -60 -20 {}
T {d3} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck0 dir=in}
L 4 -80 0 -60 0 {}
T {ck0} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ck1 dir=in}
L 4 -80 20 -60 20 {}
T {ck1} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ck2 dir=in}
L 4 -80 40 -60 40 {}
T {ck2} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ck3 dir=in}
L 4 -80 60 -60 60 {}
T {ck3} -55 55 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=so dir=out}
L 4 60 -80 80 -80 {}
T {so} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vdd dir=inout}
L 4 60 -60 80 -60 {}
T {vdd} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
L 4 60 -40 80 -40 {}
T {vss} 55 -45 0 1 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -115 0 0 0.2 0.2 {}
