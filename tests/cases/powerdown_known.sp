Power-down measure with known currents
* 10 Mohm across VDD draws 0.5 uA and 9 Mohm across VDDL 0.2 uA. 100 Mohm from VDD sources 50 nA into OUT
* at 0 V and 15 nA at 3.5 V.
vdd vdd 0 5
vddl vddl 0 1.8
rq vdd 0 10meg
rql vddl 0 9meg
rleak vdd out 100meg
vforce out_f 0 pwl(0 0 20u 0 21u 3.5)
vload out out_m 0
rforce out_m out_f 10
.control
tran 100n 40u
meas tran ivdd_low avg i(vdd) from=10u to=20u
meas tran ivddl_low avg i(vddl) from=10u to=20u
meas tran iout_low avg i(vload) from=10u to=20u
meas tran ivdd_high avg i(vdd) from=30u to=40u
meas tran ivddl_high avg i(vddl) from=30u to=40u
meas tran iout_high avg i(vload) from=30u to=40u
meas tran vdd_volts avg v(vdd) from=10u to=40u
meas tran vddl_volts avg v(vddl) from=10u to=40u
.endc
.end
