handover timing and current split of three leg units
.param hirange=1
.param htrim=1.0
.include $ROOT/spice/leg_unit.spice

* supplies and range
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrng rng_src 0 {hirange*vdd}
rrng rng_src rng 1k
vrngb rngb_src 0 {(1-hirange)*vdd}
rrngb rngb_src rngb 1k

* precharge holds CALH at VTREF for the first 100 ns, so that every leg starts trimmed alike
* The hold nodes start at VTREF: the control script reads it from the operating point into htrim.
vpre pre_src 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rpre pre_src pre 1k
.ic v(h0)={htrim} v(h1)={htrim} v(h2)={htrim}

* bias
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen

* V-I converter at full scale, input through its source resistance
vvin vin_src 0 dc 1.0
rvin vin_src vin 1k
xvi vdd 0 vin rtop g ib_vi rng rngb vdd 0 vi_amp
xset rtop 0 0 rng set_res
* wire loads outside the array, as in mirror_analog
cwire g 0 0.2p
cw_nin nin 0 0.1p
cw_nout nout 0 0.1p
cw_ncal ncal 0 0.1p
cw_calh calh 0 0.1p
cw_rtop rtop 0 0.1p
cw_in0 gin0 0 20f
cw_in1 gin1 0 20f
cw_in2 gin2 0 20f
cw_cal0 gcal0 0 20f
cw_cal1 gcal1 0 20f
cw_cal2 gcal2 0 20f
cw_out0 gout0 0 20f
cw_out1 gout1 0 20f
cw_out2 gout2 0 20f
cw_hold0 ghold0 0 20f
cw_hold1 ghold1 0 20f
cw_hold2 ghold2 0 20f

* leg array, legs 3 to 11 parked on OUT with their trims at V_TREF
xarr vdd 0 g nin_arr nout_arr ncal_arr calh stds stdd s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 h0 h1 h2
+ vtref vtref vtref vtref vtref vtref vtref vtref vtref gin0 gin1 gin2 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd gcal0 gcal1 gcal2 vdd vdd vdd vdd vdd vdd vdd vdd vdd gout0 gout1 gout2 0 0 0 0 0 0 0 0 0
+ ghold0 ghold1 ghold2 0 0 0 0 0 0 0 0 0 gdum0 gdum1 gdum2 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ leg_array
xtrim3 s3 vtref 0 rng vdd leg_trim
xtrim4 s4 vtref 0 rng vdd leg_trim
xtrim5 s5 vtref 0 rng vdd leg_trim
xtrim6 s6 vtref 0 rng vdd leg_trim
xtrim7 s7 vtref 0 rng vdd leg_trim
xtrim8 s8 vtref 0 rng vdd leg_trim
xtrim9 s9 vtref 0 rng vdd leg_trim
xtrim10 s10 vtref 0 rng vdd leg_trim
xtrim11 s11 vtref 0 rng vdd leg_trim

* leg units of legs 0 to 2
xleg0 vdd vddl 0 a0 b0 s0 h0 gin0 gcal0 gout0 ghold0 gdum0 vdd 0 trk rng vdd leg_unit
xleg1 vdd vddl 0 a1 b1 s1 h1 gin1 gcal1 gout1 ghold1 gdum1 vdd 0 trk rng vdd leg_unit
xleg2 vdd vddl 0 a2 b2 s2 h2 gin2 gcal2 gout2 ghold2 gdum2 vdd 0 trk rng vdd leg_unit

* standard leg, CALH sink and park switch
xstd vdd 0 stds stdd calh vtref vdref ib_std pre ghold0 ghold1 ghold2 0 0 0 0 0 0 0 0 0 rng trk 0 vdd trk std_ref

* drain regulators with ammeters on their nodes
vmin nin_arr nin 0
vmout nout_arr nout 0
vmcal ncal_arr ncal 0
xregin vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
xrefout vdd 0 nin nref_out ref_filter
xregout vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
xrefcal vdd 0 nin nref_cal ref_filter
xregcal vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg
vload out out_m 0
rload out_m 0 500
cload out_m 0 100p

