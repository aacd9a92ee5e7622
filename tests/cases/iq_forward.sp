Supply-current measure, sources written + to supply
* 5 kohm across VDD draws 1 mA, 18 kohm across VDDL 0.1 mA, and OUT sinks 2 mA from VDD through 2.5 kohm.
vdd vdd 0 5
vddl vddl 0 1.8
rq vdd 0 5k
rql vddl 0 18k
rout vdd out 2.5k
vload out out_m 0
rset out_m 0 0.5
vrss rss 0 0
rrss vdd rss 25k
.control
tran 1u 100u
meas tran iout_avg avg i(vload) from=10u to=100u
meas tran iset_avg avg i(vrss) from=10u to=100u
meas tran ivdd_avg avg i(vdd) from=10u to=100u
meas tran ivddl_avg avg i(vddl) from=10u to=100u
meas tran vdd_volts avg v(vdd) from=10u to=100u
meas tran vddl_volts avg v(vddl) from=10u to=100u
.endc
.end
