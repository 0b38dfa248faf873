* Behavioural stand-ins for closing the lane before the transistor cells exist.
* They live only in benches and are never part of a sign-off netlist.
.model standin_switch sw vt=0.6 vh=0 ron=200 roff=1e12
.model standin_switch_low sw vt=0.6 vh=0 ron=1e12 roff=200

* track while t is high, hold while it is low
.subckt standin_latch d t q vdd vss
sa d h t vss standin_switch
ch h vss 20f
bq qi vss v = v(vdd,vss) * (v(h,vss) > 0.5*v(vdd,vss) ? 1 : 0)
rq qi q 100
cq q vss 100f
.ends

* edge triggered: master open while clock low, slave while high
.subckt standin_dff d clk q vdd vss
bclkb clkb vss v = v(vdd,vss) - v(clk,vss)
xm d clkb m vdd vss standin_latch
xs m clk q vdd vss standin_latch
.ends
