.subckt clk_path pad code5 code4 code3 code2 code1 code0 ck0 ck1 ck2 ck3 wck edge_q vdd vss
xrx pad ck_rx vdd vss clk_rx
xline ck_rx code5 code4 code3 code2 code1 code0 ck vdd vss dly_line
xdiv ck p0 p1 p2 p3 wck vdd vss clk_div

* PHASE DRIVERS
* Each phase carries the clock pins of the eight receive wires; the divider's ring runs
* on p0..p3 and clk_buf drives the wires.
xbuf0 p0 ck0 vdd vss clk_buf
xbuf1 p1 ck1 vdd vss clk_buf
xbuf2 p2 ck2 vdd vss clk_buf
xbuf3 p3 ck3 vdd vss clk_buf

* EDGE CLOCK
* The copy's line is a second dly_line on the same code, so the copy tracks the main line
* at every code without a second design of the line. clk_copy holds the divider's input
* stage, one pass gate and latch node, and the phase driver, device for device.
xcopy ck0 copy_out copy_in ck_edge vdd vss clk_copy
xcopyline copy_in code5 code4 code3 code2 code1 code0 copy_out vdd vss dly_line

* EDGE SLICER
* A StrongARM slicer with NMOS and PMOS input pairs, clocked by the edge clock, against
* edge_ref (VDD/2). It decides on the pad as it is at the edge clock's crossing.
xref edge_ref vdd vss edge_ref
xedge pad edge_ref ck_edge edge_q edge_qb vdd vss edge_slicer
.ends
