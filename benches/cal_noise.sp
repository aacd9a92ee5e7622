Calibration loop noise on the hold capacitor
.param hirange = 1 slow = 1

* KLU breaks .noise, so this deck selects the Sparse solver.
.option sparse
* More operating-point iterations: with the extracted array the default 100 fall back to a transient op
* at ss_cold, which settles at the wrong leg current.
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
* H1 is CALH itself, which leaves S_hold shorted and out of the noise path: the kit gives a
* fully-on nfet_g5v0d10v5 negative thermal noise. The switch's kT/C is left out.
* The fully-on switches that stay (S_dummy, the range switches, std_ref's) read nan per device
* and move the total by under 1%.
xlegs vdd 0 g nin nout ncal_arr calh stds stdd_arr s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ vtref calh vtref vtref vtref vtref vtref vtref vtref vtref vtref vtref
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ leg_array
xtrim0 s0 vtref 0 rng vdd leg_trim
xtrim1 s1 calh 0 rng vdd leg_trim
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

* slow-mode capacitor of leg 1, its copy path open
xslow1 calh 0 fast fastb 0 trk slow_hold
vfast fast 0 {(1 - slow) * vdd}
vfastb fastb 0 {slow * vdd}

* output regulator and its load
xrefout vdd 0 nin nref_out ref_filter
xregout vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
rload out 0 500
cload out 0 100p

* standard leg, CALH sink, park switch open
vmstd stdd_arr stdd 0
xstd vdd 0 stds stdd calh vtref vdref ib_std 0 0 vdd 0 0 0 0 0 0 0 0 0 0 rng trk fast vdd trk std_ref

* calibration cascode into CALH
vmcal ncal_arr ncal 0
xrefcal vdd 0 nin nref_cal ref_filter
xcas vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg

* test current into CALH, the input of .noise and .ac
itest 0 calh dc 0 ac 1

* held voltage: when S_hold opens, H and X share their charge through MXH, so the hold keeps the
* capacitance-weighted mean of the two. Noise above the MXH-CX corner (about 1 MHz) moves H alone and is
* kept only in the ratio CH / (CH + CX). The control script sets the weights from the capacitors themselves.
eheldh heldh 0 calh 0 1
eheld held heldh xslow1.x 0 0

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

* Transient runs in ngspice carry no device noise, so the noise that one calibration holds
* is estimated here from .noise with the loop closed at DC. The loop's own pole at
* 1 / (2 pi tau) bands the noise at CALH, so the integral of the held voltage is what the hold
* capacitors keep, and k g_mT = 1 / Z(CALH) below the pole turns it into leg current.
* Noise slower than one rotation (48 us) moves every leg alike, so the integral starts
* at 3 kHz, about 1 / (2 pi x 48 us).
.control
op
let ileg_ua = 1e6 * i(vmcal)
print ileg_ua
set isettled = $&i(vmcal)

* weights of the held voltage: CH2 joins at RANGE = 1, CX in the slow mode
let hirange_flag = v(rng_src) / v(vdd)
let slow_flag = v(fastb) / v(vdd)
let chold = @c.xtrim1.xch.c1[capacitance] + hirange_flag * @c.xtrim1.xch2.c1[capacitance]
let cslow = slow_flag * @c.xslow1.xcx.c1[capacitance]
let weight_x = cslow / (chold + cslow)
alter eheldh gain = 1 - weight_x
alter eheld gain = weight_x
print chold cslow weight_x

* loop pole and k g_mT from the CALH impedance
ac dec 40 3k 1g
let zmag = abs(v(calh))
meas ac zdc find zmag at = 3k
let zcut = zdc / sqrt(2)
meas ac f3db when zmag = zcut fall = 1
let tau_us = 1e6 / (2 * pi * f3db)
let kgm_us = 1e6 / zdc
print tau_us kgm_us
set zdc = $&zdc
set f3db = $&f3db

* noise of the held voltage, integrated
noise v(held) itest dec 40 3k 1g
setplot noise2
let vn_uv = 1e6 * onoise_total
let ierr = onoise_total / $zdc
let cal_noise_pct = 100 * ierr / $isettled
* white density that gives the same error in 1 / (4 tau)
let noise_density = ierr / sqrt(pi / 2 * $f3db)
print vn_uv cal_noise_pct noise_density
.endc
.end
