v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=in dir=in}
L 4 -100 -110 -80 -110 {}
T {in} -75 -115 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=zqp4 dir=in}
L 4 -100 -90 -80 -90 {}
T {zqp4} -75 -95 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=zqp3 dir=in}
L 4 -100 -70 -80 -70 {}
T {zqp3} -75 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=zqp2 dir=in}
L 4 -100 -50 -80 -50 {}
T {zqp2} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=zqp1 dir=in}
L 4 -100 -30 -80 -30 {}
T {zqp1} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=zqp0 dir=in}
L 4 -100 -10 -80 -10 {}
T {zqp0} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=zqn4 dir=in}
L 4 -100 10 -80 10 {}
T {zqn4} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=zqn3 dir=in}
L 4 -100 30 -80 30 {}
T {zqn3} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=zqn2 dir=in}
L 4 -100 50 -80 50 {}
T {zqn2} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=zqn1 dir=in}
L 4 -100 70 -80 70 {}
T {zqn1} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=zqn0 dir=in}
L 4 -100 90 -80 90 {}
T {zqn0} -75 85 0 0 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=pre dir=out}
L 4 80 -110 100 -110 {}
T {pre} 75 -115 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vdd dir=inout}
L 4 80 -90 100 -90 {}
T {vdd} 75 -95 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vss dir=inout}
L 4 80 -70 100 -70 {}
T {vss} 75 -75 0 1 0.15 0.15 {}
T {@symname} -70 105 0 0 0.2 0.2 {}
T {@name} -80 -155 0 0 0.2 0.2 {}
