Untrimmed leg currents against the standard leg
.param hirange=1

* bias and V-I converter at full scale
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen
xvi vdd 0 vin rtop g ib_vi rng rngb vdd 0 vi_amp
xset rtop rss 0 rng set_res
xreg_in vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
xrefout vdd 0 nin nref_out ref_filter
xreg_out vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
xrefcal vdd 0 nin nref_cal ref_filter
xreg_cal vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg

* legs, every trim at V_TREF
xarray vdd 0 g nin nout ncal calh stds std_meter
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11
+ gin0 gin1 gin2 gin3 gin4 gin5 gin6 gin7 gin8 gin9 gin10 gin11
+ gcal0 gcal1 gcal2 gcal3 gcal4 gcal5 gcal6 gcal7 gcal8 gcal9 gcal10 gcal11
+ gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7 gout8 gout9 gout10 gout11
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd leg_array
xtrim0 s0 vtref 0 rng vdd leg_trim
xtrim1 s1 vtref 0 rng vdd leg_trim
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

* standard leg, its sink and the park switch
* Hold line 0 is held high so that the park switch stays open and CALH follows the bench source.
xstd vdd 0 stds stdd calh vtref vdref ib_std 0 vdd 0 0 0 0 0 0 0 0 0 0 0 rng trk 0 vdd trk std_ref
vstd std_meter stdd 0
vcalh calh_src 0 1.2
rcalh calh_src calh 1k
vcal_leak ncal_src 0 {vdd-0.9}
rcal_leak ncal_src ncal 1meg

* supplies, input and output
vdd vdd 0 {vdd}
vrange rng_src 0 {hirange*vdd}
rrange rng_src rng 1k
vrangeb rngb_src 0 {(1-hirange)*vdd}
rrangeb rngb_src rngb 1k
vvin vin_src 0 1.0
rvin vin_src vin 1k
vrss rss 0 0
vout out 0 1.0

* switch gates: leg 0 on IN, every other leg on OUT
vgin0 gin0 0 0
vgin1 gin1 0 {vdd}
vgin2 gin2 0 {vdd}
vgin3 gin3 0 {vdd}
vgin4 gin4 0 {vdd}
vgin5 gin5 0 {vdd}
vgin6 gin6 0 {vdd}
vgin7 gin7 0 {vdd}
vgin8 gin8 0 {vdd}
vgin9 gin9 0 {vdd}
vgin10 gin10 0 {vdd}
vgin11 gin11 0 {vdd}
vgout0 gout0 0 {vdd}
vgout1 gout1 0 0
vgout2 gout2 0 0
vgout3 gout3 0 0
vgout4 gout4 0 0
vgout5 gout5 0 0
vgout6 gout6 0 0
vgout7 gout7 0 0
vgout8 gout8 0 0
vgout9 gout9 0 0
vgout10 gout10 0 0
vgout11 gout11 0 0
vgcal gcal0 0 {vdd}
rgcal1 gcal0 gcal1 1
rgcal2 gcal0 gcal2 1
rgcal3 gcal0 gcal3 1
rgcal4 gcal0 gcal4 1
rgcal5 gcal0 gcal5 1
rgcal6 gcal0 gcal6 1
rgcal7 gcal0 gcal7 1
rgcal8 gcal0 gcal8 1
rgcal9 gcal0 gcal9 1
rgcal10 gcal0 gcal10 1
rgcal11 gcal0 gcal11 1

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.control
* each leg on IN in turn, against the standard at the same common gate
let leg = 0
let high = -100
let low = 100
let devs = vector(12)
while leg < 12
  if leg > 0
    let previous = leg - 1
    let supply = v(vdd)
    alter vgin$&previous dc = $&supply
    alter vgout$&previous dc = 0
    alter vgin$&leg dc = 0
    alter vgout$&leg dc = $&supply
  end
  op
  let leg_dev_pct = (i(vrss) / i(vstd) - 1) * 100
  print leg_dev_pct
  if leg_dev_pct > high
    let high = leg_dev_pct
  end
  if leg_dev_pct < low
    let low = leg_dev_pct
  end
  let devs[leg] = leg_dev_pct
  let leg = leg + 1
end

* spread about the mean, in two passes
* A single pass takes the difference of two nearly equal sums, which for equal legs can come out negative.
let mean = mean(devs)
let squares = 0
let leg = 0
while leg < 12
  let squares = squares + (devs[leg] - mean) * (devs[leg] - mean)
  let leg = leg + 1
end
let spread_pct = high - low
let sigma_pct = sqrt(squares / 11)
print spread_pct
print sigma_pct
.endc
.end
