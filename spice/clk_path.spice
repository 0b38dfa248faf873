.subckt clk_path pad code5 code4 code3 code2 code1 code0 ck0 ck1 ck2 ck3 wck edge_q iref vdd vss
xrx pad ck_rx vdd vss clk_rx
xline ck_rx code5 code4 code3 code2 code1 code0 ck vdd vss dly_line
xdiv ck ck0 ck1 ck2 ck3 wck vdd vss clk_div

* EDGE CLOCK
* The copy's line is a second dly_line on the same code, so the copy tracks the main line
* at every code without a second design of the line.
xcopy ck0 copy_out copy_in ck_edge vdd vss clk_copy
xcopyline copy_in code5 code4 code3 code2 code1 code0 copy_out vdd vss dly_line

* EDGE SLICER
* edge_slicer is the data slicer's core with its trim arrays tied at code 32, so its
* sampling instant stays with the data slicers'. iref carries its bias current.
xref edge_ref vdd vss edge_ref
xedge pad edge_ref ck_edge iref edge_q edge_qb vdd vss edge_slicer
.ends
