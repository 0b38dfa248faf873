wrdata test cases
va a 0 pwl(0 0 1n 1.2 2n 1.2)
vb b 0 pwl(0 0.6 0.5n 0.6 1.5n 0.2 2n 0.2)
vdd v 0 dc 1.2
rload v 0 120
iload v 0 pwl(0 0 1n 0 1.1n 5m 2n 5m)
.control
tran 0.1n 2n
wrdata wrdata_pairs.txt v(a) v(b)
wrdata wrdata_supply.txt i(vdd)
set wr_vecnames
wrdata wrdata_pairs_names.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_single_names.txt v(a) v(b)
unset wr_vecnames
wrdata wrdata_single.txt v(a) v(b)
.endc
.end
