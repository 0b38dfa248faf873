* CLOCK LOAD OF THE LINK'S RECEIVE WIRES
* Each receive wire puts one slicer clk pin on every phase and des4's clock pins on ck0 and
* ck2, and adds its share of the clock spine. The pins are the charge that one clock edge draws
* over VDD, worst of tt, ss_hot and ff_cold (41.0 fF a slicer, 16.7 fF a des4 pin, from the
* clkpins bench), rounded up. The spine is 150 um of wire a wire pitch at about 0.2 fF/um.
* wires counts the receive wires whose clock pins the load holds, spine the wires whose share
* of the spine it holds: all eight, also where a bench puts one wire's pins on a real lane_rx.
.subckt link_clock_load ck0 ck1 ck2 ck3 vss wires=8 spine=8
cslicer0 ck0 vss {wires * 42f}
cslicer1 ck1 vss {wires * 42f}
cslicer2 ck2 vss {wires * 42f}
cslicer3 ck3 vss {wires * 42f}
cdes0 ck0 vss {wires * 17f}
cdes2 ck2 vss {wires * 17f}
xspine0 ck0 vss cparasitic C={spine * 30f}
xspine1 ck1 vss cparasitic C={spine * 30f}
xspine2 ck2 vss cparasitic C={spine * 30f}
xspine3 ck3 vss cparasitic C={spine * 30f}
.ends