* leg lines through kit buffers: slot changes at 200 ns and 1200 ns, leg 1's sel_cal falls at 700 ns
va0 a0_src 0 pwl(0 {1*vddl} 200n {1*vddl} 201n {0*vddl})
ra0 a0_src a0_buf 1k
xa0 a0_buf 0 0 vddl vddl a0 sky130_fd_sc_hd__buf_1
vb0 b0_src 0 pwl(0 {0*vddl} 1200n {0*vddl} 1201n {1*vddl})
rb0 b0_src b0_buf 1k
xb0 b0_buf 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_1
va1 a1_src 0 pwl(0 {0*vddl} 200n {0*vddl} 201n {1*vddl} 1200n {1*vddl} 1201n {0*vddl})
ra1 a1_src a1_buf 1k
xa1 a1_buf 0 0 vddl vddl a1 sky130_fd_sc_hd__buf_1
vb1 b1_src 0 pwl(0 {1*vddl} 700n {1*vddl} 701n {0*vddl})
rb1 b1_src b1_buf 1k
xb1 b1_buf 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_1
va2 a2_src 0 pwl(0 {0*vddl} 1200n {0*vddl} 1201n {1*vddl})
ra2 a2_src a2_buf 1k
xa2 a2_buf 0 0 vddl vddl a2 sky130_fd_sc_hd__buf_1
vb2 b2_src 0 pwl(0 {0*vddl} 200n {0*vddl} 201n {1*vddl})
rb2 b2_src b2_buf 1k
xb2 b2_buf 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_1

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

* Gear integration, because the glitch is read from an instantaneous current, which trapezoidal integration makes ring.
.option method=gear

.control
op
let vtrim = v(vtref)
alterparam htrim = $&vtrim
reset
save v(vdd) v(vddl) v(a1) v(xleg1.a0b) v(xleg1.a1) v(xleg1.a2b) v(xleg1.a3) v(gin0) v(gcal0) v(gout0)
+ v(ghold0) v(gin1) v(gcal1) v(gout1) v(ghold1) v(gin2) v(gcal2) v(gout2) v(ghold2) i(vmin) i(vmout)
+ i(vmcal) i(vload)
* SWITCH SAVES
tran 0.02n 1500n 0 0.2n
* SWITCH CURRENTS
let half = v(vdd)[0]/2

let halfl = v(vddl)[0]/2

* tap delays of leg 1's sel_in chain after its buffer, rising line
meas tran line_e1 WHEN v(a1)=$&halfl RISE=1 TD=150n
meas tran tap_a0b WHEN v(xleg1.a0b)=$&half FALL=1 TD=150n
meas tran tap_a1 WHEN v(xleg1.a1)=$&half RISE=1 TD=150n
meas tran tap_a2 WHEN v(xleg1.a2b)=$&half FALL=1 TD=150n
meas tran tap_a3 WHEN v(xleg1.a3)=$&half RISE=1 TD=150n
let tap0_ns = (tap_a0b - line_e1)*1e9
let tap1_ns = (tap_a1 - line_e1)*1e9
let tap2_ns = (tap_a2 - line_e1)*1e9
let tap3_ns = (tap_a3 - line_e1)*1e9

* switch gate crossings: c = closes, o = opens
meas tran in_c_e1 WHEN v(gin1)=$&half FALL=1 TD=150n
meas tran cal_o_e1 WHEN v(gcal1)=$&half RISE=1 TD=150n
meas tran hold_o_e1 WHEN v(ghold1)=$&half FALL=1 TD=150n
meas tran cal_c_e1 WHEN v(gcal2)=$&half FALL=1 TD=150n
meas tran out_o_e1 WHEN v(gout2)=$&half RISE=1 TD=150n
meas tran hold_c_e1 WHEN v(ghold2)=$&half RISE=1 TD=150n
meas tran out_c_e1 WHEN v(gout0)=$&half FALL=1 TD=150n
meas tran in_o_e1 WHEN v(gin0)=$&half RISE=1 TD=150n
meas tran in_c_e2 WHEN v(gin2)=$&half FALL=1 TD=1150n
meas tran cal_o_e2 WHEN v(gcal2)=$&half RISE=1 TD=1150n
meas tran hold_o_e2 WHEN v(ghold2)=$&half FALL=1 TD=1150n
meas tran cal_c_e2 WHEN v(gcal0)=$&half FALL=1 TD=1150n
meas tran out_o_e2 WHEN v(gout0)=$&half RISE=1 TD=1150n
meas tran hold_c_e2 WHEN v(ghold0)=$&half RISE=1 TD=1150n
meas tran out_c_e2 WHEN v(gout1)=$&half FALL=1 TD=1150n
meas tran in_o_e2 WHEN v(gin1)=$&half RISE=1 TD=1150n

