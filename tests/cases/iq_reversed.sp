Supply-current measure, sources written - to supply
* The same circuit as iq_forward.sp with both supply sources turned round.
vdd 0 vdd -5
vddl 0 vddl -1.8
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
* the voltage V(+) - V(-) of each supply source
let vdd_terminal = -v(vdd)
let vddl_terminal = -v(vddl)
meas tran vdd_volts avg vdd_terminal from=10u to=100u
meas tran vddl_volts avg vddl_terminal from=10u to=100u
.endc
.end
