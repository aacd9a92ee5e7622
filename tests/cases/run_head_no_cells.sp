* run at tt, 5 V, 27 C
.param MC_MM_SWITCH=0
.param hirange=1.0
.end
