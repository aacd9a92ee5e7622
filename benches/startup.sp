Bias start-up from a supply ramp
.param ramp_us = 1
* write_data = 1 writes the bias current and supply into startup.dat in the run folder
.param write_data = 0
.param wake = 0
.param tramp = {ramp_us * 1u}
.param tstop = {ramp_us * 1u + 40u}

* supply ramp from zero, range and enable pins follow it
* With wake = 1 the supply is up from the start with EN low, and EN rises where the ramp would end.
vdd vdd 0 pwl(0 {wake*vdd} {tramp} {vdd})
vrng rng 0 pwl(0 {wake*vdd} {tramp} {vdd})
vrngb rngb 0 0
ven5 en5 0 pwl(0 0 {tramp} {(1 - wake)*vdd} {tramp + 10n} {vdd})
ven5b en5b 0 pwl(0 {wake*vdd} {tramp} {wake*vdd} {tramp + 10n} 0)

xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref en5 en5b bias_gen

* receivers: the NMOS diode of each block, and the reference loads
vsense ib_vi rx_vi 0
xrx_vi rx_vi rx_vi 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
xrx_in ib_in ib_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
xrx_out ib_out ib_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
xrx_cal ib_cal ib_cal 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
xrx_std ib_std ib_std 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
cdref vdref 0 3p
ctref vtref 0 5p

* Gear integration keeps trapezoidal ringing out of the measured branch current.
.option method = gear

.csparam tramp = {tramp}
.csparam tstop = {tstop}
.csparam write_data = {write_data}
.csparam wake = {wake}

.control
* start from all nodes at zero so that a dead state would show, or from the powered-down operating point
if wake > 0
  tran 10n $&tstop
else
  tran 10n $&tstop uic
end
let twindow = tstop - 5u
meas tran ifinal avg i(vsense) from = $&twindow to = $&tstop
let error = abs(i(vsense) - ifinal) - 0.01 * abs(ifinal)
meas tran t_last when error = 0 cross = last
let settle_us = (t_last - tramp) * 1e6
if settle_us < 0
  let settle_us = 0
end
let ibias_ua = ifinal * 1e6
let drop = v(vdd) - v(vdref)
meas tran vdref_drop_v avg drop from = $&twindow to = $&tstop
meas tran vtref_v avg v(vtref) from = $&twindow to = $&tstop
let supply = -i(vdd) * 1e6
meas tran idd_ua avg supply from = $&twindow to = $&tstop
print settle_us ibias_ua
if write_data > 0
  let ibias = i(vsense)
  let supply_v = v(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata startup.dat ibias supply_v
end
.endc
.end
