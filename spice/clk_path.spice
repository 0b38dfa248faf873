.subckt clk_path pad code5 code4 code3 code2 code1 code0 ck0 ck1 ck2 ck3 wck edge_q vdd vss
xrx pad ck_rx vdd vss clk_rx
xline ck_rx code5 code4 code3 code2 code1 code0 ck vdd vss dly_line
xdiv ck ck0 ck1 ck2 ck3 wck vdd vss clk_div

* EDGE CLOCK
* The copy's line is a second dly_line on the same code, so the copy tracks the main line
* at every code without a second design of the line.
xcopy ck0 copy_out copy_in ck_edge vdd vss clk_copy
xcopyline copy_in code5 code4 code3 code2 code1 code0 copy_out vdd vss dly_line

* EDGE SLICER
* Both trims are tied to mid-code 32 at the rails and the trim DACs get no bias, so the
* slicer runs untrimmed. The clock pad swings rail to rail, and a biased DAC's current
* through the fully-on input pair holds the latch out of precharge at ss_hot. The pad
* slews about 5 mV/ps at its crossing, so 20 mV of offset moves the boundary 4 ps.
xref edge_ref vdd vss edge_ref
xedge pad edge_ref ck_edge vdd vss vss vss vss vss vdd vss vss vss vss vss
+ vss edge_q edge_qb vdd vss slicer
.ends
