Output current against the OUT voltage
.param hirange = 1 fs_frac = 1.0
* The sweep needs at least two points (vstep up to VDD - 0.7 V), since the figures index its vectors.
.param vstep = 0.1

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

* output cascode, OUT forced through 10 ohm from 0 V to VDD - 0.7 V
xrefout vdd 0 nin nref_out ref_filter
xcas vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
vload out out_m 0
rforce out_m out_f 10
vsweep out_f 0 0

* output alarm, enabled
vddl vddl 0 {vddl}
xalarm vdd vddl 0 nout out gc_out ib_alarm vdd 0 alm out_alarm
* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.csparam vtop = {vdd - 0.7}
.csparam vstep = {vstep}
.csparam fs_frac = {fs_frac}
.csparam rset_nominal = {50k - 45k * hirange}

.control
dc vsweep 0 $&vtop $&vstep
let vout = v(out)
let iout = i(vload)
let iset = i(vrss)
set wr_singlescale
set wr_vecnames
wrdata out_sweep.dat vout iout iset

* set-resistor current and vi_amp offset at OUT = 0 V
let iout_ma = iout[0] * 1e3
let iset_ua = iset[0] * 1e6
let rset_kohm = v(rtop)[0] / iset[0] / 1e3
let vi_offset_mv = (v(rtop)[0] - v(vin)[0]) * 1e3
let iset_err_pct = (iset[0] * rset_nominal / fs_frac - 1) * 100
print iout_ma iset_ua rset_kohm vi_offset_mv iset_err_pct
.endc
.end
