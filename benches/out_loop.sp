Output cascode loop gain
.param hirange = 1
* write_data = 1 writes each loop gain into loop_LEVEL.dat in the run folder
.param write_data = 0

* supplies and range
vdd vdd 0 {vdd}
vrng rng_src 0 {hirange * vdd}
rrng rng_src rng 1k
vrngb rngb_src 0 {(1 - hirange) * vdd}
rrngb rngb_src rngb 1k

* bias
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen

* V-I converter, input through its source resistance
vvin vin_src 0 dc 1.0
rvin vin_src vin 1k
xvi vdd 0 vin rtop g ib_vi rng rngb vdd 0 vi_amp
xrset rtop 0 0 rng set_res
* wire load of the common gate outside the array, as in mirror_analog
cwire g 0 0.2p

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

* output cascode, loop broken at its sense line, and the load on OUT
xrefout vdd 0 nin nref_out ref_filter
xcas vdd 0 nout nsense out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
vinj nsense nout dc 0 ac 1
iinj 0 nsense dc 0 ac 0
rload out 0 500
cload out 0 100p

* output alarm, enabled
vddl vddl 0 {vddl}
xalarm vdd vddl 0 nout out gc_out ib_alarm vdd 0 alm out_alarm
* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.csparam write_data = {write_data}

.control
set curplotdb = 1
foreach level 0.01 0.1 1.0 1.2
  alter vvin dc = $level
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(nout) / v(nsense)
  set voltplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1g
  let ti = i(vinj) / (1 - i(vinj))
  let tv = {$voltplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac f_cross when loop_db = 0 fall = last
  meas ac ph_cross find loop_ph at = f_cross
  let pm_deg = 180 + ph_cross
  print pm_deg
  if write_data > 0
    set wr_singlescale
    set wr_vecnames
    wrdata loop_{$level}.dat loop_db loop_ph
  end
end
.endc
.end
