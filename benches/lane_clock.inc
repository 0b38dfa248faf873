* FORWARDED CLOCK
rfclk fclk_s fclk 50
xwin ckpad fclk wire
* the edge slicer's share of the reference current
iedge vdd_ck iedge 12.5u
xclkpath ckpad code5 code4 code3 code2 code1 code0 ck0r ck1r ck2r ck3r wckr edge_q iedge vdd_ck 0 clk_path
cedge edge_q 0 5f
cwckr wckr 0 10f
* The receive divider starts where its leak devices put it with ck high, so the clock phase
* run and the long runs start it alike.
.nodeset v(xclkpath.xdiv.u1)=0 v(xclkpath.xdiv.u2)=0
