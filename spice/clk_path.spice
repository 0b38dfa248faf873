.subckt clk_path pad code5 code4 code3 code2 code1 code0 ck0 ck1 ck2 ck3 wck vdd vss
xrx pad ck_rx vdd vss clk_rx
xline ck_rx code5 code4 code3 code2 code1 code0 ck vdd vss dly_line
xdiv ck ck0 ck1 ck2 ck3 wck vdd vss clk_div
.ends
