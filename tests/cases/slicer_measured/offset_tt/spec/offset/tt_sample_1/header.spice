* tt sample 1
.lib cornerMOSlv.lib mos_tt_stat
.option seed=1
.temp 25
.param vdd=1.2
