Leg, switch and output cascode headroom at DC
.param hirange = 1 fs_frac = 1.2 out_drop = 1.6

* supplies and range
vdd vdd 0 {vdd}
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

* output cascode, OUT forced through 10 ohm to VDD - out_drop
xrefout vdd 0 nin nref_out ref_filter
xcas vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
vload out out_m 0
rforce out_m out_f 10
vforce out_f 0 {vdd - out_drop}

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.option sparse

.control
op
let vdd_volts = v(vdd)
let leg_ua = 1e6 * i(vrss)
let vdref_drop = v(vdd) - v(vdref)
let degen_drop = v(vdd) - v(s0)
let leg_vsd = v(s0) - v(xlegs.d0)
let leg_vdsat = abs(@m.xlegs.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let leg_margin = leg_vsd - leg_vdsat
let switch_drop = v(xlegs.d0) - v(nin)
let out_leg_vsd = v(s2) - v(xlegs.d2)
let out_leg_margin = out_leg_vsd - abs(@m.xlegs.xm14.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let out_switch_drop = v(xlegs.d2) - v(nout)
let cal_leg_margin = v(s1) - v(xlegs.d1) - abs(@m.xlegs.xm8.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let std_leg_margin = v(stds) - v(xlegs.dstd) - abs(@m.xlegs.xm38.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let nout_nin_mv = 1000 * (v(nout) - v(nin))
let cascode_vsd = v(nout) - v(out)
let cascode_vdsat = abs(@m.xcas.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode_margin = cascode_vsd - cascode_vdsat
let cascode_gate = v(gc_out)
let out_ma = 1000 * i(vload)
print vdd_volts leg_ua vdref_drop degen_drop leg_vsd leg_vdsat leg_margin switch_drop
print out_leg_vsd out_leg_margin out_switch_drop cal_leg_margin std_leg_margin nout_nin_mv
print cascode_vsd cascode_vdsat cascode_margin cascode_gate out_ma
.endc
.end
