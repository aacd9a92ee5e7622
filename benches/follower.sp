Hold-voltage follower with its offset store
.param hirange = 0
* trk_inject_na draws current from the follower's load diode, as in the whole bench
.param trk_inject_na = 0

* supplies and range
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrng rng_src 0 {hirange * vdd}
rrng rng_src rng 1k
vrngb rngb_src 0 {(1 - hirange) * vdd}
rrngb rngb_src rngb 1k

* bias
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen

* PRE high for 4 us, then low, as PRE falls in a precharge slot; FAST high throughout
vpre pre_src 0 pwl(0 {vddl} 4u {vddl} 4.002u 0)
rpre pre_src pre 1k
xpre_shift vdd vddl 0 pre pre5 pre5b level_shift
vfast fast_src 0 {vddl}
rfast fast_src fast 1k
xfast_shift vdd vddl 0 fast fast5 fast5b level_shift

* CALH near the hold level from a stiff source, which also takes the CALH sink's current
* Leg 0's hold line is high, so the park switch is open, and its slow-mode capacitor follows TRK on TRACK5
* once PRE has fallen, as in a fast calibration.
vcalh calh_src 0 1.15
rcalh calh_src calh 100
xslow calh 0 track5 fast5b vdd trk slow_hold

* standard leg's drain and source at their operating levels
vstds stds 0 0.5
vstdd stdd 0 {vdd - 0.9}
xstd vdd 0 stds stdd calh vtref vdref ib_std pre5 vdd 0 0 0 0 0 0 0 0 0 0 0 rng trk fast5 vdd trkg std_ref
itrk xstd.bd1 0 {trk_inject_na*1n}
xstore vdd 0 calh trk trkg pre5 pre5b fast5b track5 follower_store

.control
tran 5n 14u
* the follower's own offset at the end of PRE, and what the store leaves 10 us after PRE falls
meas tran trk_pre avg v(trk) from=3u to=4u
meas tran calh_pre avg v(calh) from=3u to=4u
meas tran trk_held avg v(trk) from=13u to=14u
meas tran calh_held avg v(calh) from=13u to=14u
let follower_raw_mv = 1000 * (trk_pre - calh_pre)
let follower_mv = 1000 * (trk_held - calh_held)
let follower_abs_mv = abs(follower_mv)
print follower_raw_mv follower_mv follower_abs_mv
.endc
.end
