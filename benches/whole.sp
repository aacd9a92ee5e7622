Whole circuit from reset, calibrated transfer over rotation 3
.param hirange=1 fs_frac=1.0 vddl=1.8 range_flip=0 wake=0
* open_load = 1 opens the load for 7.5 us from the start of rotation 4 and runs five rotations
.param open_load=0
.param rotations={3 + 2*open_load}
.csparam rotations = {rotations}
.csparam tstop = {10u + rotations*48u + 0.2u}
.csparam open_load = {open_load}
.csparam vtrip = {vdd - 1.0}
.csparam wake = {wake}
.csparam vddl_half = {vddl/2}

xdut vdd vddl 0 rss vin out range clk rst_n en alarm handoff_mirror
.include $ROOT/spice/handoff_mirror.spice
.include $ROOT/spice/mirror_analog.spice
.include $ROOT/spice/leg_unit.spice

.include $ROOT/benches/stimulus.spice

* load: 500 ohm and 100 pF
* The resistor returns 0.5 us before the slot change at 162 us, so that the leg leaving OUT for CAL
* there meets NOUT on its way back. The switch belongs to the load, outside the IP.
vload out out_m 0
sload out_m load_r load_ctl 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
rload load_r 0 500
cload out_m 0 100p
vload_ctl load_ctl 0 pwl(0 1 154u 1 154.01u {1 - open_load} 161.5u {1 - open_load} 161.51u 1)

* drain nodes, and a knob on the OUT regulator's reference
* The source sits across the reference filter's resistor, so it moves NREF_OUT by its current times that
* resistance and adds no current to NIN.
.param vos_inject_na=0
iinject xdut.xana.nin xdut.xana.nref_out {vos_inject_na*1n}
.save v(xdut.xana.nin) v(xdut.xana.nout) v(xdut.xana.ncal) v(xdut.xana.trk) v(xdut.xana.calh)

* a knob on the hold-voltage follower's offset
* The source draws current from the follower's load diode, which unbalances its input pair as a load mismatch
* would; 480 nA moves the follower's own offset by +3.2 mV at ss_cold.
.param trk_inject_na=0
itrk xdut.xana.xstd.bd1 0 {trk_inject_na*1n}

.control
save i(vload) i(vrss) i(vdd) i(vddl) v(vdd) v(vddl) v(en) v(xdut.a1) v(xdut.xana.h0) v(xdut.xana.h1) v(xdut.xana.h2) v(xdut.xana.h3)
+ v(xdut.xana.h4) v(xdut.xana.h5) v(xdut.xana.h6) v(xdut.xana.h7) v(xdut.xana.h8) v(xdut.xana.h9)
+ v(xdut.xana.h10) v(xdut.xana.h11)
if open_load > 0
  save v(out) v(alarm) v(xdut.alm)
end
* Keep the usual truncation tolerance. With any XSPICE device in the deck ngspice cuts trtol from 7 to 1,
* which doubled the time points at the slot edges. Keeping 7 moved no figure by more than 0.0014 % of full scale.
set xtrtol=7
* Bound the step at 200 ns. Between the edges every node is quiet, and a 50 ns bound alone set a third of the
* time points. The wider bound moved no figure by more than 0.002 % of full scale.
tran 20n $&tstop 0 200n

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

* drain-voltage differences over rotation 3
meas tran nin_avg avg v(xdut.xana.nin) from=$&t3a to=$&t3b
meas tran nout_avg avg v(xdut.xana.nout) from=$&t3a to=$&t3b
meas tran ncal_avg avg v(xdut.xana.ncal) from=$&t3a to=$&t3b
let nout_nin_mv = (nout_avg - nin_avg)*1000
let ncal_nin_mv = (ncal_avg - nin_avg)*1000
print nout_nin_mv ncal_nin_mv

* hold-voltage follower offset, V(TRK) - V(CALH) over the second half of each slot of rotation 2
let trk_sum = 0
let slot = 0
while slot < 12
  let ta = tfirst + trot + slot*tslot + tslot/2
  let tb = ta + tslot/2
  meas tran trk_half avg v(xdut.xana.trk) from=$&ta to=$&tb
  meas tran calh_half avg v(xdut.xana.calh) from=$&ta to=$&tb
  let trk_sum = trk_sum + trk_half - calh_half
  let slot = slot + 1
end
let trk_offset_mv = 1000 * trk_sum / 12
print trk_offset_mv

