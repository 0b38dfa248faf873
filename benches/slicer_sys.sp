yarrow-duplex slicer alone: untrimmed offset at three common modes
* duplex.slicer reads slicer_sys.txt. Node names must match its SYS_STAIRS table.

vdd vdd 0 {vdd}

* CLOCKS
* The configuration holds the slicer alone, so each slicer gets a phase of its own shaped
* like clk_div's: 77 ps from 10 to 90 %, 3.2 ns period, one UI apart.
vck0 ck0_s 0 pulse(0 {vdd} 0.3n 96p 96p 1.5n 3.2n)
vck1 ck1_s 0 pulse(0 {vdd} 1.1n 96p 96p 1.5n 3.2n)
vck2 ck2_s 0 pulse(0 {vdd} 1.9n 96p 96p 1.5n 3.2n)
rck0 ck0_s c00 50
rck1 ck1_s c01 50
rck2 ck2_s c02 50

* STAIRCASES
* Both trims at mid code. pad climbs from 18 mV below ref to 18 mV above in 3 mV steps,
* one step a decision, each step changing half a period before its clock edge. pad and
* ref sit behind the hybrid's resting resistances and capacitances.
vstair25 pad25_s 0 pwl(0 0.2320
+ 1.95n 0.2320 2.00n 0.2350 5.15n 0.2350 5.20n 0.2380 8.35n 0.2380 8.40n 0.2410
+ 11.55n 0.2410 11.60n 0.2440 14.75n 0.2440 14.80n 0.2470 17.95n 0.2470 18.00n 0.2500
+ 21.15n 0.2500 21.20n 0.2530 24.35n 0.2530 24.40n 0.2560 27.55n 0.2560 27.60n 0.2590
+ 30.75n 0.2590 30.80n 0.2620 33.95n 0.2620 34.00n 0.2650 37.15n 0.2650 37.20n 0.2680)
rpad25 pad25_s pad25 31
cpad25 pad25 0 150f
vref25 ref25_s 0 0.25
rref25 ref25_s ref25 123
cref25 ref25 0 40f
iref25 vdd iref25 12.5u
xs25 pad25 ref25 c00 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref25 q25 qb25 vdd 0 slicer
cq25 q25 0 5f
cqb25 qb25 0 5f

vstair60 pad60_s 0 pwl(0 0.5820
+ 2.75n 0.5820 2.80n 0.5850 5.95n 0.5850 6.00n 0.5880 9.15n 0.5880 9.20n 0.5910
+ 12.35n 0.5910 12.40n 0.5940 15.55n 0.5940 15.60n 0.5970 18.75n 0.5970 18.80n 0.6000
+ 21.95n 0.6000 22.00n 0.6030 25.15n 0.6030 25.20n 0.6060 28.35n 0.6060 28.40n 0.6090
+ 31.55n 0.6090 31.60n 0.6120 34.75n 0.6120 34.80n 0.6150 37.95n 0.6150 38.00n 0.6180)
rpad60 pad60_s pad60 31
cpad60 pad60 0 150f
vref60 ref60_s 0 0.6
rref60 ref60_s ref60 123
cref60 ref60 0 40f
iref60 vdd iref60 12.5u
xs60 pad60 ref60 c01 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref60 q60 qb60 vdd 0 slicer
cq60 q60 0 5f
cqb60 qb60 0 5f

vstair95 pad95_s 0 pwl(0 0.9320
+ 3.55n 0.9320 3.60n 0.9350 6.75n 0.9350 6.80n 0.9380 9.95n 0.9380 10.00n 0.9410
+ 13.15n 0.9410 13.20n 0.9440 16.35n 0.9440 16.40n 0.9470 19.55n 0.9470 19.60n 0.9500
+ 22.75n 0.9500 22.80n 0.9530 25.95n 0.9530 26.00n 0.9560 29.15n 0.9560 29.20n 0.9590
+ 32.35n 0.9590 32.40n 0.9620 35.55n 0.9620 35.60n 0.9650 38.75n 0.9650 38.80n 0.9680)
rpad95 pad95_s pad95 31
cpad95 pad95 0 150f
vref95 ref95_s 0 0.95
rref95 ref95_s ref95 123
cref95 ref95 0 40f
iref95 vdd iref95 12.5u
xs95 pad95 ref95 c02 vdd 0 0 0 0 0 vdd 0 0 0 0 0 iref95 q95 qb95 vdd 0 slicer
cq95 q95 0 5f
cqb95 qb95 0 5f

.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* 10 ps largest step, where tran 5p alone would force a point every 5 ps
tran 5p 42.4n 0 10p
wrdata slicer_sys.txt v(c00) v(c01) v(c02) v(pad25) v(ref25) v(q25) v(pad60) v(ref60) v(q60) v(pad95) v(ref95) v(q95)
quit
.endc
.end
