* LOCAL CLOCK AND TRANSMIT PHASES
rloc loc_s ckloc 50
xdivtx ckloc ck0t ck1t ck2t ck3t wckt vdd_ck 0 clk_div
cwckt wckt 0 10f

* THIS DIE'S DRIVER AND REPLICA
xtx d0 d1 d2 d3 ck0t ck1t ck2t ck3t quiet zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ pad ref vdd_tx 0 lane_tx