* make-before-break overlaps, in-leg and on each node
let ov_leg_in_e1 = (cal_o_e1 - in_c_e1)*1e9
let ov_leg_cal_e1 = (out_o_e1 - cal_c_e1)*1e9
let ov_leg_out_e1 = (in_o_e1 - out_c_e1)*1e9
let ov_node_in_e1 = (in_o_e1 - in_c_e1)*1e9
let ov_node_cal_e1 = (cal_o_e1 - cal_c_e1)*1e9
let ov_node_out_e1 = (out_o_e1 - out_c_e1)*1e9
let ov_leg_in_e2 = (cal_o_e2 - in_c_e2)*1e9
let ov_leg_cal_e2 = (out_o_e2 - cal_c_e2)*1e9
let ov_leg_out_e2 = (in_o_e2 - out_c_e2)*1e9
let ov_node_in_e2 = (in_o_e2 - in_c_e2)*1e9
let ov_node_cal_e2 = (cal_o_e2 - cal_c_e2)*1e9
let ov_node_out_e2 = (out_o_e2 - out_c_e2)*1e9

* least and largest overlap
let overlap_ns = ov_leg_in_e1
let overlap_max_ns = ov_leg_in_e1
if ov_leg_cal_e1 < overlap_ns
  let overlap_ns = ov_leg_cal_e1
end
if ov_leg_cal_e1 > overlap_max_ns
  let overlap_max_ns = ov_leg_cal_e1
end
if ov_leg_out_e1 < overlap_ns
  let overlap_ns = ov_leg_out_e1
end
if ov_leg_out_e1 > overlap_max_ns
  let overlap_max_ns = ov_leg_out_e1
end
if ov_node_in_e1 < overlap_ns
  let overlap_ns = ov_node_in_e1
end
if ov_node_in_e1 > overlap_max_ns
  let overlap_max_ns = ov_node_in_e1
end
if ov_node_cal_e1 < overlap_ns
  let overlap_ns = ov_node_cal_e1
end
if ov_node_cal_e1 > overlap_max_ns
  let overlap_max_ns = ov_node_cal_e1
end
if ov_node_out_e1 < overlap_ns
  let overlap_ns = ov_node_out_e1
end
if ov_node_out_e1 > overlap_max_ns
  let overlap_max_ns = ov_node_out_e1
end
if ov_leg_in_e2 < overlap_ns
  let overlap_ns = ov_leg_in_e2
end
if ov_leg_in_e2 > overlap_max_ns
  let overlap_max_ns = ov_leg_in_e2
end
if ov_leg_cal_e2 < overlap_ns
  let overlap_ns = ov_leg_cal_e2
end
if ov_leg_cal_e2 > overlap_max_ns
  let overlap_max_ns = ov_leg_cal_e2
end
if ov_leg_out_e2 < overlap_ns
  let overlap_ns = ov_leg_out_e2
end
if ov_leg_out_e2 > overlap_max_ns
  let overlap_max_ns = ov_leg_out_e2
end
if ov_node_in_e2 < overlap_ns
  let overlap_ns = ov_node_in_e2
end
if ov_node_in_e2 > overlap_max_ns
  let overlap_max_ns = ov_node_in_e2
end
if ov_node_cal_e2 < overlap_ns
  let overlap_ns = ov_node_cal_e2
end
if ov_node_cal_e2 > overlap_max_ns
  let overlap_max_ns = ov_node_cal_e2
end
if ov_node_out_e2 < overlap_ns
  let overlap_ns = ov_node_out_e2
end
if ov_node_out_e2 > overlap_max_ns
  let overlap_max_ns = ov_node_out_e2
end

