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
B 5 -82.5 -62.5 -77.5 -57.5 {name=q0 dir=in}
L 4 -80 -60 -60 -60 {}
T {q0} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=q1 dir=in}
L 4 -80 -40 -60 -40 {}
T {q1} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=q2 dir=in}
L 4 -80 -20 -60 -20 {}
T {q2} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=q3 dir=in}
L 4 -80 0 -60 0 {}
T {q3} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ck0 dir=in}
L 4 -80 20 -60 20 {}
T {ck0} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ck2 dir=in}
L 4 -80 40 -60 40 {}
T {ck2} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=rq0 dir=out}
L 4 60 -60 80 -60 {}
T {rq0} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=rq1 dir=out}
L 4 60 -40 80 -40 {}
T {rq1} 55 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=rq2 dir=out}
L 4 60 -20 80 -20 {}
T {rq2} 55 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=rq3 dir=out}
L 4 60 0 80 0 {}
T {rq3} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 35 0 1 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -95 0 0 0.2 0.2 {}
