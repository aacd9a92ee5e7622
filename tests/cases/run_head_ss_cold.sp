* run at ss, 4.5 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.option seed=1 klu
.temp -40
.param vdd=4.5
.param vddl=1.62
.param hirange=0.0
.param write_data=1.0
.include cells.spice
.param hirange = 1
.param write_data = 0
.end