* split of each moving leg over its own overlap
meas tran qnew_e1_leg1 INTEG i_sw_in1 FROM=$&in_c_e1 TO=$&cal_o_e1
meas tran qold_e1_leg1 INTEG i_sw_cal1 FROM=$&in_c_e1 TO=$&cal_o_e1
let f_e1_leg1 = qnew_e1_leg1/(qnew_e1_leg1 + qold_e1_leg1)
let err_e1_leg1 = 1.1*abs(2*f_e1_leg1 - 1)*(cal_o_e1 - in_c_e1)/4u*100
meas tran qnew_e1_leg2 INTEG i_sw_cal2 FROM=$&cal_c_e1 TO=$&out_o_e1
meas tran qold_e1_leg2 INTEG i_sw_out2 FROM=$&cal_c_e1 TO=$&out_o_e1
let f_e1_leg2 = qnew_e1_leg2/(qnew_e1_leg2 + qold_e1_leg2)
let err_e1_leg2 = 1.1*abs(2*f_e1_leg2 - 1)*(out_o_e1 - cal_c_e1)/4u*100
meas tran qnew_e1_leg0 INTEG i_sw_out0 FROM=$&out_c_e1 TO=$&in_o_e1
meas tran qold_e1_leg0 INTEG i_sw_in0 FROM=$&out_c_e1 TO=$&in_o_e1
let f_e1_leg0 = qnew_e1_leg0/(qnew_e1_leg0 + qold_e1_leg0)
let err_e1_leg0 = 1.1*abs(2*f_e1_leg0 - 1)*(in_o_e1 - out_c_e1)/4u*100
meas tran qnew_e2_leg2 INTEG i_sw_in2 FROM=$&in_c_e2 TO=$&cal_o_e2
meas tran qold_e2_leg2 INTEG i_sw_cal2 FROM=$&in_c_e2 TO=$&cal_o_e2
let f_e2_leg2 = qnew_e2_leg2/(qnew_e2_leg2 + qold_e2_leg2)
let err_e2_leg2 = 1.1*abs(2*f_e2_leg2 - 1)*(cal_o_e2 - in_c_e2)/4u*100
meas tran qnew_e2_leg0 INTEG i_sw_cal0 FROM=$&cal_c_e2 TO=$&out_o_e2
meas tran qold_e2_leg0 INTEG i_sw_out0 FROM=$&cal_c_e2 TO=$&out_o_e2
let f_e2_leg0 = qnew_e2_leg0/(qnew_e2_leg0 + qold_e2_leg0)
let err_e2_leg0 = 1.1*abs(2*f_e2_leg0 - 1)*(out_o_e2 - cal_c_e2)/4u*100
meas tran qnew_e2_leg1 INTEG i_sw_out1 FROM=$&out_c_e2 TO=$&in_o_e2
meas tran qold_e2_leg1 INTEG i_sw_in1 FROM=$&out_c_e2 TO=$&in_o_e2
let f_e2_leg1 = qnew_e2_leg1/(qnew_e2_leg1 + qold_e2_leg1)
let err_e2_leg1 = 1.1*abs(2*f_e2_leg1 - 1)*(in_o_e2 - out_c_e2)/4u*100

* worst split and its error
let split = f_e1_leg1
let error_pct = err_e1_leg1
if abs(f_e1_leg2 - 0.5) > abs(split - 0.5)
  let split = f_e1_leg2
end
if err_e1_leg2 > error_pct
  let error_pct = err_e1_leg2
end
if abs(f_e1_leg0 - 0.5) > abs(split - 0.5)
  let split = f_e1_leg0
end
if err_e1_leg0 > error_pct
  let error_pct = err_e1_leg0
end
if abs(f_e2_leg2 - 0.5) > abs(split - 0.5)
  let split = f_e2_leg2
end
if err_e2_leg2 > error_pct
  let error_pct = err_e2_leg2
end
if abs(f_e2_leg0 - 0.5) > abs(split - 0.5)
  let split = f_e2_leg0
end
if err_e2_leg0 > error_pct
  let error_pct = err_e2_leg0
end
if abs(f_e2_leg1 - 0.5) > abs(split - 0.5)
  let split = f_e2_leg1
end
if err_e2_leg1 > error_pct
  let error_pct = err_e2_leg1
end

* hold switch lead and lag
let hold_lead_ns = (in_c_e1 - hold_o_e1)*1e9
if (in_c_e2 - hold_o_e2)*1e9 < hold_lead_ns
  let hold_lead_ns = (in_c_e2 - hold_o_e2)*1e9
