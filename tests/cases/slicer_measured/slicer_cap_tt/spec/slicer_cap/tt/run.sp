* run at tt, 1.2 V, 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
