Output alarm with an open load and at the compliance limit
.param hirange = 0 fs_frac = 0.05
* open = 1 opens the load at 1 us and returns it at 24 us, and open = 0 holds OUT at VDD - vtop
.param open = 1
.param vtop = {fs_frac > 1.0 ? 1.6 : 1.5}
* write_data = 1 writes OUT, NOUT, NIN, GC and ALM against time into alarm.dat in the run folder
.param write_data = 0

* supplies and range
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrng rng_src 0 {hirange * vdd}
rrng rng_src rng 1k
vrngb rngb_src 0 {(1 - hirange) * vdd}
rrngb rngb_src rngb 1k

* bias
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen

* V-I converter, input through its source resistance
vvin vin_src 0 {fs_frac}
rvin vin_src vin 1k
xvi vdd 0 vin rtop g ib_vi rng rngb vdd 0 vi_amp
xrset rtop rss 0 rng set_res
vrss rss 0 0

* legs: leg 0 is the input leg, leg 1 under calibration, the rest at the output, every trim at V_TREF
xlegs vdd 0 g nin nout ncal calh stds stdd s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ vtref h1 vtref vtref vtref vtref vtref vtref vtref vtref vtref vtref
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 0 0 0 0 0 0 0 0 0
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ leg_array
xtrim0 s0 vtref 0 rng vdd leg_trim
xtrim1 s1 h1 0 rng vdd leg_trim
xtrim2 s2 vtref 0 rng vdd leg_trim
xtrim3 s3 vtref 0 rng vdd leg_trim
xtrim4 s4 vtref 0 rng vdd leg_trim
xtrim5 s5 vtref 0 rng vdd leg_trim
xtrim6 s6 vtref 0 rng vdd leg_trim
xtrim7 s7 vtref 0 rng vdd leg_trim
xtrim8 s8 vtref 0 rng vdd leg_trim
xtrim9 s9 vtref 0 rng vdd leg_trim
xtrim10 s10 vtref 0 rng vdd leg_trim
xtrim11 s11 vtref 0 rng vdd leg_trim

* input and calibration regulators, the calibration loop closed on leg 1
xregin vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
xrefcal vdd 0 nin nref_cal ref_filter
xregcal vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg
xstd vdd 0 stds stdd calh vtref vdref ib_std 0 0 vdd 0 0 0 0 0 0 0 0 0 0 rng trk 0 vdd trk std_ref

* output cascode and alarm, as in mirror_analog
* The alarm's NOUT pin passes a 0 V source, so that every current it takes from NOUT is read.
xrefout vdd 0 nin nref_out ref_filter
xcas vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
valarm nout nout_alarm 0
xalarm vdd vddl 0 nout_alarm out gc_out ib_alarm vdd 0 alm out_alarm
calm alm 0 20f

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

* load of 100 pF, OUT held at VDD - vtop through 1 ohm until the load opens
* The switch belongs to the load, outside the IP.
cload out 0 100p
vload out out_m 0
sload out_m out_f ctl 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
rforce out_f out_v 1
vforce out_v 0 {vdd - vtop}
vctl ctl 0 pwl(0 1 1u 1 1.01u {1 - open} 24u {1 - open} 24.01u 1)

* starting point
* Newton fails from the default start at some corners, and the transient that ngspice falls back on
* settles elsewhere, so the drain, reference, set-resistor and integrating nodes and the shunt's idle
* source and drain start near where they settle.
.nodeset v(nin)={vdd - 0.9} v(nout)={vdd - 0.9} v(ncal)={vdd - 0.9} v(nref_out)={vdd - 0.9}
+ v(nref_cal)={vdd - 0.9} v(rtop)={fs_frac} v(calh)=1.1 v(h1)=1.1
+ v(xalarm.ss)={vdd - 1.7} v(xalarm.dd)=0.1

.csparam open = {open}
.csparam write_data = {write_data}
.csparam vtrip = {vdd - 1.0}
.csparam vhalf = {vddl / 2}
.csparam full_scale = {0.2m + 1.8m * hirange}

.control
save v(out) v(nout) v(nin) v(gc_out) v(alm) v(xalarm.vth) i(valarm) i(vload) i(vrss)

* held at the compliance limit
* trip_margin_mv is how far OUT stands below the comparator's threshold VTH.
op
let drain_error_mv = (v(nout) - v(nin)) * 1e3
if abs(drain_error_mv) > 20
  echo "alarm: the operating point did not settle, V(NOUT) - V(NIN) is $&drain_error_mv mV"
  quit 1
end
let shunt_na = i(valarm) * 1e9
let shunt_ppm = abs(i(valarm)) / full_scale * 1e6
let alm_volts = v(alm)
let trip_margin_mv = (v(xalarm.vth) - v(out)) * 1e3
let gc_volts = v(gc_out)
let iout_ma = i(vload) * 1e3
print shunt_na shunt_ppm alm_volts trip_margin_mv gc_volts iout_ma

* open load, then the load's return
if open > 0
  tran 10n 32u 0 50n

  * time from OUT passing VDD - 1.0 V to ALM high, 0 where ALM rises first
  * With the shunt on, OUT climbs slowly and may not reach VDD - 1.0 V in the window at all.
  meas tran alm_rise when v(alm) = $&vhalf rise=1
  meas tran out_at_alm find v(out) at=alm_rise
  let late_us = 0
  if out_at_alm > vtrip
    meas tran out_pass when v(out) = $&vtrip rise=1
    let late_us = (alm_rise - out_pass) * 1e6
  end
  let alm_open_us = (alm_rise - 1u) * 1e6

  * NOUT against NIN in the open and after the return
  meas tran gc_working find v(gc_out) at=0.9u
  meas tran gc_open find v(gc_out) at=23.9u
  meas tran nin_open avg v(nin) from=1u to=24u
  meas tran nout_peak max v(nout) from=1u to=24u
  meas tran nout_least min v(nout) from=1u to=24u
  meas tran nout_open find v(nout) at=23.9u
  meas tran nout_low min v(nout) from=24u to=32u
  meas tran alm_fall when v(alm) = $&vhalf fall=1 from=24u
  let nout_peak_mv = (nout_peak - nin_open) * 1e3
  let nout_swing_mv = nout_peak_mv
  if nin_open - nout_least > nout_peak - nin_open
    let nout_swing_mv = (nin_open - nout_least) * 1e3
  end
  let nout_open_mv = (nout_open - nin_open) * 1e3
  let nout_open_abs_mv = abs(nout_open_mv)
  let nout_dip_mv = (nout_low - nin_open) * 1e3
  let nout_dip_abs_mv = abs(nout_dip_mv)
  let gc_drop = gc_working - gc_open
  let fall_us = (alm_fall - 24u) * 1e6
  print late_us alm_open_us nout_peak_mv nout_swing_mv nout_open_mv nout_open_abs_mv nout_dip_mv nout_dip_abs_mv
  print gc_drop fall_us

  if write_data > 0
    set wr_singlescale
    set wr_vecnames
    wrdata alarm.dat v(out) v(nout) v(nin) v(gc_out) v(alm)
  end
end
.endc
.end
