v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
L 4 -80 -40 -60 -40 {}
T {in} -55 -45 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 55 -5 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 35 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 80 40 60 40 {}
T {vss} 55 35 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -105 0 0 0.2 0.2 {}
