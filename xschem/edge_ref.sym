v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ref dir=out}
L 4 80 -20 60 -20 {}
T {ref} 55 -25 0 1 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 4 -80 -20 -60 -20 {}
T {vdd} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 80 20 60 20 {}
T {vss} 55 15 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