end
let hold_lag_ns = (hold_c_e1 - cal_o_e1)*1e9
if (hold_c_e2 - cal_o_e2)*1e9 < hold_lag_ns
  let hold_lag_ns = (hold_c_e2 - cal_o_e2)*1e9
end

* charge error on IN and OUT over each slot change, against a step at the middle of the IN handover
let middle_e1 = (in_c_e1 + in_o_e1)/2
meas tran before_in_e1 AVG i(vmin) FROM=140n TO=190n
meas tran after_in_e1 AVG i(vmin) FROM=260n TO=310n
meas tran q_in_e1 INTEG i(vmin) FROM=190n TO=260n
let dq_in_e1 = q_in_e1 - before_in_e1*(middle_e1 - 190n) - after_in_e1*(260n - middle_e1)
meas tran before_out_e1 AVG i(vmout) FROM=140n TO=190n
meas tran after_out_e1 AVG i(vmout) FROM=260n TO=310n
meas tran q_out_e1 INTEG i(vmout) FROM=190n TO=260n
let dq_out_e1 = q_out_e1 - before_out_e1*(middle_e1 - 190n) - after_out_e1*(260n - middle_e1)
let charge_e1 = abs(dq_out_e1/(10*before_in_e1) - dq_in_e1/before_in_e1)/4u*100
let middle_e2 = (in_c_e2 + in_o_e2)/2
meas tran before_in_e2 AVG i(vmin) FROM=1140n TO=1190n
meas tran after_in_e2 AVG i(vmin) FROM=1260n TO=1310n
meas tran q_in_e2 INTEG i(vmin) FROM=1190n TO=1260n
let dq_in_e2 = q_in_e2 - before_in_e2*(middle_e2 - 1190n) - after_in_e2*(1260n - middle_e2)
meas tran before_out_e2 AVG i(vmout) FROM=1140n TO=1190n
meas tran after_out_e2 AVG i(vmout) FROM=1260n TO=1310n
meas tran q_out_e2 INTEG i(vmout) FROM=1190n TO=1260n
let dq_out_e2 = q_out_e2 - before_out_e2*(middle_e2 - 1190n) - after_out_e2*(1260n - middle_e2)
let charge_e2 = abs(dq_out_e2/(10*before_in_e2) - dq_in_e2/before_in_e2)/4u*100
let charge_err_pct = charge_e1
if charge_e2 > charge_err_pct
  let charge_err_pct = charge_e2
end

* largest output glitch of the two slot changes
meas tran load_before_e1 AVG i(vload) FROM=140n TO=190n
meas tran load_max_e1 MAX i(vload) FROM=190n TO=260n
meas tran load_min_e1 MIN i(vload) FROM=190n TO=260n
meas tran load_before_e2 AVG i(vload) FROM=1140n TO=1190n
meas tran load_max_e2 MAX i(vload) FROM=1190n TO=1260n
meas tran load_min_e2 MIN i(vload) FROM=1190n TO=1260n
let glitch_ua = (load_max_e1 - load_before_e1)*1e6
if (load_before_e1 - load_min_e1)*1e6 > glitch_ua
  let glitch_ua = (load_before_e1 - load_min_e1)*1e6
end
if (load_max_e2 - load_before_e2)*1e6 > glitch_ua
  let glitch_ua = (load_max_e2 - load_before_e2)*1e6
end
if (load_before_e2 - load_min_e2)*1e6 > glitch_ua
  let glitch_ua = (load_before_e2 - load_min_e2)*1e6
end

print overlap_ns overlap_max_ns split error_pct hold_lead_ns hold_lag_ns charge_err_pct glitch_ua
print charge_e1 charge_e2 dq_in_e1 dq_out_e1 dq_in_e2 dq_out_e2
print f_e1_leg1 f_e1_leg2 f_e1_leg0 f_e2_leg2 f_e2_leg0 f_e2_leg1
print ov_leg_in_e1 ov_leg_cal_e1 ov_leg_out_e1 ov_node_in_e1 ov_node_cal_e1 ov_node_out_e1 ov_leg_in_e2 ov_leg_cal_e2 ov_leg_out_e2 ov_node_in_e2 ov_node_cal_e2 ov_node_out_e2
print tap0_ns tap1_ns tap2_ns tap3_ns
.endc

.end
