yarrow-duplex driver impedance of sst_drv at the ZQ codes in driver_codes.inc
.include $ROOT/spice/sst_drv.spice
.include driver_codes.inc

* SUPPLY
vdd vdd 0 {vdd}

* DRIVER HELD HIGH AND HELD LOW
* The pad is held 0.455 V from the conducting rail, as in data mode, and 0.227 V, as
* with the far end quiet. in and quiet come from the predriver's rails.
xuh vdd 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 uh vdd 0 sst_drv
vuh uh 0 {vdd-0.455}
xul vdd 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 ul vdd 0 sst_drv
vul ul 0 {vdd-0.227}
xdh 0 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 dh vdd 0 sst_drv
vdh dh 0 0.455
xdl 0 0 zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 dl vdd 0 sst_drv
vdl dl 0 0.227

.control
set num_threads=1
* The default solver takes about 2.5 s an iteration on the extracted slices, KLU 0.06 s.
option klu
op
let up = 0.455/abs(i(vuh))
let up_low = 0.227/abs(i(vul))
let down = 0.455/abs(i(vdh))
let down_low = 0.227/abs(i(vdl))
let bits = floor(v(zqp4)/v(vdd) + 0.5)*16 + floor(v(zqp3)/v(vdd) + 0.5)*8 + floor(v(zqp2)/v(vdd) + 0.5)*4
let code_p = bits + floor(v(zqp1)/v(vdd) + 0.5)*2 + floor(v(zqp0)/v(vdd) + 0.5)
let bits = floor(v(zqn4)/v(vdd) + 0.5)*16 + floor(v(zqn3)/v(vdd) + 0.5)*8 + floor(v(zqn2)/v(vdd) + 0.5)*4
let code_n = bits + floor(v(zqn1)/v(vdd) + 0.5)*2 + floor(v(zqn0)/v(vdd) + 0.5)
echo "driver_zqp = $&code_p"
echo "driver_zqn = $&code_n"
echo "driver_up_ohm = $&up"
echo "driver_dn_ohm = $&down"
echo "driver_up_low_ohm = $&up_low"
echo "driver_dn_low_ohm = $&down_low"
quit
.endc
.end
