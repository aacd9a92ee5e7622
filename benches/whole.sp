Whole circuit from reset, calibrated transfer over rotation 3
.param hirange=1 fs_frac=1.0 vddl=1.8 rotations=3
.csparam rotations = {rotations}
.csparam tstop = {10u + rotations*48u + 0.2u}

xdut vdd vddl 0 rss vin out range clk rst_n handoff_mirror
.include $ROOT/spice/handoff_mirror.spice
.include $ROOT/spice/mirror_analog.spice
.include $ROOT/spice/leg_unit.spice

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
vrange range_src 0 {hirange*vddl}
rrange range_src range_a 1k
xrange range_a 0 0 vbench vbench range sky130_fd_sc_hd__buf_2

* load: 500 ohm and 100 pF
vload out out_m 0
rload out_m 0 500
cload out_m 0 100p

.control
save i(vload) i(vrss) i(vdd) i(vddl) v(vdd) v(vddl) v(xdut.xana.h0) v(xdut.xana.h1) v(xdut.xana.h2) v(xdut.xana.h3)
+ v(xdut.xana.h4) v(xdut.xana.h5) v(xdut.xana.h6) v(xdut.xana.h7) v(xdut.xana.h8) v(xdut.xana.h9)
+ v(xdut.xana.h10) v(xdut.xana.h11)
tran 20n $&tstop 0 50n

* windows
let tfirst = 10u
let tslot = 4u
let trot = 48u
let t3a = tfirst + 2*trot
let t3b = t3a + trot

* averages over rotation 3
meas tran iout_avg avg i(vload) from=$&t3a to=$&t3b
meas tran iset_avg avg i(vrss) from=$&t3a to=$&t3b
meas tran ivdd_avg avg i(vdd) from=$&t3a to=$&t3b
meas tran ivddl_avg avg i(vddl) from=$&t3a to=$&t3b
meas tran vdd_volts avg v(vdd) from=$&t3a to=$&t3b
meas tran vddl_volts avg v(vddl) from=$&t3a to=$&t3b

* slot averages of every rotation, in order
let rotation = 0
while rotation < rotations
  let slot = 0
  while slot < 12
    let ta = tfirst + rotation*trot + slot*tslot
    let tb = ta + tslot
    meas tran slot_avg avg i(vload) from=$&ta to=$&tb
    let slot = slot + 1
  end
  let rotation = rotation + 1
end

* hold voltage of each leg at the end of each calibration, in order
* Leg k calibrates in slot k - 1, the slot (k - 2) mod 12 of a rotation.
let rotation = 0
while rotation < rotations
  let leg = 0
  while leg < 12
    let place = leg - 2
    if place < 0
      let place = place + 12
    end
    let tend = tfirst + rotation*trot + (place + 1)*tslot - 5n
    meas tran hold_end find v(xdut.xana.h$&leg) at=$&tend
    let leg = leg + 1
  end
  let rotation = rotation + 1
end
.endc
.end
