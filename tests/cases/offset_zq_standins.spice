* Stand-in for zq_cal in the offset ZQ deck: each leg level is linear in its code.
* Pull-up: zq = vdd/2 + 10 mV (code - 11.5), so codes from 12 are strong and the SAR ends at 11.
* Pull-down: mid = vdd/2 - 10 mV (code - 9.5) + 20 mV (pull-up code - 11), which ends at 9 only
* with the pull-up held at its own result. Network: zq = vdd/2 + 10 mV (code - 7.5), ending at 7.
.subckt zq_cal zq iref clk en sel1 sel0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0
+ zqt4 zqt3 zqt2 zqt1 zqt0 strong vdd vss up=11.5 down=9.5 net=7.5
bcp cp vss v = (16*v(zqp4) + 8*v(zqp3) + 4*v(zqp2) + 2*v(zqp1) + v(zqp0))/v(vdd)
bcn cn vss v = (16*v(zqn4) + 8*v(zqn3) + 4*v(zqn2) + 2*v(zqn1) + v(zqn0))/v(vdd)
bct ct vss v = (16*v(zqt4) + 8*v(zqt3) + 4*v(zqt2) + 2*v(zqt1) + v(zqt0))/v(vdd)
bzq zq vss v = v(vdd)/2 + 10m*(v(sel1) > v(vdd)/2 ? v(ct) - {net} : v(cp) - {up})
bmid mid vss v = v(vdd)/2 - 10m*(v(cn) - {down}) + 20m*(v(cp) - 11)
rstrong strong vss 1k
.ends
