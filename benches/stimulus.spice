* Stimulus of the whole-circuit benches

* supplies and set-resistor return
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vbench 0 {vddl}
vrss rss 0 0

* input voltage through 1 kohm
vvin vin_src 0 {fs_frac*1.0}
rvin vin_src vin 1k

* clock, reset and range through kit buffers
* The clock rises at 2 us and every 4 us after; reset is released at 1 us, so the first slot starts at 10 us.
vclk clk_src 0 pulse(0 {vddl} 2u 2n 2n 1.998u 4u)
rclk clk_src clk_a 1k
xclk clk_a 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vddl})
rrst rst_src rst_a 1k
xrst rst_a 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
* enable through a kit buffer
* With wake = 1 the IP starts powered down and EN rises at 1 us, when reset is released otherwise.
ven en_src 0 pwl(0 {(1 - wake)*vddl} 1u {(1 - wake)*vddl} 1.002u {vddl})
ren en_src en_a 1k
xen en_a 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
calarm alarm 0 50f
* RANGE flips 1 us into the rotation after rotation range_flip; 0 keeps it static
.param range_flip_s={range_flip > 0 ? 10u + range_flip*48u + 1u : 1}
vrange range_src 0 pwl(0 {hirange*vddl} {range_flip_s} {hirange*vddl} {range_flip_s + 2n} {(1 - hirange)*vddl})
rrange range_src range_a 1k
xrange range_a 0 0 vbench vbench range sky130_fd_sc_hd__buf_2