* wake-up: EN rising to the start of rotation 3
* Leg 1 takes IN at the first slot after reset, so its input line rises where each rotation window begins, for
* the third time at rotation 3. The line comes from the sequencer, so a late start after EN shows here.
if wake > 0
  meas tran en_rise when v(en)=$&vddl_half rise=1
  meas tran rotation3_start when v(xdut.a1)=$&vddl_half rise=3
  let wake_start_us = (rotation3_start - en_rise)*1e6
  print wake_start_us
end

* slot averages and transfer of every rotation, in order
let rotation = 0
while rotation < rotations
  let ta = tfirst + rotation*trot
  let tb = ta + trot
  meas tran iout_rotation avg i(vload) from=$&ta to=$&tb
  meas tran iset_rotation avg i(vrss) from=$&ta to=$&tb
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

* hold-voltage step of each leg where the slow-mode capacitors join, and the change that its first slow
* calibration keeps from its last fast one
* Every capacitor joins where FAST falls, in the middle of the last slot of rotation 2. Leg 1 is under
* calibration then, so its first slow calibration is that one.
let tjoin = tfirst + 2*trot - tslot/2
let leg = 0
while leg < 12
  let place = leg - 2
  if place < 0
    let place = place + 12
  end
  let tcal = tfirst + 2*trot + place*tslot
  if leg = 1
    let tcal = tfirst + 2*trot - tslot
  end
  let tbefore = tjoin - 5n
  let tafter = tjoin + 0.3u
  let tkept = tcal + tslot - 5n
  let tlast = tkept - trot
  meas tran join_before find v(xdut.xana.h$&leg) at=$&tbefore
  meas tran join_after find v(xdut.xana.h$&leg) at=$&tafter
  meas tran join_kept find v(xdut.xana.h$&leg) at=$&tkept
  meas tran join_last find v(xdut.xana.h$&leg) at=$&tlast
  let join_step_mv = 1000 * (join_after - join_before)
  let join_left_mv = 1000 * (join_kept - join_last)
  print join_step_mv join_left_mv
  let leg = leg + 1
end

* net charge and glitch of each slot change in rotation 3, against a step 10 ns after the clock edge
* The windows stop short of the mid-slot edges, and the tail of the V-I loop has settled within 1.2 us.
let slot = 0
while slot < 12
  let tedge = t3a + slot*tslot
  let tbefore = tedge - 0.9u
  let tstart = tedge - 0.1u
  let tend_charge = tedge + 1.2u
  let tafter = tedge + 1.9u
  let tglitch = tedge + 50n
  meas tran load_before avg i(vload) from=$&tbefore to=$&tstart
  meas tran load_after avg i(vload) from=$&tend_charge to=$&tafter
  meas tran load_charge integ i(vload) from=$&tstart to=$&tend_charge
  meas tran load_max max i(vload) from=$&tedge to=$&tglitch
  meas tran load_min min i(vload) from=$&tedge to=$&tglitch
  let slot_charge = load_charge - load_before*0.11u - load_after*1.19u
  let slot_glitch = load_max - load_before
  if load_before - load_min > slot_glitch
    let slot_glitch = load_before - load_min
  end
  print slot_charge slot_glitch
  let slot = slot + 1
end

* alarm delays and NOUT against NIN around the open load
if open_load > 0
  meas tran out_pass when v(out) = $&vtrip rise=1 from=154u
  meas tran alm_rise when v(xdut.alm) = $&vddl_half rise=1 from=154u
  meas tran alarm_rise when v(alarm) = $&vddl_half rise=1 from=154u
  meas tran alarm_fall when v(alarm) = $&vddl_half fall=1 from=161.5u
  meas tran nin_open avg v(xdut.xana.nin) from=154u to=161.5u
  meas tran nout_peak max v(xdut.xana.nout) from=154u to=161.5u
  meas tran nout_low min v(xdut.xana.nout) from=161.5u to=170u
  let alm_delay_us = (alm_rise - out_pass) * 1e6
  let alarm_delay_us = (alarm_rise - out_pass) * 1e6
  let alarm_fall_us = (alarm_fall - 161.5u) * 1e6
  let nout_peak_mv = (nout_peak - nin_open) * 1e3
  let nout_dip_mv = (nout_low - nin_open) * 1e3
  let open_load_run = open_load
  print open_load_run alm_delay_us alarm_delay_us alarm_fall_us nout_peak_mv nout_dip_mv
end
.endc
.end
