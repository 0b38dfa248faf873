* LOCAL CLOCK AND TRANSMIT PHASES
rloc loc_s ckloc 50
xdivtx ckloc ck0t ck1t ck2t ck3t wckt vdd_ck 0 clk_div
cwckt wckt 0 10f
* Start the divider where its leak devices put it at power-up with ckloc low. Its keepers
* give the deck two operating points, and without the nodeset the lane's search finds neither.
.nodeset v(xdivtx.u0)=0 v(xdivtx.u1)=0

* THIS DIE'S DRIVER AND REPLICA
xtx d0 d1 d2 d3 ck0t ck1t ck2t ck3t quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ pad ref vdd_tx 0 lane_tx
