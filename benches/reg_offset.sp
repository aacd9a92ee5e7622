Drain regulator offsets at DC, one slot state
.param hirange=1 fs_frac=0.9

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
xset rtop 0 0 rng set_res

* legs: leg 0 is the input leg, leg 1 under calibration, the rest at the output, every other trim at V_TREF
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
xstd vdd 0 stds stdd calh vtref vdref ib_std 0 0 vdd 0 0 0 0 0 0 0 0 0 0 rng trk 0 vdd trk std_ref

* drain regulators and reference filters, wired as in mirror_analog
xreg_in vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
xref_out vdd 0 nin nref_out ref_filter
xreg_out vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
xref_cal vdd 0 nin nref_cal ref_filter
xreg_cal vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg

* load
rload out 0 500

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

* starting point
* Newton fails from the default start at some mismatch draws, so the drain, reference, set-resistor and
* integrating nodes start near where they settle.
.nodeset v(nin)={vdd - 0.9} v(nout)={vdd - 0.9} v(ncal)={vdd - 0.9} v(nref_out)={vdd - 0.9}
+ v(nref_cal)={vdd - 0.9} v(rtop)={fs_frac} v(calh)=1.1 v(h1)=1.1

.control
op
let nin_volts = v(nin)
let nout_volts = v(nout)
let ncal_volts = v(ncal)
let nref_out_volts = v(nref_out)
let nref_cal_volts = v(nref_cal)
let rtop_volts = v(rtop)
let vin_volts = v(vin)
let vdref_volts = v(vdref)

* settle an operating point that Newton did not find
* When Newton fails, ngspice falls back to a transient operating point, which can leave the V-I loop open
* or a reference filter charging. At DC no current flows in a filter, and 300 mV stands well above the V-I
* converter's own offset (52 mV at ss_cold in 20 samples). 40 us are 17 time constants of the filters.
let vi_error = abs(rtop_volts - vin_volts)
let filter_error = abs(nref_out_volts - nin_volts) + abs(nref_cal_volts - nin_volts)
if vi_error > 0.3 or filter_error > 1e-5
  echo "reg_offset: the operating point is not settled, so a transient of 40 us settles it"
  tran 20n 40u
  meas tran nin_volts find v(nin) at=40u
  meas tran nout_volts find v(nout) at=40u
  meas tran ncal_volts find v(ncal) at=40u
  meas tran nref_out_volts find v(nref_out) at=40u
  meas tran nref_cal_volts find v(nref_cal) at=40u
  meas tran rtop_volts find v(rtop) at=40u
  meas tran vin_volts find v(vin) at=40u
  meas tran vdref_volts find v(vdref) at=40u
end

* reject a circuit that did not settle
let vi_error_mv = (rtop_volts - vin_volts)*1000
let filter_error_mv = (abs(nref_out_volts - nin_volts) + abs(nref_cal_volts - nin_volts))*1000
if abs(vi_error_mv) > 300 or filter_error_mv > 0.01
  echo "reg_offset: the circuit did not settle"
  quit 1
end

let vout_in_mv = (nout_volts - nin_volts)*1000
let vcal_in_mv = (ncal_volts - nin_volts)*1000
let vout_in_abs_mv = abs(vout_in_mv)
let vin_dref_mv = (nin_volts - vdref_volts)*1000
print vout_in_mv vcal_in_mv vout_in_abs_mv vin_dref_mv vi_error_mv
.endc
.end
