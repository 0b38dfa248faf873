* FORWARDED CLOCK
rfclk fclk_s fclk 50
xwin ckpad fclk wire
xclkpath ckpad code5 code4 code3 code2 code1 code0 ck0r ck1r ck2r ck3r wckr edge_q vdd_ck 0 clk_path
* clock pins of the link's other seven receive wires, since this lane's lane_rx is the eighth,
* and the whole clock spine, this lane's share included
xload ck0r ck1r ck2r ck3r 0 link_clock_load wires=7 spine=8
cedge edge_q 0 5f
cwckr wckr 0 10f
* Start the receive divider where its leak devices put it with ck high, and the edge slicer's
* output latch resolved rather than at its balance point. Either left to the solver can stop the
* lane's operating point, and the clock phase run then starts them as the long runs do.
.nodeset v(xclkpath.xdiv.u1)=0 v(xclkpath.xdiv.u2)=0 v(edge_q)=0
