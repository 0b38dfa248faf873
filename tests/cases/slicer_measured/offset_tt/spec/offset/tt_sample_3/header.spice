* tt sample 3
.lib cornerMOSlv.lib mos_tt_stat
.option seed=3
.temp 25
.param vdd=1.2
