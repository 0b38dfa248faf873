yarrow-duplex ZQ comparator without bias: no decision with nothing on iref

* SUPPLY
vdd vdd 0 {vdd}

* WORD CLOCK
* The zq bench's pulse with the word clock's edge through 100 ohm.
vclk clk_s 0 pulse(0 {vdd} 3n 120p 120p 6.28n 12.8n)
rclk clk_s clk 100

* COMPARATOR
* Nothing on iref, enabled at 1 ns and driven 100 mV either way.
vlate late 0 pwl(0 0 1n 0 1.1n {vdd})
vswing swing_s 0 pulse({vdd/2 - 0.1} {vdd/2 + 0.1} 0.5n 50p 50p 12.75n 25.6n)
rswing swing_s swing 200
xnobias swing clk late nobias stuck stuckb vdd 0 zq_cmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear
tran 0.5n 44n
wrdata zq_stuck.txt v(stuck) v(stuckb) v(late)
quit
.endc
.end
