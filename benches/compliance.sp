Whole circuit at full scale with the output forced across its compliance range
.param hirange=1 vddl=1.8

xdut vdd vddl 0 rss vin out range clk rst_n handoff_mirror
.include $ROOT/spice/handoff_mirror.spice
.include $ROOT/spice/mirror_analog.spice
.include $ROOT/spice/leg_unit.spice

* supplies and set-resistor return
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}
vrss rss 0 0

* full-scale input through 1 kohm
vvin vin_src 0 1.0
rvin vin_src vin 1k

* clock, reset and range through kit buffers
vclk clk_src 0 pulse(0 {vddl} 2u 2n 2n 1.998u 4u)
rclk clk_src clk_a 1k
xclk clk_a 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vddl})
rrst rst_src rst_a 1k
xrst rst_a 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vrange range_src 0 {hirange*vddl}
rrange range_src range_a 1k
xrange range_a 0 0 vbench vbench range sky130_fd_sc_hd__buf_2

* output forced through 10 ohm: 0 V for rotations 1 to 3, then mid-range, then the top
* The steps fall on slot edges 200 ns after the clock, and take 200 ns.
vforce out_f 0 pwl(0 0 154.2u 0 154.4u {(vdd-1.5)/2} 202.2u {(vdd-1.5)/2} 202.4u {vdd-1.5})
vload out out_m 0
rforce out_m out_f 10

.control
save i(vload) i(vrss)
tran 20n 250.2u 0 50n
let tfirst = 10u
let trot = 48u
* rotations 3, 4 and 5, in order
let rotation = 2
while rotation < 5
  let ta = tfirst + rotation*trot
  let tb = ta + trot
  meas tran iout_rotation avg i(vload) from=$&ta to=$&tb
  meas tran iset_rotation avg i(vrss) from=$&ta to=$&tb
  let rotation = rotation + 1
end
.endc
.end
