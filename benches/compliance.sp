Whole circuit at full scale with the output forced across its compliance range
.param hirange=1 fs_frac=1.0 vddl=1.8 range_flip=0 wake=0

xdut vdd vddl 0 rss vin out range clk rst_n en alarm handoff_mirror
.include $ROOT/spice/handoff_mirror.spice
.include $ROOT/spice/mirror_analog.spice
.include $ROOT/spice/leg_unit.spice

.include $ROOT/benches/stimulus.spice

* output forced through 10 ohm: 0 V for rotations 1 to 3, then mid-range, then the top
* The steps fall on slot edges 200 ns after the clock, and take 200 ns.
vforce out_f 0 pwl(0 0 154.2u 0 154.4u {(vdd-1.5)/2} 202.2u {(vdd-1.5)/2} 202.4u {vdd-1.5})
vload out out_m 0
rforce out_m out_f 10

.control
save i(vload) i(vrss)
* Keep the usual truncation tolerance. With any XSPICE device in the deck ngspice cuts trtol from 7 to 1,
* which doubled the time points at the slot edges. Keeping 7 moved no figure by more than 0.0014 % of full scale.
set xtrtol=7
* Bound the step at 200 ns, as in the whole bench, where the 50 ns bound alone set a third of the time points.
tran 20n 250.2u 0 200n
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
