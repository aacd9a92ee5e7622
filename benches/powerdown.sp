Power-down supply current and output leakage of the whole circuit
.param hirange=1 vddl=1.8 hold_v=1.4

xdut vdd vddl 0 rss vin out range clk rst_n en alarm handoff_mirror
.include $ROOT/spice/handoff_mirror.spice
.include $ROOT/spice/mirror_analog.spice
.include $ROOT/spice/leg_unit.spice

* supplies and set-resistor return
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}
vrss rss 0 0

* input at 120 % of full scale through 1 kohm
vvin vin_src 0 1.2
rvin vin_src vin 1k

* clock running, reset released, enable low, range static, all through kit buffers
vclk clk_src 0 pulse(0 {vddl} 2u 2n 2n 1.998u 4u)
rclk clk_src clk_a 1k
xclk clk_a 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_src 0 {vddl}
rrst rst_src rst_a 1k
xrst rst_a 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
ven en_src 0 0
ren en_src en_a 1k
xen en_a 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
vrange range_src 0 {hirange*vddl}
rrange range_src range_a 1k
xrange range_a 0 0 vbench vbench range sky130_fd_sc_hd__buf_2
calarm alarm 0 10f

* output forced through 10 ohm, at 0 V and then at VDD - 1.5 V
vforce out_f 0 pwl(0 0 20u 0 21u {vdd-1.5})
vload out out_m 0
rforce out_m out_f 10

* charge left on the hold nodes by operation
* Power-down follows operation, so every hold capacitor and the slow trim reference keep about V_TREF. An
* operating point with EN low would start them at 0 V and hide any trim current that the hold voltages drive.
.ic v(xdut.xana.h0)={hold_v} v(xdut.xana.h1)={hold_v} v(xdut.xana.h2)={hold_v} v(xdut.xana.h3)={hold_v}
+ v(xdut.xana.h4)={hold_v} v(xdut.xana.h5)={hold_v} v(xdut.xana.h6)={hold_v} v(xdut.xana.h7)={hold_v}
+ v(xdut.xana.h8)={hold_v} v(xdut.xana.h9)={hold_v} v(xdut.xana.h10)={hold_v} v(xdut.xana.h11)={hold_v}
+ v(xdut.xana.xstd.vtf)={hold_v}

.control
save i(vdd) i(vddl) i(vload) v(vdd) v(vddl)
set xtrtol=7
tran 20n 40u 0 500n

* averages with OUT at 0 V and at VDD - 1.5 V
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
