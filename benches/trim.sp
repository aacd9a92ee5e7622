Calibration loop trim reach and residual
.param hirange = 1 slow = 0
.param sigma6 = {0.042 - hirange * 0.021}

* More operating-point iterations: with the standard cascode at W 400 the default 100 fell back to a
* transient op at ss_cold, RANGE = 0, which left the calibration loop short of its settled point.
.option itl1=2000

* supplies and range
vdd vdd 0 {vdd}
vrng rng_src 0 {hirange * vdd}
rrng rng_src rng 1k
vrngb rngb_src 0 {(1 - hirange) * vdd}
rrngb rngb_src rngb 1k

* bias
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen

* V-I converter at full scale, input through its source resistance
vvin vin_src 0 dc 1.0
rvin vin_src vin 1k
xvi vdd 0 vin rtop g ib_vi rng rngb vdd 0 vi_amp
xrset rtop 0 0 rng set_res
xregin vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
* wire load of the common gate outside the array, as in mirror_analog
cwire g 0 0.2p

* legs: leg 1 under calibration, leg 0 at the input, the rest at the output, other trims at V_TREF
xlegs vdd 0 g nin nout ncal_arr calh stds stdd_arr s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ vtref h1 vtref vtref vtref vtref vtref vtref vtref vtref vtref vtref
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0
+ 0 ghold 0 0 0 0 0 0 0 0 0 0
+ vdd gdum vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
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

* slow-mode capacitor of leg 1: on H1 in the slow mode, following TRK in the fast mode
xslow1 h1 0 fast fastb ghold trk slow_hold
vfast fast 0 {(1 - slow) * vdd}
vfastb fastb 0 {slow * vdd}

* output regulator and its load
xrefout vdd 0 nin nref_out ref_filter
xregout vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
rload out 0 500
cload out 0 100p

* leg offset, a current into or out of its source node
ioffset 0 s1 dc 0

* hold switch lines and precharge, each through 1 kohm with 2 ns edges
vghold ghold_src 0 dc {vdd}
rghold ghold_src ghold 1k
vgdum gdum_src 0 dc 0
rgdum gdum_src gdum 1k
vpre pre_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1u 1)
rpre pre_src pre 1k

* hold node forced for the reach test, open otherwise
vforce force 0 dc 0
rforce force h1 1e12

* six sigma of the leg-to-standard spread and the mode, as nodes for the control script
vsigma sigma 0 {sigma6}
vslow slowflag 0 {slow}

* standard leg, CALH sink and park switch
vmstd stdd_arr stdd 0
xstd vdd 0 stds stdd calh vtref vdref ib_std pre 0 ghold 0 0 0 0 0 0 0 0 0 0 rng trk fast vdd trk std_ref

* calibration cascode into CALH
vmcal ncal_arr ncal 0
xrefcal vdd 0 nin nref_cal ref_filter
xcas vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.control
* reach: leg current with the hold node at VTREF and with M_T off
op
set sigma = $&v(sigma)
let sigma6_pct = 100 * v(sigma)
print sigma6_pct
let tstop = 2.4u + 45.6u * v(slowflag)
let tstep = 2n + 18n * v(slowflag)
set tstop = $&tstop
set tstep = $&tstep
set vt = $&v(vtref)
alter rforce = 1
alter vforce dc = $vt
op
set inom = $&i(vmcal)
alter ioffset dc = 1u
op
let k = (i(vmcal) - $inom) / 1u
set k = $&k
echo "k_leg = $k"
alter ioffset dc = 0
alter vforce dc = 0
op
let reach_pct = 100 * (i(vmcal) - $inom) / $inom
print reach_pct

* settled nominal leg against the standard, common to every leg
alter rforce = 1e12
op
set isettled = $&i(vmcal)
let offset_pct = 100 * (i(vmcal) - i(vmstd)) / i(vmstd)
print offset_pct

* residual and time constant at plus and minus six sigma
foreach sign 1 -1
  let ioff = $sign * $sigma * $inom / $k
  set ioff = $&ioff
  alter ioffset dc = $ioff
  op
  let residual_pct = abs(100 * (i(vmcal) - $isettled) / $isettled)
  set vfinal = $&v(calh)
  print residual_pct
  tran $tstep $tstop
  let err = (v(calh) - $vfinal) / ($vt - $vfinal)
  meas tran t70 when err = 0.7 td = 1.001u fall = 1
  meas tran t30 when err = 0.3 td = 1.001u fall = 1
  let tau_us = 1e6 * (t30 - t70) / ln(0.7 / 0.3)
  print tau_us
end
.endc
.end
