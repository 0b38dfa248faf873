v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=inp dir=in}
L 4 -80 -150 -60 -150 {}
T {inp} -55 -155 0 0 0.15 0.15 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=inn dir=in}
L 4 -80 -130 -60 -130 {}
T {inn} -55 -135 0 0 0.15 0.15 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=clk dir=in}
L 4 -80 -110 -60 -110 {}
T {clk} -55 -115 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=trim_n5 dir=in}
L 4 -80 -90 -60 -90 {}
T {trim_n5} -55 -95 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=trim_n4 dir=in}
L 4 -80 -70 -60 -70 {}
T {trim_n4} -55 -75 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=trim_n3 dir=in}
L 4 -80 -50 -60 -50 {}
T {trim_n3} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim_n2 dir=in}
L 4 -80 -30 -60 -30 {}
T {trim_n2} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim_n1 dir=in}
L 4 -80 -10 -60 -10 {}
T {trim_n1} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=trim_n0 dir=in}
L 4 -80 10 -60 10 {}
T {trim_n0} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=trim_p5 dir=in}
L 4 -80 30 -60 30 {}
T {trim_p5} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=trim_p4 dir=in}
L 4 -80 50 -60 50 {}
T {trim_p4} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=trim_p3 dir=in}
L 4 -80 70 -60 70 {}
T {trim_p3} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=trim_p2 dir=in}
L 4 -80 90 -60 90 {}
T {trim_p2} -55 85 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=trim_p1 dir=in}
L 4 -80 110 -60 110 {}
T {trim_p1} -55 105 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=trim_p0 dir=in}
L 4 -80 130 -60 130 {}
T {trim_p0} -55 125 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=iref dir=in}
L 4 -80 150 -60 150 {}
T {iref} -55 145 0 0 0.15 0.15 {}
B 5 77.5 -152.5 82.5 -147.5 {name=q dir=out}
L 4 60 -150 80 -150 {}
T {q} 55 -155 0 1 0.15 0.15 {}
B 5 77.5 -132.5 82.5 -127.5 {name=qb dir=out}
L 4 60 -130 80 -130 {}
T {qb} 55 -135 0 1 0.15 0.15 {}
B 5 77.5 -112.5 82.5 -107.5 {name=vdd dir=inout}
L 4 60 -110 80 -110 {}
T {vdd} 55 -115 0 1 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=vss dir=inout}
L 4 60 -90 80 -90 {}
T {vss} 55 -95 0 1 0.15 0.15 {}
T {@symname} -30 -65 0 0 0.2 0.2 {}
T {@name} -30 -190 0 0 0.2 0.2 {}
