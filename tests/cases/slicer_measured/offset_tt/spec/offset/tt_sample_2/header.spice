* tt sample 2
.lib cornerMOSlv.lib mos_tt_stat
.option seed=2
.temp 25
.param vdd=1.2
