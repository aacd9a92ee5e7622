Drain regulator offsets at DC, in one slot state
.param hirange=1 fs_frac=0.9 vddl=1.8

xana vdd vddl 0 rss vin out range pre fast
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 mirror_analog
.include $ROOT/spice/mirror_analog.spice
.include $ROOT/spice/leg_unit.spice

* supplies, input and load
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrss rss 0 0
vvin vin_src 0 {fs_frac}
rvin vin_src vin 1k
rload out 0 500

* sequencer lines in the second half of slot 0: leg 0 on IN, leg 1 on CAL, the other ten on OUT, slow mode
vline_high line_high 0 {vddl}
vline_range range_src 0 {hirange*vddl}
rrange range_src range 1k
ra0 line_high a0 1k
rb1 line_high b1 1k
rpre pre 0 1k
rfast fast 0 1k
ra1 a1 0 1k
ra2 a2 0 1k
ra3 a3 0 1k
ra4 a4 0 1k
ra5 a5 0 1k
ra6 a6 0 1k
ra7 a7 0 1k
ra8 a8 0 1k
ra9 a9 0 1k
ra10 a10 0 1k
ra11 a11 0 1k
rb0 b0 0 1k
rb2 b2 0 1k
rb3 b3 0 1k
rb4 b4 0 1k
rb5 b5 0 1k
rb6 b6 0 1k
rb7 b7 0 1k
rb8 b8 0 1k
rb9 b9 0 1k
rb10 b10 0 1k
rb11 b11 0 1k

* hold nodes
* A hold node whose switch is open has no DC path, so each is held at V_TREF through 1 Gohm, where a
* precharge leaves it; the regulators' offsets do not depend on the trims.
rhold0 xana.h0 xana.vtref 1g
rhold2 xana.h2 xana.vtref 1g
rhold3 xana.h3 xana.vtref 1g
rhold4 xana.h4 xana.vtref 1g
rhold5 xana.h5 xana.vtref 1g
rhold6 xana.h6 xana.vtref 1g
rhold7 xana.h7 xana.vtref 1g
rhold8 xana.h8 xana.vtref 1g
rhold9 xana.h9 xana.vtref 1g
rhold10 xana.h10 xana.vtref 1g
rhold11 xana.h11 xana.vtref 1g

.control
op
let vout_in_mv = (v(xana.nout) - v(xana.nin))*1000
let vcal_in_mv = (v(xana.ncal) - v(xana.nin))*1000
let vout_in_abs_mv = abs(vout_in_mv)
let vin_dref_mv = (v(xana.nin) - v(xana.vdref))*1000
print vout_in_mv vcal_in_mv vout_in_abs_mv vin_dref_mv
.endc
.end
