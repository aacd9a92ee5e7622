V-I converter loop gain
.param hirange = 1
* write_data = 1 writes each loop gain into loop_LEVEL.dat in the run folder
.param write_data = 0
.param cwire = 0.2p

* supplies and range
vdd vdd 0 {vdd}
vrng rng 0 {hirange * vdd}
vrngb rngb 0 {(1 - hirange) * vdd}

* bias with its other receivers
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen
xrx_out ib_out ib_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2
xrx_cal ib_cal ib_cal 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2
xrx_std ib_std ib_std 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2

* input through its source resistance
vsrc vsrc 0 dc 1.0
rsrc vsrc vin 1k

* op-amp, loop broken at the common gate
xamp vdd 0 vin rtop ga ib_vi rng rngb vdd 0 vi_amp
vinj g ga dc 0 ac 1
iinj 0 g dc 0 ac 0
* wire load of the common gate outside the array, as in mirror_analog
cwire g 0 {cwire}

* legs: leg 0 is the input leg, leg 1 under calibration, the rest at the output
xlegs vdd 0 g nin nout ncal vtref stds stdd s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 vtref vtref vtref vtref vtref vtref vtref vtref vtref vtref vtref vtref
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 0 0 0 0 0 0 0 0 0
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ leg_array
vnout nout 0 {vdd - 0.9}
vncal ncal 0 {vdd - 0.9}
vstdd stdd 0 {vdd - 0.9}

* input cascode and set resistor
xcas vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
xrset rtop 0 0 rng set_res

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.csparam write_data = {write_data}

.control
set curplotdb = 1
foreach level 0.01 0.1 1.0 1.2
  alter vsrc dc = $level
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(ga) / v(g)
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
