v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ref dir=inout}
L 4 80 -50 100 -50 {}
T {ref} 75 -55 0 1 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=zqt4 dir=in}
L 4 -100 -50 -80 -50 {}
T {zqt4} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=zqt3 dir=in}
L 4 -100 -30 -80 -30 {}
T {zqt3} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=zqt2 dir=in}
L 4 -100 -10 -80 -10 {}
T {zqt2} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=zqt1 dir=in}
L 4 -100 10 -80 10 {}
T {zqt1} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=zqt0 dir=in}
L 4 -100 30 -80 30 {}
T {zqt0} -75 25 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 80 -30 100 -30 {}
T {vdd} 75 -35 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
L 4 80 -10 100 -10 {}
T {vss} 75 -15 0 1 0.15 0.15 {}
T {@symname} -70 45 0 0 0.2 0.2 {}
T {@name} -80 -95 0 0 0.2 0.2 {}
